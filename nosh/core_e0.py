# ----------------------------------------------------------------------------
# nosh/core_e0.py: the core's five-temperature E0 fit and code trim
# ----------------------------------------------------------------------------
"""A sweep is two runs: the operating point at its start temperature, from the typical guess, then the two sweeps
from that solution given whole as .nodeset (design notes J9). A sweep that fails starts again from 47.5 C, then
2.5 C (N6, N17); trim reuses earlier runs; trims runs the searches of several targets side by side (one ngspice
run a thread), each code simulated once."""

from __future__ import annotations

import re
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .arrhenius import Fit, fit_e0
from .sim import NO_DC, ROOT, Sim, SimError, state_ic
from .spiceout import read_table
from .spiceraw import read_raw
from .trim import Trim, search, search_from

FIT_TEMPS_C = (-20.0, 2.5, 25.0, 47.5, 70.0)
# Where the sweeps start: a step that Newton cannot finish from one start it finishes from another (design notes N6).
START_TEMPS_C = (25.0, 47.5, 2.5)
# Voids after which a sweep starts again from the next start: no DC solution (N6), or a singular matrix met on
# the way to the first point (N17); the run stays void, and its values are never read.
RESTART_ON = (NO_DC, "singular matrix")
# The whole code range (design notes N0: the negative I_OUT once read at code 127 was the transient-op fall-back).
TRIM_LO, TRIM_HI = 0, 127
COLUMNS = ("iout", "d1", "g1", "s", "id1s", "id2s", "viout", "d5")
# The sweep decks' first guess, the typical solution (make opguess): the operating-point run starts from it, and
# the sweep run takes that run's whole solution in its place.
GUESS = re.compile(r"^\.include \$ROOT/build/opguess/core_nodeset\.spice$", re.MULTILINE)


def op_deck(src: str) -> str:
    """The sweep deck `src` with one operating point, written whole to op.raw, in place of its .control block
    (the run sets the temperature)."""
    if src.count(".control\n") != 1 or len(GUESS.findall(src)) != 1:
        raise SimError("a core sweep deck needs one .control block and one typical-guess .include")
    return src[:src.index(".control\n")] + ".control\nset num_threads=1\nop\nwrite $RUNDIR/op.raw\n.endc\n.end\n"


def swept_from(src: str, nodeset: Path) -> str:
    """The sweep deck `src` starting from the solution in `nodeset` in place of the typical guess."""
    text, n = GUESS.subn(f".include {nodeset}", src)
    if n != 1:
        raise SimError("a core sweep deck needs one typical-guess .include")
    return text


@dataclass(frozen=True)
class CoreRun:
    code: int
    fit: Fit
    rows: dict  # name -> tuple of values at FIT_TEMPS_C


def measure(sim: Sim, code: int, params: dict | None = None, name: str = "", deck: str = "e0_core.sp") -> CoreRun:
    """The sweep at `code`; `params` sets more of the deck's parameters (vdd, vddd, iref), in a run named `name`;
    `deck` is e0_core.sp or a deck that writes the same two tables (iref_tc_core.sp)."""
    if not 0 <= code <= 127:
        raise ValueError(f"code {code} is outside 0..127")
    base = name or f"code{code:03d}"
    src = (ROOT / "benches" / deck).read_text()
    for start in START_TEMPS_C:
        d = sim.workdir / (base if start == START_TEMPS_C[0] else f"{base}_from{start:g}")
        p = {**(params or {}), "code": code, "tstart": start}
        try:
            # the operating point at the start: its first point is nearly all of a sweep's time, where the sweeps
            # from its solution take a few Newton steps a point (J9)
            (d / "op").mkdir(parents=True, exist_ok=True)
            (d / "op" / "op_deck.sp").write_text(op_deck(src))
            sim.run(f"{d.name}/op", d / "op" / "op_deck.sp", p, outputs=("op.raw",), temp=start)
            names, data = read_raw(d / "op" / "op.raw")
            nodeset = d / "op" / "op_nodeset.spice"
            nodeset.write_text(f"* the operating point of run {d.name}/op at {start:g} C (nosh/core_e0.py)\n"
                               + state_ic(names, data[-1], card=".nodeset"))
            (d / "sweep_deck.sp").write_text(swept_from(src, nodeset))
            sim.run(d.name, d / "sweep_deck.sp", p, outputs=("e0_down.txt", "e0_up.txt"))
            break
        except SimError as e:
            if not any(r in str(e) for r in RESTART_ON) or start == START_TEMPS_C[-1]:
                raise
    points = {}  # temperature -> values of COLUMNS; the two sweeps share their first point
    for part in ("e0_down.txt", "e0_up.txt"):
        cols = read_table(d / part, 2 * len(COLUMNS))
        for k, tc in enumerate(cols[0]):
            points[round(tc, 6)] = [cols[2 * i + 1][k] for i in range(len(COLUMNS))]
    missing = [tc for tc in FIT_TEMPS_C if tc not in points]
    if missing:
        raise ValueError(f"code {code}: the sweeps gave no point at {missing} C")
    rows = {n: tuple(points[tc][i] for tc in FIT_TEMPS_C) for i, n in enumerate(COLUMNS)}
    return CoreRun(code, fit_e0(FIT_TEMPS_C, rows["iout"]), rows)


def trim(sim: Sim, target_ev: float, runs: dict | None = None) -> tuple[Trim, dict]:
    """The trimmed code and every run made so far (code -> CoreRun); `runs` from an earlier search of the same
    bench at the same corner is reused and added to."""
    runs = {} if runs is None else runs

    def e0_of_code(code: int) -> float:
        if code not in runs:
            runs[code] = measure(sim, code)
        return runs[code].fit.e0_ev

    return search(e0_of_code, target_ev, TRIM_LO, TRIM_HI), runs


class SharedRuns:
    """code -> CoreRun for searches that run side by side: each code is simulated once, in the thread that asks
    for it first; a thread that asks for a code being simulated waits for that run (and gets its error)."""

    def __init__(self, sim: Sim):
        self.sim = sim
        self._lock = threading.Lock()
        self._runs: dict[int, Future] = {}

    def get(self, code: int) -> CoreRun:
        with self._lock:
            fut = self._runs.get(code)
            mine = fut is None
            if mine:
                fut = self._runs[code] = Future()
        if mine:
            try:
                fut.set_result(measure(self.sim, code))
            except BaseException as e:  # handed to every thread that waits for this code
                fut.set_exception(e)
        return fut.result()

    def done(self) -> dict:
        """code -> CoreRun of every run that gave a result."""
        with self._lock:
            futs = dict(self._runs)
        return {c: f.result() for c, f in sorted(futs.items()) if f.done() and f.exception() is None}


def trims(sim: Sim, targets, workers: int = 3, start: tuple[int, int] | None = None) -> tuple[dict, dict]:
    """{target: Trim} and every run made (code -> CoreRun): both ends of the code range first (every search starts
    there), then one search a target, side by side. Each search is the one trim() makes; only the order in time of
    the simulations differs, and the result depends only on the E0 values (nosh/trim.py). With `start` (two codes,
    the typical design codes), every search starts its secant from those two codes instead (nosh.trim.search_from:
    the same code wherever E0 rises with the code), and they are simulated first."""
    targets = list(targets)
    runs = SharedRuns(sim)
    first = (TRIM_LO, TRIM_HI) if start is None else tuple(start)

    def one(target: float) -> Trim:
        e0 = lambda code: runs.get(code).fit.e0_ev  # noqa: E731
        if start is None:
            return search(e0, target, TRIM_LO, TRIM_HI)
        return search_from(e0, target, first, TRIM_LO, TRIM_HI)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        list(ex.map(runs.get, first))
        found = list(ex.map(one, targets))
    return dict(zip(targets, found)), runs.done()
