# ----------------------------------------------------------------------------
# benches/track.py: E0 from the oscillator's frequency over five temperatures
# ----------------------------------------------------------------------------
"""Rows track_tt (015), track_005, track_010: the code is trimmed on I_OUT, not on f."""

import sys
from concurrent.futures import ThreadPoolExecutor

from nosh.arrhenius import err_pct, fit_e0
from nosh.core_e0 import FIT_TEMPS_C, trim
from nosh.osc import frequency
from nosh import bench
from nosh.sim import Sim

TARGETS = {"015": 0.15, "005": 0.05, "010": 0.10}


def main(tags) -> int:
    if not tags or any(t not in TARGETS for t in tags):
        raise ValueError(f"give one or more of {', '.join(TARGETS)} (got {' '.join(tags) or 'none'})")
    sim = Sim.from_env()
    for tag in tags:
        target = TARGETS[tag]
        t, runs = trim(sim, target)
        iout = runs[t.code].rows["iout"]
        # f alone, the five temperatures side by side (one ngspice run a thread, each in its own folder): where
        # ngspice stops more than once a period (N1) no whole period lies inside one piece, which the transient's
        # current means need; f/I_OUT is taken with the sweep's DC I_OUT
        with ThreadPoolExecutor(max_workers=len(FIT_TEMPS_C)) as ex:
            osc = list(ex.map(lambda ti: frequency(sim, t.code, ti[0], ti[1], currents=False), zip(FIT_TEMPS_C, iout)))
        k = [r.f_hz / i for r, i in zip(osc, iout)]
        for r, i, ki in zip(osc, iout, k):
            print(f"# {target} eV code {t.code} {r.temp_c:6.1f} C: f {r.f_hz:.4g} Hz, I_OUT {i:.4e} A (DC), "
                  f"f/I_OUT {ki:.4e} Hz/A ({r.periods} periods, {r.pieces} piece(s))")
        e0 = fit_e0(FIT_TEMPS_C, [r.f_hz for r in osc]).e0_ev
        name = "err_pct" if tag == "015" else f"err_{tag}_pct"
        print(f"k_drift_{tag}_pct = {100 * (max(k) - min(k)) / (sum(k) / len(k)):.3f}")
        print(f"e0_f_{tag}_ev = {e0:.6f}")
        print(f"{name} = {err_pct(e0, target):.4f}")
    return 0


if __name__ == "__main__":
    bench.run("track", main, sys.argv[1:])
