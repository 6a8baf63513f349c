* ----------------------------------------------------------------------------
* spice/nosh_core.spice: mirror, ladder, thermosensor and divider
* ----------------------------------------------------------------------------
* iout is M6's drain, sinking I_OUT from the oscillator's input diode. Wire loads: the wires of the joined cell
* nosh_analog between the leaves on each net (make wirecap: its extraction less the leaves' own, every capacitor on
* the net counted to ground; signoff extract on nosh_analog, nosh_core, nosh_ladder and nosh_cco, 2026-12-23).
* cw_iout holds the whole iout wire, on to the oscillator's iin, and cw_iref the wire from the cell's pin; cw_iout
* again after the ring was redrawn taller (its iin 21.2 um higher; make wirecap, 2026-12-24: 9.8 fF, 8.7 before).
.subckt nosh_core vdda vddd vss iref di_ecode[6] di_ecode[5] di_ecode[4] di_ecode[3] di_ecode[2] di_ecode[1] di_ecode[0] iout
xmir vdda vss iref g1 d5 id1s id1 id2s id2 nosh_mirror
xlad vddd vss g1 d1 g2 di_ecode[6] di_ecode[5] di_ecode[4] di_ecode[3] di_ecode[2] di_ecode[1] di_ecode[0] nosh_ladder
xthm vss g1 d1 g2 id1s id2s nosh_thermo
xdiv vss id1 id2 d5 d5 iout nosh_divider
cw_iref iref vss 2.6f
cw_g1 g1 vss 6.5f
cw_d1 d1 vss 2.2f
cw_g2 g2 vss 3.6f
cw_d5 d5 vss 10.9f
cw_id1s id1s vss 1.9f
cw_id1 id1 vss 7.6f
cw_id2s id2s vss 2.3f
cw_id2 id2 vss 6.1f
cw_iout iout vss 9.8f
.ends nosh_core
