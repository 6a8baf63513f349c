# ----------------------------------------------------------------------------
# nosh/settings.py: ashift and thr for an n, E0 and shelf life
# ----------------------------------------------------------------------------
"""Exact integers, as the logic computes them; thr is rounded down, so the flag comes at or before the shelf life."""

from __future__ import annotations

import math
from dataclasses import dataclass

from .arrhenius import K_EV, ZERO_C_K

WINDOW_S = 60
CNT_MAX = 2**22 - 1          # cnt[21:0] saturates
N2_PRESHIFT = 21             # n = 2 forms cnt^2 x 2^21 before the shift
ACC_MAX = 2**64 - 1          # acc[63:0] and each increment saturate
THR_LSB = 2**48              # flag = acc[63:48] >= thr
THR_MAX = 2**16 - 1
ASHIFT_MAX = 63


def window_count(f_hz: float) -> int:
    """Pulses in one 60 s window, saturated to cnt's 22 bits."""
    if not f_hz > 0:
        raise ValueError(f"f {f_hz} Hz is not positive")
    return min(math.floor(f_hz * WINDOW_S), CNT_MAX)


def power(cnt: int, n: int) -> int:
    """cnt^2 x 2^21 for n = 2, cnt^3 for n = 3 (both within 66 bits)."""
    if n == 2:
        return cnt * cnt << N2_PRESHIFT
    if n == 3:
        return cnt ** 3
    raise ValueError(f"n = {n}: the logic has n = 2 and n = 3")


def increment(cnt: int, n: int, ashift: int) -> int:
    if not 0 <= ashift <= ASHIFT_MAX:
        raise ValueError(f"ashift {ashift} is outside 0..{ASHIFT_MAX}")
    return min(power(cnt, n) >> ashift, ACC_MAX)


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
    ashift: int
    thr: int
    flag_days_ref: float   # time to the flag, held at the reference temperature
    flag_days_hot: float   # the same, held at the hot end


def choose(f_ref_hz: float, f_hot_hz: float, n: int, days: float) -> Setting:
    """The smallest ashift for which acc does not saturate in `days` held at the hot end, and the thr that
    acc[63:48] reaches in `days` at the reference temperature."""
    windows = round(days * 86400 / WINDOW_S)
    if windows < 1:
        raise ValueError(f"a shelf life of {days} days is shorter than one window")
    c_ref, c_hot = window_count(f_ref_hz), window_count(f_hot_hz)
    a = next((a for a in range(ASHIFT_MAX + 1) if windows * increment(c_hot, n, a) <= ACC_MAX), None)
    if a is None:
        raise ValueError(f"n = {n}, cnt {c_hot}: acc saturates within {days} days even at ashift {ASHIFT_MAX}")
    i_ref, i_hot = increment(c_ref, n, a), increment(c_hot, n, a)
    thr = windows * i_ref // THR_LSB
    if not 1 <= thr <= THR_MAX:
        raise ValueError(f"n = {n}, {days} days: thr {thr} is outside 1..{THR_MAX} at ashift {a}")
    flag = lambda inc: math.ceil(thr * THR_LSB / inc) * WINDOW_S / 86400
    return Setting(n, days, c_ref, c_hot, a, thr, flag(i_ref), flag(i_hot))
