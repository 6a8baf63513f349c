# ----------------------------------------------------------------------------
# nosh/osc.py: oscillator frequency of the whole chain at one code
# ----------------------------------------------------------------------------
"""f counts periods across the joins of pieces; currents average only periods inside one piece (N1)."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .edges import rising_edges
from .sim import Sim, SimError

C_STAGE_F = 0.21e-12
STAGES = 5
RUN_PERIODS = 12
SETTLE_EDGES = 2
MIN_PERIODS = 3


@dataclass(frozen=True)
class OscRun:
    code: int
    temp_c: float
    f_hz: float
    iout_a: float | None    # None where the run was asked for f alone (frequency(..., currents=False))
    ia_a: float | None
    id_a: float | None
    periods: int
    pieces: int

    @property
    def k(self) -> float:
        """f / I_OUT in Hz per A: 1 / (5 C_L vdda) for an ideal ring."""
        return self.f_hz / self.iout_a


def expected_period(iout_a: float, vdd: float) -> float:
    if not iout_a > 0:
        raise ValueError(f"I_OUT {iout_a} A gives no period")
    return STAGES * C_STAGE_F * vdd / iout_a


def _charge(t: np.ndarray, i: np.ndarray, a: float, b: float) -> float:
    """Integral of i over [a, b] (trapezoids, ends interpolated)."""
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    return float(np.interp(b, t, q) - np.interp(a, t, q))


def joined(pieces, name: str):
    """Time in the whole run and the values of `name`, the pieces joined where the next one starts."""
    ts, vs = [], []
    for k, p in enumerate(pieces):
        t = p.t
        keep = t < pieces[k + 1].t0 if k + 1 < len(pieces) else np.ones(len(t), bool)
        ts.append(t[keep])
        vs.append(p.col(name)[keep])
    return np.concatenate(ts), np.concatenate(vs)


def periods(pieces, level: float, settle_edges: int = SETTLE_EDGES):
    """Whole periods of v(osc) over the joined run: (start, end) of each interval between two rising edges,
    after the first `settle_edges` rising edges."""
    edges = rising_edges(*joined(pieces, "v(osc)"), level)[settle_edges:]
    return list(zip(edges, edges[1:]))


# Sign of each measured current as ngspice gives it: I_OUT leaves the oscillator's input through Vm (iout to
# iin), so i(Vm) < 0; the supplies' currents pass Via and Vid from the source to the circuit, so i(Via) > 0. Vid
# carries the IP's own vddd current alone: the bench's load cell has its own source (benches/osc_load.spice).
CURRENTS = (("i(vm)", -1.0), ("i(via)", 1.0), ("i(vid)", 1.0))


def measure(pieces, level: float, currents=CURRENTS):
    """f, and the means of `currents` (I_OUT, vdda's and the IP's vddd current) over the whole periods of the
    run, each positive as it flows in the circuit; a mean of the wrong sign is an error."""
    per = periods(pieces, level)
    if len(per) < MIN_PERIODS:
        raise SimError(f"the run gave {len(per)} whole oscillator periods, fewer than {MIN_PERIODS}")
    f = len(per) / (per[-1][1] - per[0][0])
    if not currents:
        return f, [], len(per)
    # Currents are averaged only over the periods that lie inside one piece: across a join the run restarts from
    # an operating point, and at sub-nA levels the means over periods that span joins came out up to 60 % high
    # (I_OUT at 0.24 nA, -20 C, 8 pieces; design notes N1), while the edges, and so f, were not moved.
    inner = [(a, b, k) for a, b in per for k, p in enumerate(pieces)
             if p.t0 <= a and b < (pieces[k + 1].t0 if k + 1 < len(pieces) else np.inf)]
    if not inner:
        raise SimError(f"none of the {len(per)} whole periods lies inside one piece of the run")
    span = sum(b - a for a, b, _ in inner)
    means = []
    for name, sign in currents:
        q = sum(_charge(pieces[k].t, pieces[k].col(name), a, b) for a, b, k in inner)
        mean = sign * q / span
        if not mean > 0:
            raise SimError(f"the mean of {name} over the periods, {sign * mean:.4g} A, has the wrong sign")
        means.append(mean)
    return f, means, len(per)


def frequency(sim: Sim, code: int, temp_c: float, iout_dc_a: float, name: str = "",
              params: dict | None = None, run_periods: int = RUN_PERIODS, currents: bool = True) -> OscRun:
    """f of the whole chain at `code` and `temp_c`; `params` sets more of the deck's parameters (vdd, vddd, iref);
    the run lasts `run_periods` expected periods. With currents=False only f is measured (the current means need
    whole periods inside one piece of the run, which a run that ngspice stops often may not give)."""
    params = params or {}
    vdd = float(params.get("vdd", sim.env.get("SIGNOFF_VDD", "1.2")))
    t = expected_period(iout_dc_a, vdd)
    pieces = sim.run_continued(name or f"osc_c{code:03d}_t{temp_c:+06.1f}", "osc_f.sp",
                               {**params, "code": code, "tstep": f"{t / 400:.4g}"}, run_periods * t,
                               first_extra=".ic v(xcco.n1)=0\n", temp=temp_c)
    if not currents:
        f, _, n = measure(pieces, vdd / 2, currents=())
        return OscRun(code, temp_c, f, None, None, None, n, len(pieces))
    f, (io, ia, idd), n = measure(pieces, vdd / 2)
    return OscRun(code, temp_c, f, io, ia, idd, n, len(pieces))
