"""E0 of the core at one corner: the five-temperature fit of I_OUT for a code, and the trim to a target.

Used by the e0, osc, startup and track benches. `measure(sim, code)` runs benches/e0_core.sp once (a .dc sweep
of temperature at -20, 2.5, 25, 47.5 and 70 C) and fits ln(I_OUT) against 1/kT; `trim(sim, target)` searches the
code whose fitted E0 is nearest the target (nosh.trim.search).
"""

from __future__ import annotations

from dataclasses import dataclass

from .arrhenius import Fit, fit_e0
from .sim import Sim
from .spiceout import read_table
from .trim import Trim, search

FIT_TEMPS_C = (-20.0, 2.5, 25.0, 47.5, 70.0)
# The trim searches codes 0..110: above about 110 I_OUT at -20 C falls to a few pA at the slow corner, where
# leakage sets it and no E0 can be fitted; the targets 0.05..0.15 eV lie at codes 25..100 at every corner.
TRIM_LO, TRIM_HI = 0, 110
COLUMNS = ("iout", "d1", "g1", "s", "id1s", "id2s")


@dataclass(frozen=True)
class CoreRun:
    code: int
    fit: Fit
    rows: dict  # name -> tuple of values at FIT_TEMPS_C


def measure(sim: Sim, code: int) -> CoreRun:
    if not 0 <= code <= 127:
        raise ValueError(f"code {code} is outside 0..127")
    sim.run(f"code{code:03d}", "e0_core.sp", {"code": code}, outputs=("e0.txt",))
    cols = read_table(sim.workdir / f"code{code:03d}" / "e0.txt", 2 * len(COLUMNS))
    temps = cols[0]
    if len(temps) != len(FIT_TEMPS_C) or any(abs(a - b) > 1e-6 for a, b in zip(temps, FIT_TEMPS_C)):
        raise ValueError(f"code {code}: the sweep gave temperatures {temps}, not {FIT_TEMPS_C}")
    rows = {name: tuple(cols[2 * i + 1]) for i, name in enumerate(COLUMNS)}
    return CoreRun(code, fit_e0(temps, rows["iout"]), rows)


def trim(sim: Sim, target_ev: float) -> tuple[Trim, dict]:
    """The trimmed code and every run the search made (code -> CoreRun)."""
    runs: dict[int, CoreRun] = {}

    def e0_of_code(code: int) -> float:
        runs[code] = measure(sim, code)
        return runs[code].fit.e0_ev

    return search(e0_of_code, target_ev, TRIM_LO, TRIM_HI), runs
