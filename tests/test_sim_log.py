# ----------------------------------------------------------------------------
# tests/test_sim_log.py: which ngspice output lines void a run
# ----------------------------------------------------------------------------
"""nosh.sim.log_faults: which lines of ngspice's output void a run."""

from pathlib import Path

from nosh.sim import log_faults

CASES = Path(__file__).parent / "cases"
DC_DECK = "* t\n.control\ndc temp -20 70 22.5\n.endc\n.end\n"
OP_DECK = "* t\n.op\n.end\n"
TRAN_DECK = "* t\n.control\ntran 1u 1m\n.endc\n.end\n"
FALLBACK = CASES / "optran_fallback.log"


def test_fallback_in_a_dc_sweep_fails():
    bad = log_faults(DC_DECK, FALLBACK.read_text())
    assert len(bad) == 1 and "Transient op started" in bad[0]


def test_fallback_in_an_op_fails():
    assert log_faults(OP_DECK, FALLBACK.read_text())


def test_fallback_at_a_transients_start_does_not():
    assert log_faults(TRAN_DECK, FALLBACK.read_text()) == []


def test_clean_dc_log_passes():
    out = "\n".join(ln for ln in FALLBACK.read_text().splitlines() if "Transient op" not in ln)
    assert log_faults(DC_DECK, out) == []


def test_stop_is_void_unless_allowed():
    out = "Note: Starting dynamic gmin stepping\ndoAnalyses: TRAN:  Timestep too small; time = 1e-3\n"
    assert log_faults(TRAN_DECK, out)
    assert log_faults(TRAN_DECK, out, stop_ok=True) == []


def test_error_line_fails():
    assert log_faults(DC_DECK, "Error: no such vector iout\n")
