"""Post script of e0_mismatch: fits ln(I_OUT) at -20, 27 and 70 C (from the run's log) against 1/kT, prints e0_ev."""

import os
import sys
from pathlib import Path

from nosh.arrhenius import fit_e0
from nosh.spiceout import read_figures, require


def main() -> int:
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    i = require(read_figures(log), ("iout_m20", "iout_27", "iout_70"))
    print(f"e0_ev = {fit_e0((-20.0, 27.0, 70.0), i).e0_ev:.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, OSError) as e:
        print(f"e0_mismatch_post: {e}", file=sys.stderr)
        sys.exit(1)
