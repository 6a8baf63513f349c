# ----------------------------------------------------------------------------
# tests/test_e0_mismatch_post.py: the mismatch bench's post script on synthetic logs
# ----------------------------------------------------------------------------
"""benches/e0_mismatch_post.py: e0_ev from I_OUT and e0_f_ev from the ring's DC currents, known answers; a missing
or garbled figure fails."""

import importlib.util
import math
from pathlib import Path

import pytest

from nosh.arrhenius import K_EV, ZERO_C_K

POST = Path(__file__).resolve().parent.parent / "benches" / "e0_mismatch_post.py"


def _load():
    spec = importlib.util.spec_from_file_location("e0_mismatch_post", POST)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _log(e0_i, e0_ring, snk_ratio=2.0, drop=None, garble=None):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "vdda = 1.2"]
    for tag, tc in (("m20", -20.0), ("27", 27.0), ("70", 70.0)):
        kt = K_EV * (tc + ZERO_C_K)
        lines.append(f"temp_{tag} = {tc}")
        lines.append(f"iout_{tag} = {200e-9 * math.exp(-e0_i / kt):.9e}")
        i = 200e-9 * math.exp(-e0_ring / kt)
        for k in range(1, 6):
            lines.append(f"isrc{k}_{tag} = {i:.9e}")
            lines.append(f"isnk{k}_{tag} = {snk_ratio * i:.9e}")
    text = "\n".join(ln for ln in lines if drop is None or not ln.startswith(drop))
    if garble:
        text = text.replace(garble, garble.split("=")[0] + "= nan")
    return text + "\n"


def _run(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rc = _load().main()
    out = capsys.readouterr().out
    return rc, {ln.split("=")[0].strip(): float(ln.split("=")[1]) for ln in out.splitlines() if "=" in ln}


def test_known_answers(tmp_path, monkeypatch, capsys):
    # I_OUT at 0.15 eV and a ring whose copies carry a 4 meV error: the two fits apart
    rc, figs = _run(tmp_path, monkeypatch, capsys, _log(0.15, 0.146))
    assert rc == 0
    assert figs["e0_ev"] == pytest.approx(0.15, abs=2e-6)
    assert figs["e0_f_ev"] == pytest.approx(0.146, abs=2e-6)
    # f at 27 C: 5 C_L vdda / I with I = 200 nA exp(-0.146 / kT), C_L 0.19 pF
    i27 = 200e-9 * math.exp(-0.146 / (K_EV * (27.0 + ZERO_C_K)))
    assert figs["f_27_hz"] == pytest.approx(i27 / (5 * 0.19e-12 * 1.2), rel=1e-4)


def test_sign_and_factor(tmp_path, monkeypatch, capsys):
    rc, figs = _run(tmp_path, monkeypatch, capsys, _log(0.15, -0.30))
    assert figs["e0_f_ev"] == pytest.approx(-0.30, abs=2e-6)
    rc, figs = _run(tmp_path, monkeypatch, capsys, _log(0.15, 0.30))
    assert figs["e0_f_ev"] == pytest.approx(0.30, abs=2e-6)


@pytest.mark.parametrize("drop", ["isnk3_70", "isrc1_m20", "vdda", "temp_27"])
def test_missing_figure_fails(tmp_path, monkeypatch, capsys, drop):
    with pytest.raises(ValueError):
        _run(tmp_path, monkeypatch, capsys, _log(0.15, 0.15, drop=drop))


def test_garbled_figure_fails(tmp_path, monkeypatch, capsys):
    text = _log(0.15, 0.15)
    line = next(ln for ln in text.splitlines() if ln.startswith("isrc2_27"))
    with pytest.raises(ValueError):
        _run(tmp_path, monkeypatch, capsys, text.replace(line, "isrc2_27 = nan"))


def test_sink_not_above_source_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError):
        _run(tmp_path, monkeypatch, capsys, _log(0.15, 0.15, snk_ratio=1.0))


def test_turning_voltage_weights(tmp_path, monkeypatch, capsys):
    # sinks at 3 I: I_dis = 2 I, so T = 5 C_L (0.4 vdda / I + 0.6 vdda / 2 I) = 3.5 C_L vdda / I at V_T = 0.4 vdda
    rc, figs = _run(tmp_path, monkeypatch, capsys, _log(0.15, 0.15, snk_ratio=3.0))
    i27 = 200e-9 * math.exp(-0.15 / (K_EV * (27.0 + ZERO_C_K)))
    assert figs["f_27_hz"] == pytest.approx(i27 / (3.5 * 0.19e-12 * 1.2), rel=1e-4)
    assert figs["e0_f_ev"] == pytest.approx(0.15, abs=2e-6)
