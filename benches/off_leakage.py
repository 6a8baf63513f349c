# ----------------------------------------------------------------------------
# benches/off_leakage.py: off-state leakage into the I_OUT, I_D2 and ring nodes (review RV13)
# ----------------------------------------------------------------------------
"""Row off_leakage: the summed magnitude of the off-state currents into the nodes that carry I_OUT and I_D2 and
into the ring's nodes, at 70 C at every corner (and at the corner's own temperature where it is not 70 C), against
2 % of 1.3 nA (the architecture's leakage budget). Typical 0.15 eV code (spice/nosh_codes.spice), I_REF 200 nA.

What is summed (nosh/leakage.py; the devices are found in the simulated netlist by the nets they touch, so that the
extracted leaves, whose devices are renumbered, are read as the schematic ones are; each part is a replica with the
simulated device's own line, w, l and junction areas, driven by its own four sources):
- I_OUT node (iout, and iin of the ring's input diode beside it): the junctions of the diffusions on it (the ten M6
  units, n+ to substrate; Mpi, p+ to its well) at the node's operating voltage; the gate current of the devices
  gated by it (Mpi, Mpb, Mps1..Mps5, hv) at their operating voltages.
- I_D2 (id2, the turn-around's output into M4): the junctions of Md2c (p+) and M4 (n+); the gates of M4 and the
  ten M6 units (hv).
- id2s (I_D2 at M2's drain, into the turn-around's diode Md2): the junctions of M2 (n+) and Md2 (p+); the gates of
  Md2 and Md2c (lv PMOS: thin oxide, tunnelling).
- The ring's nodes n1..n5, each while its stage charges: the stage's switch Msw (hv NMOS) off, gate, source and
  bulk at 0 V and drain at vdda (the top of the ramp, its largest V_DS), channel and junction together; the
  junction of the source Mps's drain (p+) at 0 V (the bottom of the ramp, its largest reverse bias). The sink Mns
  carries no more than the switch's leak while the switch is off (it is in series), so it is counted there.
Voltages: the rails from the operating point (vdda after the bench's 10 ohm); iout, iin, id2, id2s, s (M6's source)
and the ring's bias nb from a .dc temp step of the core and ring from 25 C to the temperature
(benches/off_leakage_op.sp, its last point); gates on iin see their drains n1..n5 at 0 V. A junction part holds the
device's gate and its other diffusion at its bulk, so that its channel carries nothing and the bulk's current is the
junction alone. Not counted: the signal devices' channels (M6, M4, Md2, Md2c, M2, Mpi are on); the dummies of the
thermosensor, mirror and divider (every terminal on one rail: no bias, no current; the netlist scan lists them);
the hv gates on the ring's nodes (thick oxide; the hv gates on id2 and iout give their size); cap_cmim (no leakage in
the kit's model)."""

from nosh import bench
from nosh.leakage import (LeakageError, gate_part, junction_part, off_part, part_currents, parse_subckts,
                          replica_deck, summed)
from nosh.sim import Sim, SimError
from nosh.spiceraw import read_raw

T_HOT_C = 70.0
LIMIT_PA = 26.0
# Each leaf's instance path and its ports' nodes at the top of benches/off_leakage_op.sp.
LEAVES = {
    "nosh_mirror": ("xcore.xmir", {"vdda": "vdda", "vss": "0", "iref": "iref", "it": "xcore.g1", "ir": "xcore.d5",
                                   "id1s": "xcore.id1s", "id1": "xcore.id1", "id2s": "xcore.id2s", "id2": "xcore.id2"}),
    "nosh_thermo": ("xcore.xthm", {"vss": "0", "g1": "xcore.g1", "d1": "xcore.d1", "g2": "xcore.g2",
                                   "id1s": "xcore.id1s", "id2s": "xcore.id2s"}),
    "nosh_divider": ("xcore.xdiv", {"vss": "0", "id1": "xcore.id1", "id2": "xcore.id2", "d5": "xcore.d5",
                                    "vg7": "xcore.d5", "iout": "iout"}),
    "nosh_cco": ("xcco", {"vdda": "vdda", "vss": "0", "iin": "iin", "do_osc": "osc"}),
}
# Watched nets of the core and the ring's input, at their operating voltages: (group, leaf, net).
WATCHED = (("iout", "nosh_divider", "iout"), ("iout", "nosh_cco", "iin"),
           ("id2", "nosh_mirror", "id2"), ("id2", "nosh_divider", "id2"),
           ("id2s", "nosh_mirror", "id2s"), ("id2s", "nosh_thermo", "id2s"))
RING_NETS = ("n1", "n2", "n3", "n4", "n5")
RAILS = ("vdda", "vss", "vddd")


def op_volts(sim: Sim, tc: float) -> dict:
    d = f"op_{tc:+05.1f}C"
    step = max(tc - 25.0, 1.0) / 2 if tc > 25.0 else (tc - 25.0) / 2 if tc < 25.0 else 1.0
    sim.run(d, "off_leakage_op.sp", {"tleak": tc, "tstep": f"{step:g}"}, outputs=("op.raw",), temp=tc)
    names, data = read_raw(sim.workdir / d / "op.raw")
    if len(data) == 0:
        raise SimError(f"{d}: the operating point wrote no points")
    if abs(data[-1][0] - tc) > 1e-6:
        raise SimError(f"{d}: the sweep ended at {data[-1][0]} C, not {tc} C")
    return {n: float(v) for n, v in zip(names, data[-1])}


def resolver(op: dict, leaf: str):
    path, ports = LEAVES[leaf]

    def volts(net: str) -> float:
        if net in RING_NETS and leaf == "nosh_cco":
            return 0.0
        node = ports.get(net, f"{path}.{net}")
        if node == "0":
            return 0.0
        key = f"v({node})"
        if key not in op:
            raise LeakageError(f"the operating point has no {key} ({leaf} net {net})")
        return op[key]
    return volts


def build_parts(subckts: dict, op: dict) -> tuple[list, list]:
    parts, idle = [], []
    for leaf in LEAVES:
        if leaf not in subckts:
            raise LeakageError(f"the netlist has no subckt {leaf}")
        ports, devices = subckts[leaf]
        idle += [f"{leaf} {m.name}" for m in devices if len({m.d, m.g, m.s, m.b}) == 1]
    for group, leaf, net in WATCHED:
        volts = resolver(op, leaf)
        found = 0
        for m in subckts[leaf][1]:
            if net in (m.d, m.s):
                parts.append(junction_part(group, leaf, m, net, volts(net), volts(m.b)))
                found += 1
            if m.g == net:
                parts.append(gate_part(group, leaf, m, volts))
                found += 1
        if not found:
            raise LeakageError(f"no device of {leaf} touches {net}")
    vdda = op["v(vdda)"]
    for net in RING_NETS:
        found = 0
        for m in subckts["nosh_cco"][1]:
            if net not in (m.d, m.s):
                continue
            if not m.pmos and m.g in RING_NETS:
                parts.append(off_part("ring", "nosh_cco", m, net, vdda, 0.0))
            elif m.pmos:
                parts.append(junction_part("ring", "nosh_cco", m, net, 0.0, vdda))
            else:
                parts.append(junction_part("ring", "nosh_cco", m, net, vdda, 0.0))
            found += 1
        if not found:
            raise LeakageError(f"no device of nosh_cco touches {net}")
    return parts, idle


def measure(sim: Sim, subckts: dict, tc: float) -> dict:
    op = op_volts(sim, tc)
    iout = -op.get("i(vm)", float("nan"))
    print(f"# {tc:g} C: vdda {op['v(vdda)']:.4f} V, iout {op['v(iout)']:.4f} V, id2 {op['v(xcore.id2)']:.4f} V, "
          f"id2s {op['v(xcore.id2s)']:.4f} V, s {op['v(xcore.xdiv.s)']:.4f} V; I_OUT {iout:.4e} A")
    parts, idle = build_parts(subckts, op)
    d = sim.workdir / f"rep_{tc:+05.1f}C"
    d.mkdir(parents=True, exist_ok=True)
    deck = d / "replicas.sp"
    deck.write_text(replica_deck(parts, f"off_leakage replicas at {tc:g} C"))
    sim.run(d.name, deck, outputs=("replicas.raw",), temp=tc)
    names, data = read_raw(d / "replicas.raw")
    if len(data) != 1:
        raise SimError(f"{d.name}: the replica op gave {len(data)} points")
    cur = part_currents(parts, names, data[0])
    for p, i in zip(parts, cur):
        bias = " ".join(f"{t}={p.bias[t]:.4f}" for t in "dgsb")
        print(f"#   {p.label}, {bias}: {i * 1e15:+.4g} fA into {p.read}")
    print(f"# {tc:g} C: {len(idle)} devices with every terminal on one rail (not counted): " + ", ".join(idle))
    s = summed(parts, cur)
    s["iout_a"] = iout
    return s


def main() -> int:
    sim = Sim.from_env()
    subckts = parse_subckts(sim.netlist.read_text())
    temps = [T_HOT_C] + ([sim.temp] if abs(sim.temp - T_HOT_C) > 1e-9 else [])
    for tc in temps:
        s = measure(sim, subckts, tc)
        tag = "" if tc == T_HOT_C else "_corner_temp"
        for g in ("iout", "id2", "id2s", "ring"):
            print(f"leak{tag}_{g}_pa = {s[g] * 1e12:.5f}")
        print(f"# {tc:g} C: summed {s['total'] * 1e12:.4f} pA against {LIMIT_PA:g} pA; "
              f"{100 * s['total'] / s['iout_a']:.3f} % of I_OUT at the 0.15 eV code")
        print(f"leak{tag}_pa = {s['total'] * 1e12:.5f}")
    return 0


if __name__ == "__main__":
    bench.run("off_leakage", main)
