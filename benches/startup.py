# ----------------------------------------------------------------------------
# benches/startup.py: I_OUT 5 ms after a supply ramp
# ----------------------------------------------------------------------------
"""Rows startup (100u), startup_10us (10u); I_OUT averaged over 4.9..5.1 ms of one piece (N1, RV4)."""

import sys

import numpy as np

from nosh.core_e0 import FIT_TEMPS_C, trim
from nosh import bench
from nosh.sim import Sim, SimError

NODES = ("g2", "id2s", "id2", "xdiv.s", "d5")
T_AT, HALF = 5e-3, 0.1e-3
RAMPS = {"100u": 100e-6, "10u": 10e-6}


def main(ramp: str) -> int:
    if ramp not in RAMPS:
        raise ValueError(f"ramp {ramp!r} is not one of {sorted(RAMPS)}")
    sim = Sim.from_env()
    t, runs = trim(sim, 0.15)
    iout_dc = runs[t.code].rows["iout"][FIT_TEMPS_C.index(sim.temp)]
    pieces = sim.run_continued(f"ramp_{ramp}", "startup.sp", {"code": t.code, "tramp": RAMPS[ramp]},
                               T_AT + HALF, each_piece=lambda k, t0, d, done: f".param t0={t0:.12g}\n")
    p = next((p for p in pieces if p.t[0] <= T_AT <= p.t[-1]), None)
    if p is None:
        raise SimError("no piece of the run holds 5 ms")
    tt = p.t
    w = (tt >= T_AT - HALF) & (tt <= T_AT + HALF)
    if w.sum() < 3:
        raise SimError(f"the piece holding 5 ms has {w.sum()} points in 4.9..5.1 ms")
    i5 = -np.trapezoid(p.col("i(vm)")[w], tt[w]) / (tt[w][-1] - tt[w][0])
    print(f"code = {t.code}")
    print(f"# {len(pieces)} piece(s); I_OUT averaged over {1e3 * tt[w][0]:.4f}..{1e3 * tt[w][-1]:.4f} ms")
    print(f"iout_settled_na = {iout_dc * 1e9:.5f}")
    print(f"iout_5ms_na = {i5 * 1e9:.5f}")
    for n in NODES:
        print(f"# {n}: {np.interp(T_AT, tt, p.col(f'v(xcore.{n})')):.4f} V at 5 ms")
    print(f"iout_err_pct = {100 * (i5 - iout_dc) / iout_dc:.3f}")
    return 0


if __name__ == "__main__":
    bench.run("startup", main, *(sys.argv[1:] or ["100u"]))
