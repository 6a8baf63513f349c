# ----------------------------------------------------------------------------
# tests/test_model_run.py: the model's outputs read, and ntot from windows
# ----------------------------------------------------------------------------
"""nosh.model_run: points and windows read strictly, the shift chosen, and the total activation energy of
accumulator increments from synthetic window counts of known E0."""

import math

import pytest

from nosh.arrhenius import K_EV
from nosh.model_run import (ACC_MAX, check_increments, choose_ashift, increment, increments, ntot_ev, parse_points,
                             parse_windows)
from nosh.sim import SimError

TEMPS = (-20.0, -5.0, 10.0, 25.0, 40.0, 55.0, 70.0)


def windows(e0=0.15, c0=2.0e6, n=3, per_temp=2, temps=TEMPS, shift=0):
    """Running acc of cnt^n >> shift for windows of count c0 exp(-e0 / kT)."""
    out, acc = [], 0
    for t in temps:
        cnt = round(c0 * math.exp(-e0 / (K_EV * (t + 273.15))))
        for _ in range(per_temp):
            acc += (cnt ** n) >> shift
            out.append((t, cnt, acc))
    return out


def test_known_ntot():
    # counts rounded to integers: E0 of the counts is 0.15 eV within about 1e-5 relative
    assert ntot_ev(increments(windows())) == pytest.approx(0.45, rel=1e-4)
    assert ntot_ev(increments(windows(n=2))) == pytest.approx(0.30, rel=1e-4)


def test_factor_of_two_and_sign():
    assert ntot_ev(increments(windows(e0=0.30, c0=2.0e9))) == pytest.approx(0.90, rel=1e-4)
    # a factor of 2 on every count moves no activation energy, but a count that falls with temperature flips it
    assert ntot_ev(increments(windows(c0=4.0e6))) == pytest.approx(0.45, rel=1e-4)
    assert ntot_ev(increments(windows(e0=-0.15, c0=500.0))) == pytest.approx(-0.45, rel=1e-4)


def test_shift_keeps_the_slope():
    assert ntot_ev(increments(windows(shift=8))) == pytest.approx(0.45, rel=1e-4)


def test_saturated_or_short_increments_fail():
    w = windows()
    with pytest.raises(ValueError, match="saturated"):
        increments(w[:-1] + [(70.0, w[-1][1], ACC_MAX)])
    with pytest.raises(ValueError, match="bits"):
        increments(windows(c0=2.0e4))            # counts of about 50: increments of 2^17
    with pytest.raises(ValueError, match="bits"):
        increments(w[:3] + [(w[3][0], w[3][1], w[2][2])])   # acc did not move


def test_choose_ashift():
    assert choose_ashift(1000) == -18                # 1e9, 30 bits: a left shift of 18 (ashift is signed)
    assert choose_ashift(1000, left=False) == 0      # the locked n = 3 row's rule: no left shift
    assert choose_ashift(2 ** 20, left=False) == 13
    assert choose_ashift(2 ** 16) == 1               # 2^48: 49 bits
    assert choose_ashift(2 ** 20) == 13              # 2^60: 61 bits
    assert choose_ashift(2 ** 22 - 1) == 18
    with pytest.raises(ValueError):
        choose_ashift(2 ** 22)
    with pytest.raises(ValueError):
        choose_ashift(0)


def test_parse_points():
    text = "point 85 -20 1.5e-10 1.1e+02\npoint 85 70 9.1e-10 6.7e+02\n/x.sv:40: $finish called\n"
    assert parse_points(text, 2) == [(85, -20.0, 1.5e-10, 110.0), (85, 70.0, 9.1e-10, 670.0)]
    for bad in (text.replace("1.1e+02", "x"), text.replace("9.1e-10", "-9.1e-10"), "point 85 70 1e-9\n"):
        with pytest.raises(SimError):
            parse_points(bad, 2)
    with pytest.raises(SimError, match="1 points"):
        parse_points(text.split("\n", 1)[0], 2)


def test_parse_windows():
    text = "window -20 6271 246609840511\nwindow 70 42676 91465592119880\n"
    assert parse_windows(text, 2) == [(-20.0, 6271, 246609840511), (70.0, 42676, 91465592119880)]
    for bad in (text.replace("6271", "62.71"), "window -20 6271\n" + text.split("\n", 1)[1], ""):
        with pytest.raises(SimError):
            parse_windows(bad, 2)


def test_choose_ashift_per_n():
    # the power before ashift is cnt^n x 2^(21 (3 - n))
    assert choose_ashift(2 ** 16, n=1) == 17 + 42 - 48   # 2^58: 59 bits
    assert choose_ashift(2 ** 16, n=2) == 33 + 21 - 48   # 2^53
    assert choose_ashift(2 ** 16, n=4) == 65 - 21 - 48   # 2^43: a left shift of 4
    assert choose_ashift(100, n=1) == 7 + 42 - 48
    with pytest.raises(ValueError):
        choose_ashift(2 ** 16, n=5)
    with pytest.raises(ValueError):
        choose_ashift(2 ** 16, n=0)
    with pytest.raises(ValueError):                      # the shift would be -67, outside ashift[6:0]
        choose_ashift(1, n=4)


def test_increment_equation():
    assert increment(1000, 3, 0) == 10 ** 9
    assert increment(1000, 3, 3) == 10 ** 9 // 8
    assert increment(1000, 3, -2) == 4 * 10 ** 9
    assert increment(1000, 1, 40) == 4000                # 1000 x 2^42 x 2^-40
    assert increment(1000, 2, 21) == 10 ** 6
    assert increment(1000, 4, -21) == 10 ** 12
    assert increment(1001, 4, 0) == (1001 ** 4) >> 21    # floor
    assert increment(2 ** 22 - 1, 4, -64) == ACC_MAX     # saturates
    with pytest.raises(ValueError):
        increment(1000, 3, 64)


@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_ntot_per_n(n):
    """Windows of counts with E0 0.15 eV through the increment equation: ntot is n E0 at each n."""
    sh = choose_ashift(2.0e6 * math.exp(-0.15 / (K_EV * 343.15)) * 1.05, n)
    out, acc = [], 0
    for t in TEMPS:
        cnt = round(2.0e6 * math.exp(-0.15 / (K_EV * (t + 273.15))))
        for _ in range(2):
            acc = min(ACC_MAX, acc + increment(cnt, n, sh))
            out.append((t, cnt, acc))
    check_increments(out, n, sh)
    assert ntot_ev(increments(out)) == pytest.approx(0.15 * n, rel=1e-4)
    # the windows read as another n, or with another shift, fail the check
    with pytest.raises(ValueError, match="equation"):
        check_increments(out, 4 if n != 4 else 3, sh)
    with pytest.raises(ValueError, match="equation"):
        check_increments(out, n, sh + 1)
