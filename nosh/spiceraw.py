# ----------------------------------------------------------------------------
# nosh/spiceraw.py: reader of ngspice binary raw files
# ----------------------------------------------------------------------------
"""Real data only; a body shorter than its header says raises (not a shorter run)."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from .spiceout import SpiceOutError


def read_raw(path: str | Path) -> tuple[list[str], np.ndarray]:
    """Variable names (lower case, as ngspice writes them) and a table of points x variables."""
    data = Path(path).read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SpiceOutError(f"{path}: no 'Binary:' section (not a binary raw file, or cut short)")
    head = data[:mark].decode("ascii", errors="replace").splitlines()
    fields = {}
    for i, line in enumerate(head):
        key, sep, val = line.partition(":")
        if sep and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = val.strip()
        if line.startswith("Variables:"):
            first_var = i + 1
    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise SpiceOutError(f"{path}: header has no '{key}' line")
    if "complex" in fields["Flags"]:
        raise SpiceOutError(f"{path}: complex data is not read here")
    try:
        nvar, npts = int(fields["No. Variables"]), int(fields["No. Points"])
        names = [head[first_var + j].split()[1].lower() for j in range(nvar)]
    except (ValueError, IndexError, NameError):
        raise SpiceOutError(f"{path}: garbled header") from None
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * nvar * npts:
        raise SpiceOutError(f"{path}: {len(body)} bytes of data for {npts} points of {nvar} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    if npts and not np.all(np.isfinite(table)):
        raise SpiceOutError(f"{path}: data holds nan or inf")
    return names, table
