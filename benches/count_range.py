"""count_range bench (review RV3; make crossings, at fast, 70 C, 1.08 V): trim the code to 0.05 eV at this corner
with I_REF at 200 nA, then run the whole chain with I_REF at 180, 200 and 220 nA and print f and the pulses in a
60 s window; the largest is what the window counter must hold."""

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
