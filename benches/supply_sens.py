# ----------------------------------------------------------------------------
# benches/supply_sens.py: supply sensitivity of I_OUT, f and the rate
# ----------------------------------------------------------------------------
"""Design bench (RV5): both supplies at 1.08 and 1.32 V; %/V is the change over the mean."""

from nosh.core_e0 import FIT_TEMPS_C, measure, trim
from nosh.osc import frequency
from nosh import bench
from nosh.sim import Sim

LOW, HIGH = 1.08, 1.32
TEMPS = (-20.0, 25.0, 70.0)


def sens(lo: float, hi: float) -> float:
    return 100 * (hi - lo) / (0.5 * (hi + lo)) / (HIGH - LOW)


def main() -> int:
    sim = Sim.from_env()
    t, _ = trim(sim, 0.15)
    print(f"code = {t.code}")
    core, osc = {}, {}
    for v in (LOW, HIGH):
        p = {"vdd": v, "vddd": v}
        core[v] = measure(sim, t.code, p, name=f"core_{v:.2f}")
        i25 = core[v].rows["iout"][FIT_TEMPS_C.index(25.0)]
        osc[v] = frequency(sim, t.code, 25.0, i25, name=f"osc_{v:.2f}", params=p)
        for tc in TEMPS:
            r = {k: x[FIT_TEMPS_C.index(tc)] for k, x in core[v].rows.items()}
            print(f"# {v:.2f} V {tc:6.1f} C: I_OUT {r['iout']:.4e} A, V_DS(M6) {r['viout'] - r['s']:.4f} V,"
                  f" V_DS(M5) {r['d5'] - r['s']:.4f} V")
        print(f"# {v:.2f} V: E0 {core[v].fit.e0_ev:.5f} eV; 25 C: f {osc[v].f_hz:.2f} Hz, I_OUT {osc[v].iout_a:.4e} A")
    for tc in TEMPS:
        lo, hi = (core[v].rows["iout"][FIT_TEMPS_C.index(tc)] for v in (LOW, HIGH))
        print(f"iout_sens_{'m20' if tc < 0 else int(tc)}_pct_v = {sens(lo, hi):.3f}")
    f_s = sens(osc[LOW].f_hz, osc[HIGH].f_hz)
    print(f"f_sens_pct_v = {f_s:.3f}")
    print(f"k_sens_pct_v = {sens(osc[LOW].k, osc[HIGH].k):.3f}")
    for n in (1, 2, 3):
        print(f"rate_sens_n{n}_pct_v = {n * f_s:.3f}")
    print(f"e0_sens_pct_v = {sens(core[LOW].fit.e0_ev, core[HIGH].fit.e0_ev):.3f}")
    return 0


if __name__ == "__main__":
    bench.run("supply_sens", main)
