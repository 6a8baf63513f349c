# ----------------------------------------------------------------------------
# benches/e0_mismatch_post.py: E0 of one mismatch sample from three temperatures
# ----------------------------------------------------------------------------
"""Fails unless the log's sweep points are at -20, 27 and 70 C.

e0_ev (rows sigma, sigma_stretch): E0 fitted from ln I_OUT. e0_f_ev (row sigma_f): E0 fitted from ln f, f from the
ring's DC source and sink currents of the same sample at the same points (nosh/ring_dc.py); f_27_hz is that f at
27 C with C_L 0.19 pF, the schematic's cap alone (no wire), for scale only.

V_T, where a stage's node turns the next stage's switch, is the switch's gate voltage at I_OUT: 0.43 V (n<k> rising)
and 0.49 V (falling) in a transient of the drawn ring at tt, 27 C, 1 nA (doc/design-notes.md, "Ring mismatch and
restorer"), so 0.4 vdda. It shares each stage's time between its two currents; sigma of E0 from f read 0.0331,
0.0295 and 0.0265 at 0.3, 0.5 and 0.7 vdda on one run's samples."""

import os
from pathlib import Path

from nosh import bench
from nosh.arrhenius import fit_e0
from nosh.ring_dc import e0_from_ring, ring_frequency
from nosh.spiceout import read_figures, require

FIT_TEMPS = (-20.0, 27.0, 70.0)
TAGS = ("m20", "27", "70")
STAGES = 5
C_L = 0.19e-12
V_T_FRAC = 0.4


def main() -> int:
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    figs = read_figures(log)
    temps = require(figs, ("temp_m20", "temp_27", "temp_70"))
    if any(abs(got - want) > 1e-6 for got, want in zip(temps, FIT_TEMPS)):
        raise ValueError(f"the sweep points read are at {temps} C, not {FIT_TEMPS} C")
    i = require(figs, ("iout_m20", "iout_27", "iout_70"))
    print(f"e0_ev = {fit_e0(FIT_TEMPS, i).e0_ev:.6f}")
    (vdda,) = require(figs, ("vdda",))
    src = [require(figs, tuple(f"isrc{k}_{t}" for k in range(1, STAGES + 1))) for t in TAGS]
    snk = [require(figs, tuple(f"isnk{k}_{t}" for k in range(1, STAGES + 1))) for t in TAGS]
    v_t = V_T_FRAC * vdda
    fit = e0_from_ring(FIT_TEMPS, src, snk, C_L, vdda, v_t)
    print(f"f_27_hz = {ring_frequency(C_L, vdda, v_t, src[1], snk[1]):.4f}")
    print(f"e0_f_ev = {fit.e0_ev:.6f}")
    return 0


if __name__ == "__main__":
    bench.run("e0_mismatch_post", main)
