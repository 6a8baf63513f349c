"""Trim-code search: the code whose measured E0 is nearest a target.

E0 rises with the 7-bit code (0..127), nearly in proportion (E0 = e dV / eta, dV = code x LSB).
Each E0 costs a five-temperature simulation and fit, so the search interpolates: the two ends,
then, each round, the code that the line through the bracket's ends gives (about 4 calls for a
straight E0(code)).  A round that does not halve the bracket ends with a bisection step, so
that a curved E0(code) costs at most about twice the bisection's ceil(log2(hi - lo)).  Each code is
simulated at most once per search.

Rules:
  * e0(lo) < e0(hi) is required (checked at the ends); otherwise TrimError.
  * A target below e0(lo) returns lo with clipped = "low"; above e0(hi) returns hi
    with clipped = "high".  A target equal to an end's E0 is not clipped.
  * Otherwise the search keeps e0(a) < target <= e0(b) until b = a + 1, and the two
    neighbours are compared: the target at or below 0.5 * (e0(a) + e0(b)) returns
    a, above it returns b.  A target exactly between two codes returns the lower.
The result depends only on the E0 values returned, never on timing or order of arrival.
"""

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

    while b - a > 1:
        width = b - a
        guess = a + round((target - cache[a]) / (cache[b] - cache[a]) * width)
        guess = min(max(guess, a + 1), b - 1)
        probe(guess)
        if b - a > 1 and 2 * (b - a) > width:
            probe((a + b) // 2)
    if target <= 0.5 * (cache[a] + cache[b]):
        return done(a)
    return done(b)
