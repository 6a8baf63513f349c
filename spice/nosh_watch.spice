* ----------------------------------------------------------------------------
* spice/nosh_watch.spice: the IP's analog part, core and oscillator
* ----------------------------------------------------------------------------
* Wire loads between blocks: 20 fF a net (estimates). The logic (rtl/) takes do_osc.
.subckt nosh_watch vdda vddd vss iref di_ecode[6] di_ecode[5] di_ecode[4] di_ecode[3] di_ecode[2] di_ecode[1] di_ecode[0] do_osc
xcore vdda vddd vss iref di_ecode[6] di_ecode[5] di_ecode[4] di_ecode[3] di_ecode[2] di_ecode[1] di_ecode[0] iout nosh_core
xcco vdda vss iout do_osc nosh_cco
cw_iout iout vss 20f
cw_osc do_osc vss 20f
cw_iref iref vss 20f
.ends nosh_watch
