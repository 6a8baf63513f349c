# ----------------------------------------------------------------------------
# nosh/codes.py: the design codes of spice/nosh_codes.spice, and where a trim search starts
# ----------------------------------------------------------------------------
"""spice/nosh_codes.spice holds the typical design codes (.param code_005, code_010, code_015) and, for the slow and
fast corners, the codes their trims gave (.param code_005_slow ...): a trim search starts there (nosh/trim.py), and
its result does not depend on where it starts."""

from __future__ import annotations

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES_FILE = ROOT / "spice" / "nosh_codes.spice"
TARGETS_EV = (0.05, 0.10, 0.15)
CORNERS = ("tt", "slow", "fast")


class CodesError(ValueError):
    """spice/nosh_codes.spice lacks a code, or holds one outside 0..127."""


def design_codes(corner: str = "tt", path: Path = CODES_FILE) -> dict:
    """{target eV: code} at `corner` (tt: the typical design codes code_005 ..; slow, fast: code_005_slow ..)."""
    if corner not in CORNERS:
        raise CodesError(f"no codes for corner {corner!r}: give one of {', '.join(CORNERS)}")
    text = Path(path).read_text()
    out = {}
    for t in TARGETS_EV:
        name = f"code_{round(t * 100):03d}" + ("" if corner == "tt" else f"_{corner}")
        m = re.search(rf"^\.param\s+{name}\s*=\s*(\d+)\s*$", text, re.M)
        if not m:
            raise CodesError(f"{path}: no .param {name}")
        out[t] = int(m.group(1))
        if not 0 <= out[t] <= 127:
            raise CodesError(f"{path}: {name} = {out[t]} is outside 0..127")
    return out


def start_code(target_ev: float, corner: str, path: Path = CODES_FILE) -> int:
    """Where the trim to `target_ev` starts at `corner` (an unknown corner, such as a crossing, starts from the
    typical codes): the code listed for the target, or for another target the 0.15 eV code scaled by E0."""
    codes = design_codes(corner if corner in CORNERS else "tt", path)
    for t, c in codes.items():
        if abs(t - target_ev) < 1e-9:
            return c
    return min(max(round(codes[0.15] * target_ev / 0.15), 0), 127)
