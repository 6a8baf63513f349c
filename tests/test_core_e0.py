# ----------------------------------------------------------------------------
# tests/test_core_e0.py: the core's sweeps joined, and their restarts
# ----------------------------------------------------------------------------
"""nosh.core_e0.measure: the two sweeps joined into the five fit temperatures, and the restarts from other
temperatures where a sweep did not converge (the runs are faked; their tables carry a known E0)."""

import math

import numpy as np
import pytest

from nosh.arrhenius import K_EV
from nosh.core_e0 import COLUMNS, FIT_TEMPS_C, measure
from nosh.sim import NO_DC, SimError

E0 = 0.15


def iout(tc):
    return 1e-9 * math.exp(-E0 / (K_EV * (tc + 273.15)))


def write_op_raw(path, nodes):
    """A binary raw file of one operating point, as ngspice's `write` makes it."""
    names = ["v(" + n + ")" for n in nodes] + ["i(vm)"]
    head = "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names))
    data = np.array([[0.5 + 0.01 * i for i in range(len(names))]], dtype="<f8")
    path.write_bytes(f"Title: op\nFlags: real\nNo. Variables: {len(names)}\nNo. Points: 1\nVariables:\n{head}"
                     .encode() + b"Binary:\n" + data.tobytes())


class FakeSim:
    """Writes the operating point and the sweeps' tables as benches/e0_core.sp's two runs would; starts listed in
    `fail` do not converge, in the operating-point run (or in the sweeps, with fail_in = "sweep")."""

    def __init__(self, workdir, fail=(), error=NO_DC, fail_in="op"):
        self.workdir, self.fail, self.error, self.fail_in = workdir, fail, error, fail_in
        self.starts, self.ops, self.decks = [], [], []

    def run(self, name, bench, params, outputs=(), temp=None):
        start = params["tstart"]
        d = self.workdir / name
        self.decks.append(bench.read_text())
        if "op.raw" in outputs:
            self.ops.append((start, temp))
            if start in self.fail and self.fail_in == "op":
                raise SimError(f"{name}: ngspice failed: Note: Transient op started ({self.error})")
            write_op_raw(d / "op.raw", ("iout", "xcore.d1", "xcore.xdiv.s"))
            return ""
        self.starts.append(start)
        if start in self.fail and self.fail_in == "sweep":
            raise SimError(f"{name}: ngspice failed: Note: Transient op started ({self.error})")
        for part, temps in (("e0_down.txt", [t for t in (70, 47.5, 25, 2.5, -20) if t <= start]),
                            ("e0_up.txt", [t for t in (-20, 2.5, 25, 47.5, 70) if t >= start])):
            rows = [" ".join(f"{tc} {iout(tc) if k == 0 else 0.5}" for k in range(len(COLUMNS))) for tc in temps]
            (d / part).write_text("\n".join(rows) + "\n")
        return ""


def test_sweeps_from_25_give_the_five_points(tmp_path):
    sim = FakeSim(tmp_path)
    run = measure(sim, 85)
    assert sim.ops == [(25.0, 25.0)] and sim.starts == [25.0]
    assert run.rows["iout"] == pytest.approx(tuple(iout(t) for t in FIT_TEMPS_C))
    assert run.fit.e0_ev == pytest.approx(E0, rel=1e-6)


def test_the_sweeps_start_from_the_operating_point_run(tmp_path):
    sim = FakeSim(tmp_path)
    measure(sim, 85)
    op, sweep = sim.decks
    assert "\nop\n" in op and "dc temp" not in op and "core_nodeset.spice" in op
    assert "core_nodeset.spice" not in sweep and f".include {tmp_path}/code085/op/op_nodeset.spice" in sweep
    assert "dc temp $&tstart 70 22.5" in sweep
    nodeset = (tmp_path / "code085" / "op" / "op_nodeset.spice").read_text()
    assert ".nodeset v(xcore.xdiv.s)=0.52" in nodeset and "i(vm)" not in nodeset


def test_a_sweep_that_does_not_converge_starts_again_elsewhere(tmp_path):
    sim = FakeSim(tmp_path, fail=(25.0,))
    assert measure(sim, 87).fit.e0_ev == pytest.approx(E0, rel=1e-6)
    assert [s for s, _ in sim.ops] == [25.0, 47.5] and sim.starts == [47.5]
    assert (tmp_path / "code087_from47.5").is_dir()


def test_a_failed_sweep_after_its_operating_point_starts_again_elsewhere(tmp_path):
    sim = FakeSim(tmp_path, fail=(25.0,), fail_in="sweep")
    assert measure(sim, 87).fit.e0_ev == pytest.approx(E0, rel=1e-6)
    assert [s for s, _ in sim.ops] == [25.0, 47.5] and sim.starts == [25.0, 47.5]


def test_a_singular_matrix_starts_again_elsewhere(tmp_path):
    sim = FakeSim(tmp_path, fail=(25.0,), error="Warning: singular matrix:  check node xcore.xlad.m0[33]")
    assert measure(sim, 56).fit.e0_ev == pytest.approx(E0, rel=1e-6)
    assert [s for s, _ in sim.ops] == [25.0, 47.5]


def test_no_start_converging_fails(tmp_path):
    with pytest.raises(SimError):
        measure(FakeSim(tmp_path, fail=(25.0, 47.5, 2.5)), 127)


def test_other_failures_are_not_retried(tmp_path):
    sim = FakeSim(tmp_path, fail=(25.0,), error="Error: no such vector")
    with pytest.raises(SimError):
        measure(sim, 85)
    assert [s for s, _ in sim.ops] == [25.0] and sim.starts == []


class LineSim(FakeSim):
    """E0 = 0.002 eV a code step (code 75 gives 0.15 eV); records each code it simulates, and how many at once."""

    def __init__(self, workdir, bad_code=None):
        super().__init__(workdir)
        import threading
        self.codes, self.bad_code, self.now, self.most, self._lock = [], bad_code, 0, 0, threading.Lock()

    def run(self, name, bench, params, outputs=(), temp=None):
        import time
        code = params["code"]
        if "op.raw" in outputs:
            write_op_raw(self.workdir / name / "op.raw", ("iout",))
            return ""
        with self._lock:
            self.codes.append(code)
            self.now += 1
            self.most = max(self.most, self.now)
        try:
            time.sleep(0.02)
            if code == self.bad_code:
                raise SimError(f"{name}: ngspice failed: Error: no such vector")
            d = self.workdir / name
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


def test_trims_from_the_design_codes_match_the_ends(tmp_path):
    """Started from two codes inside the range (bench supply: the typical design codes), the same codes as from the
    range's ends, in fewer runs, each code once."""
    from nosh.core_e0 import trims
    (tmp_path / "ends").mkdir(), (tmp_path / "start").mkdir()
    ends, _ = trims(LineSim(tmp_path / "ends"), (0.05, 0.15))
    sim = LineSim(tmp_path / "start")
    found, runs = trims(sim, (0.05, 0.15), workers=2, start=(31, 87))
    assert {t: f.code for t, f in found.items()} == {t: f.code for t, f in ends.items()} == {0.05: 25, 0.15: 75}
    assert set(sim.codes[:2]) == {31, 87} and 0 not in sim.codes and 127 not in sim.codes
    assert len(sim.codes) == len(set(sim.codes)) == len(runs) <= 6
