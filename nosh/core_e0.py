"""E0 of the core at one corner: the five-temperature fit of I_OUT for a code, and the trim to a target.

Used by the e0, osc, startup and track benches. `measure(sim, code)` runs benches/e0_core.sp once (a .dc sweep
of temperature from 70 C down to -20 C: 70, 47.5, 25, 2.5, -20 C) and fits ln(I_OUT) against 1/kT;
`trim(sim, target, runs)` searches the code whose fitted E0 is nearest the target (nosh.trim.search), reusing the
runs of codes that an earlier search of the same bench made.
"""

from __future__ import annotations

from dataclasses import dataclass

from .arrhenius import Fit, fit_e0
from .sim import Sim
from .spiceout import read_table
from .trim import Trim, search

FIT_TEMPS_C = (-20.0, 2.5, 25.0, 47.5, 70.0)
# The whole code range (design notes N0: the negative I_OUT once read at code 127 was the transient-op fall-back).
TRIM_LO, TRIM_HI = 0, 127
COLUMNS = ("iout", "d1", "g1", "s", "id1s", "id2s")


@dataclass(frozen=True)
class CoreRun:
    code: int
    fit: Fit
    rows: dict  # name -> tuple of values at FIT_TEMPS_C


def measure(sim: Sim, code: int) -> CoreRun:
    if not 0 <= code <= 127:
        raise ValueError(f"code {code} is outside 0..127")
    d = sim.workdir / f"code{code:03d}"
    sim.run(d.name, "e0_core.sp", {"code": code}, outputs=("e0.txt",))
    cols = [c[::-1] for c in read_table(d / "e0.txt", 2 * len(COLUMNS))]  # the sweep runs downwards
    temps = cols[0]
    if len(temps) != len(FIT_TEMPS_C) or any(abs(a - b) > 1e-6 for a, b in zip(temps, FIT_TEMPS_C)):
        raise ValueError(f"code {code}: the sweep gave temperatures {temps}, not {FIT_TEMPS_C}")
    rows = {name: tuple(cols[2 * i + 1]) for i, name in enumerate(COLUMNS)}
    return CoreRun(code, fit_e0(temps, rows["iout"]), rows)


def trim(sim: Sim, target_ev: float, runs: dict | None = None) -> tuple[Trim, dict]:
    """The trimmed code and every run made so far (code -> CoreRun); `runs` from an earlier search of the same
    bench at the same corner is reused and added to."""
    runs = {} if runs is None else runs

    def e0_of_code(code: int) -> float:
        if code not in runs:
            runs[code] = measure(sim, code)
        return runs[code].fit.e0_ev

    return search(e0_of_code, target_ev, TRIM_LO, TRIM_HI), runs
