# ----------------------------------------------------------------------------
# benches/logic.py: the logic's self-checking bench (Icarus, Verilator), reset test
# ----------------------------------------------------------------------------
"""Rows logic_bench (failures in Icarus and Verilator together) and logic_reset (reset_x, Icarus). The model's parameters come from the block runs at the
corner (nosh.model_params --codes design); the typical design codes from spice/nosh_codes.spice."""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

from nosh import bench
from nosh.sim import SimError

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/nosh_counter.sv", "rtl/nosh_accum.sv", "rtl/nosh_logic.sv"]
MODEL = "model/nosh_afe.sv"

_SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
_RESET = re.compile(r"^reset_x = (\d+)$")
_FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?\d+)?)$")
_CODE = re.compile(r"^\.param\s+code_(005|010|015)\s*=\s*(\d+)\s*$", re.MULTILINE)


def summary(log: str) -> tuple[int, int]:
    """(passed, failed) from the bench's one line "N passed, M failed", printed when it ran to its end."""
    found = [m for m in map(_SUMMARY.match, (ln.strip() for ln in log.splitlines())) if m]
    if len(found) != 1:
        raise ValueError(f"the logic bench printed {len(found)} 'N passed, M failed' lines, not one")
    passed, failed = int(found[0].group(1)), int(found[0].group(2))
    if passed == 0:
        raise ValueError("the logic bench passed no check")
    return passed, failed


def reset_x(log: str) -> int:
    """N from the reset test's last line "reset_x = N"."""
    lines = [ln.strip() for ln in log.strip().splitlines()]
    m = _RESET.match(lines[-1]) if lines else None
    if not m:
        raise ValueError("the reset test printed no 'reset_x = N' last line")
    return int(m.group(1))


def figures(log: str) -> list[tuple[str, str]]:
    """The bench's own `name = number` lines, in order."""
    return [(m.group(1), m.group(2)) for m in map(_FIGURE.match, log.splitlines()) if m]


def design_codes(text: str) -> dict[str, int]:
    """The typical design codes code_005, code_010, code_015 of spice/nosh_codes.spice."""
    codes = {f"code_{k}": int(v) for k, v in _CODE.findall(text)}
    if sorted(codes) != ["code_005", "code_010", "code_015"]:
        raise ValueError(f"nosh_codes.spice: expected code_005, code_010, code_015, found {sorted(codes)}")
    if not all(1 <= v <= 127 for v in codes.values()):
        raise ValueError(f"nosh_codes.spice: a code outside 1..127: {codes}")
    return codes


def _run(cmd: list[str], cwd: Path, log: Path) -> tuple[int, str]:
    r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    out = r.stdout + r.stderr
    log.write_text(out)
    return r.returncode, r.stdout


def _compile(work: Path, top: str, files: list[str]) -> Path:
    vvp = work / f"{top}.vvp"
    code, _ = _run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(vvp), *[str(ROOT / f) for f in files]],
                   work, work / f"{top}.iverilog.log")
    if code != 0 or not vvp.is_file():
        raise SimError(f"iverilog could not build {top} (see {work / (top + '.iverilog.log')})")
    return vvp


def _verilate(work: Path) -> Path:
    exe = work / "vl" / "tb_vl"
    code, _ = _run(["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "2", "--Mdir", str(work / "vl"),
                    "--top-module", "tb_nosh_logic", "-o", "tb_vl", *[str(ROOT / f) for f in RTL], str(ROOT / MODEL),
                    str(ROOT / "rtl/tb/tb_nosh_logic.sv")], work, work / "tb_nosh_logic.verilator_build.log")
    if code != 0 or not exe.is_file():
        raise SimError(f"Verilator could not build tb_nosh_logic (see {work / 'tb_nosh_logic.verilator_build.log'})")
    return exe


def main() -> int:
    try:
        work = Path(os.environ["SIGNOFF_DIR"]) / "logic"
    except KeyError:
        raise SimError("SIGNOFF_DIR is not set: run this bench through signoff") from None
    work.mkdir(parents=True, exist_ok=True)

    params = work / "nosh_afe.params"
    code, _ = _run([sys.executable, "-m", "nosh.model_params", str(params), "--codes", "design"], ROOT,
                   work / "model_params.log")
    if code != 0 or not params.is_file():
        raise SimError(f"nosh.model_params failed (see {work / 'model_params.log'})")
    codes = design_codes((ROOT / "spice/nosh_codes.spice").read_text())

    args = [f"+nosh_afe_params={params}", f"+code_005={codes['code_005']}", f"+code_015={codes['code_015']}"]
    tb = _compile(work, "tb_nosh_logic", [*RTL, MODEL, "rtl/tb/tb_nosh_logic.sv"])
    failed_all = 0
    for sim, cmd in (("icarus", ["vvp", "-n", str(tb), *args]), ("verilator", [str(_verilate(work)), *args])):
        log = work / f"tb_nosh_logic.{sim}.log"
        code, out = _run(cmd, work, log)
        passed, failed = summary(out)
        if code != 0 and failed == 0:
            raise SimError(f"tb_nosh_logic in {sim} exited {code} with no failed check (see {log})")
        for ln in out.splitlines():
            if ln.startswith("FAIL"):
                print(f"# {sim}: {ln}")
        if sim == "icarus":
            for name, value in figures(out):
                print(f"{name} = {value}")
        print(f"# tb_nosh_logic ({sim}): {passed} passed, {failed} failed")
        print(f"failures_{sim} = {failed}")
        failed_all += failed
    print(f"failures = {failed_all}")

    rt = _compile(work, "tb_nosh_logic_reset", [*RTL, "rtl/tb/tb_nosh_logic_reset.sv"])
    code, out = _run(["vvp", "-n", str(rt)], work, work / "tb_nosh_logic_reset.log")
    nx = reset_x(out)
    if code != 0 and nx == 0:
        raise SimError(f"tb_nosh_logic_reset exited {code} with reset_x = 0 (see {work / 'tb_nosh_logic_reset.log'})")
    print(f"reset_x = {nx}")
    return 0


if __name__ == "__main__":
    bench.run("logic", main)
