# ----------------------------------------------------------------------------
# tests/test_analog.py: the joined part's trim on f
# ----------------------------------------------------------------------------
"""nosh.analog: the two-temperature E0, the line through two codes, the neighbour check, the ring's node name."""

import math

import pytest

from nosh.analog import (LINE_CODE, e0_two, expected_f, iout_estimate, line_code, nearest, ring_ic_node,
                         TRIM_TEMPS_C)
from nosh.osc import expected_period
from nosh.arrhenius import K_EV, ZERO_C_K


def arrhenius_f(e0, temp_c, pre=1e4):
    return pre * math.exp(-e0 / (K_EV * (temp_c + ZERO_C_K)))


def test_e0_two_known_answer():
    fc, fh = (arrhenius_f(0.1234, t) for t in TRIM_TEMPS_C)
    assert e0_two(fc, fh) == pytest.approx(0.1234, rel=1e-9)


def test_line_code_known_answer():
    # E0 = 0.0018 eV a code, no intercept: 0.10 eV lies at code 55.6 -> 56; step 0.0018
    code, step = line_code(0.10, (30, 0.054), (90, 0.162))
    assert code == 56 and step == pytest.approx(0.0018)


def test_line_code_clips_and_refuses():
    assert line_code(0.5, (30, 0.054), (90, 0.162))[0] == 127
    assert line_code(-0.5, (30, 0.054), (90, 0.162))[0] == 0
    with pytest.raises(ValueError):
        line_code(0.1, (30, 0.1), (90, 0.05))
    with pytest.raises(ValueError):
        line_code(0.1, (30, 0.1), (30, 0.1))


def test_nearest_checks_the_neighbour_only_when_far():
    asked = []

    def e0_of(code):
        asked.append(code)
        return 0.002 * code

    assert nearest(0.1001, e0_of, 50, 0.002) == 50 and asked == [50]
    asked.clear()
    # code 50 gives 0.100, 0.1015 lies nearer 51 (0.102)
    assert nearest(0.1015, e0_of, 50, 0.002) == 51 and asked == [50, 51]
    asked.clear()
    assert nearest(0.0985, e0_of, 50, 0.002) == 49 and asked == [50, 49]


def test_nearest_keeps_the_code_at_the_range_end():
    assert nearest(0.30, lambda c: 0.002 * c, 127, 0.002) == 127


def test_iout_estimate_and_node():
    assert iout_estimate(0, 25.0, 0.0018) == pytest.approx(200e-9)
    assert iout_estimate(85, -20.0, 0.15 / 85) == pytest.approx(200e-9 * math.exp(-0.15 / (K_EV * 253.15)))
    assert ring_ic_node(".subckt nosh_analog a b\nC1 xcco_n1 vss 1f\n") == "xana.xcco_n1"
    assert ring_ic_node(".subckt nosh_cco vdda vss iin do_osc\nXMps1 n1 iin vdda vdda\n") == "xana.xcco.n1"


def test_expected_f_from_the_line_code_and_from_the_code_itself():
    # a part whose E0 is 0.002 eV a code: the line code's two runs predict any code at either trim temperature
    def part(code, t):
        return arrhenius_f(0.002 * code, t, pre=3e5)

    cold, hot = TRIM_TEMPS_C
    measured = {(LINE_CODE, t): part(LINE_CODE, t) for t in TRIM_TEMPS_C}
    for t in TRIM_TEMPS_C:
        assert expected_f(90, t, measured, 0.0017, 1.2) == pytest.approx(part(90, t), rel=1e-9)
    # 25 C from the code's own two runs, ln f linear in 1/kT
    measured.update({(90, t): part(90, t) for t in TRIM_TEMPS_C})
    assert expected_f(90, 25.0, measured, 0.0017, 1.2) == pytest.approx(part(90, 25.0), rel=1e-9)
    assert expected_f(90, cold, measured, 0.0017, 1.2) == measured[(90, cold)]


def test_expected_f_falls_back_to_the_equation():
    # nothing measured, or the line code at one temperature only: the specification's equation at the typical step
    want = 1.0 / expected_period(iout_estimate(30, 25.0, 0.0017), 1.2)
    assert expected_f(30, 25.0, {}, 0.0017, 1.2) == pytest.approx(want)
    one = {(LINE_CODE, TRIM_TEMPS_C[0]): 1e3}
    assert expected_f(30, TRIM_TEMPS_C[0], one, 0.0017, 1.2) == pytest.approx(
        1.0 / expected_period(iout_estimate(30, TRIM_TEMPS_C[0], 0.0017), 1.2))


# ---- nosh.wirecap: wire capacitance of the joined cell between its leaves

from nosh.wirecap import WireCapError, net_caps, value, wire_caps  # noqa: E402

TOP = """* two leaves
.subckt nosh_analog vdda vss a y
xa vdda vss a m leaf_a
xb vss m y leaf_b
.ends nosh_analog
"""
LEAF_A = ".subckt leaf_a vdda vss in out\nX0 out in vss vss nmos\nC0 in vss 1f\nC1 out vss 2e-15\n.ends\n"
LEAF_B = ".subckt leaf_b vss in out\nC0 in vss 0.5f\nC1 out in 1f\n.ends\n"
JOINED = (".subckt nosh_analog vdda vss a y\nC0 a vss 1.5f\nC1 m vss 10f\nC2 m y 1f\nC3 y vss 1f\n"
          "+\n.ends\n")


def test_value_suffixes():
    assert value("1.5f") == pytest.approx(1.5e-15)
    assert value("2e-15") == pytest.approx(2e-15)
    assert value("3p") == pytest.approx(3e-12)
    with pytest.raises(WireCapError):
        value("x1")


def test_net_caps_counts_each_capacitor_on_both_nets():
    assert net_caps(LEAF_B, "leaf_b") == pytest.approx({"in": 1.5e-15, "vss": 0.5e-15, "out": 1e-15})


def test_wire_caps_known_answer():
    caps = wire_caps(JOINED, TOP, {"leaf_a": LEAF_A, "leaf_b": LEAF_B})
    # m: joined 11 fF, leaves 2 (leaf_a's out) + 1.5 (leaf_b's in) -> wire 7.5 fF; supplies left out
    assert set(caps) == {"a", "m", "y"}
    assert caps["m"] == pytest.approx((11e-15, 3.5e-15, 7.5e-15))
    assert caps["a"] == pytest.approx((1.5e-15, 1e-15, 0.5e-15))
    assert caps["y"] == pytest.approx((2e-15, 1e-15, 1e-15))


def test_wire_caps_missing_leaf_or_ports():
    with pytest.raises(WireCapError):
        wire_caps(JOINED, TOP, {"leaf_a": LEAF_A})
    with pytest.raises(WireCapError):
        wire_caps(JOINED, TOP, {"leaf_a": LEAF_A, "leaf_b": ".subckt leaf_b vss in\n.ends\n"})
