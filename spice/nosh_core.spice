* ----------------------------------------------------------------------------
* spice/nosh_core.spice: mirror, ladder, thermosensor and divider
* ----------------------------------------------------------------------------
* iout is M6's drain, sinking I_OUT from the oscillator's input diode. Wire loads: 5 fF a net (estimates).
.subckt nosh_core vdda vddd vss iref di_ecode[6] di_ecode[5] di_ecode[4] di_ecode[3] di_ecode[2] di_ecode[1] di_ecode[0] iout
xmir vdda vss iref g1 d5 id1s id1 id2s id2 nosh_mirror
xlad vddd vss g1 d1 g2 di_ecode[6] di_ecode[5] di_ecode[4] di_ecode[3] di_ecode[2] di_ecode[1] di_ecode[0] nosh_ladder
xthm vss g1 d1 g2 id1s id2s nosh_thermo
xdiv vss id1 id2 d5 d5 iout nosh_divider
cw_iref iref vss 5f
cw_g1 g1 vss 5f
cw_d1 d1 vss 5f
cw_g2 g2 vss 5f
cw_d5 d5 vss 5f
cw_id1s id1s vss 5f
cw_id1 id1 vss 5f
cw_id2s id2s vss 5f
cw_id2 id2 vss 5f
cw_iout iout vss 5f
.ends nosh_core
