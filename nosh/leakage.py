# ----------------------------------------------------------------------------
# nosh/leakage.py: off-state leakage into the I_OUT, I_D2 and ring nodes (review RV13)
# ----------------------------------------------------------------------------
"""The devices of the simulated netlist (schematic or extraction alike: devices are found by the nets they touch,
not by their names) that touch a watched net, each as a replica at set terminal voltages, with one zero-impedance
source per terminal; the leakage of a part is the current of the terminal that it names. Kinds of part:

junction  a device with a source or drain on the net, channel held off (gate and the other diffusion at the bulk):
          the bulk's current is that diffusion's junction (the channel current does not flow in the bulk)
off       a device that is off in operation (the ring's switch while its stage charges): the current into the
          diffusion on the net, channel and junction together
gate      a device with its gate on the net, every terminal at its operating voltage: the gate's current
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.IGNORECASE)
TERMINALS = ("d", "g", "s", "b")


class LeakageError(ValueError):
    """A netlist, voltage or replica result that gives no leakage figure."""


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    params: str

    @property
    def pmos(self) -> bool:
        return MOS_MODEL.match(self.model).group(2).lower() == "p"

    def net(self, term: str) -> str:
        return getattr(self, term)


def parse_subckts(text: str) -> dict:
    """{subckt name: (ports, [Mos])} of every .subckt in `text` (lower case; '+' lines joined). A device line of a
    MOS model with fewer than four nets raises."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    out, cur = {}, None
    for ln in lines:
        f = ln.strip().lower().split()
        if not f or f[0].startswith("*"):
            continue
        if f[0] == ".subckt":
            if len(f) < 2:
                raise LeakageError(f"garbled line {ln!r}")
            cur = f[1]
            out[cur] = ([p for p in f[2:] if "=" not in p], [])
        elif f[0] == ".ends":
            cur = None
        elif cur is not None and f[0][0] in "xm":
            model_at = next((i for i, t in enumerate(f) if MOS_MODEL.match(t)), None)
            if model_at is None:
                continue
            if model_at != 5:
                raise LeakageError(f"a MOS line without four nets: {ln!r}")
            out[cur][1].append(Mos(f[0], f[5], f[1], f[2], f[3], f[4], " ".join(f[6:])))
    return out


@dataclass(frozen=True)
class Part:
    group: str          # the watched node it loads
    leaf: str
    kind: str           # junction, off, gate
    mos: Mos
    bias: dict          # terminal -> volts
    read: str           # the terminal whose current is the part's leakage

    @property
    def label(self) -> str:
        return f"{self.group}: {self.leaf} {self.mos.name} ({self.mos.model}) {self.kind}"


def junction_part(group: str, leaf: str, m: Mos, net: str, v_net: float, v_bulk: float) -> Part:
    """Every diffusion of m on `net` at v_net; gate, the other diffusion and bulk at v_bulk; read the bulk."""
    bias = {t: (v_net if m.net(t) == net else v_bulk) for t in ("d", "s")}
    bias.update(g=v_bulk, b=v_bulk)
    return Part(group, leaf, "junction", m, bias, "b")


def off_part(group: str, leaf: str, m: Mos, net: str, v_net: float, v_off: float) -> Part:
    """m off: its diffusion on `net` at v_net, gate, other diffusion and bulk at v_off; read that diffusion."""
    term = "d" if m.d == net else "s"
    bias = {t: v_off for t in TERMINALS}
    bias[term] = v_net
    return Part(group, leaf, "off", m, bias, term)


def gate_part(group: str, leaf: str, m: Mos, volts) -> Part:
    """m at its operating point, volts(net) for each terminal; read the gate."""
    return Part(group, leaf, "gate", m, {t: volts(m.net(t)) for t in TERMINALS}, "g")


def replica_deck(parts, title: str) -> str:
    """An ngspice deck (without models or netlist) with one replica of each part and its four sources; `op`, then
    every source's current into $RUNDIR/replicas.raw (as i(vr{k}d), i(vr{k}g), i(vr{k}s), i(vr{k}b))."""
    if not parts:
        raise LeakageError("no parts to measure")
    lines = [f"* {title}"]
    for k, p in enumerate(parts):
        nets = " ".join(f"r{k}{t}" for t in TERMINALS)
        lines.append(f"* part {k}: {p.label}")
        lines.append(f"xr{k} {nets} {p.mos.model} {p.mos.params}")
        for t in TERMINALS:
            v = p.bias[t]
            if not math.isfinite(v):
                raise LeakageError(f"{p.label}: no voltage for terminal {t}")
            lines.append(f"vr{k}{t} r{k}{t} 0 {v:.9g}")
    lines += [".control", "set num_threads=1", "op", "write $RUNDIR/replicas.raw all", ".endc", ".end", ""]
    return "\n".join(lines)


def part_currents(parts, names, row) -> list:
    """The current into each part's read terminal (A; positive into the device), from the op's raw names and row.
    ngspice's source current flows from + through the source, so the device takes minus it."""
    idx = {n.lower(): i for i, n in enumerate(names)}
    out = []
    for k, p in enumerate(parts):
        key = f"i(vr{k}{p.read})"
        if key not in idx:
            raise LeakageError(f"the replica run gave no {key} ({p.label})")
        i = -float(row[idx[key]])
        if not math.isfinite(i):
            raise LeakageError(f"{p.label}: current {i!r}")
        out.append(i)
    return out


def summed(parts, currents) -> dict:
    """{group: summed magnitude (A)} and 'total': magnitudes, so that no two leaks are let to cancel."""
    if len(parts) != len(currents):
        raise LeakageError(f"{len(parts)} parts and {len(currents)} currents")
    out = {}
    for p, i in zip(parts, currents):
        out[p.group] = out.get(p.group, 0.0) + abs(i)
    out["total"] = sum(abs(i) for i in currents)
    return out
