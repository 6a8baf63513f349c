* ----------------------------------------------------------------------------
* benches/cosim_smoke.sp: the window counter co-simulated through d_cosim, ideal sources
* ----------------------------------------------------------------------------
* No row and no kit: shows the d_cosim set-up that the chain bench uses; cnt and periods must be equal.
* Needs $ROOT/build/rtl/nosh_counter_cosim.vvp; by hand: make -C rtl smoke (rtl/README.md).

.param vdd=1.2

* ---- stimulus through real source impedances
* osc: 1 kHz, 50 ns edges, 10 kohm into 1 pF (tau 10 ns)
vosc  osc_src 0   pulse(0 {vdd} 0.25m 50n 50n 0.5m 1m)
rosc  osc_src osc 10k
cosc  osc     0   1p
* wclk: 1 us high pulse every 20.5 ms (shorter than an osc period), 20 ns edges
vwclk wclk_src 0  pulse(0 {vdd} 5m 20n 20n 1u 20.5m)
rwclk wclk_src wclk 10k
cwclk wclk    0   1p
* rst_n: low for the first 2 ms
vrst  rst_src 0   pwl(0 0 2m 0 2.00005m {vdd})
rrst  rst_src rst_n 10k
crst  rst_n   0   1p

* ---- analog to digital: one threshold at vdd/2 (in_low = in_high: no unknown band, which
* Icarus would see as x, and 0->x->1 is two posedges)
aadc  [osc wclk rst_n] [osc_d wclk_d rst_n_d] adc_vdd2
.model adc_vdd2 adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p

* ---- the counter: inputs in the module's port order, then outputs, vectors MSB first
acnt  [osc_d wclk_d rst_n_d]
+     [c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10
+      c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 win_d] nosh_counter_vl
.model nosh_counter_vl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/nosh_counter_cosim.vvp"] delay=1n

* ---- digital to analog
adac  [c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10
+      c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 win_d]
+     [cnt21 cnt20 cnt19 cnt18 cnt17 cnt16 cnt15 cnt14 cnt13 cnt12 cnt11 cnt10
+      cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 win] dac_vdd
.model dac_vdd dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.options noinit

.control
set num_threads=1
save v(osc) v(wclk) v(win)
save v(cnt21) v(cnt20) v(cnt19) v(cnt18) v(cnt17) v(cnt16) v(cnt15) v(cnt14) v(cnt13) v(cnt12) v(cnt11) v(cnt10)
save v(cnt9) v(cnt8) v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0)
tran 1u 50m
* osc rising edges in (wclk edge 2, wclk edge 3], from the analog node
meas tran tw2 when v(wclk)=0.6 rise=2
meas tran tw3 when v(wclk)=0.6 rise=3
meas tran to1 when v(osc)=0.6 rise=1
meas tran to2 when v(osc)=0.6 rise=2
let tosc = to2 - to1
let periods = floor((tw3 - to1) / tosc) - floor((tw2 - to1) / tosc)
* cnt at the end of the run, bits read at vdd/2
let last = length(time) - 1
let cnt = 0
foreach b cnt21 cnt20 cnt19 cnt18 cnt17 cnt16 cnt15 cnt14 cnt13 cnt12 cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
  let cnt = 2 * cnt + (v($b)[last] gt 0.6)
end
echo "cnt = $&cnt"
echo "periods = $&periods"
.endc

.end
