# ----------------------------------------------------------------------------
# nosh/analog.py: E0 of the joined analog part from its frequency alone
# ----------------------------------------------------------------------------
"""The joined cell (spice/nosh_analog.spice, extracted whole) shows only its pins: I_OUT runs inside it, so the
code is trimmed on f, as a tester trims a part: E0 from f at -20 and 70 C (TRIM_TEMPS_C) at one code, the line
through it and the origin (E0 = e dV / eta with dV = code I_T R_u is nearly proportional to the code), the code
nearest the target on that line, checked against its neighbour where the measured E0 lies more than CHECK_STEPS
of a step from the target. The row's figure is then the fit of ln f at that code over FIT_TEMPS_C: -20, 25 and
70 C, the trim's two and the middle, so that a code costs three runs of the whole extraction.

Each run's length is RUN_PERIODS of the period expected from what was already measured at the corner (Runs.period):
the line code's f at the same temperature, moved along the line, or the code's own f at the trim temperatures
interpolated in 1/kT; only the line code's own runs start from the specification's equation at the typical E0 per
code. That equation alone was 1.7 times off at the slow corner's -20 C, so that runs there fell short of whole
periods and ran again three times as long (design notes J6)."""

from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from .arrhenius import K_EV, ZERO_C_K, fit_e0
from .osc import MIN_PERIODS, expected_period, periods
from .sim import Sim, SimError

FIT_TEMPS_C = (-20.0, 25.0, 70.0)
TRIM_TEMPS_C = (FIT_TEMPS_C[0], FIT_TEMPS_C[-1])
LINE_CODE = 57                 # near the 0.10 eV code at every corner
CHECK_STEPS = 0.4              # the neighbour is simulated when |E0(code) - target| exceeds this many steps
IREF_A = 200e-9
RUN_PERIODS = 8                # of the period that the estimate below gives
STEPS_PER_PERIOD = 300         # the run's largest time step, a fraction of that period
LONGER = 3                     # a run with too few periods is made again this many times as long
CODE_MAX = 127


def iout_estimate(code: int, temp_c: float, ev_per_code: float) -> float:
    """I_REF exp(-E0 / kT) with E0 = ev_per_code * code: the specification's equation at a code's nominal E0,
    which sets only the run's length and time step."""
    return IREF_A * math.exp(-ev_per_code * code / (K_EV * (temp_c + ZERO_C_K)))


def ring_ic_node(netlist_text: str) -> str:
    """The ring's first node as the deck names it: flat in the extraction (xcco_n1), hierarchical in the
    schematic (xcco.n1)."""
    return "xana.xcco_n1" if "xcco_n1" in netlist_text else "xana.xcco.n1"


def f_of_pieces(pieces, level: float) -> tuple[float, int]:
    """f over the whole periods of v(osc) in a continued run, and their number."""
    per = periods(pieces, level)
    if len(per) < MIN_PERIODS:
        raise SimError(f"{len(per)} whole periods of v(osc), fewer than {MIN_PERIODS}")
    return len(per) / (per[-1][1] - per[0][0]), len(per)


@dataclass(frozen=True)
class FRun:
    code: int
    temp_c: float
    f_hz: float
    periods: int
    pieces: int


def f_run(sim: Sim, code: int, temp_c: float, t: float, node: str) -> FRun:
    """f of the joined part at `code` and `temp_c`, the corner's supplies (benches/analog_f.sp), over RUN_PERIODS
    of the expected period `t`; where that holds fewer than MIN_PERIODS whole periods, it is run once more, LONGER
    times as long (at the same time step)."""
    vdd = float(sim.env.get("SIGNOFF_VDD", "1.2"))
    name = f"analog_c{code:03d}_t{temp_c:+06.1f}"
    for length, tag in ((RUN_PERIODS * t, ""), (LONGER * RUN_PERIODS * t, "_long")):
        pieces = sim.run_continued(name + tag, "analog_f.sp",
                                   {"code": code, "tstep": f"{t / STEPS_PER_PERIOD:.4g}"}, length,
                                   first_extra=f".ic v({node})=0\n", temp=temp_c)
        try:
            f, n = f_of_pieces(pieces, vdd / 2)
        except SimError:
            if tag:
                raise
            continue
        return FRun(code, temp_c, f, n, len(pieces))
    raise SimError(f"{name}: no run")   # not reached: the longer run returns or raises


def _inv_kt(temp_c: float) -> float:
    return 1.0 / (K_EV * (temp_c + ZERO_C_K))


def expected_f(code: int, temp_c: float, measured: dict, ev_per_code: float, vdd: float) -> float:
    """f expected at (code, temp_c) from `measured` {(code, temp): f}: the code's own f at both trim temperatures,
    ln f interpolated in 1/kT; else the line code's f at temp_c and at both trim temperatures, moved along the line
    (E0 = step * code, step from the line code's two-temperature E0); else the specification's equation at the
    typical E0 per code (iout_estimate) through the ring's nominal charge (nosh/osc.py)."""
    if (code, temp_c) in measured:
        return measured[(code, temp_c)]
    cold, hot = TRIM_TEMPS_C
    if (code, cold) in measured and (code, hot) in measured:
        w = (_inv_kt(temp_c) - _inv_kt(cold)) / (_inv_kt(hot) - _inv_kt(cold))
        return math.exp((1 - w) * math.log(measured[(code, cold)]) + w * math.log(measured[(code, hot)]))
    line = [(LINE_CODE, t) for t in TRIM_TEMPS_C]
    if (LINE_CODE, temp_c) in measured and all(p in measured for p in line):
        step = e0_two(*(measured[p] for p in line)) / LINE_CODE
        return measured[(LINE_CODE, temp_c)] * math.exp(-step * (code - LINE_CODE) * _inv_kt(temp_c))
    return 1.0 / expected_period(iout_estimate(code, temp_c, ev_per_code), vdd)


def e0_two(f_cold: float, f_hot: float) -> float:
    """E0 (eV) from f at the two trim temperatures."""
    return fit_e0(TRIM_TEMPS_C, (f_cold, f_hot)).e0_ev


def line_code(target: float, a: tuple[int, float], b: tuple[int, float]) -> tuple[int, float]:
    """The code nearest `target` on the line through (code, E0) points a and b, clipped to 0..127, and the line's
    E0 step per code."""
    (ca, ea), (cb, eb) = a, b
    if ca == cb or not eb > ea:
        raise ValueError(f"E0 from f does not rise between codes {ca} ({ea} eV) and {cb} ({eb} eV)")
    step = (eb - ea) / (cb - ca)
    code = round(ca + (target - ea) / step)
    return min(CODE_MAX, max(0, code)), step


def nearest(target: float, e0_of, code: int, step: float) -> int:
    """`code`, or its neighbour towards the target when that one's E0 lies nearer (E0 rises with the code)."""
    e = e0_of(code)
    if abs(e - target) <= CHECK_STEPS * step:
        return code
    other = code + 1 if e < target else code - 1
    if not 0 <= other <= CODE_MAX:
        return code
    return other if abs(e0_of(other) - target) < abs(e - target) else code


class Runs:
    """(code, temp) -> FRun, simulated on demand, several side by side."""

    def __init__(self, sim: Sim, ev_per_code: float, workers: int):
        self.sim, self.ev_per_code, self.workers = sim, ev_per_code, max(1, workers)
        self.node = ring_ic_node(sim.netlist.read_text())
        self.done: dict[tuple[int, float], FRun] = {}

    def period(self, code: int, temp_c: float) -> float:
        """The period expected at (code, temp_c) from the runs done so far (module docstring)."""
        f = {p: r.f_hz for p, r in self.done.items()}
        return 1.0 / expected_f(code, temp_c, f, self.ev_per_code, float(self.sim.env.get("SIGNOFF_VDD", "1.2")))

    def need(self, pairs) -> None:
        todo = sorted({p for p in pairs if p not in self.done})
        lengths = {p: self.period(*p) for p in todo}
        with ThreadPoolExecutor(max_workers=self.workers) as ex:
            for p, r in zip(todo, ex.map(lambda p: f_run(self.sim, p[0], p[1], lengths[p], self.node), todo)):
                self.done[p] = r

    def f(self, code: int, temp_c: float) -> float:
        self.need([(code, temp_c)])
        return self.done[(code, temp_c)].f_hz

    def e0_two(self, code: int) -> float:
        self.need([(code, t) for t in TRIM_TEMPS_C])
        return e0_two(*(self.f(code, t) for t in TRIM_TEMPS_C))


def trim_and_fit(sim: Sim, targets, ev_per_code: float, workers: int = 3) -> dict:
    """{target: (code, Fit of ln f over FIT_TEMPS_C, {temp: FRun})} at the corner."""
    runs = Runs(sim, ev_per_code, workers)
    a, b = (0, 0.0), (LINE_CODE, runs.e0_two(LINE_CODE))
    first = {tg: line_code(tg, a, b) for tg in targets}
    runs.need([(c, t) for c, _ in first.values() for t in TRIM_TEMPS_C])
    chosen = {tg: nearest(tg, runs.e0_two, c, step) for tg, (c, step) in first.items()}
    runs.need([(c, t) for c in chosen.values() for t in FIT_TEMPS_C])
    out = {}
    for tg, c in chosen.items():
        fs = [runs.f(c, t) for t in FIT_TEMPS_C]
        out[tg] = (c, fit_e0(FIT_TEMPS_C, fs), {t: runs.done[(c, t)] for t in FIT_TEMPS_C})
    return out
