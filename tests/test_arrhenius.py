# ----------------------------------------------------------------------------
# tests/test_arrhenius.py: the Arrhenius fit and its command line
# ----------------------------------------------------------------------------
"""Arrhenius fit (nosh.arrhenius) and its command line (nosh.fit).

Known answers: synthetic I = 200e-9 * exp(-E0/(k*T)) at -20, 2.5, 25, 47.5 and 70 C,
k = 8.617333262e-5 eV/K, T = temp_c + 273.15 K, for E0 = 0.05, 0.10 and 0.15 eV.
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from nosh.arrhenius import K_EV, FitError, err_pct, fit_e0, value_at
from nosh.fit import main
from nosh.spiceout import read_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TEMPS_C = (-20.0, 2.5, 25.0, 47.5, 70.0)
I_REF = 200e-9


def synthetic(e0_ev, temps=TEMPS_C, i_ref=I_REF):
    return [i_ref * math.exp(-e0_ev / (8.617333262e-5 * (t + 273.15))) for t in temps]


@pytest.mark.parametrize("e0", [0.05, 0.10, 0.15])
def test_known_e0(e0):
    """Fit returns E0 and I_REF within 1e-6 relative.

    Checked by running this test against altered copies of fit_e0, each of which
    fails it: k in J/K (1.380649e-23) gives E0 1.6e-19 times too small, log10
    instead of ln gives E0/2.303, 1/T with T in C instead of K gives E0 about 2500
    times too small, 273 instead of 273.15 gives E0 1.0e-3 low, and a flipped
    slope sign gives -E0.
    """
    fit = fit_e0(TEMPS_C, synthetic(e0))
    assert fit.e0_ev == pytest.approx(e0, rel=1e-6)
    assert fit.prefactor == pytest.approx(I_REF, rel=1e-6)
    assert fit.max_resid < 1e-9
    assert len(fit.residuals) == 5


def test_rising_as_cold_gives_negative_e0():
    """A current that rises as T falls gives a negative E0 (sign test)."""
    currents = synthetic(-0.10)
    assert currents[0] > currents[-1]  # larger at -20 C than at 70 C
    assert fit_e0(TEMPS_C, currents).e0_ev == pytest.approx(-0.10, rel=1e-6)
    # and the ordinary case, falling as T falls, is positive
    assert fit_e0(TEMPS_C, synthetic(0.10)).e0_ev > 0


def test_order_of_points_does_not_matter():
    temps = list(reversed(TEMPS_C))
    fit = fit_e0(temps, synthetic(0.15, temps))
    assert fit.e0_ev == pytest.approx(0.15, rel=1e-6)


def test_three_point_fit_as_in_mismatch_row():
    temps = (-20.0, 27.0, 70.0)
    assert fit_e0(temps, synthetic(0.15, temps)).e0_ev == pytest.approx(0.15, rel=1e-6)


def test_two_points_give_the_exact_slope():
    temps = (-20.0, 70.0)
    i = synthetic(0.05, temps)
    expected = -math.log(i[1] / i[0]) / (1 / (K_EV * 343.15) - 1 / (K_EV * 253.15))
    assert fit_e0(temps, i).e0_ev == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.05, rel=1e-9)


def _off_line_pattern(temps, index):
    """Unit vector at `index` with its projection on (1, 1/kT) removed.

    Added to ln(I) it leaves the least-squares line unchanged, so the residuals
    equal the pattern exactly.
    """
    x = [1 / (K_EV * (t + 273.15)) for t in temps]
    n = len(x)
    r = [1.0 if i == index else 0.0 for i in range(n)]
    m = sum(r) / n
    r = [ri - m for ri in r]
    xm = sum(x) / n
    xc = [xi - xm for xi in x]
    c = sum(ri * xi for ri, xi in zip(r, xc)) / sum(xi * xi for xi in xc)
    return [ri - c * xi for ri, xi in zip(r, xc)]


@pytest.mark.parametrize("index", [0, 2, 4])
@pytest.mark.parametrize("sign", [+1, -1])
def test_max_resid_is_the_largest_magnitude(index, sign):
    """Off-line points of both signs, at the first, middle and last point."""
    pattern = _off_line_pattern(TEMPS_C, index)
    scale = sign * 0.02 / max(abs(p) for p in pattern)
    i = [ii * math.exp(scale * p) for ii, p in zip(synthetic(0.10), pattern)]
    fit = fit_e0(TEMPS_C, i)
    assert fit.e0_ev == pytest.approx(0.10, rel=1e-9)
    assert fit.max_resid == pytest.approx(0.02, rel=1e-6)
    for got, p in zip(fit.residuals, pattern):
        assert got == pytest.approx(scale * p, abs=1e-9)


def test_err_pct():
    assert err_pct(0.165, 0.15) == pytest.approx(10.0)
    assert err_pct(0.135, 0.15) == pytest.approx(-10.0)
    assert err_pct(0.05, 0.05) == 0.0
    with pytest.raises(ValueError):
        err_pct(0.1, 0.0)
    with pytest.raises(ValueError):
        err_pct(float("nan"), 0.1)


GOOD_I = synthetic(0.10)


@pytest.mark.parametrize(
    "temps, values, words",
    [
        ([], [], "at least 2"),
        ([25.0], [1e-9], "at least 2"),
        (TEMPS_C, GOOD_I[:4], "lengths differ"),
        (TEMPS_C, GOOD_I[:2] + [float("nan")] + GOOD_I[3:], "finite"),
        (TEMPS_C, GOOD_I[:2] + [float("inf")] + GOOD_I[3:], "finite"),
        ([-20.0, float("nan"), 25.0, 47.5, 70.0], GOOD_I, "finite"),
        (TEMPS_C, GOOD_I[:4] + [0.0], "not positive"),
        (TEMPS_C, [-v for v in GOOD_I], "not positive"),
        ([-20.0, 25.0, 25.0, 47.5, 70.0], GOOD_I, "equal"),
        ([-300.0, 2.5, 25.0, 47.5, 70.0], GOOD_I, "absolute zero"),
        ([-273.15, 2.5, 25.0, 47.5, 70.0], GOOD_I, "absolute zero"),
        (TEMPS_C, GOOD_I[:4] + ["1e-9x"], "not a number"),
    ],
)
def test_bad_points_raise(temps, values, words):
    with pytest.raises(FitError, match=words):
        fit_e0(temps, values)


def test_fit_error_is_a_value_error():
    assert issubclass(FitError, ValueError)


# --- command line ---------------------------------------------------------------


def test_cli_reads_the_case_file(capsys):
    assert main([str(CASES / "e0_015_synthetic.txt")]) == 0
    figs = read_figures(capsys.readouterr().out)
    assert figs["e0_ev"] == pytest.approx(0.15, rel=1e-6)
    assert figs["prefactor"] == pytest.approx(I_REF, rel=1e-6)
    assert figs["max_resid"] < 1e-9
    assert figs["points"] == 5


def test_cli_as_module_with_target():
    """The real `python3 -m nosh.fit` entry, in a fresh interpreter."""
    run = subprocess.run(
        [sys.executable, "-m", "nosh.fit", str(CASES / "e0_015_synthetic.txt"), "--target", "0.15"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=30,
    )
    assert run.returncode == 0, run.stderr
    figs = read_figures(run.stdout)
    assert figs["e0_ev"] == pytest.approx(0.15, rel=1e-6)
    assert abs(figs["err_pct"]) < 1e-4


ROWS = ["-20 2.0643803283e-10", "2.5 3.6186145070e-10", "25 5.8278070770e-10",
        "47.5 8.7785514887e-10", "70 1.2531665293e-09"]


@pytest.mark.parametrize(
    "name, text",
    [
        ("empty", ""),
        ("comments_only", "# temp_c i_out_a\n\n"),
        ("one_point", ROWS[0] + "\n"),
        ("nan", "\n".join(ROWS[:2] + ["25 nan"] + ROWS[3:]) + "\n"),
        ("zero_current", "\n".join(ROWS[:4] + ["70 0"]) + "\n"),
        ("negative_current", "\n".join(ROWS[:2] + ["25 -5.8e-10"] + ROWS[3:]) + "\n"),
        ("text_in_column", "\n".join(ROWS[:2] + ["25 5.8e-10A"] + ROWS[3:]) + "\n"),
        ("word_in_column", "\n".join(ROWS[:2] + ["twenty-five 5.8e-10"] + ROWS[3:]) + "\n"),
        ("duplicate_temperature", "\n".join(ROWS + ["25 5.9e-10"]) + "\n"),
        ("three_columns", "\n".join(ROWS[:2] + ["25 5.8e-10 1"] + ROWS[3:]) + "\n"),
        ("one_column", "\n".join(ROWS[:2] + ["25"] + ROWS[3:]) + "\n"),
    ],
)
def test_cli_garbled_file_exits_2(tmp_path, capsys, name, text):
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    assert main([str(path)]) == 2
    out = capsys.readouterr()
    assert out.out == ""
    assert "nosh.fit: error:" in out.err and str(path) in out.err


def test_cli_missing_file_exits_2(tmp_path, capsys):
    path = tmp_path / "absent.txt"
    assert main([str(path)]) == 2
    out = capsys.readouterr()
    assert out.out == "" and "absent.txt" in out.err


def test_cli_without_argument_exits_2(capsys):
    with pytest.raises(SystemExit) as exc:
        main([])
    assert exc.value.code == 2


def test_value_at_known_answer():
    # I_REF exp(-E0 / kT) at 0.15 eV: about 0.206 nA at -20 C and 1.25 nA at 70 C, and E0 fitted back exactly
    temps = (-20.0, 2.5, 25.0, 47.5, 70.0)
    vals = [value_at(200e-9, 0.15, t) for t in temps]
    assert vals[0] == pytest.approx(200e-9 * math.exp(-0.15 / (K_EV * 253.15)))
    assert 0.20e-9 < vals[0] < 0.21e-9 and 1.24e-9 < vals[-1] < 1.26e-9
    assert fit_e0(temps, vals).e0_ev == pytest.approx(0.15, rel=1e-12)
    with pytest.raises(ValueError):
        value_at(200e-9, 0.15, -273.15)
