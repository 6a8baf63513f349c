# ----------------------------------------------------------------------------
# benches/e0.py: E0 error after trim at 0.05, 0.10, 0.15 eV
# ----------------------------------------------------------------------------
"""Rows e0_*; the log gives V_DS(M1) against 4 U_T (R6), v(s) (R1) and V_DS of M1c, M2."""

from nosh.arrhenius import K_EV, err_pct
from nosh.core_e0 import FIT_TEMPS_C, trims
from nosh import bench
from nosh.sim import Sim

TARGETS = {"005": 0.05, "010": 0.10, "015": 0.15}


def main() -> int:
    sim = Sim.from_env()
    found, runs = trims(sim, TARGETS.values())
    for tag, target in TARGETS.items():
        t = found[target]
        run = runs[t.code]
        print(f"# target {target} eV: code {t.code}, E0 {t.e0_ev:.5f} eV, {t.evaluations} runs"
              + (f", clipped {t.clipped}" if t.clipped else ""))
        for i, tc in enumerate(FIT_TEMPS_C):
            ut = K_EV * (tc + 273.15)
            r = {k: v[i] for k, v in run.rows.items()}
            print(f"#   {tc:6.1f} C  I_OUT {r['iout']:.4e} A  V_DS(M1) {r['d1']:.4f} V (4 U_T {4 * ut:.4f})"
                  f"  v(s) {r['s']:.4f} V  V_DS(M1c) {r['id1s']:.4f}  V_DS(M2) {r['id2s']:.4f} V")
        print(f"code_{tag} = {t.code}")
        print(f"e0_{tag}_ev = {t.e0_ev:.6f}")
        print(f"err_{tag}_pct = {err_pct(t.e0_ev, target):.4f}")
        print(f"fit_resid_{tag} = {run.fit.max_resid:.3e}")
    return 0


if __name__ == "__main__":
    bench.run("e0", main)
