# ----------------------------------------------------------------------------
# benches/osc.py: oscillator frequency at the code trimmed to 0.15 eV
# ----------------------------------------------------------------------------
"""Rows osc_f_cold, osc_f_fast_lv; the corner's temperature must be a fit temperature."""

from nosh.core_e0 import FIT_TEMPS_C, trim
from nosh.osc import frequency
from nosh import bench
from nosh.sim import Sim


def main() -> int:
    sim = Sim.from_env()
    t, runs = trim(sim, 0.15)
    temp = sim.temp
    if temp not in FIT_TEMPS_C:
        raise ValueError(f"the corner's temperature {temp} C is not one of the fit temperatures")
    iout_dc = runs[t.code].rows["iout"][FIT_TEMPS_C.index(temp)]
    # f alone: where ngspice stops more than once a period (N1), no whole period lies inside one piece, which the
    # transient's current mean would need; the edges, and so f, are joined across the pieces
    r = frequency(sim, t.code, temp, iout_dc, currents=False)
    print(f"code = {t.code}")
    print(f"iout_dc_na = {iout_dc * 1e9:.4f}")
    print(f"# {r.periods} whole periods in {r.pieces} piece(s) of the run")
    print(f"f_hz = {r.f_hz:.4f}")
    return 0


if __name__ == "__main__":
    bench.run("osc", main)
