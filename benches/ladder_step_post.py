# ----------------------------------------------------------------------------
# benches/ladder_step_post.py: fails a ladder_step run whose operating points did not all converge
# ----------------------------------------------------------------------------
"""The deck solves 129 operating points; one that ngspice took from its transient-op fall-back (or any other line
that voids a run, nosh.sim.log_faults) is a failed bench, not a figure. It also checks that the deck printed its
figures and that the full scale is positive."""

import os
from pathlib import Path

from nosh import bench
from nosh.sim import SimError, log_faults
from nosh.spiceout import read_figures, require

DECK = Path(__file__).resolve().parent / "ladder_step.sp"


def main() -> int:
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    bad = log_faults(DECK.read_text(), log)
    if bad:
        raise SimError("; ".join(bad[:3]))
    fs_mv, _, _ = require(read_figures(log), ("fs_mv", "step_err_lsb", "inl_lsb"))
    if fs_mv <= 0:
        raise ValueError(f"full scale {fs_mv} mV: the ladder carries no current")
    return 0


if __name__ == "__main__":
    bench.run("ladder_step_post", main)
