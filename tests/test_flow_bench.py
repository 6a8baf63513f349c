# ----------------------------------------------------------------------------
# tests/test_flow_bench.py: the flow bench's readers of the flow's reports
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

_spec = importlib.util.spec_from_file_location("flow_bench", Path(__file__).parent.parent / "benches" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

SLOW = """worst slack max 5996.34
nosh_sta corner = slow
nosh_sta setup_ns = 5996.3422
nosh_sta hold_ns = -0.0417
nosh_sta leakage_w = 2.5e-6
"""


def test_sta_reads_signs_and_corner():
    assert flow.sta(SLOW, "slow") == {"setup_ns": 5996.3422, "hold_ns": -0.0417, "leakage_w": 2.5e-6}
    typ = "nosh_sta corner = typ\nnosh_sta setup_ns = 1.5\nnosh_sta hold_ns = 0.2\nnosh_sta leakage_w = 6.35e-7\n"
    assert flow.sta(typ, "typ")["leakage_w"] == pytest.approx(6.35e-7)


def test_sta_wrong_corner_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        flow.sta(SLOW, "fast")
    with pytest.raises(ValueError):
        flow.sta("nosh_sta corner = slow\nnosh_sta setup_ns = 1.0\n", "slow")
    with pytest.raises(ValueError):          # slow must carry the leakage too (RV9)
        flow.sta(SLOW.replace("nosh_sta leakage_w = 2.5e-6\n", ""), "slow")
    with pytest.raises(ValueError):
        flow.sta(SLOW.replace("-0.0417", "-0.04x7"), "slow")
    with pytest.raises(ValueError):          # typ must carry the leakage
        flow.sta(SLOW.replace("nosh_sta leakage_w = 2.5e-6\n", "").replace("slow", "typ"), "typ")
    with pytest.raises(ValueError):          # OpenSTA's infinity: no constrained path
        flow.sta(SLOW.replace("5996.3422", "1e+39"), "slow")


def test_route_drc_takes_the_last_iteration():
    log = ("[INFO DRT-0199]   Number of violations = 1235.\n[INFO DRT-0199]   Number of violations = 664.\n"
           "[INFO DRT-0199]   Number of violations = 3.\n")
    assert flow.route_drc(log) == 3
    with pytest.raises(ValueError):
        flow.route_drc("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_antenna_takes_the_last_check():
    log = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0002] Found 1 net violations.\n"
    assert flow.antenna(log) == 1
    with pytest.raises(ValueError):
        flow.antenna("[INFO DRT-0199]   Number of violations = 0.\n")


def test_cells():
    m = {"finish__design__instance__count__stdcell": 3541, "finish__design__instance__area__stdcell": 49362.6}
    assert flow.cells(m) == (3541, 49362.6)
    with pytest.raises(ValueError):
        flow.cells({"finish__design__instance__count": 3541})
