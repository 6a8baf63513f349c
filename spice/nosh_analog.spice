* ----------------------------------------------------------------------------
* spice/nosh_analog.spice: the analog part as one drawn cell (layout/nosh_analog.tcl)
* ----------------------------------------------------------------------------
* The five drawn leaves joined by the wires of the joined cell, with no wire loads: this is the schematic that the
* joined cell's layout is matched to (signoff/nosh_analog.toml), and the extraction of that cell holds the wires.
* The same connections as spice/nosh_core.spice and spice/nosh_watch.spice, whose wire loads stand for these wires.
.subckt nosh_analog vdda vddd vss iref di_ecode[6] di_ecode[5] di_ecode[4] di_ecode[3] di_ecode[2] di_ecode[1] di_ecode[0] do_osc
xmir vdda vss iref g1 d5 id1s id1 id2s id2 nosh_mirror
xlad vddd vss g1 d1 g2 di_ecode[6] di_ecode[5] di_ecode[4] di_ecode[3] di_ecode[2] di_ecode[1] di_ecode[0] nosh_ladder
xthm vss g1 d1 g2 id1s id2s nosh_thermo
xdiv vss id1 id2 d5 d5 iout nosh_divider
xcco vdda vss iout do_osc nosh_cco
.ends nosh_analog
