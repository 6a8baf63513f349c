# ----------------------------------------------------------------------------
# tests/test_trim.py: trim search on synthetic E0(code) curves
# ----------------------------------------------------------------------------
"""Trim-code search (nosh.trim) against synthetic E0(code) curves with known nearest codes."""

import math

import pytest

from nosh.trim import Trim, TrimError, search

MAX_EVALS = 10  # two ends and at most eight probes on these curves (interpolation with a bisection guard)


def linear(code):
    return 0.0017 * code + 0.001  # 0.001 .. 0.2169 eV


def convex(code):
    return 0.04 + 0.12 * (code / 127) ** 2  # 0.04 .. 0.16 eV, steps grow with the code


def concave(code):
    return 0.04 + 0.12 * math.sqrt(code / 127)  # 0.04 .. 0.16 eV, steps shrink with the code


class Counted:
    """Wraps an E0 curve and records every call."""

    def __init__(self, f):
        self.f = f
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.f(code)


def brute_nearest(f, target, lo=0, hi=127):
    """Nearest code by exhaustive scan; the lower code on an exact tie."""
    return min(range(lo, hi + 1), key=lambda c: (abs(f(c) - target), c))


@pytest.mark.parametrize("f", [linear, convex, concave], ids=["linear", "convex", "concave"])
@pytest.mark.parametrize("target", [0.05, 0.10, 0.15])
def test_nearest_code(f, target):
    e0 = Counted(f)
    t = search(e0, target)
    assert isinstance(t, Trim)
    assert t.code == brute_nearest(f, target)
    assert t.e0_ev == f(t.code)
    assert t.clipped is None
    assert t.evaluations == len(e0.calls) <= MAX_EVALS
    assert len(set(e0.calls)) == len(e0.calls)  # no code simulated twice
    assert [c for c, _ in t.trace] == e0.calls


@pytest.mark.parametrize("target", [0.05, 0.10, 0.15])
def test_straight_curve_needs_few_calls(target):
    """E0 nearly in proportion to the code, as the ladder makes it: the two ends, the secant step onto the nearest
    code or next to it, and its neighbour."""
    e0 = Counted(linear)
    assert search(e0, target).evaluations <= 4


def test_linear_known_codes():
    """Expected from the line: (0.05-0.001)/0.0017 = 28.8, (0.10-0.001)/0.0017 = 58.2, 0.149/0.0017 = 87.6."""
    assert search(linear, 0.05).code == 29
    assert search(linear, 0.10).code == 58
    assert search(linear, 0.15).code == 88


@pytest.mark.parametrize("f", [linear, convex, concave], ids=["linear", "convex", "concave"])
@pytest.mark.parametrize("a", [0, 28, 58, 63, 64, 87, 126])
def test_near_equal_neighbours_both_orders(f, a):
    """Just below the midpoint of e0(a), e0(a+1) gives a; just above gives a+1; exactly on it gives a."""
    mid = 0.5 * (f(a) + f(a + 1))
    d = 1e-6 * (f(a + 1) - f(a))
    assert search(f, mid - d).code == a
    assert search(f, mid + d).code == a + 1
    assert search(f, mid).code == a  # a tie returns the lower code


def test_nearest_by_distance_not_by_index():
    """Unequal steps: 0.054 lies between e0(1) = 0.05 and e0(2) = 0.06 but is nearer 0.05."""
    table = [0.0, 0.05, 0.06, 0.2]
    assert search(lambda c: table[c], 0.054, 0, 3).code == 1
    assert search(lambda c: table[c], 0.056, 0, 3).code == 2


@pytest.mark.parametrize("target", [0.0, 0.5, 0.03, 0.2])
def test_clipped_outside_range(target):
    e0 = Counted(convex)  # 0.04 .. 0.16
    t = search(e0, target)
    if target < 0.04:
        assert (t.code, t.clipped) == (0, "low")
    else:
        assert (t.code, t.clipped) == (127, "high")
    assert t.e0_ev == convex(t.code)
    assert t.evaluations == 2 == len(e0.calls)


def test_target_on_an_end_is_not_clipped():
    assert (search(convex, convex(0)).code, search(convex, convex(0)).clipped) == (0, None)
    assert (search(convex, convex(127)).code, search(convex, convex(127)).clipped) == (127, None)


def test_subrange():
    e0 = Counted(linear)
    t = search(e0, 0.05, lo=20, hi=40)
    assert t.code == 29
    assert all(20 <= c <= 40 for c in e0.calls)
    assert t.evaluations <= 2 + math.ceil(math.log2(20))
    assert search(linear, 0.10, lo=20, hi=40).clipped == "high"


def test_deterministic():
    assert search(concave, 0.1) == search(concave, 0.1)


def test_falling_curve_raises():
    with pytest.raises(TrimError, match="does not rise"):
        search(lambda c: 0.2 - 0.001 * c, 0.1)
    with pytest.raises(TrimError, match="does not rise"):
        search(lambda c: 0.1, 0.1)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "garbage"])
def test_bad_e0_raises(bad):
    with pytest.raises(TrimError, match="code 127"):
        search(lambda c: bad if c == 127 else linear(c), 0.1)


@pytest.mark.parametrize("lo, hi", [(5, 5), (10, 3), (0.5, 10), (True, 10)])
def test_bad_range_raises(lo, hi):
    with pytest.raises(TrimError):
        search(linear, 0.1, lo, hi)


def test_bad_target_raises():
    with pytest.raises(TrimError):
        search(linear, float("nan"))


# search_from: the secant started from the typical design codes (bench supply)
from nosh.trim import search_from  # noqa: E402

STARTS = [(31, 87), (0, 127), (0, 1), (126, 127), (5, 6), (60, 120)]


@pytest.mark.parametrize("f", [linear, convex, concave], ids=["linear", "convex", "concave"])
@pytest.mark.parametrize("start", STARTS)
@pytest.mark.parametrize("target", [0.0, 0.03, 0.05, 0.0999, 0.10, 0.15, 0.16, 0.2169, 0.25])
def test_from_start_gives_the_search_s_code(f, start, target):
    """Any two start codes: the code and clip that the search from the ends gives, each code simulated once."""
    e0 = Counted(f)
    t = search_from(e0, target, start)
    ref = search(f, target)
    assert (t.code, t.clipped) == (ref.code, ref.clipped)
    assert t.e0_ev == f(t.code)
    assert e0.calls[:2] == list(start)
    assert len(set(e0.calls)) == len(e0.calls) == t.evaluations <= 12
    assert [c for c, _ in t.trace] == e0.calls


@pytest.mark.parametrize("target", [0.05, 0.15])
def test_from_design_codes_is_short(target):
    """On a straight E0(code) started near the answer: the two start codes and at most two steps, no end."""
    e0 = Counted(linear)
    t = search_from(e0, target, (31, 87))
    assert t.code == brute_nearest(linear, target)
    assert t.evaluations <= 4 and 0 not in e0.calls and 127 not in e0.calls


@pytest.mark.parametrize("f", [linear, convex], ids=["linear", "convex"])
@pytest.mark.parametrize("a", [0, 30, 86, 126])
def test_from_near_equal_neighbours_both_orders(f, a):
    mid = 0.5 * (f(a) + f(a + 1))
    d = 1e-6 * (f(a + 1) - f(a))
    assert search_from(f, mid - d, (31, 87)).code == a
    assert search_from(f, mid + d, (31, 87)).code == a + 1
    assert search_from(f, mid, (31, 87)).code == a


def test_from_clips_at_the_range_ends():
    assert (search_from(convex, 0.01, (31, 87)).code, search_from(convex, 0.01, (31, 87)).clipped) == (0, "low")
    assert (search_from(convex, 0.5, (31, 87)).code, search_from(convex, 0.5, (31, 87)).clipped) == (127, "high")
    assert search_from(convex, convex(0), (31, 87)).clipped is None


def test_from_a_known_answer():
    """(0.05 - 0.001) / 0.0017 = 28.8 -> 29; 0.149 / 0.0017 = 87.6 -> 88 (as the search from the ends)."""
    assert search_from(linear, 0.05, (31, 87)).code == 29
    assert search_from(linear, 0.15, (31, 87)).code == 88


def test_from_a_curve_that_does_not_rise_raises():
    with pytest.raises(TrimError, match="does not rise"):
        search_from(lambda c: 0.2 - 0.001 * c, 0.1, (31, 87))
    bump = lambda c: linear(c) if c != 60 else 0.01  # noqa: E731  (a dip inside the range, met by the steps)
    with pytest.raises(TrimError, match="does not rise"):
        search_from(bump, linear(60), (31, 87))


@pytest.mark.parametrize("bad", [float("nan"), None, "garbage"])
def test_from_bad_e0_raises(bad):
    with pytest.raises(TrimError, match="code 87"):
        search_from(lambda c: bad if c == 87 else linear(c), 0.1, (31, 87))


@pytest.mark.parametrize("start", [(87, 31), (31, 31), (-1, 87), (31, 128), (31.0, 87), (True, 87), (31,), None])
def test_from_bad_start_raises(start):
    with pytest.raises(TrimError):
        search_from(linear, 0.1, start)
