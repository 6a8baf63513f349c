# ----------------------------------------------------------------------------
# tests/test_osc.py: oscillator frequency and currents from synthetic waveforms
# ----------------------------------------------------------------------------
"""nosh.osc: frequency and mean currents over the whole periods of a run in pieces, from synthetic waveforms."""

import numpy as np
import pytest

from nosh.osc import expected_period, measure, periods
from nosh.sim import Piece, SimError, state_ic

NAMES = ["time", "v(osc)", "i(vm)", "i(via)", "i(vid)"]


def piece(t0, t_end, f, vdd=1.2, ivm=-2e-9, ivia=1e-6, ivid=3e-9, phase=0.0, n=20000, stopped=False):
    """A square-ish wave of frequency f (1 % rise time) from local time 0 to t_end; the piece starts at t0."""
    t = np.linspace(0.0, t_end, n)
    x = ((t0 + t) * f + phase) % 1.0
    v = vdd * np.clip((x - 0.5) / 0.01, 0.0, 1.0) * (x < 0.98)
    cols = [t, v, np.full(n, ivm), np.full(n, ivia), np.full(n, ivid)]
    return Piece(t0, NAMES, np.column_stack(cols), stopped)


def test_one_piece_known_frequency_and_currents():
    f, (io, ia, idd), n = measure([piece(0.0, 9e-3, 1000.0)], 0.6)
    assert f == pytest.approx(1000.0, rel=1e-3)
    assert n >= 3
    assert io == pytest.approx(2e-9, rel=1e-6)   # I_OUT flows out of iin: i(Vm) < 0, reported > 0
    assert ia == pytest.approx(1e-6, rel=1e-6)
    assert idd == pytest.approx(3e-9, rel=1e-6)


def test_factor_of_two_is_seen():
    f1, _, _ = measure([piece(0.0, 9e-3, 1000.0)], 0.6)
    f2, _, _ = measure([piece(0.0, 9e-3, 2000.0)], 0.6)
    assert f2 / f1 == pytest.approx(2.0, rel=1e-3)


def test_pieces_join_like_one_run():
    # A run stopped at 4.3 ms and continued from its last-but-one point: the pieces overlap by one step, which
    # must neither add nor lose an edge; a period may span the join.
    whole = piece(0.0, 9e-3, 1000.0)
    a = piece(0.0, 4.3e-3, 1000.0, stopped=True)
    t_join = a.t[-2]
    b = piece(t_join, 9e-3 - t_join, 1000.0)
    assert len(periods([a, b], 0.6)) == len(periods([whole], 0.6))
    f, (io, _, _), n = measure([a, b], 0.6)
    assert f == pytest.approx(1000.0, rel=1e-3)
    assert io == pytest.approx(2e-9, rel=1e-6)


def test_settling_edges_are_skipped():
    # Rising edges at 0.5, 1.5, 2.5 ... ms (plus 0.05 % of a period to reach 0.6 V): the first two are skipped.
    per = periods([piece(0.0, 9e-3, 1000.0)], 0.6)
    assert per[0][0] == pytest.approx(2.505e-3, rel=1e-3)


def test_wrong_sign_fails():
    with pytest.raises(SimError, match="wrong sign"):
        measure([piece(0.0, 9e-3, 1000.0, ivm=2e-9)], 0.6)
    with pytest.raises(SimError, match="wrong sign"):
        measure([piece(0.0, 9e-3, 1000.0, ivia=-1e-6)], 0.6)


def test_too_few_periods_fails():
    with pytest.raises(SimError, match="fewer than 3"):
        measure([piece(0.0, 4e-3, 1000.0)], 0.6)


def test_expected_period_needs_current():
    assert expected_period(1e-9, 1.2) == pytest.approx(5 * 0.21e-12 * 1.2 / 1e-9)
    with pytest.raises(ValueError):
        expected_period(-1e-12, 1.2)


def test_state_ic_holds_circuit_nodes_only():
    text = state_ic(["time", "v(xcco.n1)", "v(n.xcco.xm1.nsg13_hv_pmos#gp)", "i(vm)"], np.array([1e-3, 0.5, 0.4, 1e-9]))
    assert text == ".ic v(xcco.n1)=0.5\n"
    with pytest.raises(SimError):
        state_ic(["time", "i(vm)"], np.array([0.0, 1.0]))


def test_current_means_leave_out_periods_across_a_join():
    a = piece(0.0, 4.3e-3, 1000.0, stopped=True)
    t_join = a.t[-2]
    b = piece(t_join, 9e-3 - t_join, 1000.0)
    b.data[:10, NAMES.index("i(vm)")] = -1e-6   # a disturbance right after the join
    f, (io, _, _), n = measure([a, b], 0.6)
    assert f == pytest.approx(1000.0, rel=1e-3)
    assert io == pytest.approx(2e-9, rel=1e-6)


def test_no_period_inside_a_piece_fails():
    # stops every 0.9 ms against a 1 ms period: every period spans a join
    ps, t0 = [], 0.0
    while t0 < 9e-3:
        p = piece(t0, min(0.9e-3, 9e-3 - t0), 1000.0, n=2000)
        ps.append(p)
        t0 = p.t[-2] if t0 + 0.9e-3 < 9e-3 else 9e-3
    with pytest.raises(SimError, match="inside one piece"):
        measure(ps, 0.6)


def test_f_alone_needs_no_period_inside_a_piece():
    # the same run as above, asked for f alone (currents=()): f from the edges across the joins
    ps, t0 = [], 0.0
    while t0 < 9e-3:
        p = piece(t0, min(0.9e-3, 9e-3 - t0), 1000.0, n=2000)
        ps.append(p)
        t0 = p.t[-2] if t0 + 0.9e-3 < 9e-3 else 9e-3
    f, means, n = measure(ps, 0.6, currents=())
    assert f == pytest.approx(1000.0, rel=2e-3)
    assert means == [] and n >= 3


def test_ring_reads_i_out_alone():
    # a run with no vddd current at all (the ring bench: nothing of the IP on vddd) reads I_OUT alone
    f, (io,), n = measure([piece(0.0, 9e-3, 1000.0, ivid=0.0)], 0.6, currents=(("i(vm)", -1.0),))
    assert io == pytest.approx(2e-9, rel=1e-6)
