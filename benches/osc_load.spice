* Bench load on osc (not part of the IP): one sg13g2_buf_1 of the kit's standard cells, at transistor level, on vddd.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xload osc_buf osc vddd 0 sg13g2_buf_1
