# ----------------------------------------------------------------------------
# benches/iref_tc.py: E0 against I_REF's temperature coefficient (review RV10)
# ----------------------------------------------------------------------------
"""Design bench (make iref_tc, tt): the 0.05 and 0.15 eV codes trimmed with I_REF = 200 nA (as bench e0), then E0
from the five-temperature fit of ln I_OUT at those codes with I_REF = 200 nA (1 + alpha (T - 27 C)), alpha = -300, 0
and +300 ppm/K (benches/iref_tc_core.sp: a source with 1 Gohm beside it); E0's change per 100 ppm/K against
architecture 8.4's alpha T0 (k T0 / E0 - 1)."""

from nosh import bench
from nosh.arrhenius import err_pct
from nosh.core_e0 import measure, trim
from nosh.iref_tc import change_pct, estimate_pct
from nosh.sim import Sim

TARGETS = {"005": 0.05, "015": 0.15}
ALPHAS_PPM = (-300, 0, 300)


def main() -> int:
    sim = Sim.from_env()
    runs = {}
    for tag, target in TARGETS.items():
        t, runs = trim(sim, target, runs)
        print(f"# target {target} eV: code {t.code}, E0 {t.e0_ev:.5f} eV at I_REF 200 nA ({t.evaluations} runs)")
        print(f"code_{tag} = {t.code}")
        e0 = {}
        for ppm in ALPHAS_PPM:
            run = measure(sim, t.code, {"alpha": f"{ppm}e-6"}, name=f"tc{tag}_{ppm:+d}ppm", deck="iref_tc_core.sp")
            e0[ppm * 1e-6] = run.fit.e0_ev
            sign = "m" if ppm < 0 else "p" if ppm > 0 else ""
            print(f"# {tag}: alpha {ppm:+d} ppm/K: E0 {run.fit.e0_ev:.5f} eV (fit residual {run.fit.max_resid:.2e})")
            print(f"e0_{tag}_a{sign}{abs(ppm)}_ev = {run.fit.e0_ev:.6f}")
        # the source with alpha = 0 is the e0 bench's I_REF: both decks must give one E0
        print(f"# {tag}: alpha 0 against the trim's I_REF source: {err_pct(e0[0.0], t.e0_ev):+.4f} %")
        print(f"e0_{tag}_change_pct_per_100ppm = {change_pct(e0):.4f}")
        print(f"e0_{tag}_estimate_pct_per_100ppm = {estimate_pct(e0[0.0]):.4f}")
    return 0


if __name__ == "__main__":
    bench.run("iref_tc", main)
