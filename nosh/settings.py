# ----------------------------------------------------------------------------
# nosh/settings.py: nsel, ashift and thr for an n, E0 and shelf life
# ----------------------------------------------------------------------------
"""Exact integers, as the logic computes them: increment = min(2^64 - 1, floor(cnt^n x 2^(21 (3 - n) - ashift))),
flag = acc[63:48] >= thr. thr is rounded down, so the flag comes at or before the shelf life."""

from __future__ import annotations

import math
from dataclasses import dataclass

from .arrhenius import K_EV, ZERO_C_K

WINDOW_S = 60
CNT_MAX = 2**22 - 1          # cnt[21:0] saturates
NORM = 21                    # per-n normalisation cnt^n x 2^(21 (3 - n))
ACC_MAX = 2**64 - 1          # acc[63:0] and each increment saturate
THR_LSB = 2**48              # flag = acc[63:48] >= thr
THR_MAX = 2**16 - 1
THR_MIN = 1000               # flag step 0.1 % (architecture 8.1, review B4)
ASHIFT_MIN, ASHIFT_MAX = -64, 63
N_MODES = (1, 2, 3, 4)       # nsel[1:0] = n - 1


def window_count(f_hz: float) -> int:
    """Pulses in one 60 s window, saturated to cnt's 22 bits."""
    if not f_hz > 0:
        raise ValueError(f"f {f_hz} Hz is not positive")
    return min(math.floor(f_hz * WINDOW_S), CNT_MAX)


def exact(cnt: int, n: int, ashift: int) -> int:
    """floor(cnt^n x 2^(21 (3 - n) - ashift)), unsaturated."""
    if n not in N_MODES:
        raise ValueError(f"n = {n}: the logic has n = 1..4")
    if not ASHIFT_MIN <= ashift <= ASHIFT_MAX:
        raise ValueError(f"ashift {ashift} is outside {ASHIFT_MIN}..{ASHIFT_MAX}")
    if not 0 <= cnt <= CNT_MAX:
        raise ValueError(f"cnt {cnt} is outside 0..{CNT_MAX}")
    e = NORM * (3 - n) - ashift
    return cnt**n << e if e >= 0 else cnt**n >> -e


def increment(cnt: int, n: int, ashift: int) -> int:
    return min(exact(cnt, n, ashift), ACC_MAX)


def f_at(temps_c, f_hz, t_c: float) -> float:
    """f at t_c: ln f interpolated linearly in 1/kT between the two points around it (no extrapolation)."""
    pts = sorted(zip(temps_c, f_hz))
    if len(pts) < 2 or any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise ValueError(f"temperatures {list(temps_c)} are fewer than two or repeat")
    if any(not f > 0 for _, f in pts):
        raise ValueError(f"f {list(f_hz)} is not positive everywhere")
    if not pts[0][0] <= t_c <= pts[-1][0]:
        raise ValueError(f"{t_c} C is outside {pts[0][0]}..{pts[-1][0]} C")
    x = lambda t: 1.0 / (K_EV * (t + ZERO_C_K))
    for (t0, f0), (t1, f1) in zip(pts, pts[1:]):
        if t0 <= t_c <= t1:
            w = (x(t_c) - x(t0)) / (x(t1) - x(t0))
            return math.exp(math.log(f0) + w * (math.log(f1) - math.log(f0)))
    raise AssertionError("unreachable")


@dataclass(frozen=True)
class Setting:
    n: int
    days: float
    cnt_ref: int
    cnt_hot: int
    cnt_cold: int
    ashift: int
    thr: int
    flag_days_ref: float   # time to the flag, held at the reference temperature (inf: never)
    flag_days_hot: float   # the same, held at the hot end
    fails: str             # the conditions of the rule that this setting misses ('' when it meets them all)

    @property
    def nsel(self) -> int:
        return self.n - 1


def choose(f_ref_hz: float, f_hot_hz: float, f_cold_hz: float, n: int, days: float) -> Setting:
    """The smallest ashift (the finest thr) for which thr <= 65,535 and the increment held at the hot end does not
    saturate, with thr = what acc[63:48] reaches in `days` at the reference temperature. The rule also asks
    thr >= 1,000 (flag step 0.1 %) and a cold-end increment above 0; a setting that misses a condition is returned
    with the conditions in `fails`, never dropped."""
    windows = round(days * 86400 / WINDOW_S)
    if windows < 1:
        raise ValueError(f"a shelf life of {days} days is shorter than one window")
    if n not in N_MODES:
        raise ValueError(f"n = {n}: the logic has n = 1..4")
    c_ref, c_hot, c_cold = window_count(f_ref_hz), window_count(f_hot_hz), window_count(f_cold_hz)
    ok = lambda a: windows * exact(c_ref, n, a) // THR_LSB <= THR_MAX and exact(c_hot, n, a) <= ACC_MAX
    a = next((a for a in range(ASHIFT_MIN, ASHIFT_MAX + 1) if ok(a)), ASHIFT_MAX)
    fails = []
    if not ok(a):
        fails.append("thr > 65,535 or the 70 C increment saturates at every ashift")
    i_ref, i_hot = increment(c_ref, n, a), increment(c_hot, n, a)
    thr = min(windows * i_ref // THR_LSB, THR_MAX)
    if thr < THR_MIN:
        fails.append(f"thr < {THR_MIN:,}")
    if increment(c_cold, n, a) == 0:
        fails.append("-20 C increment 0")
    flag = lambda inc: math.ceil(thr * THR_LSB / inc) * WINDOW_S / 86400 if inc > 0 else math.inf
    return Setting(n, days, c_ref, c_hot, c_cold, a, thr, flag(i_ref), flag(i_hot), "; ".join(fails))
