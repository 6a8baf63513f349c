# ----------------------------------------------------------------------------
# tests/test_core_e0.py: the core's sweeps joined, and their restarts
# ----------------------------------------------------------------------------
"""nosh.core_e0.measure: the two sweeps joined into the five fit temperatures, and the restarts from other
temperatures where a sweep did not converge (the runs are faked; their tables carry a known E0)."""

import math

import pytest

from nosh.arrhenius import K_EV
from nosh.core_e0 import COLUMNS, FIT_TEMPS_C, measure
from nosh.sim import NO_DC, SimError

E0 = 0.15


def iout(tc):
    return 1e-9 * math.exp(-E0 / (K_EV * (tc + 273.15)))


class FakeSim:
    """Writes the sweeps' tables as benches/e0_core.sp would; starts listed in `fail` do not converge."""

    def __init__(self, workdir, fail=(), error=NO_DC):
        self.workdir, self.fail, self.error, self.starts = workdir, fail, error, []

    def run(self, name, bench, params, outputs=()):
        start = params["tstart"]
        self.starts.append(start)
        if start in self.fail:
            raise SimError(f"{name}: ngspice failed: Note: Transient op started ({self.error})")
        d = self.workdir / name
        d.mkdir(parents=True)
        for part, temps in (("e0_down.txt", [t for t in (70, 47.5, 25, 2.5, -20) if t <= start]),
                            ("e0_up.txt", [t for t in (-20, 2.5, 25, 47.5, 70) if t >= start])):
            rows = [" ".join(f"{tc} {iout(tc) if k == 0 else 0.5}" for k in range(len(COLUMNS))) for tc in temps]
            (d / part).write_text("\n".join(rows) + "\n")
        return ""


def test_sweeps_from_25_give_the_five_points(tmp_path):
    sim = FakeSim(tmp_path)
    run = measure(sim, 85)
    assert sim.starts == [25.0]
    assert run.rows["iout"] == pytest.approx(tuple(iout(t) for t in FIT_TEMPS_C))
    assert run.fit.e0_ev == pytest.approx(E0, rel=1e-6)


def test_a_sweep_that_does_not_converge_starts_again_elsewhere(tmp_path):
    sim = FakeSim(tmp_path, fail=(25.0,))
    assert measure(sim, 87).fit.e0_ev == pytest.approx(E0, rel=1e-6)
    assert sim.starts == [25.0, 47.5]
    assert (tmp_path / "code087_from47.5").is_dir()


def test_a_singular_matrix_starts_again_elsewhere(tmp_path):
    sim = FakeSim(tmp_path, fail=(25.0,), error="Warning: singular matrix:  check node xcore.xlad.m0[33]")
    assert measure(sim, 56).fit.e0_ev == pytest.approx(E0, rel=1e-6)
    assert sim.starts == [25.0, 47.5]


def test_no_start_converging_fails(tmp_path):
    with pytest.raises(SimError):
        measure(FakeSim(tmp_path, fail=(25.0, 47.5, 2.5)), 127)


def test_other_failures_are_not_retried(tmp_path):
    sim = FakeSim(tmp_path, fail=(25.0,), error="Error: no such vector")
    with pytest.raises(SimError):
        measure(sim, 85)
    assert sim.starts == [25.0]
