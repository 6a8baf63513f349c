# ----------------------------------------------------------------------------
# tests/test_ring_dc.py: the ring's period and E0 from its DC mirror currents
# ----------------------------------------------------------------------------
"""nosh.ring_dc: T = sum_k C_L (V_T / I_ch,k + (vdda - V_T) / I_dis,k), I_dis = I_snk - I_ch, and E0 from ln f."""

import math

import pytest

from nosh.arrhenius import K_EV, ZERO_C_K
from nosh.ring_dc import e0_from_ring, ring_frequency, ring_period

C_L = 0.2e-12


def test_period_known_answer_ideal():
    # five stages at I_ch = I_dis = 1 nA (sink 2 nA): 5 C_L vdda / I = 5 * 0.2p * 1.2 / 1n = 1.2 ms, whatever V_T
    for vt in (0.3, 0.6, 0.9):
        assert ring_period(C_L, 1.2, vt, [1e-9] * 5, [2e-9] * 5) == pytest.approx(1.2e-3, rel=1e-12)


def test_period_known_answer_unequal():
    # one stage with source 1 nA, sink 3 nA (discharge 2 nA), V_T 0.4 of 1.2 V:
    # 0.2p (0.4 / 1n + 0.8 / 2n) = 0.2p * 8e8 = 1.6e-4 s
    assert ring_period(C_L, 1.2, 0.4, [1e-9], [3e-9]) == pytest.approx(1.6e-4, rel=1e-12)
    # the weights in the other order: V_T 0.8: 0.2p (0.8 / 1n + 0.4 / 2n) = 2.0e-4 s
    assert ring_period(C_L, 1.2, 0.8, [1e-9], [3e-9]) == pytest.approx(2.0e-4, rel=1e-12)


def test_factor_of_two_caught():
    # double every current: the frequency doubles, not more or less
    f1 = ring_frequency(C_L, 1.2, 0.6, [1e-9] * 5, [2e-9] * 5)
    f2 = ring_frequency(C_L, 1.2, 0.6, [2e-9] * 5, [4e-9] * 5)
    assert f2 / f1 == pytest.approx(2.0, rel=1e-12)
    assert f1 == pytest.approx(1.0 / 1.2e-3, rel=1e-12)


def test_discharge_is_sink_less_source():
    # a sink of 2 I where the source is I: I_dis = I; a sink of 3 I gives I_dis = 2 I and a shorter falling time
    t2 = ring_period(C_L, 1.2, 0.6, [1e-9], [2e-9])
    t3 = ring_period(C_L, 1.2, 0.6, [1e-9], [3e-9])
    assert t2 == pytest.approx(0.2e-12 * (0.6 / 1e-9 + 0.6 / 1e-9))
    assert t3 == pytest.approx(0.2e-12 * (0.6 / 1e-9 + 0.6 / 2e-9))


def _currents(e0_ev, temps, scale_src=1.0, scale_snk=1.0):
    src, snk = [], []
    for tc in temps:
        i = 200e-9 * math.exp(-e0_ev / (K_EV * (tc + ZERO_C_K)))
        src.append([scale_src * i] * 5)
        snk.append([scale_snk * 2 * i] * 5)
    return src, snk


def test_e0_known_answer_and_sign():
    temps = (-20.0, 27.0, 70.0)
    src, snk = _currents(0.15, temps)
    assert e0_from_ring(temps, src, snk, C_L, 1.2, 0.6).e0_ev == pytest.approx(0.15, rel=1e-9)
    # a rate that rises as it cools gives a negative E0: a swapped sign is caught
    src, snk = _currents(-0.15, temps)
    assert e0_from_ring(temps, src, snk, C_L, 1.2, 0.6).e0_ev == pytest.approx(-0.15, rel=1e-9)


def test_e0_mirror_error_that_follows_one_over_t():
    # a source copy off by exp(dV / (n U_T)): a factor exp(a / T) on f shifts E0 by -k a; here a ring whose
    # currents carry exp(+d / kT) with d = 4 meV reads E0 - 4 meV
    temps = (-20.0, 27.0, 70.0)
    d = 0.004
    src, snk = [], []
    for tc in temps:
        kt = K_EV * (tc + ZERO_C_K)
        i = 200e-9 * math.exp(-0.15 / kt) * math.exp(d / kt)
        src.append([i] * 5)
        snk.append([2 * i] * 5)
    assert e0_from_ring(temps, src, snk, C_L, 1.2, 0.6).e0_ev == pytest.approx(0.146, rel=1e-9)


@pytest.mark.parametrize("src,snk", [
    ([1e-9] * 5, [2e-9] * 4),             # unequal stage counts
    ([1e-9] * 5, [1e-9] * 5),             # sink no larger than source: no discharge
    ([1e-9, -1e-9, 1e-9], [2e-9] * 3),    # a negative current
    ([1e-9, float("nan")], [2e-9] * 2),   # not a number
    ([], []),                             # no stage
    (["1n"], [2e-9]),                     # garbled
])
def test_garbled_currents_fail(src, snk):
    with pytest.raises(ValueError):
        ring_period(C_L, 1.2, 0.6, src, snk)


@pytest.mark.parametrize("vt", [0.0, 1.2, -0.1, 1.5])
def test_turning_voltage_outside_the_swing_fails(vt):
    with pytest.raises(ValueError):
        ring_period(C_L, 1.2, vt, [1e-9], [2e-9])


def test_e0_garbled_lengths_fail():
    temps = (-20.0, 27.0, 70.0)
    src, snk = _currents(0.15, temps)
    with pytest.raises(ValueError):
        e0_from_ring(temps, src[:2], snk, C_L, 1.2, 0.6)
