# ----------------------------------------------------------------------------
# tests/test_model_ntot.py: model/tb/model_ntot.sv at n = 1..4 in Icarus
# ----------------------------------------------------------------------------
"""The model's window counts (tests/cases/nosh_afe_synthetic.params) through rtl/nosh_accum.sv at each power with
the shift that nosh.model_run.choose_ashift gives: every acc step equals the increment's equation, ntot is n times
the model's E0, and a missing or illegal power or shift stops the bench."""

import pytest

from nosh import model_run
from nosh.arrhenius import fit_e0
from nosh.model_params import parse_params
from nosh.sim import ROOT, SimError

CASE = ROOT / "tests/cases/nosh_afe_synthetic.params"
TEMPS = (-20.0, 10.0, 40.0, 70.0)
CODE = 85


@pytest.fixture(scope="module")
def params():
    return parse_params(CASE.read_text())


@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_ntot_each_n(n, params, tmp_path):
    cnt_top = 1.05 * 60.0 * max(params.f_hz(CODE, t) for t in TEMPS)
    sh = model_run.choose_ashift(cnt_top, n)
    win = model_run.ntot(CASE, CODE, params.vdda0, TEMPS, sh, 2, tmp_path, n=n)
    model_run.check_increments(win, n, sh)
    e0 = fit_e0(TEMPS, [params.f_hz(CODE, t) for t in TEMPS]).e0_ev   # the model's f, K(T) included
    # the count's E0 is the model's, within its whole-count rounding
    assert model_run.ntot_ev(model_run.increments(win)) == pytest.approx(n * e0, rel=2e-3)
    if n != 4:  # the windows of one power are not those of another
        with pytest.raises(ValueError, match="equation"):
            model_run.check_increments(win, n + 1, sh)


def test_bad_power_or_shift(params, tmp_path):
    with pytest.raises(ValueError):
        model_run.ntot(CASE, CODE, params.vdda0, TEMPS, 0, 1, tmp_path, n=5)
    with pytest.raises(ValueError):
        model_run.ntot(CASE, CODE, params.vdda0, TEMPS, -65, 1, tmp_path, n=3)
    # the bench itself stops on a missing power
    vvp = model_run.compile_tb("model_ntot", [model_run.AFE, model_run.ACCUM, ROOT / "model/tb/model_ntot.sv"],
                               tmp_path / "m.vvp")
    (tmp_path / "temps.txt").write_text("27\n")
    with pytest.raises(SimError):
        model_run._run(["vvp", "-n", str(vvp), f"+nosh_afe_params={CASE}", "+temps=temps.txt", f"+code={CODE}",
                        "+vdda=1.2", "+ashift=0", "+windows=1"], tmp_path, "model_ntot")
