# ----------------------------------------------------------------------------
# nosh/trim.py: the code whose measured E0 is nearest a target
# ----------------------------------------------------------------------------
"""Needs e0(lo) < e0(hi); ties go to the lower code; a target outside e0(lo)..e0(hi)
returns that end with clipped set."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable


class TrimError(ValueError):
    """The search cannot run: bad range, non-finite E0, or E0 not rising with the code."""


@dataclass(frozen=True)
class Trim:
    """Result of search.

    code         chosen code
    e0_ev        E0 at that code, as returned by e0_of_code
    evaluations  number of distinct codes simulated
    clipped      None, or "low" / "high" when the target lies below e0(lo) / above e0(hi)
    trace        (code, e0) of every simulation, in call order
    """

    code: int
    e0_ev: float
    evaluations: int
    clipped: str | None = None
    trace: tuple[tuple[int, float], ...] = ()


def search(
    e0_of_code: Callable[[int], float],
    target: float,
    lo: int = 0,
    hi: int = 127,
) -> Trim:
    """Return the code in [lo, hi] whose E0 is nearest to target (see module rules)."""
    if isinstance(lo, bool) or isinstance(hi, bool) or int(lo) != lo or int(hi) != hi:
        raise TrimError(f"lo and hi must be integers, got lo={lo!r}, hi={hi!r}")
    lo, hi = int(lo), int(hi)
    if lo >= hi:
        raise TrimError(f"need lo < hi, got lo={lo}, hi={hi}")
    target = float(target)
    if not math.isfinite(target):
        raise TrimError(f"target {target!r} is not a finite number")

    cache: dict[int, float] = {}
    trace: list[tuple[int, float]] = []

    def e0(code: int) -> float:
        if code not in cache:
            raw = e0_of_code(code)
            try:
                val = float(raw)
            except (TypeError, ValueError):
                raise TrimError(f"E0 at code {code} is not a number: {raw!r}") from None
            if not math.isfinite(val):
                raise TrimError(f"E0 at code {code} is not finite: {val!r}")
            cache[code] = val
            trace.append((code, val))
        return cache[code]

    def done(code: int, clipped: str | None = None) -> Trim:
        return Trim(code, cache[code], len(cache), clipped, tuple(trace))

    e_lo, e_hi = e0(lo), e0(hi)
    if not e_lo < e_hi:
        raise TrimError(
            f"E0 does not rise with the code: e0({lo}) = {e_lo!r} eV, e0({hi}) = {e_hi!r} eV"
        )
    if target < e_lo:
        return done(lo, "low")
    if target == e_lo:
        return done(lo)
    if target > e_hi:
        return done(hi, "high")

    a, b = lo, hi  # e0(a) < target <= e0(b)

    def probe(code: int) -> None:
        nonlocal a, b
        if a < code < b:
            if e0(code) < target:
                a = code
            else:
                b = code

    # Secant steps through the last two codes simulated (the ends at first), kept inside the bracket: on a
    # straight E0(code) the first lands on the nearest code or next to it, and the second closes the bracket.
    # Where two steps in a row leave more than half of the distance to the target, one bisection.
    last, slow = [lo, hi], 0
    miss = min(abs(e_lo - target), abs(e_hi - target))
    while b - a > 1:
        c1, c2 = last[-2], last[-1]
        if slow >= 2 or cache[c2] == cache[c1]:
            guess, slow = (a + b) // 2, 0
        else:
            guess = c2 + round((target - cache[c2]) * (c2 - c1) / (cache[c2] - cache[c1]))
        guess = min(max(guess, a + 1), b - 1)
        probe(guess)
        last.append(guess)
        slow = slow + 1 if abs(cache[guess] - target) > 0.5 * miss else 0
        miss = abs(cache[guess] - target)
    if target <= 0.5 * (cache[a] + cache[b]):
        return done(a)
    return done(b)


def search_from(
    e0_of_code: Callable[[int], float],
    target: float,
    start: tuple[int, int],
    lo: int = 0,
    hi: int = 127,
) -> Trim:
    """As search, but the secant starts from the two codes `start` (lo <= start[0] < start[1] <= hi, the typical
    design codes) in place of the range's ends: the same code, clip and rules for any E0 that rises with the code.
    An end of the range is simulated only when the steps reach it. Every E0 simulated must rise with the code, or
    TrimError (search checks the two ends only)."""
    if isinstance(lo, bool) or isinstance(hi, bool) or int(lo) != lo or int(hi) != hi:
        raise TrimError(f"lo and hi must be integers, got lo={lo!r}, hi={hi!r}")
    lo, hi = int(lo), int(hi)
    if lo >= hi:
        raise TrimError(f"need lo < hi, got lo={lo}, hi={hi}")
    try:
        c1, c2 = start
    except (TypeError, ValueError):
        raise TrimError(f"start must be two codes, got {start!r}") from None
    if any(isinstance(c, bool) or not isinstance(c, int) for c in (c1, c2)) or not lo <= c1 < c2 <= hi:
        raise TrimError(f"start must be two integer codes with {lo} <= first < second <= {hi}, got {start!r}")
    target = float(target)
    if not math.isfinite(target):
        raise TrimError(f"target {target!r} is not a finite number")

    cache: dict[int, float] = {}
    trace: list[tuple[int, float]] = []

    def e0(code: int) -> float:
        if code not in cache:
            raw = e0_of_code(code)
            try:
                val = float(raw)
            except (TypeError, ValueError):
                raise TrimError(f"E0 at code {code} is not a number: {raw!r}") from None
            if not math.isfinite(val):
                raise TrimError(f"E0 at code {code} is not finite: {val!r}")
            below = [c for c in cache if c < code]
            above = [c for c in cache if c > code]
            if (below and not cache[max(below)] < val) or (above and not val < cache[min(above)]):
                raise TrimError(f"E0 does not rise with the code: e0({code}) = {val!r} eV against "
                                + ", ".join(f"e0({c}) = {cache[c]!r}" for c in sorted(cache)))
            cache[code] = val
            trace.append((code, val))
        return cache[code]

    a: int | None = None  # the highest code simulated with e0 < target
    b: int | None = None  # the lowest code simulated with e0 >= target

    def probe(code: int) -> None:
        nonlocal a, b
        if e0(code) < target:
            a = code if a is None else max(a, code)
        else:
            b = code if b is None else min(b, code)

    def done(code: int, clipped: str | None = None) -> Trim:
        return Trim(code, cache[code], len(cache), clipped, tuple(trace))

    probe(c1)
    probe(c2)
    last, slow = [c1, c2], 0
    miss = min(abs(cache[c1] - target), abs(cache[c2] - target))
    while True:
        if a is None and b == lo:
            return done(lo, "low" if target < cache[lo] else None)
        if b is None and a == hi:
            return done(hi, "high")
        if a is not None and b is not None and b - a == 1:
            return done(a if target <= 0.5 * (cache[a] + cache[b]) else b)
        # the codes still open lie strictly between wa and wb (an unknown side reaches past the range's end)
        wa = lo - 1 if a is None else a
        wb = hi + 1 if b is None else b
        k1, k2 = last[-2], last[-1]
        if slow >= 2 or cache[k2] == cache[k1]:
            guess, slow = (wa + wb) // 2, 0
        else:
            guess = k2 + round((target - cache[k2]) * (k2 - k1) / (cache[k2] - cache[k1]))
        guess = min(max(guess, wa + 1), wb - 1)
        probe(guess)
        last.append(guess)
        slow = slow + 1 if abs(cache[guess] - target) > 0.5 * miss else 0
        miss = abs(cache[guess] - target)
