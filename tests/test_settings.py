# ----------------------------------------------------------------------------
# tests/test_settings.py: nsel, ashift and thr against hand-computed answers
# ----------------------------------------------------------------------------
"""At a flat 1000 Hz, cnt = 60,000 and a 7-day shelf life is 10,080 windows."""

import math

import pytest

from nosh.arrhenius import K_EV
from nosh.settings import ACC_MAX, choose, exact, f_at, increment, window_count

F_20850 = 20850 / 60 + 1e-6     # 20,850 pulses a window (review B4: n = 4, 0.15 eV, 5 C)


def test_increment_and_window():
    assert window_count(1000.0) == 60000
    assert window_count(1e6) == 2**22 - 1               # cnt saturates
    assert exact(60000, 1, 0) == 60000 * 2**42
    assert exact(60000, 2, 0) == 3_600_000_000 * 2**21   # cnt^2 x 2^21
    assert exact(60000, 3, 0) == 216 * 10**12
    assert exact(60000, 4, 0) == 6_179_809_570_312      # 1.296e19 / 2^21, rounded down
    assert exact(60000, 3, -3) == 8 * 216 * 10**12       # a negative ashift shifts left
    assert exact(60000, 3, 3) == 27 * 10**12
    assert increment(2**22 - 1, 3, -1) == ACC_MAX       # 2^67 saturates to 64 bits
    assert increment(2**22 - 1, 4, 63) == 15            # (2^22-1)^4 >> 84
    assert increment(1, 1, -64) == ACC_MAX              # 2^106
    assert increment(0, 1, -64) == 0
    for bad in ((10, 5, 0), (10, 0, 0), (10, 3, 64), (10, 3, -65), (2**22, 3, 0)):
        with pytest.raises(ValueError):
            exact(*bad)


def test_choose_n3_known_answer():
    # 10,080 x 2.16e14 x 2^3 / 2^48 = 61,882.07 <= 65,535; 2^4 would give 123,764: ashift -3, thr 61,882
    s = choose(1000.0, 1000.0, 1000.0, 3, 7)
    assert (s.nsel, s.ashift, s.thr, s.fails) == (2, -3, 61882, "")
    assert s.flag_days_ref == pytest.approx(7, rel=1e-3) and s.flag_days_ref <= 7


def test_choose_n4_cold_b4():
    # B4: 20,850^4 / 2^21 = 9.01e10 a window; 10,080 of them are thr 3 at ashift 0; ashift -14 gives 52,873
    s = choose(F_20850, F_20850, F_20850, 4, 7)
    assert (s.nsel, s.ashift, s.thr, s.fails) == (3, -14, 52873, "")


def test_choose_hot_end_sets_the_shift():
    # cnt 2^22-1 at the hot end: (2^22-1)^3 x 2^-a < 2^64 needs a >= 2; thr = 10,080 x 2.16e14 / 2^50 = 1,933
    s = choose(1000.0, 1e6, 1000.0, 3, 7)
    assert (s.ashift, s.thr, s.fails) == (2, 1933, "")
    assert increment(s.cnt_hot, 3, s.ashift) < ACC_MAX
    assert s.flag_days_hot < s.flag_days_ref / 1000


def test_choose_marks_what_fails():
    s = choose(10 / 60 + 1e-9, 1e6, 10 / 60 + 1e-9, 3, 7)      # 1,000 a window against 2^66 at the hot end
    assert (s.ashift, s.thr, s.fails) == (2, 0, "thr < 1,000")
    s = choose(1e6, 1e6, 1 / 60 + 1e-9, 4, 7)                  # one pulse a window at the cold end
    assert s.ashift == 17 and s.thr == 40319 and s.fails == "-20 C increment 0"
    with pytest.raises(ValueError):
        choose(1000.0, 1000.0, 1000.0, 5, 7)
    with pytest.raises(ValueError):
        choose(1000.0, 1000.0, 1000.0, 3, 0)
    with pytest.raises(ValueError):
        choose(1000.0, 1000.0, -1.0, 3, 7)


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
