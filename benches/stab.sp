* ----------------------------------------------------------------------------
* benches/stab.sp: phase margin of the divider's source-setting loop
* ----------------------------------------------------------------------------
* Row stab, worst of the typical codes for 0.05, 0.10, 0.15 eV (R1): an AC source in series with M7's gate,
* T = -v(d5)/v(vg7) (design notes N9); the oscillator's input loads iout.
.param code=29
.include $ROOT/spice/nosh_codes.spice
.csparam code_005={code_005}
.csparam code_010={code_010}
.csparam code_015={code_015}
.include $ROOT/benches/supply.spice
.param iref=200n
.include $ROOT/benches/drive.spice
xmir vdda 0 iref g1 d5 id1s id1 id2s id2 nosh_mirror
xlad vddd 0 g1 d1 g2 e6 e5 e4 e3 e2 e1 e0 nosh_ladder
xthm 0 g1 d1 g2 id1s id2s nosh_thermo
xdiv 0 id1 id2 d5 vg7 iout nosh_divider
* the core's estimated wire loads, as in spice/nosh_core.spice
cw_iref iref 0 5f
cw_g1 g1 0 5f
cw_d1 d1 0 5f
cw_g2 g2 0 5f
cw_d5 d5 0 5f
cw_id1s id1s 0 5f
cw_id1 id1 0 5f
cw_id2s id2s 0 5f
cw_id2 id2 0 5f
cw_iout iout 0 5f
Vinj vg7 d5 dc 0 ac 1
xcco vdda 0 iout osc nosh_cco
.control
set num_threads=1
let pm_min = 1000
foreach c $&code_005 $&code_010 $&code_015
  alterparam code = $c
  reset
  ac dec 20 1 1e9
  let lg = -v(d5)/v(vg7)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  meas ac fu when lgdb=0
  meas ac ph find lgph at=fu
  let pm = 180 + ph
  echo "pm_code$c = $&pm"
  echo "fu_code$c = $&fu"
  if pm lt pm_min
    let pm_min = pm
  end
end
echo "pm_deg = $&pm_min"
.endc
.end
