# ----------------------------------------------------------------------------
# benches/count_range.py: the largest window count against I_REF
# ----------------------------------------------------------------------------
"""Design bench (RV3): the code is trimmed at I_REF 200 nA, then I_REF runs at 180, 200 and 220 nA."""

from nosh.core_e0 import FIT_TEMPS_C, measure, trim
from nosh.osc import frequency
from nosh import bench
from nosh.sim import Sim

WINDOW_S = 60.0
IREF_NA = (180, 200, 220)


def main() -> int:
    sim = Sim.from_env()
    t, _ = trim(sim, 0.05)
    print(f"code = {t.code}")
    counts = []
    for ina in IREF_NA:
        p = {"iref": f"{ina}n"}
        core = measure(sim, t.code, p, name=f"core_iref{ina}")
        iout = core.rows["iout"][FIT_TEMPS_C.index(sim.temp)]
        r = frequency(sim, t.code, sim.temp, iout, name=f"osc_iref{ina}", params=p)
        counts.append(r.f_hz * WINDOW_S)
        print(f"# I_REF {ina} nA: E0 {core.fit.e0_ev:.5f} eV, I_OUT {iout * 1e9:.3f} nA, f {r.f_hz:.1f} Hz"
              f" ({r.periods} periods, {r.pieces} piece(s))")
        print(f"f_iref{ina}_hz = {r.f_hz:.2f}")
    print(f"count_max = {max(counts):.0f}")
    print(f"count_max_bits = {max(counts).__ceil__().bit_length()}")
    return 0


if __name__ == "__main__":
    bench.run("count_range", main)
