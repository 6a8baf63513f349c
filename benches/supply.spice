* ----------------------------------------------------------------------------
* benches/supply.spice: the benches' supplies through 10 ohm
* ----------------------------------------------------------------------------
* Not part of the IP: vdda from {vdd}, vddd from {vddd}; Via and Vid read the supply currents.
Vsa vsa 0 {vdd}
Via vsa vsa1 0
Rsa vsa1 vdda 10
Vsd vsd 0 {vddd}
Vid vsd vsd1 0
Rsd vsd1 vddd 10
