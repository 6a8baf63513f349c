* Bench supplies (not part of the IP): vdda and vddd from {vdd} and {vddd} through 10 ohm each;
* Via and Vid read the supply currents.
Vsa vsa 0 {vdd}
Via vsa vsa1 0
Rsa vsa1 vdda 10
Vsd vsd 0 {vddd}
Vid vsd vsd1 0
Rsd vsd1 vddd 10
