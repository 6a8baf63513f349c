# ----------------------------------------------------------------------------
# tests/test_settings.py: ashift and thr against hand-computed answers
# ----------------------------------------------------------------------------
"""At a flat 1000 Hz, cnt = 60,000 and a 7-day shelf life is 10,080 windows."""

import math

import pytest

from nosh.arrhenius import K_EV
from nosh.settings import ACC_MAX, choose, f_at, increment, power, window_count


def test_power_and_window():
    assert window_count(1000.0) == 60000
    assert window_count(1e6) == 2**22 - 1           # cnt saturates
    assert power(60000, 3) == 216 * 10**12
    assert power(60000, 2) == 3_600_000_000 * 2**21  # cnt^2 x 2^21
    assert increment(2**22 - 1, 3, 0) == ACC_MAX     # 2^66 saturates to 64 bits
    with pytest.raises(ValueError):
        power(10, 4)
    with pytest.raises(ValueError):
        increment(10, 3, 64)


def test_choose_n3_known_answer():
    # 10,080 x 2.16e14 = 2.177e18 < 2^64: ashift 0; thr = floor(2.177e18 / 2^48) = 7735
    s = choose(1000.0, 1000.0, 3, 7)
    assert (s.ashift, s.thr) == (0, 7735)
    assert s.flag_days_ref == pytest.approx(7, rel=1e-3) and s.flag_days_ref <= 7


def test_choose_n2_known_answer():
    # 10,080 x 3.6e9 x 2^21 = 7.6e19 > 2^64: ashift 3; thr = floor(10,080 x 3.6e9 / 2^30) = floor(33795.8) = 33795
    s = choose(1000.0, 1000.0, 2, 7)
    assert (s.ashift, s.thr) == (3, 33795)


def test_choose_hot_end_sets_the_shift():
    # f 4x higher at the hot end: n = 3 gives 64x the increments there, so ashift rises by 6 (2^6 = 64) less what
    # the flat case left free (2^64 / 2.177e18 = 8.5, 3 bits): 3
    s = choose(1000.0, 4000.0, 3, 7)
    assert s.ashift == 3 and s.thr == 7735 >> 3
    assert s.flag_days_hot == pytest.approx(s.flag_days_ref / 64, rel=1e-2)  # whole windows
    assert 10080 * increment(s.cnt_hot, 3, s.ashift) <= ACC_MAX


def test_choose_impossible_fails():
    with pytest.raises(ValueError):
        choose(0.001, 1.0, 3, 7)       # 0 pulses a window at the reference: thr 0


def test_f_at_arrhenius():
    e0, a = 0.15, 1e5
    temps = (-20.0, 2.5, 25.0, 47.5, 70.0)
    f = [a * math.exp(-e0 / (K_EV * (t + 273.15))) for t in temps]
    assert f_at(temps, f, 5.0) == pytest.approx(a * math.exp(-e0 / (K_EV * 278.15)), rel=1e-9)
    assert f_at(temps, f, 70.0) == pytest.approx(f[-1])
    assert f_at(temps, f, 70.0) > f_at(temps, f, 5.0)
    with pytest.raises(ValueError):
        f_at(temps, f, 80.0)
    with pytest.raises(ValueError):
        f_at(temps, [1.0, 2.0, -1.0, 4.0, 5.0], 5.0)
