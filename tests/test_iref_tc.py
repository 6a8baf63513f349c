# ----------------------------------------------------------------------------
# tests/test_iref_tc.py: E0 against I_REF's temperature coefficient
# ----------------------------------------------------------------------------
"""nosh.iref_tc: architecture 8.4's estimate, and the change per 100 ppm/K from E0 at three coefficients."""

import math

import pytest

from nosh.arrhenius import K_EV, fit_e0
from nosh.core_e0 import FIT_TEMPS_C
from nosh.iref_tc import change_pct, estimate_pct


def test_estimate_known_answers():
    # architecture 8.4 / review B6: about -1.45 % per 100 ppm/K at 0.05 eV and -2.5 % at 0.15 eV
    assert estimate_pct(0.05) == pytest.approx(-1.4488, abs=2e-3)
    assert estimate_pct(0.15) == pytest.approx(-2.4839, abs=2e-3)


def test_estimate_bad_e0():
    for bad in (0.0, -0.1, float("nan")):
        with pytest.raises(ValueError):
            estimate_pct(bad)


def test_change_from_synthetic_currents():
    """I_OUT = I_REF exp(-e dV / (eta k T)) with dV and the prefactor both following I_REF: the fitted E0 moves
    as the estimate says (to first order in alpha)."""
    t0 = 300.15
    e0 = {}
    for alpha in (-300e-6, 0.0, 300e-6):
        vals = []
        for tc in FIT_TEMPS_C:
            t = tc + 273.15
            s = 1 + alpha * (t - t0)
            vals.append(200e-9 * s * math.exp(-0.15 * s / (K_EV * t)))
        e0[alpha] = fit_e0(FIT_TEMPS_C, vals).e0_ev
    got = change_pct(e0)
    assert got == pytest.approx(estimate_pct(0.15), rel=0.03)
    assert got < 0  # a flipped sign fails


def test_change_unequal_orders():
    a = {0.0: 0.15, 300e-6: 0.15 * (1 - 0.075), -300e-6: 0.15 * (1 + 0.075)}
    b = dict(reversed(list(a.items())))
    assert change_pct(a) == pytest.approx(-2.5, rel=1e-9)
    assert change_pct(b) == pytest.approx(-2.5, rel=1e-9)


@pytest.mark.parametrize("pts", [{300e-6: 0.15, -300e-6: 0.16},          # no alpha = 0
                                 {0.0: 0.15},                            # one coefficient
                                 {0.0: 0.15, 300e-6: float("nan")},      # garbled E0
                                 {0.0: -0.15, 300e-6: 0.14}])            # E0 not positive
def test_change_bad_input(pts):
    with pytest.raises(ValueError):
        change_pct(pts)
