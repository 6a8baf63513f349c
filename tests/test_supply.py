# ----------------------------------------------------------------------------
# tests/test_supply.py: E0 and I_OUT over the supply (nosh/supply.py)
# ----------------------------------------------------------------------------
"""Known answers, the worst picked in both orders, a factor of 2 and a flipped sign caught, garbled input failing."""

import math

import pytest

from nosh.arrhenius import K_EV, fit_e0
from nosh.supply import SupplyError, e0_drift_pct, iout_change_pct, iout_slope_pct, worst_abs

TEMPS = (-20.0, 2.5, 25.0, 47.5, 70.0)


def iout(e0, prefactor=200e-9):
    return {tc: prefactor * math.exp(-e0 / (K_EV * (tc + 273.15))) for tc in TEMPS}


def test_e0_drift_known_answer_from_fits():
    """Synthetic currents of E0 0.150 (trimmed), 0.153 (1.08 V) and 0.1485 eV (1.32 V): +2 % and -1 %."""
    e0 = {v: fit_e0(TEMPS, list(iout(x).values())).e0_ev for v, x in ((1.08, 0.153), (1.2, 0.150), (1.32, 0.1485))}
    d = e0_drift_pct(e0[1.2], e0)
    assert d[1.08] == pytest.approx(2.0, abs=1e-9) and d[1.32] == pytest.approx(-1.0, abs=1e-9)
    assert worst_abs(d) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("lo, hi, worst", [(0.155, 0.149, 3.333333), (0.149, 0.155, 3.333333), (0.147, 0.1515, 2.0)])
def test_e0_worst_in_both_orders(lo, hi, worst):
    d = e0_drift_pct(0.150, {1.08: lo, 1.32: hi})
    assert worst_abs(d) == pytest.approx(worst, rel=1e-5)


def test_e0_factor_of_two_and_sign_caught():
    assert worst_abs(e0_drift_pct(0.15, {1.08: 0.30, 1.32: 0.15})) == pytest.approx(100.0)
    assert worst_abs(e0_drift_pct(0.15, {1.08: 0.075, 1.32: 0.15})) == pytest.approx(50.0)
    with pytest.raises(SupplyError):                       # a flipped sign is no E0
        e0_drift_pct(0.15, {1.08: -0.15, 1.32: 0.15})
    with pytest.raises(SupplyError):
        e0_drift_pct(-0.15, {1.08: 0.15, 1.32: 0.15})


@pytest.mark.parametrize("table", [{1.08: 0.15}, {1.32: 0.15}, {}, {1.08: 0.15, 1.0801: 0.15, 1.32: 0.15}])
def test_e0_missing_supply_fails(table):
    with pytest.raises(SupplyError):
        e0_drift_pct(0.15, table)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "0.15", 0.0])
def test_e0_garbled_value_fails(bad):
    with pytest.raises(SupplyError):
        e0_drift_pct(0.15, {1.08: bad, 1.32: 0.15})
    with pytest.raises(SupplyError):
        e0_drift_pct(bad, {1.08: 0.15, 1.32: 0.15})


def test_iout_change_known_answer():
    """I_OUT 1.0 / 1.01 / 1.03 nA at 1.08 / 1.2 / 1.32 V at -20 C, 2.0 / 2.0 / 1.96 at 70 C: 3 % and 2.0408 %."""
    tab = {1.08: {-20.0: 1.0e-9, 70.0: 2.0e-9}, 1.2: {-20.0: 1.01e-9, 70.0: 2.0e-9},
           1.32: {-20.0: 1.03e-9, 70.0: 1.96e-9}}
    c = iout_change_pct(tab)
    assert c[-20.0] == pytest.approx(3.0) and c[70.0] == pytest.approx(100 * (2.0 / 1.96 - 1))
    assert worst_abs(c) == pytest.approx(3.0)
    assert iout_slope_pct(tab, -20.0) == pytest.approx(3.0) and iout_slope_pct(tab, 70.0) == pytest.approx(-2.0)


def test_iout_change_counts_a_middle_supply():
    """A supply between the ends that reads lower than both widens the change."""
    tab = {1.08: {-20.0: 1.0, 70.0: 1.0}, 1.2: {-20.0: 0.98, 70.0: 1.0}, 1.32: {-20.0: 1.0, 70.0: 1.0}}
    assert iout_change_pct(tab)[-20.0] == pytest.approx(100 * (1 / 0.98 - 1))


@pytest.mark.parametrize("cold, hot", [(1.5, 1.0), (1.0, 1.5)])
def test_iout_worst_in_both_orders(cold, hot):
    tab = {1.08: {-20.0: 1.0, 70.0: 1.0}, 1.32: {-20.0: 1.0 + cold / 100, 70.0: 1.0 + hot / 100}}
    assert worst_abs(iout_change_pct(tab)) == pytest.approx(1.5)


def test_iout_factor_of_two_and_sign():
    tab = {1.08: {-20.0: 1.0, 70.0: 2.0}, 1.32: {-20.0: 2.0, 70.0: 1.0}}
    assert iout_change_pct(tab) == {-20.0: pytest.approx(100.0), 70.0: pytest.approx(100.0)}
    assert iout_slope_pct(tab, -20.0) == pytest.approx(100.0) and iout_slope_pct(tab, 70.0) == pytest.approx(-50.0)
    with pytest.raises(SupplyError):
        iout_change_pct({1.08: {-20.0: -1.0, 70.0: 1.0}, 1.32: {-20.0: 1.0, 70.0: 1.0}})


@pytest.mark.parametrize("tab", [
    {1.08: {-20.0: 1.0, 70.0: 1.0}},                                       # no 1.32 V
    {1.08: {-20.0: 1.0}, 1.32: {-20.0: 1.0, 70.0: 1.0}},                   # no 70 C at 1.08 V
    {1.08: {-20.0: "1e-9", 70.0: 1.0}, 1.32: {-20.0: 1.0, 70.0: 1.0}},     # a string
    {1.08: {-20.0: float("nan"), 70.0: 1.0}, 1.32: {-20.0: 1.0, 70.0: 1.0}},
])
def test_iout_missing_or_garbled_fails(tab):
    with pytest.raises(SupplyError):
        iout_change_pct(tab)


def test_worst_of_nothing_fails():
    with pytest.raises(SupplyError):
        worst_abs({})
    with pytest.raises(SupplyError):
        worst_abs({1.08: float("nan")})
