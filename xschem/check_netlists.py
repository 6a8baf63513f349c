#!/usr/bin/env python3
"""Checks that the netlists built from the xschem leaves equal the SPICE subcircuits in spice/leaf/.

For each leaf: the .subckt name and its port list must be the same, in the same order; then netgen compares
the two circuits with every device's parameters folded into its model name (sg13_lv_nmos w=0.3u l=1u ...
becomes one black-box class per parameter set), so "Circuits match uniquely" means the same devices, the same
sizes (w, l, ng, m, as, ad, ps, pd, b) and the same connectivity, pin by pin. Values compare as numbers
(0.5u equals 500n). Net and instance names inside a leaf may differ (instance arrays rename them).
Every comment line of the SPICE subcircuit must also stand, word for word, as a line of text in the schematic.

  check_netlists.py --built DIR --ref DIR --work DIR leaf...     exit 1 on any difference
  check_netlists.py --op --built DIR --ref DIR --work DIR        also one ngspice operating point of the core
                                                                 and oscillator on each set of leaves
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def value(text: str) -> str:
    """A parameter value as a canonical number string; non-numbers stay as they are (lower case)."""
    m = NUM.match(text.strip())
    if not m:
        return text.strip().lower()
    v = float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)
    return f"{v:.6g}"


def read_subckt(path: Path, name: str) -> tuple[list[str], list[tuple[str, list[str], str, dict]]]:
    """Ports and devices (name, nodes, model, params) of .subckt `name` in a SPICE file."""
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    ports, devs, inside, found = [], [], False, False
    for s in lines:
        tok = s.split()
        head = tok[0].lower()
        if head == ".subckt" and tok[1].lower() == name.lower():
            ports, inside, found = [t.lower() for t in tok[2:]], True, True
            continue
        if head == ".ends" and inside:
            inside = False
            continue
        if not inside:
            if head.startswith(".") and head not in (".subckt", ".ends"):
                raise SystemExit(f"{path}: '{tok[0]}' outside the subcircuit (a leaf netlist holds only its .subckt)")
            if not head.startswith("."):
                raise SystemExit(f"{path}: top-level device '{tok[0]}'")
            continue
        if head.startswith("."):
            raise SystemExit(f"{path}: '{tok[0]}' inside .subckt {name}")
        if head[0] != "x":
            raise SystemExit(f"{path}: {tok[0]} is not a kit device call (X...)")
        params = {}
        nodes = []
        for t in tok[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = value(v)
            else:
                nodes.append(t.lower())
        devs.append((tok[0].lower(), nodes[:-1], nodes[-1], params))
    if not found:
        raise SystemExit(f"{path}: no .subckt {name}")
    return ports, devs


def folded(name: str, ports: list[str], devs, out: Path) -> None:
    """Writes the subcircuit with each device's parameters folded into its model name."""
    body = [f".subckt {name} {' '.join(ports)}"]
    for inst, nodes, model, params in devs:
        key = "_".join(f"{k}{params[k]}" for k in sorted(params)).replace(".", "p").replace("-", "m")
        body.append(f"{inst} {' '.join(nodes)} {model}__{key}")
    body.append(f".ends {name}")
    out.write_text("\n".join(body) + "\n")


def schematic_text(sch: Path) -> set[str]:
    """The lines of all text objects (T {...}) of an xschem schematic."""
    lines = set()
    for m in re.finditer(r"^T \{((?:[^{}\\]|\\.)*)\}", sch.read_text(), re.M | re.S):
        text = re.sub(r"\\(.)", r"\1", m.group(1))
        lines.update(ln.strip() for ln in text.splitlines())
    return lines


def check_comments(leaf: str, sch: Path, ref: Path) -> list[str]:
    have = schematic_text(sch / f"{leaf}.sch")
    want = [ln.strip()[1:].strip() for ln in (ref / f"{leaf}.spice").read_text().splitlines()
            if ln.strip().startswith("*") and ln.strip()[1:].strip()]
    return [f"comment not in {leaf}.sch: {c}" for c in want if c not in have]


def check_leaf(leaf: str, built: Path, ref: Path, work: Path, setup: Path, sch: Path) -> list[str]:
    errors = check_comments(leaf, sch, ref)
    bports, bdevs = read_subckt(built / f"{leaf}.spice", leaf)
    rports, rdevs = read_subckt(ref / f"{leaf}.spice", leaf)
    if bports != rports:
        errors.append(f"ports differ:\n  built: {' '.join(bports)}\n  spice: {' '.join(rports)}")
    count = lambda devs: sorted((m, len(n)) for _, n, m, _ in devs)  # noqa: E731
    if count(bdevs) != count(rdevs):
        errors.append(f"device counts differ: built {len(bdevs)}, spice {len(rdevs)}")
    work.mkdir(parents=True, exist_ok=True)
    a, b = work / f"{leaf}.built.spice", work / f"{leaf}.spice.spice"
    folded(leaf, bports, bdevs, a)
    folded(leaf, rports, rdevs, b)
    out = work / f"{leaf}.lvs.out"
    cmd = ["netgen", "-batch", "lvs", f"{a} {leaf}", f"{b} {leaf}", str(setup), str(out)]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=work, timeout=600)
    (work / f"{leaf}.lvs.log").write_text(p.stdout + p.stderr)
    report = out.read_text() if out.is_file() else ""
    finals = re.findall(r"^Final result:\s*\n?(.*)$", report, re.M)
    if p.returncode != 0 or not finals or any("match uniquely" not in f for f in finals) \
            or "do not match" in report or "mismatch" in report.lower():
        errors.append(f"netgen: {finals[-1].strip() if finals else 'no result'} (see {out})")
    return errors


OP_HEADER = """* operating point of core and oscillator, tt, 27 C, code {code}
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
{leaves}
.param vdd=1.2 vddd=1.2 code={code}
.include {root}/benches/supply.spice
.include {root}/benches/drive.spice
.include {root}/spice/nosh_core.spice
xcore vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 iout nosh_core
Vm iout iin 0
xcco vdda 0 iin osc nosh_cco
.control
set num_threads=1
op
print all > {out}
print i(Vm) i(Via) >> {out}
.endc
.end
"""


def op_compare(leaves: list[str], built: Path, ref: Path, work: Path, pdk: Path, root: Path) -> list[str]:
    """One operating point of core + oscillator with each set of leaves: the nodes and branch currents the two
    share by name must agree (1 uV, or 1e-4 of a current)."""
    osdi = pdk / "libs.tech/ngspice/osdi"
    results = {}
    for tag, src in (("built", built), ("spice", ref)):
        d = work / f"op_{tag}"
        d.mkdir(parents=True, exist_ok=True)
        (d / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
            f"osdi {osdi / n}\n" for n in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
        out = d / "op.txt"
        out.unlink(missing_ok=True)
        deck = OP_HEADER.format(code=64, models=pdk / "libs.tech/ngspice/models", root=root, out=out,
                                leaves="\n".join(f".include {src / (leaf + '.spice')}" for leaf in leaves))
        (d / "op.sp").write_text(deck)
        p = subprocess.run(["ngspice", "-b", "op.sp"], cwd=d, capture_output=True, text=True, timeout=600)
        (d / "op.log").write_text(p.stdout + p.stderr)
        if p.returncode != 0 or not out.is_file():
            return [f"ngspice failed on the {tag} leaves (see {d / 'op.log'})"]
        vals = {}
        for ln in out.read_text().splitlines():
            m = re.match(r"^\s*(\S+)\s*=\s*(\S+)", ln)
            if m:
                vals[m.group(1).lower()] = float(m.group(2))
        results[tag] = vals
    common = sorted(set(results["built"]) & set(results["spice"]))

    def excess(k: str) -> float:
        a, b = results["built"][k], results["spice"][k]
        current = k.startswith("i(") or k.endswith("#branch")
        return abs(a - b) / ((1e-4 * abs(b) + 1e-15) if current else 1e-6)

    worst = max(common, key=excess)
    a, b = results["built"][worst], results["spice"][worst]
    print(f"op: {len(common)} nodes and currents in common, largest difference {abs(a - b):.3g} at {worst}")
    return [] if excess(worst) <= 1 else [f"op differs: {worst} {a:.6g} (built) against {b:.6g} (spice)"]


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--built", type=Path, required=True)
    ap.add_argument("--ref", type=Path, required=True)
    ap.add_argument("--work", type=Path, required=True)
    ap.add_argument("--sch", type=Path, default=Path(__file__).resolve().parent, help="folder of the schematics")
    ap.add_argument("--op", action="store_true")
    ap.add_argument("leaves", nargs="*", default=["nosh_mirror", "nosh_ladder", "nosh_thermo",
                                                  "nosh_divider", "nosh_cco"])
    args = ap.parse_args()
    args.built, args.ref, args.work = args.built.resolve(), args.ref.resolve(), args.work.resolve()
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    setup = pdk / "libs.tech/netgen/ihp-sg13g2_setup.tcl"
    passed = failed = 0
    for leaf in args.leaves:
        errs = check_leaf(leaf, args.built, args.ref, args.work, setup, args.sch)
        print(f"{leaf}: {'equivalent' if not errs else 'DIFFERENT'}")
        for e in errs:
            print(f"  {e}")
        passed, failed = passed + (not errs), failed + bool(errs)
    if args.op:
        errs = op_compare(args.leaves, args.built, args.ref, args.work, pdk, Path(__file__).resolve().parent.parent)
        for e in errs:
            print(f"  {e}")
        passed, failed = passed + (not errs), failed + bool(errs)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
