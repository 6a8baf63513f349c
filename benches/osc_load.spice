* ----------------------------------------------------------------------------
* benches/osc_load.spice: one kit sg13g2_buf_1 loading osc
* ----------------------------------------------------------------------------
* Not part of the IP: the cell at transistor level, on vddd.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xload osc_buf osc vddd 0 sg13g2_buf_1
