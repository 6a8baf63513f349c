# ----------------------------------------------------------------------------
# benches/supply.py: E0 and I_OUT over the supply at the corner's own trim
# ----------------------------------------------------------------------------
"""Rows e0_supply_005, e0_supply_015, iout_supply (architecture 8.2 step 1, review RR1); nosh/supply.py measures.

The 0.05 and 0.15 eV codes are trimmed at the corner's own supply (vdda = vddd = the corner's vdd), each search
starting at the corner's listed code of spice/nosh_codes.spice (nosh.core_e0.trims: the code that a search from the
range's ends gives). Each trimmed code is then swept at 1.08 and 1.32 V (both
supplies), the five-temperature fit (nosh.core_e0.measure); a supply equal to the corner's is the trim's own sweep,
not a second one. I_OUT at -20 and 70 C comes from the same sweeps at the 0.15 eV code.

Sweeps (each one operating point and its two .dc temp runs, two at a time): the two listed codes, then the trim's
steps (one or two a target where E0 is nearly straight in the code and the listed code is near), then two codes at
each supply end that is not the corner's: at tt 2 + steps + 4, at slow and fast 2 + steps + 2. The log's `sweeps`
counts them."""

import os
from concurrent.futures import ThreadPoolExecutor

from nosh import bench
from nosh.arrhenius import err_pct
from nosh.core_e0 import FIT_TEMPS_C, measure, trims
from nosh.sim import Sim, SimError
from nosh.supply import (IOUT_TEMPS_C, SUPPLY_ENDS, e0_drift_pct, iout_change_pct, iout_slope_pct,
                         worst_abs)

TARGETS = {"005": 0.05, "015": 0.15}


def corner_supply() -> float:
    """The corner's vdda, which is also its vddd (signoff's SIGNOFF_VDD and SIGNOFF_VDDD)."""
    try:
        vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    except KeyError as missing:
        raise SimError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    if abs(vdd - vddd) > 5e-4:
        raise ValueError(f"the corner's vdd {vdd} V and vddd {vddd} V differ; this bench trims at vdda = vddd")
    return vdd


def main() -> int:
    sim = Sim.from_env()
    v0 = corner_supply()
    found, runs = trims(sim, TARGETS.values(), workers=2)
    sweeps = len(runs)
    trimmed = {tag: found[t] for tag, t in TARGETS.items()}
    for tag, t in trimmed.items():
        print(f"# {TARGETS[tag]} eV at the corner's {v0:.2f} V: code {t.code}, E0 {t.e0_ev:.6f} eV"
              f" ({err_pct(t.e0_ev, TARGETS[tag]):+.3f} %), search from code {t.trace[0][0]}: {t.evaluations} sweeps"
              + (f", clipped {t.clipped}" if t.clipped else ""))
        print(f"code_{tag} = {t.code}")
    # every sweep at each supply end that is not the corner's own
    other = [v for v in SUPPLY_ENDS if abs(v - v0) > 5e-4]
    jobs = [(tag, v) for tag in TARGETS for v in other]

    def sweep(job):
        tag, v = job
        code = trimmed[tag].code
        return measure(sim, code, {"vdd": v, "vddd": v}, name=f"code{code:03d}_{v:.2f}V")

    with ThreadPoolExecutor(max_workers=2) as ex:
        done = dict(zip(jobs, ex.map(sweep, jobs)))
    sweeps += len(jobs)
    at = {tag: {v0: runs[trimmed[tag].code], **{v: done[(tag, v)] for v in other}} for tag in TARGETS}
    for tag in TARGETS:
        for v, run in sorted(at[tag].items()):
            print(f"#   {TARGETS[tag]} eV, code {run.code}, {v:.2f} V: E0 {run.fit.e0_ev:.6f} eV, I_OUT "
                  + ", ".join(f"{tc:g} C {i:.4e} A" for tc, i in zip(FIT_TEMPS_C, run.rows["iout"])))
        drift = e0_drift_pct(trimmed[tag].e0_ev, {v: r.fit.e0_ev for v, r in at[tag].items()})
        for v, d in drift.items():
            print(f"e0_{tag}_{'lv' if v == SUPPLY_ENDS[0] else 'hv'}_pct = {d:.4f}")
        print(f"e0_{tag}_pct = {worst_abs(drift):.4f}")
    iout = {v: dict(zip(FIT_TEMPS_C, r.rows["iout"])) for v, r in at["015"].items()}
    change = iout_change_pct(iout)
    for tc in IOUT_TEMPS_C:
        name = "m20" if tc < 0 else f"{tc:g}"
        print(f"iout_{name}_slope_pct = {iout_slope_pct(iout, tc):.4f}")
        print(f"iout_{name}_pct = {change[tc]:.4f}")
    print(f"iout_pct = {worst_abs(change):.4f}")
    print(f"sweeps = {sweeps}")
    return 0


if __name__ == "__main__":
    bench.run("supply", main)
