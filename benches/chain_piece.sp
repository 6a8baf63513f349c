* ----------------------------------------------------------------------------
* benches/chain_piece.sp: one piece of the chain bench's run
* ----------------------------------------------------------------------------
* Rows chain_tt, chain: the whole chain with rtl/nosh_counter.sv co-simulated (d_cosim), typical 0.05 eV code,
* the corner's temperature; benches/chain.py sets {tstop}, the wclk and rst_n sources and the counter's state.
* Needs $ROOT/build/rtl/nosh_counter_cosim.vvp (make rtl).
.param tstop=4.8m
.include $ROOT/spice/nosh_codes.spice
.param code={code_005}
.include $ROOT/benches/supply.spice
.param iref=200n
.include $ROOT/benches/drive.spice
.include $ROOT/benches/osc_load.spice
.include $ROOT/spice/nosh_core.spice
.include $ROOT/spice/nosh_watch.spice
xwatch vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 osc nosh_watch
* window clock and reset from the bench's sources vwclk (wclk_src) and vrst (rst_src), written by benches/chain.py
rwclk wclk_src wclk 10k
cwclk wclk 0 1p
rrst rst_src rst_n 10k
crst rst_n 0 1p
* the logic reads the buffered oscillator (osc_buf, the kit buffer's output) at vddd/2
aadc [osc_buf wclk rst_n] [osc_d wclk_d rst_n_d] adc_half
.model adc_half adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
acnt [osc_d wclk_d rst_n_d]
+ [c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 win_d] nosh_counter_vl
.model nosh_counter_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nosh_counter_cosim.vvp"] delay=1n
adac [c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 win_d]
+ [cnt21 cnt20 cnt19 cnt18 cnt17 cnt16 cnt15 cnt14 cnt13 cnt12 cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 win] dac_d
.model dac_d dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
.tran 0.2u {tstop}
.control
set num_threads=1
save all
run
write $RUNDIR/piece.raw
.endc
.end
