"""Post script of the chain bench: counts the oscillator's rising edges (at vdd/2) between the two wclk rising edges
in chain.txt (written by benches/chain.sp in $SIGNOFF_DIR), reads the counter's cnt from the run's log, and prints
periods and count_err = cnt - periods. A missing or garbled file, or a count that never moved, fails."""

import os
import sys
from pathlib import Path

from nosh.spiceout import read_figures, read_table
from nosh.edges import rising_edges


def main() -> int:
    d = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cols = read_table(d / "chain.txt", 4)
    t, osc, wclk = cols[0], cols[1], cols[3]
    w = rising_edges(t, wclk, vdd / 2)
    if len(w) != 2:
        raise ValueError(f"wclk rose {len(w)} times, not 2")
    periods = sum(1 for e in rising_edges(t, osc, vdd / 2) if w[0] < e <= w[1])
    cnt = read_figures((d / "run.log").read_text()).get("cnt")
    if cnt is None or cnt <= 0:
        raise ValueError(f"the counter gave cnt = {cnt}: the logic did not run or saw no oscillator")
    print(f"periods = {periods}")
    print(f"count_err = {int(cnt) - periods}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, OSError) as e:
        print(f"chain_post: {e}", file=sys.stderr)
        sys.exit(1)
