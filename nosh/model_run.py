# ----------------------------------------------------------------------------
# nosh/model_run.py: runs model/nosh_afe.sv in Icarus and reads it
# ----------------------------------------------------------------------------
"""The model's points (model/tb/model_points.sv) and its window counts through rtl/nosh_accum.sv
(model/tb/model_ntot.sv), and the total activation energy of the accumulator's increments."""

from __future__ import annotations

import math
import re
import subprocess
from pathlib import Path

from .arrhenius import fit_e0
from .sim import ROOT, SimError

AFE = ROOT / "model" / "nosh_afe.sv"
ACCUM = ROOT / "rtl" / "nosh_accum.sv"
ACC_MAX = (1 << 64) - 1
CNT_MAX = (1 << 22) - 1
INC_TOP_BITS = 48      # the largest increment is shifted to at most 48 bits: 2^16 windows before acc can saturate
INC_MIN_BITS = 20      # the smallest increment keeps at least 20 bits
N_RANGE = (1, 2, 3, 4)  # nsel[1:0] = n - 1
N_ALIGN = 21           # the power is aligned by 2^(21 (3 - n)) before ashift
ASHIFT_MIN, ASHIFT_MAX = -64, 63   # ashift[6:0], signed


def _run(cmd, cwd: Path, what: str) -> str:
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimError(f"{cmd[0]} is not installed") from None
    out = p.stdout + p.stderr
    if p.returncode != 0 or re.search(r"FATAL|(^|: )error", out, re.I | re.M):
        raise SimError(f"{what} failed (exit {p.returncode}): {out.strip()[-400:]}")
    return out


def compile_tb(top: str, files, vvp: Path) -> Path:
    vvp.parent.mkdir(parents=True, exist_ok=True)
    _run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(vvp), *map(str, files)], vvp.parent, f"iverilog {top}")
    return vvp


def parse_points(text: str, expected: int) -> list:
    """(code, temp_c, iout_a, f_hz) of each 'point' line; exactly `expected` of them."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("point "):
            f = ln.split()
            try:
                if len(f) != 5:
                    raise ValueError
                code, tc, i, fz = int(f[1]), float(f[2]), float(f[3]), float(f[4])
            except ValueError:
                raise SimError(f"model_points: garbled line {ln!r}") from None
            if not (i > 0 and fz > 0 and math.isfinite(i) and math.isfinite(fz)):
                raise SimError(f"model_points: no positive I_OUT and f in {ln!r}")
            out.append((code, tc, i, fz))
    if len(out) != expected:
        raise SimError(f"model_points gave {len(out)} points, {expected} asked for")
    return out


def points(params: Path, cases, workdir: Path) -> list:
    """The model at each (code, temp_c, vdda, iref) of `cases`."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "points.txt").write_text("".join(f"{c} {t:g} {v:g} {i:g}\n" for c, t, v, i in cases))
    vvp = compile_tb("model_points", [AFE, ROOT / "model/tb/model_points.sv"], workdir / "model_points.vvp")
    out = _run(["vvp", "-n", str(vvp), f"+nosh_afe_params={params}", "+cases=points.txt"], workdir, "model_points")
    (workdir / "points.log").write_text(out)
    return parse_points(out, len(cases))


def parse_windows(text: str, expected: int) -> list:
    """(temp_c, cnt, acc) of each 'window' line; exactly `expected` of them."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("window "):
            f = ln.split()
            try:
                if len(f) != 4:
                    raise ValueError
                out.append((float(f[1]), int(f[2]), int(f[3])))
            except ValueError:
                raise SimError(f"model_ntot: garbled line {ln!r}") from None
    if len(out) != expected:
        raise SimError(f"model_ntot gave {len(out)} windows, {expected} expected")
    return out


def pre_shift(n: int) -> int:
    """The logic's alignment of the power before ashift: the increment is cnt^n x 2^(21 (3 - n)) x 2^-ashift."""
    if n not in N_RANGE:
        raise ValueError(f"n = {n!r} is outside 1..4")
    return N_ALIGN * (3 - n)


def choose_ashift(cnt_max: float, n: int = 3, left: bool = True) -> int:
    """The signed shift (ASHIFT_MIN..ASHIFT_MAX) that brings the largest increment, cnt_max^n x 2^(21 (3 - n)), to
    at most INC_TOP_BITS bits: a right shift for large powers, a left one for small (so the smallest keeps its
    resolution, which increments() checks). left=False gives no left shift (the rule of the locked n = 3 row,
    whose shift stays 0..63)."""
    if not 0 < cnt_max <= CNT_MAX:
        raise ValueError(f"a window count of {cnt_max:.0f} is outside 1..{CNT_MAX}")
    sh = (int(math.ceil(cnt_max)) ** n).bit_length() + pre_shift(n) - INC_TOP_BITS
    if not left:
        sh = max(0, sh)
    if not ASHIFT_MIN <= sh <= ASHIFT_MAX:
        raise ValueError(f"n = {n}, count {cnt_max:.0f}: the shift {sh} is outside {ASHIFT_MIN}..{ASHIFT_MAX}")
    return sh


def increment(cnt: int, n: int, ashift: int) -> int:
    """The logic's increment: min(2^64 - 1, floor(cnt^n x 2^(21 (3 - n)) x 2^-ashift))."""
    if not ASHIFT_MIN <= ashift <= ASHIFT_MAX:
        raise ValueError(f"ashift {ashift} is outside {ASHIFT_MIN}..{ASHIFT_MAX}")
    e = pre_shift(n) - ashift
    v = cnt ** n << e if e >= 0 else (cnt ** n) >> -e
    return min(ACC_MAX, v)


def increments(windows) -> dict:
    """{temp_c: mean accumulator increment} from the windows' running acc (acc starts at 0); a saturated acc, an
    acc that falls, or an increment under INC_MIN_BITS bits is an error."""
    inc, prev = {}, 0
    for tc, cnt, acc in windows:
        if acc >= ACC_MAX:
            raise ValueError(f"the accumulator saturated at {tc} C")
        d = acc - prev
        if d < (1 << INC_MIN_BITS):
            raise ValueError(f"an increment of {d} at {tc} C (count {cnt}) keeps fewer than {INC_MIN_BITS} bits")
        inc.setdefault(tc, []).append(d)
        prev = acc
    return {tc: sum(v) / len(v) for tc, v in inc.items()}


def check_increments(windows, n: int, ashift: int) -> None:
    """Each window's acc step against increment(cnt, n, ashift), acc starting at 0 and saturating: the logic's
    power, alignment and shift against their equation; a step that differs is an error."""
    prev = 0
    for tc, cnt, acc in windows:
        want = min(ACC_MAX, prev + increment(cnt, n, ashift))
        if acc != want:
            raise ValueError(f"n = {n}, ashift {ashift}, {tc} C, count {cnt}: acc {acc}, its equation gives {want}")
        prev = acc


def ntot_ev(inc: dict) -> float:
    """Total activation energy: ln(increment) against 1/kT."""
    temps = sorted(inc)
    return fit_e0(temps, [inc[t] for t in temps]).e0_ev


def ntot(params: Path, code: int, vdda: float, temps, ashift: int, windows: int, workdir: Path, n: int = 3) -> list:
    """The model's 60 s windows at each temperature into nosh_accum at power n; (temp_c, cnt, acc) per window."""
    pre_shift(n)
    if not ASHIFT_MIN <= ashift <= ASHIFT_MAX:
        raise ValueError(f"ashift {ashift} is outside {ASHIFT_MIN}..{ASHIFT_MAX}")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "temps.txt").write_text("".join(f"{t:g}\n" for t in temps))
    vvp = compile_tb("model_ntot", [AFE, ACCUM, ROOT / "model/tb/model_ntot.sv"], workdir / "model_ntot.vvp")
    out = _run(["vvp", "-n", str(vvp), f"+nosh_afe_params={params}", "+temps=temps.txt", f"+code={code}",
                f"+vdda={vdda:g}", f"+ashift={ashift}", f"+windows={windows}", f"+n={n}"], workdir, "model_ntot")
    (workdir / "ntot.log").write_text(out)
    return parse_windows(out, len(temps) * windows)
