# ----------------------------------------------------------------------------
# benches/chain.py: the whole chain with the window counter co-simulated
# ----------------------------------------------------------------------------
"""Rows chain_tt, chain: prints periods, cnt and count_err = cnt - periods."""

import re
from pathlib import Path

from nosh.chain import cnt_at_end, counter_state_at, pwl_from, window_periods
from nosh import bench
from nosh.sim import Sim, SimError

# The window (0.5 ms, 4.3 ms] holds the specification's 100 oscillator periods at typical, 70 C, 0.05 eV (row
# chain_tt): 108 periods in 4.3 ms at the typical design code 31 with C_L 0.22 pF (signoff sim chain --corner tt,
# 2026-12-24), so with C_L 0.19 pF (K 12 % higher) 3.8 ms gives about 107. cnt is latched on the third rising edge
# of osc after wclk's (rtl/nosh_counter.sv: two synchroniser stages, then the edge); at the slow corner's -20 C the
# 0.05 eV code's period is about 90 us on the drawn ring, so the run goes on 0.5 ms past the second wclk edge
# (design notes J7).
TSTOP = 4.8e-3
RST_AT = 0.2e-3              # rst_n rises here (20 ns edge)
WCLK_AT = (0.5e-3, 4.3e-3)   # wclk rising edges (20 ns edges, 1 us high)
EDGE = 20e-9
HIGH = 1e-6


def header_param(header: Path, name: str) -> float:
    m = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", header.read_text(), flags=re.M)
    if m is None:
        raise ValueError(f"{header} sets no {name}")
    return float(m.group(1))


def main() -> int:
    sim = Sim.from_env()
    vdd, vddd = header_param(sim.header, "vdd"), header_param(sim.header, "vddd")
    wclk = [(0.0, 0.0)]
    for t in WCLK_AT:
        wclk += [(t, 0.0), (t + EDGE, vddd), (t + EDGE + HIGH, vddd), (t + 2 * EDGE + HIGH, 0.0)]
    rst = [(0.0, 0.0), (RST_AT, 0.0), (RST_AT + EDGE, vddd)]

    def each_piece(k, t0, folder, pieces):
        if k > 0:
            prev = pieces[-1]
            log = folder.parent / f"p{k - 1:02d}" / "nosh_counter_state.log"
            if not log.is_file():
                raise SimError(f"{log} is missing: the counter wrote no state")
            (folder / "nosh_counter_state.in").write_text(counter_state_at(log.read_text(), t0 - prev.t0) + "\n")
        return f"vwclk wclk_src 0 pwl({pwl_from(wclk, t0)})\nvrst rst_src 0 pwl({pwl_from(rst, t0)})\n"

    # ngspice 45 stops now and then with "timestep too small" (N1); the run goes on from there, a piece each time.
    pieces = sim.run_continued("chain", "chain_piece.sp", {}, TSTOP, first_extra=".ic v(xwatch.xcco.n1)=0\n",
                               each_piece=each_piece, max_pieces=200)
    periods, _ = window_periods(pieces, vdd / 2, vddd / 2)
    cnt = cnt_at_end(pieces[-1], vddd / 2)
    if cnt <= 0:
        raise ValueError(f"the counter gave cnt = {cnt}: the logic did not run or saw no oscillator")
    print(f"# {len(pieces)} piece(s) of the run")
    print(f"cnt = {cnt}")
    print(f"periods = {periods}")
    print(f"count_err = {cnt - periods}")
    return 0


if __name__ == "__main__":
    bench.run("chain", main)
