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
    start: int | None = None,
) -> Trim:
    """Return the code in [lo, hi] whose E0 is nearest to target (see module rules).  Without `start` the search
    brackets the target between the range's ends first; with it, it starts at that code and steps out to a
    bracket.  On an E0 that rises with the code the two give the same code: the pair of neighbouring codes that
    brackets the target is one pair, whatever the start; only the number of simulations differs."""
    if isinstance(lo, bool) or isinstance(hi, bool) or int(lo) != lo or int(hi) != hi:
        raise TrimError(f"lo and hi must be integers, got lo={lo!r}, hi={hi!r}")
    lo, hi = int(lo), int(hi)
    if lo >= hi:
        raise TrimError(f"need lo < hi, got lo={lo}, hi={hi}")
    target = float(target)
    if not math.isfinite(target):
        raise TrimError(f"target {target!r} is not a finite number")
    if start is not None:
        if isinstance(start, bool) or int(start) != start or not lo <= int(start) <= hi:
            raise TrimError(f"start must be an integer code in {lo}..{hi}, got {start!r}")
        start = int(start)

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

    def rising() -> None:
        """Every code simulated so far, in order, has a higher E0 than the one before."""
        codes = sorted(cache)
        for c1, c2 in zip(codes, codes[1:]):
            if not cache[c1] < cache[c2]:
                raise TrimError(f"E0 does not rise with the code: e0({c1}) = {cache[c1]!r} eV, "
                                f"e0({c2}) = {cache[c2]!r} eV")

    if start is None:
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
        a, b, last = lo, hi, [lo, hi]  # e0(a) < target <= e0(b)
    else:
        # From the start, step out until two codes bracket the target: the first step on the line through the
        # origin and the start (E0 nearly in proportion to the code, as the ladder makes it), then secant steps
        # through the last two codes; after three steps that leave the target on the same side, the range's end.
        a = b = None
        last = [start]
        code = start
        while True:
            if e0(code) < target:
                a = code if a is None else max(a, code)
            else:
                b = code if b is None else min(b, code)
            rising()
            if a is not None and b is not None:
                break
            if a == hi:
                return done(hi, "high")
            if b == lo:
                return done(lo, "low" if target < cache[lo] else None)
            c2 = last[-1]
            if len(last) >= 4:
                guess = hi if b is None else lo
            elif len(last) == 1:
                guess = round(c2 * target / cache[c2]) if c2 > 0 and cache[c2] > 0 else c2
            else:
                c1 = last[-2]
                guess = c2 if cache[c2] == cache[c1] else \
                    c2 + round((target - cache[c2]) * (c2 - c1) / (cache[c2] - cache[c1]))
            code = min(max(guess, a + 1), hi) if b is None else max(min(guess, b - 1), lo)
            last.append(code)

    def probe(code: int) -> None:
        nonlocal a, b
        if a < code < b:
            if e0(code) < target:
                a = code
            else:
                b = code
        rising()

    # Secant steps through the last two codes simulated (the ends at first), kept inside the bracket: on a
    # straight E0(code) the first lands on the nearest code or next to it, and the second closes the bracket.
    # Where two steps in a row leave more than half of the distance to the target, one bisection.
    slow = 0
    last = last[-2:] if len(last) >= 2 else [a, b]
    miss = min(abs(cache[a] - target), abs(cache[b] - target))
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
