# ----------------------------------------------------------------------------
# benches/supply_holds.py: I_OUT's change over the supply, device by device
# ----------------------------------------------------------------------------
"""Design bench (architecture 8.2 step 1, review RR1; design notes N8 and "Supply"): run on the schematic leaves
(signoff sim ... supply_holds --schematic). Two copies of the core and ring in one deck (benches/supply_hold_core.sp):
a at 1.08 V, b at 1.32 V. In b one device's V_DS is held, at every point of the sweep, at a's value of the same
device, so that only that device sees no change of the supply; its part is the change of I_OUT that the hold takes
away, in % of I_OUT at 1.08 V:
  part = 100 (I_b - I_b,held) / I_a
Hold "vddd" keeps b's vddd (ladder and code pins) at 1.08 V. The code is the corner's design code for 0.15 eV, or
for the target in eV given as the first argument (bench supply_holds_005: 0.05) (spice/nosh_codes.spice, the
extraction's trim at the corner's supply); the parts do not hang on it closely. Figures: iout_total_T_pct, part_DEVICE_T_pct (T = m20, 70)
and sum_T_pct (the parts summed)."""

from __future__ import annotations

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nosh.codes import design_codes
from nosh.core_e0 import FIT_TEMPS_C, measure
from nosh import bench
from nosh.sim import ROOT, Sim

LEAVES = ("nosh_mirror", "nosh_ladder", "nosh_thermo", "nosh_divider", "nosh_cco", "nosh_core")
# device name (as in the schematic's netlist) -> the instances it holds (a group shares drain and source)
HOLDS = {
    "mit": ("XMit",), "mir": ("XMir",), "md1": ("XMd1",), "md1c": ("XMd1c",), "md2": ("XMd2",),
    "md2c": ("XMd2c",), "m1": ("XM1",), "m1c": ("XM1c",), "m2": ("XM2",), "m3": ("XM3",), "m4": ("XM4",),
    "m5": tuple(f"XM5_{k}" for k in range(10)), "m6": tuple(f"XM6_{k}" for k in range(10)), "m7": ("XM7",),
}
TEMPS = (-20.0, 70.0)
WORKERS = 2


def copies(cells: str, core: str, held: tuple[str, ...]) -> str:
    """The leaves and nosh_core twice, as NAME_a and NAME_b; in a the held devices' V_DS drives the global node
    hold_p, in b their drains sit behind a source that keeps V_DS at v(hold_p)."""
    src = cells + "\n" + core
    out = []
    for tag in ("a", "b"):
        text = re.sub(r"\b(" + "|".join(LEAVES) + r")\b", rf"\1_{tag}", src)
        lines = []
        found = 0
        for ln in text.splitlines():
            tok = ln.split()
            if tok and tok[0] in held:
                found += 1
                d, s = tok[1], tok[3]
                if tag == "a":
                    if found == 1:
                        lines.append(f"Ehold hold_p hold_n {d} {s} 1")
                else:
                    tok[1] = "hold_d"
                    if found == 1:
                        lines.append(f"Bhold {d} hold_d V = v({d}) - v({s}) - v(hold_p, hold_n)")
                    ln = " ".join(tok)
            lines.append(ln)
        if held and found != len(held):
            raise ValueError(f"found {found} of the held devices {held} in copy {tag}")
        out.append("\n".join(lines))
    return "\n".join(out) + "\n"


def guess_b(guess: str) -> str:
    """The typical guess for copy b: xcore.* as xcore_b.*, top nodes with _b."""
    out = []
    for ln in guess.splitlines():
        m = re.match(r"^\.nodeset v\(([^)]+)\)=(.*)$", ln)
        if not m:
            continue
        n = m.group(1)
        n = re.sub(r"^(xcore|xcco)\.", r"\1_b.", n) if "." in n else n + "_b"
        out.append(f".nodeset v({n})={m.group(2)}")
    return "\n".join(out) + "\n"


def main() -> int:
    sim = Sim.from_env()
    target = float(sys.argv[1]) if len(sys.argv) > 1 else 0.15
    codes = design_codes(sim.corner)
    if target not in codes:
        raise ValueError(f"no design code for {target} eV (codes for {sorted(codes)})")
    code = codes[target]
    print(f"code = {code}")
    cells = sim.netlist.read_text()
    core = (ROOT / "spice" / "nosh_core.spice").read_text()
    gb = sim.workdir / "guess_b.spice"
    gb.write_text(guess_b((ROOT / "build" / "opguess" / "core_nodeset.spice").read_text()))
    template = (ROOT / "benches" / "supply_hold_core.sp").read_text()

    def one(name: str):
        held = HOLDS.get(name, ())
        hs = sim.workdir / f"holds_{name}.spice"
        hs.write_text(copies(cells, core, held))
        deck = sim.workdir / f"hold_{name}.sp"
        deck.write_text(template.replace("@HOLDS@", str(hs)).replace("@GUESS_B@", str(gb)))
        p = {"code": code, "hold_vddd": 1 if name == "vddd" else 0}
        return measure(sim, code, p, name=f"hold_{name}", deck=str(deck))

    names = ["none", "vddd", *HOLDS]
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        runs = dict(zip(names, ex.map(one, names)))
    # columns of supply_hold_core.sp: iout = I_OUT of a, d1 = I_OUT of b
    for tc in TEMPS:
        i = FIT_TEMPS_C.index(tc)
        t = "m20" if tc < 0 else f"{tc:g}"
        ia, ib = runs["none"].rows["iout"][i], runs["none"].rows["d1"][i]
        print(f"# {tc:g} C: I_OUT {ia:.5e} A at 1.08 V, {ib:.5e} A at 1.32 V")
        print(f"iout_total_{t}_pct = {100 * (ib / ia - 1):.4f}")
        total, moved = 0.0, 0.0
        for name in names[1:]:
            r = runs[name]
            # copy a is the same circuit in every run: its spread is the solver's, against which a part is read
            moved = max(moved, abs(100 * (r.rows["iout"][i] / ia - 1)))
            part = 100 * (ib - r.rows["d1"][i]) / ia
            total += part
            print(f"part_{name}_{t}_pct = {part:.4f}")
        print(f"sum_{t}_pct = {total:.4f}")
        print(f"spread_a_{t}_pct = {moved:.4f}")
    return 0


if __name__ == "__main__":
    bench.run("supply_holds", main)
