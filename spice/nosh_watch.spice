* ----------------------------------------------------------------------------
* spice/nosh_watch.spice: the IP's analog part, core and oscillator
* ----------------------------------------------------------------------------
* The wires between core and oscillator, and from iref's pin, are in spice/nosh_core.spice's wire loads (make
* wirecap, 2026-12-23); cw_osc is do_osc's wire to the joined cell's edge (1.9 fF in its extraction since the ring was redrawn, make wirecap 2026-12-24; 1.2 fF before) and stands
* for nothing beyond it. The logic (rtl/) takes do_osc.
.subckt nosh_watch vdda vddd vss iref di_ecode[6] di_ecode[5] di_ecode[4] di_ecode[3] di_ecode[2] di_ecode[1] di_ecode[0] do_osc
xcore vdda vddd vss iref di_ecode[6] di_ecode[5] di_ecode[4] di_ecode[3] di_ecode[2] di_ecode[1] di_ecode[0] iout nosh_core
xcco vdda vss iout do_osc nosh_cco
cw_osc do_osc vss 1.9f
.ends nosh_watch
