# ----------------------------------------------------------------------------
# nosh/wirecap.py: the joined cell's wire capacitance on each net between leaves
# ----------------------------------------------------------------------------
"""make wirecap: for every signal net of spice/nosh_analog.spice, the capacitance on that net in the joined cell's
extraction less the capacitance on the same net inside each leaf's own extraction (the leaves' pins on it). What is
left is the wires drawn between the leaves, and the neighbours those wires see; spice/nosh_core.spice and
spice/nosh_watch.spice take these figures as their wire loads. Every capacitor on a net is counted whole, to
whatever net its other end is on (a coupling capacitor is taken as one to ground)."""

from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"vdda", "vddd", "vss", "0"}
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class WireCapError(ValueError):
    """A netlist that cannot be read as expected."""


def value(text: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not m:
        raise WireCapError(f"not a capacitance: {text!r}")
    num, suf = m.groups()
    if suf and suf[0] not in _SUFFIX:
        raise WireCapError(f"unknown suffix in {text!r}")
    return float(num) * (_SUFFIX[suf[0]] if suf else 1.0)


def subckt(text: str, name: str) -> tuple[list[str], list[list[str]]]:
    """Ports and body lines (split, continuation lines joined) of subcircuit `name`."""
    lines, cur = [], None
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    for ln in lines:
        f = ln.split()
        if cur is None:
            if f[0].lower() == ".subckt" and f[1] == name:
                cur = (f[2:], [])
            continue
        if f[0].lower().startswith(".ends"):
            return cur
        cur[1].append(f)
    raise WireCapError(f"no complete .subckt {name}")


def net_caps(text: str, name: str) -> dict:
    """Net -> summed capacitance (F) of the C elements of subcircuit `name` that touch it."""
    caps: dict = defaultdict(float)
    for f in subckt(text, name)[1]:
        if f[0][0].lower() == "c":
            if len(f) < 4:
                raise WireCapError(f"a capacitor line without a value: {' '.join(f)}")
            c = value(f[3])
            for n in set(f[1:3]):
                caps[n] += c
    return dict(caps)


def wire_caps(joined: str, top: str, leaves: dict) -> dict:
    """Signal net of `top` -> (joined C, leaves' C, wire C) in F. `joined` is the joined cell's extraction,
    `top` the text of spice/nosh_analog.spice, `leaves` {leaf cell: its extraction's text}."""
    ports, body = subckt(top, "nosh_analog")
    in_joined = net_caps(joined, "nosh_analog")
    in_leaves: dict = defaultdict(float)
    nets = set(ports)
    for f in body:
        cell, conns = f[-1], f[1:-1]
        if cell not in leaves:
            raise WireCapError(f"no extraction of the leaf {cell}")
        leaf_ports, _ = subckt(leaves[cell], cell)
        if len(leaf_ports) != len(conns):
            raise WireCapError(f"{f[0]}: {len(conns)} connections, {cell} has {len(leaf_ports)} ports")
        own = net_caps(leaves[cell], cell)
        for p, n in zip(leaf_ports, conns):
            in_leaves[n] += own.get(p, 0.0)
            nets.add(n)
    out = {}
    for n in sorted(nets - SUPPLIES):
        j, lv = in_joined.get(n, 0.0), in_leaves.get(n, 0.0)
        out[n] = (j, lv, j - lv + 0.0)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                    help="folder of signoff extract's netlists (nosh_analog.spice and the leaves')")
    args = ap.parse_args(argv)
    folder = Path(args.extracted)
    top = (ROOT / "spice" / "nosh_analog.spice").read_text()
    cells = {f[-1] for f in subckt(top, "nosh_analog")[1]}
    try:
        leaves = {c: (folder / f"{c}.spice").read_text() for c in cells}
        joined = (folder / "nosh_analog.spice").read_text()
        caps = wire_caps(joined, top, leaves)
    except (OSError, WireCapError) as e:
        print(f"wirecap: {e}", file=sys.stderr)
        return 1
    print(f"{'net':10s} {'joined fF':>10s} {'leaves fF':>10s} {'wire fF':>9s}")
    for n, (j, lv, w) in caps.items():
        print(f"{n:10s} {j * 1e15:10.2f} {lv * 1e15:10.2f} {w * 1e15:9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
