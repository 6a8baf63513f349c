* benches/ladder_step.sp: the ladder's step uniformity over the 128 codes at I_T = 200 nA
* ----------------------------------------------------------------------------
* Row ladder_step (signoff/nosh_ladder.toml), every corner, the ladder alone (drawn and extracted).
* dV(c) = V(g1) - V(g2) at code c; step s_c = dV(c) - dV(c-1); LSB = dV(127) / 127. Prints
*   step_err_lsb = max over c = 1..127 of |s_c / LSB - 1|   (the row, LSB)
*   fs_mv        = dV(127)                                  (full scale, mV)
*   inl_lsb      = max over c of |dV(c) / LSB - c|           (largest integral error, LSB)
* Drive: I_T = 200 nA forced into g1; d1 held at 0.30 V. In the core, g1 is M1's V_GS at I_T (M1 an hv NMOS in
* weak inversion, about 0.55..0.65 V over the corners) and d1 (M1's drain) sits one full scale (0.26..0.32 V)
* below g1, 0.23..0.36 V (design notes: V_DS(M1) 0.23 V at 70 C); 0.30 V puts every tap where it is in the core
* within a few tens of mV, so the switches see their own gate drive and leakage. g2 drives only M2's gate: it is
* left open here. The code bits come from sources at vddd or 0; the 128 codes are operating points in one loop.
* A failed operating point (the transient-op fall-back) fails the run (benches/ladder_step_post.py).
.param vd1=0.30
.param it=200n
.csparam vdd_bits={vddd}
Vdd vddd 0 {vddd}
It 0 g1 {it}
Vd1 d1 0 {vd1}
Ve0 e0 0 0
Ve1 e1 0 0
Ve2 e2 0 0
Ve3 e3 0 0
Ve4 e4 0 0
Ve5 e5 0 0
Ve6 e6 0 0
xdut vddd 0 g1 d1 g2 e6 e5 e4 e3 e2 e1 e0 nosh_ladder
.control
set num_threads=1
* Each op starts from nothing, and at most codes some tree nodes sit between two off switches, held only by
* leakage: the plain Newton attempt fails there and costs its 100 iterations before gmin stepping solves the
* point (1.5 s an op). noopiter goes to gmin stepping at once, which ends at the normal gmin: the same solution.
option noopiter
* the loop's vectors in the const plot, which every op's plot sees; each op's own plot is dropped once read
setplot const
let dv = vector(128)
let c = 0
while c < 128
  let rest = c
  let k = 0
  while k < 7
    let bit = rest - 2 * floor(rest / 2)
    let vb = bit * vdd_bits
    alter ve$&k dc = $&vb
    let rest = floor(rest / 2)
    let k = k + 1
  end
  op
  let const.dv[c] = v(g1) - v(g2)
  destroy all
  let c = c + 1
end
setplot const
let lsb = dv[127] / 127
let step = dv[1,127] - dv[0,126]
let serr = abs(step / lsb - 1)
let step_err = vecmax(serr)
let ierr = abs(dv / lsb - vector(128))
let inl = vecmax(ierr)
let fs = dv[127] * 1000
let s1 = step[0] / lsb
let d0 = dv[0] * 1000
echo "step_err_lsb = $&step_err"
echo "fs_mv = $&fs"
echo "inl_lsb = $&inl"
echo "step1_lsb = $&s1"
echo "dv0_mv = $&d0"
.endc
.end
