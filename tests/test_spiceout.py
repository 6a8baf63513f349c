# ----------------------------------------------------------------------------
# tests/test_spiceout.py: the figure and table readers of ngspice output
# ----------------------------------------------------------------------------
"""ngspice output readers (nosh.spiceout): figures from `name = number` lines, wrdata tables."""

import pytest

from nosh.spiceout import SpiceOutError, read_figures, read_table, require

# Shaped like ngspice batch output: chatter, echo/print figures, a meas line, the memory report.
LOG = """\
Note: Compatibility modes selected: hs a
Circuit: * nosh-watch bench
Doing analysis at TEMP = 70.000000 and TNOM = 27.000000
No. of Data Rows : 1204
i_out = 1.234e-09
v(out) = 6.000000e-01
vdd#branch = -3.2
code = 5
f_osc            =  4.25E+02 from=  1.000000e-03 to=  2.000000e-02
half = .5
plus = +7
Total analysis time (seconds) = 0.005
Stack = 0 bytes.
"""


def test_figures_from_a_log():
    figs = read_figures(LOG)
    assert figs["i_out"] == 1.234e-09
    assert figs["v(out)"] == 0.6
    assert figs["vdd#branch"] == -3.2
    assert figs["code"] == 5.0
    assert figs["f_osc"] == 425.0
    assert figs["half"] == 0.5
    assert figs["plus"] == 7.0
    # chatter with spaces before '=' is not a figure
    assert "TEMP" not in figs and "Doing" not in figs and "Total" not in figs


def test_signs_and_exponents_are_kept():
    figs = read_figures("a = -1.5e-3\nb = 1.5e3\nc = -2\n")
    assert figs == {"a": -1.5e-3, "b": 1500.0, "c": -2.0}


@pytest.mark.parametrize("value", ["nan", "-nan", "NaN", "inf", "-inf", "garbage", "1.2.3", "1e999", "1.2u", "--1"])
def test_non_number_raises_naming_the_line(value):
    text = f"header line\ni_ref = 2e-07\ni_out = {value}\n"
    with pytest.raises(SpiceOutError) as exc:
        read_figures(text)
    msg = str(exc.value)
    assert "line 3" in msg and f"i_out = {value}" in msg


def test_vector_is_not_a_figure():
    with pytest.raises(SpiceOutError, match="more than one value"):
        read_figures("i_out = 1e-9 2e-9 3e-9\n")


def test_conflicting_repeat_raises_equal_repeat_passes():
    assert read_figures("x = 1\nx = 1.0\n") == {"x": 1.0}
    with pytest.raises(SpiceOutError, match="already read"):
        read_figures("x = 1\nx = 2\n")


def test_empty_text_has_no_figures():
    assert read_figures("") == {}


def test_require_returns_values_in_order():
    figs = {"a": 1.0, "b": 2.0, "c": 3.0}
    assert require(figs, ["c", "a"]) == (3.0, 1.0)
    assert require(figs, "b") == (2.0,)


def test_require_lists_every_missing_name():
    with pytest.raises(SpiceOutError) as exc:
        require({"a": 1.0}, ["a", "e0_ev", "max_resid"])
    msg = str(exc.value)
    assert "e0_ev" in msg and "max_resid" in msg
    assert isinstance(exc.value, ValueError)


TABLE = """\
 0.000000e+00  1.000000e-09
 1.000000e-03  2.000000e-09

 2.000000e-03 -3.000000e-09   # a comment
"""


def test_table_from_text():
    t, i = read_table(TABLE, 2)
    assert t == [0.0, 1e-3, 2e-3]
    assert i == [1e-9, 2e-9, -3e-9]


def test_table_from_path(tmp_path):
    p = tmp_path / "wr.data"
    p.write_text(TABLE)
    assert read_table(p, 2) == read_table(str(p), 2) == read_table(TABLE, 2)


def test_table_with_header():
    cols = read_table("time v(out) time i(vdd)\n0 1 0 -1e-6\n1e-3 1.1 1e-3 -2e-6\n", 4, header=True)
    assert cols == [[0.0, 1e-3], [1.0, 1.1], [0.0, 1e-3], [-1e-6, -2e-6]]


@pytest.mark.parametrize(
    "text, line",
    [
        ("0 1\n1 2 3\n2 3\n", 2),
        ("0 1\n1 2\n2\n", 3),
        ("0 1\n1 x\n", 2),
        ("0 1\n\n1 nan\n", 3),
        ("0 1\n1 inf\n", 2),
        ("0 1e-9V\n", 1),
    ],
)
def test_garbled_row_raises_with_line_number(text, line):
    with pytest.raises(SpiceOutError, match=f"line {line}:"):
        read_table(text, 2)


def test_header_not_expected_raises():
    with pytest.raises(SpiceOutError, match="line 1"):
        read_table("time v(out)\n0 1\n", 2)


@pytest.mark.parametrize("text", ["\n", "# only a comment\n\n"])
def test_no_rows_raises(text):
    with pytest.raises(SpiceOutError, match="no data rows"):
        read_table(text, 2)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.data", 2)


@pytest.mark.parametrize("columns", [0, -1, 2.0, True])
def test_bad_column_count_raises(columns):
    with pytest.raises(ValueError):
        read_table(TABLE, columns)
