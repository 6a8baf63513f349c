* ----------------------------------------------------------------------------
* benches/osc_load.spice: one kit sg13g2_buf_1 loading osc
* ----------------------------------------------------------------------------
* Not part of the IP: the cell at transistor level, on its own source at {vddd} (Vsl), so that Vid
* (benches/supply.spice) reads the IP's own vddd current: the ladder's rail bias (row idd).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vsl vsl 0 {vddd}
xload osc_buf osc vsl 0 sg13g2_buf_1
