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


# A search from a start code (the corner's expected code): the same code as from the ends, in fewer simulations
# when the start is near.
@pytest.mark.parametrize("f", [linear, convex, concave], ids=["linear", "convex", "concave"])
@pytest.mark.parametrize("target", [0.05, 0.10, 0.15])
@pytest.mark.parametrize("start", [0, 1, 20, 29, 58, 88, 100, 126, 127])
def test_from_start_same_code_as_from_ends(f, target, start):
    e0 = Counted(f)
    t = search(e0, target, start=start)
    assert t.code == search(f, target).code == brute_nearest(f, target)
    assert t.clipped is None
    assert t.evaluations == len(e0.calls) <= MAX_EVALS
    assert len(set(e0.calls)) == len(e0.calls)
    assert e0.calls[0] == start


@pytest.mark.parametrize("target, below", [(0.05, 28), (0.10, 58), (0.15, 87)])
@pytest.mark.parametrize("offset", [0, 1])
def test_from_a_near_start_two_calls(target, below, offset):
    """On the straight curve a start on either code of the pair that brackets the target (e0(below) < target <=
    e0(below + 1)) needs that code and the other one."""
    assert linear(below) < target <= linear(below + 1)
    e0 = Counted(linear)
    assert search(e0, target, start=below + offset).evaluations == 2


@pytest.mark.parametrize("start", [31, 59, 87])
def test_from_a_far_start_few_calls(start):
    """A start 16 codes off (another corner's code): the step on the line through the origin lands near."""
    e0 = Counted(lambda c: 0.0017 * (c - 16) + 0.001 if c >= 16 else 0.0001 * (c + 1))
    search(e0, 0.15, start=start)
    assert len(e0.calls) <= 4


@pytest.mark.parametrize("start", [0, 60, 127])
@pytest.mark.parametrize("target", [0.0, 0.5])
def test_from_start_clipped(start, target):
    t = search(convex, target, start=start)
    assert (t.code, t.clipped) == ((0, "low") if target < 0.04 else (127, "high"))


def test_from_start_target_on_low_end_not_clipped():
    assert (search(convex, convex(0), start=50).code, search(convex, convex(0), start=50).clipped) == (0, None)


def test_from_start_falling_curve_raises():
    with pytest.raises(TrimError, match="does not rise"):
        search(lambda c: 0.2 - 0.001 * c, 0.1, start=60)


@pytest.mark.parametrize("start", [-1, 128, 2.5, True, "60"])
def test_bad_start_raises(start):
    with pytest.raises(TrimError, match="start"):
        search(linear, 0.1, start=start)
