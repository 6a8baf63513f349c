# ----------------------------------------------------------------------------
# tests/test_supply_bench.py: bench supply's sweeps and figures, on faked core runs
# ----------------------------------------------------------------------------
"""benches/supply.py with the core's runs faked: E0 = 0.002 eV a code x (1 + S (1.2 V - vdd)), I_OUT at each supply
from it. The trim at the corner's own supply is not swept twice; the sweeps are counted; a failed run gives no
figure."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from nosh.arrhenius import K_EV
from nosh.codes import design_codes
from nosh.core_e0 import COLUMNS
from nosh.sim import SimError

_spec = importlib.util.spec_from_file_location("supply_bench", Path(__file__).parent.parent / "benches" / "supply.py")
supply = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(supply)

S = 0.05          # E0 +5 % per volt below 1.2 V: +0.6 % at 1.08 V, -0.6 % at 1.32 V


def e0_of(code, vdd):
    return 0.002 * code * (1 + S * (1.2 - vdd))


class FakeSim:
    corner = "tt"  # the trims start at the typical design codes

    def __init__(self, workdir, corner_vdd, fail_vdd=None):
        self.workdir, self.corner_vdd, self.fail_vdd = workdir, corner_vdd, fail_vdd
        self.sweeps = []

    def run(self, name, bench, params, outputs=(), temp=None):
        d = self.workdir / name
        if "op.raw" in outputs:
            names = "\tv(iout)\tvoltage\n"
            (d / "op.raw").write_bytes(b"Title: op\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0"
                                       + names.encode() + b"Binary:\n" + np.array([[0.5]], "<f8").tobytes())
            return ""
        vdd = params.get("vdd", self.corner_vdd)
        self.sweeps.append((params["code"], vdd))
        if vdd == self.fail_vdd:
            raise SimError(f"{name}: ngspice failed: Error: no such vector")
        e0 = e0_of(params["code"], vdd)
        for part, temps in (("e0_down.txt", (25, 2.5, -20)), ("e0_up.txt", (25, 47.5, 70))):
            rows = [" ".join(f"{tc} {1e-7 * math.exp(-e0 / (K_EV * (tc + 273.15))) if k == 0 else 0.5}"
                             for k in range(len(COLUMNS))) for tc in temps]
            (d / part).write_text("\n".join(rows) + "\n")
        return ""


def run_bench(tmp_path, monkeypatch, capsys, vdd, **kw):
    sim = FakeSim(tmp_path, vdd, **kw)
    monkeypatch.setattr(supply.Sim, "from_env", classmethod(lambda cls: sim))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    monkeypatch.setenv("SIGNOFF_VDDD", str(vdd))
    assert supply.main() == 0
    out = capsys.readouterr().out
    figs = dict(ln.split(" = ") for ln in out.splitlines() if " = " in ln and not ln.startswith("#"))
    return sim, {k: float(v) for k, v in figs.items()}


@pytest.mark.parametrize("vdd, extra", [(1.2, 4), (1.08, 2), (1.32, 2)])
def test_figures_and_sweeps(tmp_path, monkeypatch, capsys, vdd, extra):
    sim, f = run_bench(tmp_path, monkeypatch, capsys, vdd)
    # trimmed codes at the corner's supply: 0.05 / (0.002 (1 + S (1.2 - vdd))) and 0.15 / ...
    k = 1 + S * (1.2 - vdd)
    assert f["code_005"] == round(25 / k) and f["code_015"] == round(75 / k)
    listed = design_codes("tt")                                      # the corner is tt (FakeSim's env)
    assert {(listed[0.05], vdd), (listed[0.15], vdd)} <= set(sim.sweeps)  # the searches start at the listed codes
    assert f["sweeps"] == len(sim.sweeps) == len(set(sim.sweeps))    # each sweep once, all counted
    assert sum(1 for _, v in sim.sweeps if v != vdd) == extra        # the corner's supply is the trim's own sweep
    assert f["sweeps"] <= 2 + 4 + extra
    lv = 100 * (e0_of(1, 1.08) / e0_of(1, vdd) - 1)
    hv = 100 * (e0_of(1, 1.32) / e0_of(1, vdd) - 1)
    for tag in ("005", "015"):
        assert f[f"e0_{tag}_lv_pct"] == pytest.approx(lv, abs=1e-3)
        assert f[f"e0_{tag}_hv_pct"] == pytest.approx(hv, abs=1e-3)
        assert f[f"e0_{tag}_pct"] == pytest.approx(max(abs(lv), abs(hv)), abs=1e-3)
    # I_OUT at the 0.15 eV code: exp(-(E0(1.32) - E0(1.08)) / kT) - 1 at -20 C, the larger end
    code = f["code_015"]
    cold = 100 * (math.exp((e0_of(code, 1.08) - e0_of(code, 1.32)) / (K_EV * 253.15)) - 1)
    assert f["iout_m20_slope_pct"] == pytest.approx(cold, abs=1e-3)
    assert f["iout_pct"] == pytest.approx(cold, abs=1e-3) == f["iout_m20_pct"]
    assert f["iout_70_pct"] < f["iout_m20_pct"]


def test_a_failed_supply_sweep_gives_no_figure(tmp_path, monkeypatch, capsys):
    with pytest.raises(SimError):
        run_bench(tmp_path, monkeypatch, capsys, 1.2, fail_vdd=1.32)


def test_without_the_corner_s_supply_it_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(supply.Sim, "from_env", classmethod(lambda cls: FakeSim(tmp_path, 1.2)))
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SimError):
        supply.main()
