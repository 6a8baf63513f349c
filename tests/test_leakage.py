# ----------------------------------------------------------------------------
# tests/test_leakage.py: the off-state leakage parts and their sum
# ----------------------------------------------------------------------------
"""nosh.leakage: devices found by the nets they touch (schematic and extracted lines alike), the replicas' biases,
the currents read from a replica run's names and row, and their summed magnitude."""

import pytest

from nosh.leakage import (LeakageError, gate_part, junction_part, off_part, part_currents, parse_subckts,
                          replica_deck, summed)

NETLIST = """* two leaves, one as xschem writes it, one as Magic extracts it
.subckt nosh_mirror vdda vss iref it ir id1s id1 id2s id2
XMd2 id2s id2s vdda vdda sg13_lv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p
+ ps=1.68u pd=1.68u
XMd2c id2 id2s vdda vdda sg13_lv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCc id2 vss cap_cmim w=10u l=10u m=1
.ends
.subckt nosh_divider vss id1 id2 d5 vg7 iout
X0 vss vss vss vss sg13_hv_nmos ad=2.04p pd=12.68u as=0.34714n ps=1.25888m w=6u l=4u pre_layout=0
X1 s id2 iout vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=4u pre_layout=0
C5 iout vss 1.2f
.ends nosh_divider
"""


def test_parse_both_styles():
    sub = parse_subckts(NETLIST)
    ports, mir = sub["nosh_mirror"]
    assert ports[-1] == "id2" and [m.name for m in mir] == ["xmd2", "xmd2c"]  # the cap is not a MOS
    assert mir[0].params.endswith("pd=1.68u")                                  # '+' line joined
    assert mir[1].pmos and (mir[1].d, mir[1].g, mir[1].s, mir[1].b) == ("id2", "id2s", "vdda", "vdda")
    div = sub["nosh_divider"][1]
    assert not div[1].pmos and div[1].s == "iout" and "pre_layout=0" in div[1].params


def test_parse_garbled():
    with pytest.raises(LeakageError):
        parse_subckts(".subckt a x y\nXM1 x y sg13_hv_nmos w=1u l=1u\n.ends\n")


def test_biases():
    sub = parse_subckts(NETLIST)
    m6 = sub["nosh_divider"][1][1]
    j = junction_part("iout", "nosh_divider", m6, "iout", 0.64, 0.0)  # the diffusion on iout is m6's source here
    assert j.bias == {"d": 0.0, "s": 0.64, "g": 0.0, "b": 0.0} and j.read == "b"
    o = off_part("ring", "nosh_cco", m6, "s", 1.2, 0.0)                # diffusion 'd' is on net s
    assert o.bias == {"d": 1.2, "g": 0.0, "s": 0.0, "b": 0.0} and o.read == "d"
    volts = {"s": 0.08, "id2": 0.33, "iout": 0.64, "vss": 0.0}
    g = gate_part("id2", "nosh_divider", m6, volts.__getitem__)
    assert g.bias == {"d": 0.08, "g": 0.33, "s": 0.64, "b": 0.0} and g.read == "g"


def test_currents_and_sum():
    sub = parse_subckts(NETLIST)
    m = sub["nosh_mirror"][1]
    parts = [junction_part("id2", "nosh_mirror", m[1], "id2", 0.33, 1.2),
             gate_part("id2s", "nosh_mirror", m[0], {"id2s": 0.92, "vdda": 1.2}.__getitem__),
             off_part("ring", "nosh_cco", m[1], "id2", 1.2, 0.0)]
    deck = replica_deck(parts, "t")
    assert "xr1 r1d r1g r1s r1b sg13_lv_pmos" in deck and "vr0d r0d 0 0.33" in deck and "vr2d r2d 0 1.2" in deck
    # ngspice's source current flows from + through the source: the device takes minus it
    names = ["v(r0d)", "i(vr0b)", "i(vr1g)", "i(VR2D)", "i(vr0d)"]
    row = [0.33, -3e-13, 1.1e-13, -5e-12, 7.0]
    cur = part_currents(parts, names, row)
    assert cur == pytest.approx([3e-13, -1.1e-13, 5e-12])
    s = summed(parts, cur)
    assert s["total"] == pytest.approx(5.41e-12)   # magnitudes: the negative gate current does not cancel
    assert s["id2"] == pytest.approx(3e-13) and s["ring"] == pytest.approx(5e-12)
    s2 = summed(parts[::-1], cur[::-1])
    assert s2["total"] == pytest.approx(s["total"])


def test_missing_or_garbled_current():
    sub = parse_subckts(NETLIST)
    p = [junction_part("id2", "nosh_mirror", sub["nosh_mirror"][1][1], "id2", 0.33, 1.2)]
    with pytest.raises(LeakageError):
        part_currents(p, ["i(vr0d)"], [1e-12])              # the bulk's current is missing
    with pytest.raises(LeakageError):
        part_currents(p, ["i(vr0b)"], [float("nan")])
    with pytest.raises(LeakageError):
        summed(p, [])
    with pytest.raises(LeakageError):
        replica_deck([], "t")
    bad = junction_part("id2", "nosh_mirror", sub["nosh_mirror"][1][1], "id2", float("nan"), 1.2)
    with pytest.raises(LeakageError):
        replica_deck([bad], "t")
