# ----------------------------------------------------------------------------
# benches/supply_sens.py: E0 and I_OUT over the supply at one corner
# ----------------------------------------------------------------------------
"""Design bench (RV5, RR1, architecture 8.2 step 1; make supply_sens runs it at tt, slow and fast).

The 0.05 and 0.15 eV codes are trimmed at the corner's own supply. At each code the core's five-temperature sweep
runs at four supplies: both at 1.08 V, both at 1.32 V, vdda alone at 1.32 V (vddd 1.08 V) and vddd alone at
1.32 V (vdda 1.08 V). Figures:
  e0_TAG_lv_pct, e0_TAG_hv_pct  E0 at 1.08 / 1.32 V against the trimmed E0 (the corner's supply), %
  e0_TAG_sup_pct                the larger of the two in size, with its sign (budget 2 %)
  iout_TAG_m20_pct, _25, _70    I_OUT(1.32 V) / I_OUT(1.08 V) - 1, both supplies together, %
  iout_TAG_T_vdda_pct, _vddd    the same with one supply moved, the other at 1.08 V
  iout_TAG_sup_pct              the larger in size of the -20 and 70 C figures, both together (budget 2 %)
  f_sens_pct_v, k_sens_pct_v    f and f / I_OUT at 25 C, 0.15 eV code, both supplies, %/V over the mean (I_OUT:
                                the DC sweep's at 25 C)
TAG is 005 or 015; 25 C is the fit sweep's middle point (the sweep runs at -20, 2.5, 25, 47.5, 70 C)."""

from concurrent.futures import ThreadPoolExecutor

from nosh.core_e0 import FIT_TEMPS_C, measure, trims
from nosh.osc import frequency
from nosh import bench
from nosh.sim import Sim

LOW, HIGH = 1.08, 1.32
TEMPS = (-20.0, 25.0, 70.0)
TARGETS = {"005": 0.05, "015": 0.15}
# (name, vdda, vddd): the base, both moved, each moved alone
SUPPLIES = (("lv", LOW, LOW), ("hv", HIGH, HIGH), ("vdda", HIGH, LOW), ("vddd", LOW, HIGH))
# at most two ngspice runs at once
WORKERS = 2


def pct(new: float, ref: float) -> float:
    return 100 * (new / ref - 1)


def worst(*v: float) -> float:
    """The value largest in size, with its sign; the first of equals."""
    return max(v, key=abs)


def tname(tc: float) -> str:
    return "m20" if tc < 0 else f"{tc:g}"


def main() -> int:
    sim = Sim.from_env()
    found, _ = trims(sim, TARGETS.values(), workers=WORKERS)
    jobs = [(tag, s) for tag in TARGETS for s in SUPPLIES]
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        res = dict(zip(jobs, ex.map(
            lambda j: measure(sim, found[TARGETS[j[0]]].code, {"vdd": j[1][1], "vddd": j[1][2]},
                              name=f"sup{j[0]}_{j[1][0]}"), jobs)))
    for tag, target in TARGETS.items():
        t = found[target]
        print(f"code_{tag} = {t.code}")
        print(f"e0_{tag}_trim_ev = {t.e0_ev:.6f}")
        runs = {s[0]: res[(tag, s)] for s in SUPPLIES}
        for name, va, vd in SUPPLIES:
            r = runs[name]
            print(f"# {tag}: vdda {va:.2f} V, vddd {vd:.2f} V: E0 {r.fit.e0_ev:.6f} eV; I_OUT "
                  + ", ".join(f"{r.rows['iout'][FIT_TEMPS_C.index(tc)]:.5e} A at {tc:g} C" for tc in TEMPS))
        lv = pct(runs["lv"].fit.e0_ev, t.e0_ev)
        hv = pct(runs["hv"].fit.e0_ev, t.e0_ev)
        print(f"e0_{tag}_lv_pct = {lv:.4f}")
        print(f"e0_{tag}_hv_pct = {hv:.4f}")
        print(f"e0_{tag}_sup_pct = {worst(lv, hv):.4f}")
        ends = {}
        for tc in TEMPS:
            i = FIT_TEMPS_C.index(tc)
            base = runs["lv"].rows["iout"][i]
            for name in ("hv", "vdda", "vddd"):
                v = pct(runs[name].rows["iout"][i], base)
                key = f"iout_{tag}_{tname(tc)}" + ("" if name == "hv" else f"_{name}")
                print(f"{key}_pct = {v:.4f}")
                if name == "hv" and tc in (-20.0, 70.0):
                    ends[tc] = v
        print(f"iout_{tag}_sup_pct = {worst(ends[-20.0], ends[70.0]):.4f}")
    # the ring's own part at 25 C (the rate goes as f^n): f and f / I_OUT at the 0.15 eV code
    code = found[TARGETS["015"]].code
    # f from the transient; I_OUT from the same code's DC sweep at 25 C (the transient's current means need whole
    # periods inside one piece of the run, and at slow, 1.32 V ngspice stopped 16 times in 12 periods)
    f, k = {}, {}
    for name, va, vd in SUPPLIES[:2]:
        i25 = res[("015", (name, va, vd))].rows["iout"][FIT_TEMPS_C.index(25.0)]
        run = frequency(sim, code, 25.0, i25, name=f"osc_{name}", params={"vdd": va, "vddd": vd}, currents=False)
        f[name], k[name] = run.f_hz, run.f_hz / i25
        print(f"# {va:.2f} V, 25 C: f {run.f_hz:.3f} Hz in {run.periods} periods, {run.pieces} piece(s); "
              f"I_OUT {i25:.5e} A (DC)")

    def sens(lo: float, hi: float) -> float:
        return 100 * (hi - lo) / (0.5 * (hi + lo)) / (HIGH - LOW)

    print(f"f_sens_pct_v = {sens(f['lv'], f['hv']):.3f}")
    print(f"k_sens_pct_v = {sens(k['lv'], k['hv']):.3f}")
    return 0


if __name__ == "__main__":
    bench.run("supply_sens", main)
