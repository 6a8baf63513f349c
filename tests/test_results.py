# ----------------------------------------------------------------------------
# tests/test_results.py: readers of a sign-off run's figures and logs
# ----------------------------------------------------------------------------
"""tests/cases/model_f_small.csv: f = A exp(-E0/kT) at 0.05 and 0.15 eV, the model's f 2 % above."""

from pathlib import Path

import pytest

from nosh.arrhenius import fit_e0
from nosh.results import (ResultsError, by_target, read_model_f, read_pending, read_rows, read_table_md,
                          read_track_log, read_values, value_at)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

VALUES = """row,where,value,unit,netlist
e0_005,tt,-0.7044,%,schematic
e0_005,slow,-1.8448,%,schematic
e0_005_fast_lv,fast vdd=1.08 vddd=1.08,-0.9768,%,schematic
sigma,"tt, sigma/mean of 50 samples",0.019994583305601554,,schematic
"""

TRACK = """# 0.15 eV code 85  -20.0 C: f 188.4 Hz, I_OUT 2.5396e-10 A, f/I_OUT 7.4186e+11 Hz/A (9 periods, 7 piece(s))
# 0.15 eV code 85    2.5 C: f 328.5 Hz, I_OUT 4.4344e-10 A, f/I_OUT 7.4077e+11 Hz/A (9 periods, 4 piece(s))
# 0.15 eV code 85   25.0 C: f 527 Hz, I_OUT 7.1244e-10 A, f/I_OUT 7.3968e+11 Hz/A (9 periods, 6 piece(s))
# 0.15 eV code 85   47.5 C: f 791.7 Hz, I_OUT 1.0717e-09 A, f/I_OUT 7.3880e+11 Hz/A (9 periods, 3 piece(s))
# 0.15 eV code 85   70.0 C: f 1128 Hz, I_OUT 1.5289e-09 A, f/I_OUT 7.3763e+11 Hz/A (9 periods, 1 piece(s))
k_drift_015_pct = 0.573
"""


def test_values_known_answer(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text(VALUES)
    v = read_values(p)
    assert value_at(v, "e0_005", "slow") == -1.8448
    assert value_at(v, "e0_005", "tt") == -0.7044
    assert value_at(v, "e0_005_fast_lv", "fast") == -0.9768
    assert value_at(v, "sigma", "tt") == pytest.approx(0.02, rel=1e-3)
    with pytest.raises(ResultsError):
        value_at(v, "e0_005", "fast")


@pytest.mark.parametrize("text", [
    "",                                                       # empty
    "row,where,value,unit,netlist\n",                         # no figures
    "row,place,value,unit,netlist\ne0_005,tt,1,%,x\n",        # wrong header
    "row,where,value,unit,netlist\ne0_005,tt,-0.70.4,%,x\n",  # not a number
    "row,where,value,unit,netlist\ne0_005,tt,nan,%,x\n",      # not finite
    "row,where,value,unit,netlist\ne0_005,tt,%,x\n",          # a field short
    "row,where,value,unit,netlist\ne0_005,tt,,%,x\n",         # no value
])
def test_garbled_values_fail(tmp_path, text):
    p = tmp_path / "values.csv"
    p.write_text(text)
    with pytest.raises(ResultsError):
        read_values(p)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ResultsError):
        read_values(tmp_path / "values.csv")


def test_table_md(tmp_path):
    head = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    p = tmp_path / "table.md"
    p.write_text(head + "| E0 error | at least -10, at most 10 | -1.8 | % | slow | -1.8 | -0.7 | met |\n")
    t = read_table_md(p)
    assert t["E0 error"]["Status"] == "met" and t["E0 error"]["Worst"] == "-1.8"
    p.write_text(head + "| E0 error | at least -10 | -1.8 | % | slow | met |\n")
    with pytest.raises(ResultsError):
        read_table_md(p)
    p.write_text(head.replace("Status", "State"))
    with pytest.raises(ResultsError):
        read_table_md(p)


def test_track_log_known_answer():
    pts = read_track_log(TRACK)
    assert [p.temp_c for p in pts] == [-20.0, 2.5, 25.0, 47.5, 70.0]
    assert pts[0].f_hz == 188.4 and pts[0].code == 85 and pts[0].target_ev == 0.15
    assert pts[2].f_hz == 527.0 and pts[4].iout_a == 1.5289e-09
    # E0 from f, as the track bench printed (0.148839 eV): not a factor 2 off, not of the other sign
    assert fit_e0([p.temp_c for p in pts], [p.f_hz for p in pts]).e0_ev == pytest.approx(0.1488, abs=5e-4)


def test_track_log_short_or_garbled_fails():
    with pytest.raises(ResultsError):
        read_track_log("\n".join(TRACK.splitlines()[1:]))        # -20 C missing
    with pytest.raises(ResultsError):
        read_track_log(TRACK.replace("f 527 Hz", "f 5.2.7 Hz"))  # not a number
    with pytest.raises(ResultsError):
        read_track_log("k_drift_015_pct = 0.573\n")              # no points


def test_model_f_known_answer():
    g = by_target(read_model_f(CASES / "model_f_small.csv"))
    assert sorted(g) == [0.05, 0.15]
    assert [p.code for p in g[0.15]] == [85] * 5
    assert g[0.15][0].f_hz == 123.182  # the model's column, not the transistors'
    for t, pts in g.items():
        assert fit_e0([p.temp_c for p in pts], [p.f_hz for p in pts]).e0_ev == pytest.approx(t, rel=1e-4)


def test_model_f_more_temperatures(tmp_path):
    # the model bench adds 27 C at the 0.15 eV code, with f_transistor_hz filled only there
    p = tmp_path / "model_f.csv"
    p.write_text((CASES / "model_f_small.csv").read_text() + "85,0.15,27,4.9e-10,3.6e+02,3.5e+02\n")
    g = by_target(read_model_f(p))
    assert [x.temp_c for x in g[0.15]] == [-20.0, 2.5, 25.0, 27.0, 47.5, 70.0]
    assert g[0.15][3].f_hz == 360.0


def test_model_f_garbled_fails(tmp_path):
    text = (CASES / "model_f_small.csv").read_text()
    p = tmp_path / "model_f.csv"
    for bad in (text.replace("f_model_hz", "f_hz"),              # a column missing
                text.replace("1.23182e+02", "x"),                # not a number
                text.replace("29,0.05,70.0", "29,0.05,71.0"),    # 70 C missing
                text + "85,0.15,25.0,4.7e-10,3.5e+02,\n",       # 25 C twice
                text.replace("29,0.05", "29.5,0.05"),            # a code not an integer
                text.splitlines()[0] + "\n"):                    # no points
        p.write_text(bad)
        with pytest.raises(ResultsError):
            read_model_f(p)
    with pytest.raises(ResultsError):
        read_model_f(tmp_path / "none.csv")


def test_rows_cover_the_limits():
    rows = read_rows(Path("signoff/nosh_watch.toml"), ROOT)
    names = [r.name for r in rows]
    assert "e0_005" in names and "model_ntot" in names and "osc_f_fast_lv" in names
    assert len(names) == len(set(names))
    e0 = rows[names.index("e0_005")]
    assert (e0.lo, e0.hi, e0.bench) == (-10, 10, "e0")


def test_pending(tmp_path):
    p = tmp_path / "pending"
    p.write_text("# head\nnosh_watch:spec:model_ntot   not built: the model\n\nfault_logic  not built\n")
    assert read_pending(p) == {"nosh_watch:spec:model_ntot": "not built: the model", "fault_logic": "not built"}
