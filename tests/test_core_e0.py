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

    def run(self, name, bench, params, outputs=(), shared=False):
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


class LineSim(FakeSim):
    """E0 = 0.002 eV a code step (code 75 gives 0.15 eV); records each code it simulates, and how many at once."""

    def __init__(self, workdir, bad_code=None):
        super().__init__(workdir)
        import threading
        self.codes, self.bad_code, self.now, self.most, self._lock = [], bad_code, 0, 0, threading.Lock()

    def run(self, name, bench, params, outputs=(), shared=False):
        import time
        code = params["code"]
        with self._lock:
            self.codes.append(code)
            self.now += 1
            self.most = max(self.most, self.now)
        try:
            time.sleep(0.02)
            if code == self.bad_code:
                raise SimError(f"{name}: ngspice failed: Error: no such vector")
            d = self.workdir / name
            d.mkdir(parents=True)
            e0 = 0.002 * code + 1e-4
            for part, temps in (("e0_down.txt", (25, 2.5, -20)), ("e0_up.txt", (25, 47.5, 70))):
                rows = [" ".join(f"{tc} {math.exp(-e0 / (K_EV * (tc + 273.15))) if k == 0 else 0.5}"
                                 for k in range(len(COLUMNS))) for tc in temps]
                (d / part).write_text("\n".join(rows) + "\n")
            return ""
        finally:
            with self._lock:
                self.now -= 1


def test_trims_side_by_side_match_one_search_at_a_time(tmp_path):
    from nosh.core_e0 import trim, trims
    one_dir, many_dir = tmp_path / "one", tmp_path / "many"
    one_dir.mkdir(), many_dir.mkdir()
    alone, runs = {}, {}
    for t in (0.05, 0.10, 0.15):
        alone[t], runs = trim(LineSim(one_dir / f"{t}"), t, {})
    sim = LineSim(many_dir)
    found, shared = trims(sim, (0.05, 0.10, 0.15))
    assert {t: f.code for t, f in found.items()} == {t: a.code for t, a in alone.items()} == {0.05: 25, 0.10: 50,
                                                                                               0.15: 75}
    assert len(sim.codes) == len(set(sim.codes))            # each code simulated once
    assert sim.most > 1                                     # and some side by side
    assert set(shared) == set(sim.codes)
    assert shared[75].fit.e0_ev == pytest.approx(0.1501, rel=1e-6)


def test_trims_fail_where_a_run_fails(tmp_path):
    from nosh.core_e0 import trims
    with pytest.raises(SimError):
        trims(LineSim(tmp_path, bad_code=127), (0.05, 0.15))
