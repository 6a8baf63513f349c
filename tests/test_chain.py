# ----------------------------------------------------------------------------
# tests/test_chain.py: the chain bench's measurements on synthetic pieces
# ----------------------------------------------------------------------------
"""nosh.chain: source shifting, the counter's state log, the window count over pieces and the cnt read-out."""

import numpy as np
import pytest

from nosh.chain import cnt_at_end, counter_state_at, pwl_from, window_periods
from nosh.sim import Piece, SimError


def test_pwl_from_start_and_shift():
    pts = [(0.0, 0.0), (1e-3, 0.0), (1.00002e-3, 1.2)]
    assert pwl_from(pts, 0.0) == "0 0 0.001 0 0.00100002 1.2"
    # from 0.5 ms: value 0 there, later points moved by -0.5 ms
    assert pwl_from(pts, 0.5e-3) == "0 0 0.0005 0 0.00050002 1.2"
    # half-way up the ramp: 0.6 V
    assert pwl_from(pts, 1.00001e-3).startswith("0 0.6 1e-08 1.2")
    # after the last point: held
    assert pwl_from(pts, 2e-3) == "0 1.2"


def test_pwl_from_needs_increasing_times():
    with pytest.raises(ValueError):
        pwl_from([(0.0, 0.0), (0.0, 1.0)], 0.0)


LOG = """0.0010 0 0 x x x x
0.0010 0 0 0 0 0 0
2250.0000 1 0 0 0 0 0
3250.0000 3 0 0 1 0 0
4250.0000 3 0 0 2 7 1
"""


def test_state_at_picks_last_known_line_before_time():
    assert counter_state_at(LOG, 3.5e-6) == "3 0 0 1 0 0"
    assert counter_state_at(LOG, 4.25e-6) == "3 0 0 2 7 1"
    assert counter_state_at(LOG, 1e-6) == "0 0 0 0 0 0"


def test_state_at_unknown_only_fails():
    with pytest.raises(SimError, match="no known state"):
        counter_state_at("0.0010 0 0 x x x x\n", 1e-3)


def test_state_at_garbled_fails():
    with pytest.raises(SimError, match="fields"):
        counter_state_at("0.0010 0 0 0\n", 1e-3)
    with pytest.raises(SimError, match="not numbers"):
        counter_state_at("abc 0 0 0 0 0 0\n", 1e-3)


NAMES = ["time", "v(osc)", "v(wclk)"] + [f"v(cnt{b})" for b in range(22)]


def chain_piece(t0, t_end, f, wclk_at, cnt=0, n=40000, stopped=False):
    t = np.linspace(0.0, t_end, n)
    x = ((t0 + t) * f) % 1.0
    osc = 1.2 * (x > 0.5)
    wclk = np.zeros(n)
    for w in wclk_at:
        wclk[(t0 + t >= w) & (t0 + t < w + 1e-6)] = 1.2
    bits = [np.full(n, 1.2 * ((cnt >> b) & 1)) for b in range(22)]
    return Piece(t0, NAMES, np.column_stack([t, osc, wclk] + bits), stopped)


def test_window_count_over_pieces_without_double_edges():
    w = (0.5e-3, 4.2e-3)
    whole = [chain_piece(0.0, 4.4e-3, 30000.0, w)]
    n_whole, edges = window_periods(whole, 0.6, 0.6)
    # stopped at 2.0 ms, continued from its last-but-one point: the pieces overlap by one step
    a = chain_piece(0.0, 2.0e-3, 30000.0, w, stopped=True)
    t_join = a.t[-2]
    b = chain_piece(t_join, 4.4e-3 - t_join, 30000.0, w)
    n_pieces, _ = window_periods([a, b], 0.6, 0.6)
    assert n_pieces == n_whole == 111
    assert edges[0] == pytest.approx(0.5e-3, abs=1e-7)


def test_window_needs_two_wclk_edges():
    with pytest.raises(SimError, match="wclk rose 1"):
        window_periods([chain_piece(0.0, 4.4e-3, 30000.0, (0.5e-3,))], 0.6, 0.6)


def test_cnt_read_out():
    assert cnt_at_end(chain_piece(0.0, 1e-4, 30000.0, (), cnt=111, n=100), 0.6) == 111
    assert cnt_at_end(chain_piece(0.0, 1e-4, 30000.0, (), cnt=(1 << 22) - 1, n=100), 0.6) == (1 << 22) - 1


def test_cnt_unknown_bit_fails():
    p = chain_piece(0.0, 1e-4, 30000.0, (), cnt=5, n=100)
    p.data[-1, NAMES.index("v(cnt3)")] = 0.6
    with pytest.raises(SimError, match="cnt3"):
        cnt_at_end(p, 0.6)
