# ----------------------------------------------------------------------------
# tests/test_run_netlist.py: words that describe a run, read from its cells.spice (review RV17)
# ----------------------------------------------------------------------------
"""What a run simulated comes from its folder's cells.spice (signoff writes "* CELL, extracted by Magic" for a drawn
leaf, "* CELL" for a schematic): the plot's footer, the results table's netlist column and the off-state leakage
table say it from there. A missing or garbled record fails."""

import pytest

from doc import datasheet_tables as dt
from nosh.results import (ResultsError, bench_netlist, benches_netlist, netlist_words, read_cells)

LEAVES = ("nosh_mirror", "nosh_ladder", "nosh_thermo", "nosh_divider", "nosh_cco")


def cells_text(bench, extracted):
    out = [f"* The cells of bench {bench}"]
    for c in LEAVES:
        out += [f"* {c}, extracted by Magic" if c in extracted else f"* {c}", f".subckt {c} a b", "m1 a b b b nm",
                f".ends {c}", ""]
    return "\n".join(out)


def put(run, bench, corner, extracted):
    d = run / "spec" / bench / corner
    d.mkdir(parents=True, exist_ok=True)
    (d / "cells.spice").write_text(cells_text(bench, extracted))
    return d


def test_read_cells_known_answer(tmp_path):
    d = put(tmp_path, "track", "tt", ("nosh_thermo", "nosh_mirror", "nosh_divider"))
    assert read_cells(d / "cells.spice") == {"nosh_mirror": True, "nosh_ladder": False, "nosh_thermo": True,
                                             "nosh_divider": True, "nosh_cco": False}


@pytest.mark.parametrize("extracted, words", [
    (LEAVES, "extracted leaves"),
    ((), "schematic leaves"),
    (("nosh_mirror", "nosh_ladder", "nosh_thermo", "nosh_divider"), "extracted core, schematic ring"),
    (("nosh_cco",), "extracted ring, schematic core"),
    (("nosh_thermo", "nosh_mirror", "nosh_divider"),
     "extracted nosh_mirror, nosh_thermo and nosh_divider, schematic nosh_ladder and ring"),
])
def test_words_say_what_was_run(tmp_path, extracted, words):
    put(tmp_path, "track", "tt", extracted)
    assert bench_netlist(tmp_path, "track") == words


def test_the_drawn_ring_is_never_called_schematic(tmp_path):
    """The words that RV17 found: every leaf extracted must not read "schematic ring"."""
    put(tmp_path, "off_leakage", "tt", LEAVES)
    assert "schematic" not in bench_netlist(tmp_path, "off_leakage")


def test_corners_that_differ_are_each_named(tmp_path):
    put(tmp_path, "e0", "tt", LEAVES)
    put(tmp_path, "e0", "fast", ())
    assert bench_netlist(tmp_path, "e0") == "fast: schematic leaves; tt: extracted leaves"


def test_several_benches_agree_or_each_is_named(tmp_path):
    for b in ("track_005", "track_010", "track"):
        put(tmp_path, b, "tt", LEAVES)
    assert benches_netlist(tmp_path, ("track_005", "track_010", "track"), "at tt") == \
        "benches track_005, track_010, track at tt; extracted leaves"
    put(tmp_path, "track_010", "tt", ())
    assert benches_netlist(tmp_path, ("track_005", "track_010", "track"), "at tt") == (
        "bench track_005 at tt: extracted leaves; bench track_010 at tt: schematic leaves; "
        "bench track at tt: extracted leaves")


def test_missing_record_fails(tmp_path):
    with pytest.raises(ResultsError):
        bench_netlist(tmp_path, "track")                       # no folder
    (tmp_path / "spec" / "track" / "tt").mkdir(parents=True)
    with pytest.raises(ResultsError):
        bench_netlist(tmp_path, "track")                       # a folder without cells.spice


@pytest.mark.parametrize("text", ["", "* nosh_cco\n", "* The cells of bench x\n.subckt a\n",
                                  "* The cells of bench x\n* nosh_cco\n* nosh_cco, extracted by Magic\n"])
def test_garbled_record_fails(tmp_path, text):
    p = tmp_path / "cells.spice"
    p.write_text(text)
    with pytest.raises(ResultsError):
        read_cells(p)


def test_no_cells_no_words():
    with pytest.raises(ResultsError):
        netlist_words({})


def test_results_column_reads_the_run(tmp_path):
    put(tmp_path, "idd", "tt", LEAVES)
    put(tmp_path, "chain", "tt", ("nosh_mirror", "nosh_ladder", "nosh_thermo", "nosh_divider"))
    run = type("R", (), {"run": tmp_path})()
    assert dt.Run.netlist(run, "idd") == "extracted leaves"
    assert dt.Run.netlist(run, "chain") == "extracted core, schematic ring, RTL"
    assert dt.Run.netlist(run, "model") == "model"
    assert dt.Run.netlist(run, "track") == "not in this run"


LOG = """# 70 C: vdda 1.3199 V, iout 0.3000 V, id2 0.2000 V, id2s 0.4000 V, s 0.1000 V; I_OUT 2.0000e-09 A
leak_iout_pa = 0.10000
leak_id2_pa = 0.75000
leak_id2s_pa = 0.83000
leak_ring_pa = 1.64000
# 70 C: summed 3.3200 pA against 26 pA; 0.166 % of I_OUT at the 0.15 eV code
leak_pa = 3.32000
"""


def test_off_leakage_block_known_answer(tmp_path):
    d = put(tmp_path, "off_leakage", "fast", LEAVES)
    (d / "command.log").write_text(LOG)
    run = type("R", (), {"run": tmp_path, "label": "a test run"})()
    text = dt.block_off_leakage(run)
    assert "a test run" in text and "extracted leaves" in text and "schematic" not in text
    assert "| fast, 1.32 V | 0.100 pA | 0.750 pA | 0.830 pA | 1.640 pA | 3.32 pA | 0.17 % of 2.00 nA |" in text


def test_off_leakage_block_orders_corners_and_adds_the_own_temperature(tmp_path):
    for c in ("fast", "tt"):
        d = put(tmp_path, "off_leakage", c, LEAVES)
        (d / "command.log").write_text(LOG + ("leak_corner_temp_pa = 0.26000\n" if c == "tt" else ""))
    text = dt.block_off_leakage(type("R", (), {"run": tmp_path, "label": "x"})())
    assert text.index("| tt,") < text.index("| fast,")
    assert "tt: 0.260 pA" in text


@pytest.mark.parametrize("log", [LOG.replace("leak_ring_pa = 1.64000\n", ""), LOG.splitlines()[0] and
                                 LOG.replace("# 70 C: vdda", "# 27 C: vdda"), LOG.replace("2.0000e-09", "-1e-9")])
def test_off_leakage_block_fails_on_a_garbled_log(tmp_path, log):
    d = put(tmp_path, "off_leakage", "tt", LEAVES)
    (d / "command.log").write_text(log)
    with pytest.raises(ResultsError):
        dt.block_off_leakage(type("R", (), {"run": tmp_path, "label": "x"})())


def test_off_leakage_block_without_the_bench_fails(tmp_path):
    with pytest.raises(ResultsError):
        dt.block_off_leakage(type("R", (), {"run": tmp_path, "label": "x"})())


SUPPLY_LOG = """code_005 = 29
code_015 = 80
e0_005_lv_pct = 0.0000
e0_005_hv_pct = 2.0142
e0_005_pct = 2.0142
e0_015_lv_pct = 0.0000
e0_015_hv_pct = 1.0434
e0_015_pct = 1.0434
iout_m20_slope_pct = -4.2612
iout_m20_pct = 4.4508
iout_70_slope_pct = -2.4612
iout_70_pct = 2.5233
iout_pct = 4.4508
sweeps = 8
"""


def test_supply_block_known_answer(tmp_path):
    for c in ("fast", "slow"):
        d = put(tmp_path, "supply", c, LEAVES)
        (d / "command.log").write_text(SUPPLY_LOG)
    text = dt.block_supply(type("R", (), {"run": tmp_path, "label": "a test run"})())
    assert "a test run" in text and "extracted leaves" in text
    row = "| slow | code 29; +0.00 / +2.01 % | code 80; +0.00 / +1.04 % | -4.26 / -2.46 % | 2.01 / 1.04 / 4.45 % | 8 |"
    assert row in text and text.index("| slow |") < text.index("| fast |")


@pytest.mark.parametrize("drop", ["code_015", "iout_pct", "sweeps"])
def test_supply_block_fails_without_a_figure(tmp_path, drop):
    d = put(tmp_path, "supply", "tt", LEAVES)
    (d / "command.log").write_text("".join(ln + "\n" for ln in SUPPLY_LOG.splitlines() if not ln.startswith(drop)))
    with pytest.raises(ResultsError):
        dt.block_supply(type("R", (), {"run": tmp_path, "label": "x"})())
