# ----------------------------------------------------------------------------
# benches/flow.py: nosh_logic through the stock flow; slack, DRC, antenna, leakage
# ----------------------------------------------------------------------------
"""Rows flow_*, and the logic's leakage at the typical and the slow Liberty (leakage_nw; leakage_slow_nw, 1.08 V,
125 C, the bound for hot storage). Runs flow/run.sh with its work folder under $SIGNOFF_DIR, then reads each figure
from a report that the run left: flow/sta.tcl's logs (one Liberty corner loaded at a time, 5 % derate from the SDC),
the detailed router's log and the antenna report of the routed design."""

from __future__ import annotations

import json
import os
import re
import subprocess
import time
from pathlib import Path

from nosh import bench
from nosh.sim import SimError

ROOT = Path(__file__).resolve().parent.parent
SUB = "ihp-sg13g2/nosh_logic/base"

_STA = re.compile(r"^nosh_sta (setup_ns|hold_ns|leakage_w|corner) = (\S+)$", re.MULTILINE)
_DRT = re.compile(r"Number of violations = (\d+)")
_ANT = re.compile(r"Found (\d+) net violations")


def sta(log: str, corner: str) -> dict[str, float]:
    """setup_ns, hold_ns (and leakage_w at typ and slow) from flow/sta.tcl's log of one corner."""
    got = dict(_STA.findall(log))
    if got.get("corner") != corner:
        raise ValueError(f"STA log: corner {got.get('corner')!r}, expected {corner!r}")
    need = ["setup_ns", "hold_ns"] + (["leakage_w"] if corner in ("typ", "slow") else [])
    out = {}
    for k in need:
        if k not in got:
            raise ValueError(f"STA log of {corner}: no {k}")
        v = float(got[k])              # ValueError on a garbled number
        if v != v or abs(v) >= 1e20:   # nan, or no path (OpenSTA's infinity, 1e30 s)
            raise ValueError(f"STA log of {corner}: {k} = {got[k]} (no constrained path)")
        out[k] = v
    return out


def route_drc(log: str) -> int:
    """Violations after the detailed router's last iteration."""
    found = _DRT.findall(log)
    if not found:
        raise ValueError("detailed-route log: no 'Number of violations' line")
    return int(found[-1])


def antenna(log: str) -> int:
    """Net violations of the last antenna check on the routed wires."""
    found = _ANT.findall(log)
    if not found:
        raise ValueError("detailed-route log: no antenna check ('Found N net violations')")
    return int(found[-1])


def cells(metrics: dict) -> tuple[int, float]:
    """Standard cells (no fill, tap) and their area, um^2, from the final report's metrics."""
    try:
        return int(metrics["finish__design__instance__count__stdcell"]), \
            float(metrics["finish__design__instance__area__stdcell"])
    except KeyError as k:
        raise ValueError(f"final metrics: no {k.args[0]}") from None


def _read(p: Path) -> str:
    if not p.is_file():
        raise OSError(f"the flow left no {p}")
    return p.read_text(errors="replace")


def main() -> int:
    try:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    except KeyError:
        raise SimError("SIGNOFF_DIR is not set: run this bench through signoff") from None
    t0 = time.monotonic()
    r = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT, capture_output=True, text=True)
    (work.parent / "flow_run.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise SimError(f"flow/run.sh exited {r.returncode} (see {work}/flow.log)")
    minutes = (time.monotonic() - t0) / 60.0

    slow = sta(_read(work / "sta_slow.log"), "slow")
    fast = sta(_read(work / "sta_fast.log"), "fast")
    typ = sta(_read(work / "sta_typ.log"), "typ")
    route_log = _read(work / "logs" / SUB / "5_2_route.log")
    n_cells, area = cells(json.loads(_read(work / "logs" / SUB / "6_report.json")))

    print(f"setup_slow_ns = {slow['setup_ns']:.3f}")
    print(f"hold_slow_ns = {slow['hold_ns']:.3f}")
    print(f"setup_fast_ns = {fast['setup_ns']:.3f}")
    print(f"hold_fast_ns = {fast['hold_ns']:.3f}")
    print(f"route_drc = {route_drc(route_log)}")
    print(f"antenna = {antenna(route_log)}")
    print(f"leakage_nw = {typ['leakage_w'] * 1e9:.3f}")
    print(f"leakage_slow_nw = {slow['leakage_w'] * 1e9:.3f}")
    print(f"cells = {n_cells}")
    print(f"area_um2 = {area:.0f}")
    print(f"run_minutes = {minutes:.1f}")
    return 0


if __name__ == "__main__":
    bench.run("flow", main)
