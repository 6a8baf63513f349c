# ----------------------------------------------------------------------------
# nosh/chain.py: the chain bench's measurements over a run's pieces
# ----------------------------------------------------------------------------
"""Pieces come from Sim.run_continued (N1); the state log from rtl/nosh_counter_cosim.sv."""

from __future__ import annotations

import numpy as np

from .edges import rising_edges
from .osc import joined
from .sim import SimError

CNT_BITS = 22
STATE_FIELDS = 6  # rsyn wtog wsyn run cnt win


def pwl_from(points, t0: float) -> str:
    """PWL breakpoints 'time value ...' of the source given by absolute (time, value) points, seen from t0:
    its value at t0 (held before the first point, interpolated on a ramp), then every later point moved by -t0."""
    ts = [p[0] for p in points]
    if any(b <= a for a, b in zip(ts, ts[1:])):
        raise ValueError(f"PWL times {ts} do not increase")
    v0 = float(np.interp(t0, ts, [p[1] for p in points]))
    out = [(0.0, v0)] + [(t - t0, v) for t, v in points if t > t0]
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in out)


def counter_state_at(log_text: str, t_s: float) -> str:
    """The last state in the counter's log (lines 'time_ns rsyn wtog wsyn run cnt win') at or before t_s, as
    the six fields that nosh_counter_state.in takes.  Lines with unknown bits (x) are the start-up ones."""
    best = None
    for n, line in enumerate(log_text.splitlines(), 1):
        f = line.split()
        if len(f) != 1 + STATE_FIELDS:
            raise SimError(f"counter state log line {n}: {line!r} has not {1 + STATE_FIELDS} fields")
        if any(x.lower() in ("x", "z") for x in f[1:]):
            continue
        try:
            t_ns = float(f[0])
            vals = [int(x) for x in f[1:]]
        except ValueError:
            raise SimError(f"counter state log line {n}: {line!r} is not numbers") from None
        if t_ns <= t_s * 1e9:
            best = vals
    if best is None:
        raise SimError(f"the counter logged no known state at or before {t_s:.6g} s")
    return " ".join(str(v) for v in best)


def window_periods(pieces, osc_level: float, wclk_level: float) -> tuple[int, list]:
    """Rising edges of v(osc) in (w0, w1], w0 and w1 the rising edges of v(wclk); there must be two.  The pieces
    are joined where the next one starts (nosh.osc.joined)."""
    osc_edges = rising_edges(*joined(pieces, "v(osc)"), osc_level)
    w_edges = rising_edges(*joined(pieces, "v(wclk)"), wclk_level)
    if len(w_edges) != 2:
        raise SimError(f"wclk rose {len(w_edges)} times, not 2")
    return sum(1 for e in osc_edges if w_edges[0] < e <= w_edges[1]), w_edges


def cnt_at_end(piece, level: float) -> int:
    """cnt[21:0] from v(cnt21) .. v(cnt0) at the last point; a bit between the levels is an error."""
    cnt = 0
    for b in range(CNT_BITS - 1, -1, -1):
        v = float(piece.col(f"v(cnt{b})")[-1])
        if abs(v - level) < 0.25 * level:
            raise SimError(f"cnt{b} ends at {v:.3f} V, neither 0 nor 1 (unknown)")
        cnt = 2 * cnt + (v > level)
    return cnt
