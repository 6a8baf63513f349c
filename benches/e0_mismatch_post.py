# ----------------------------------------------------------------------------
# benches/e0_mismatch_post.py: E0 of one mismatch sample from three temperatures
# ----------------------------------------------------------------------------
"""Fails unless the log's sweep points are at -20, 27 and 70 C."""

import os
from pathlib import Path

from nosh import bench
from nosh.arrhenius import fit_e0
from nosh.spiceout import read_figures, require

FIT_TEMPS = (-20.0, 27.0, 70.0)


def main() -> int:
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    figs = read_figures(log)
    temps = require(figs, ("temp_m20", "temp_27", "temp_70"))
    if any(abs(got - want) > 1e-6 for got, want in zip(temps, FIT_TEMPS)):
        raise ValueError(f"the sweep points read are at {temps} C, not {FIT_TEMPS} C")
    i = require(figs, ("iout_m20", "iout_27", "iout_70"))
    print(f"e0_ev = {fit_e0(FIT_TEMPS, i).e0_ev:.6f}")
    return 0


if __name__ == "__main__":
    bench.run("e0_mismatch_post", main)
