* idd: mean analog supply current (vdda, I_REF's master included) over five whole oscillator periods, typical 0.05 eV code (row idd)
* The logic supply's current (the bench's osc load) is printed apart as id_ua.
.include $ROOT/spice/nosh_codes.spice
.param code={code_005}
.include $ROOT/benches/supply.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/osc_load.spice
.include $ROOT/spice/nosh_core.spice
.include $ROOT/spice/nosh_watch.spice
xwatch vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 osc nosh_watch
.ic v(xwatch.xcco.n1)=0
.tran 0.1u 0.6m
.control
set num_threads=1
save v(osc) i(Via) i(Vid)
run
meas tran t1 when v(osc)=0.6 rise=3
meas tran t2 when v(osc)=0.6 rise=8
meas tran ia avg i(Via) from=t1 to=t2
meas tran id avg i(Vid) from=t1 to=t2
let ia_ua = -ia*1e6
let id_ua = -id*1e6
echo "ia_ua = $&ia_ua"
echo "id_ua = $&id_ua"
.endc
.end
