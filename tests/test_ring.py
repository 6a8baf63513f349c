# ----------------------------------------------------------------------------
# tests/test_ring.py: the ring's K and its drift
# ----------------------------------------------------------------------------
"""nosh.ring: K = f / I_OUT and its drift over temperature."""

import pytest

from nosh.ring import RingRun, drift_pct, temp_tag


def test_k_known_answer():
    assert RingRun(25.0, 3e-10, 222.0, 3.0e-10, 5, 1).k == pytest.approx(7.4e11)
    assert RingRun(25.0, 3e-10, 222.0, 1.5e-10, 5, 1).k == pytest.approx(1.48e12)


def test_drift_known_answer():
    # (7.6 - 7.4) / 7.5, in either order
    assert drift_pct([7.4e11, 7.5e11, 7.6e11]) == pytest.approx(2.6666667, rel=1e-6)
    assert drift_pct([7.6e11, 7.5e11, 7.4e11]) == pytest.approx(2.6666667, rel=1e-6)


@pytest.mark.parametrize("bad", [[], [7e11], [7e11, -7e11], [7e11, 0.0]])
def test_drift_garbled(bad):
    with pytest.raises(ValueError):
        drift_pct(bad)


def test_temp_tag():
    assert [temp_tag(t) for t in (-20.0, 2.5, 25.0, 47.5, 70.0)] == ["m20", "2p5", "25", "47p5", "70"]
