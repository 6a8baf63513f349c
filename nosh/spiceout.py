# ----------------------------------------------------------------------------
# nosh/spiceout.py: readers of name = number figures and wrdata tables
# ----------------------------------------------------------------------------
"""nan, inf and SPICE suffixes (1.2u) are not numbers here: such a figure raises."""

from __future__ import annotations

import math
import os
import re
from pathlib import Path
from typing import Iterable, Union

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
# A figure line: a name (letters, digits, _ . # @ [ ] ( )), '=', then a value token.
# Lines such as "Doing analysis at TEMP = 27" have spaces before '=' inside the
# name and are not figure lines.
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_@][\w.#@\[\]()]*)\s*=\s*(\S+)(.*)$")


class SpiceOutError(ValueError):
    """ngspice output that is garbled, incomplete or missing a figure."""


def _number(token: str) -> float | None:
    if NUMBER.fullmatch(token) is None:
        return None
    val = float(token)
    return val if math.isfinite(val) else None  # 1e999 overflows to inf


def read_figures(text: str) -> dict[str, float]:
    """Figures from lines `name = number` in ngspice output (echo or print).

    Other lines are ignored.  The value is the first token after '='; text after it
    is ignored (ngspice meas lines add "from= ... to= ...", its memory report says
    "Stack = 0 bytes.") unless it starts with another number, which is a vector, not
    a figure, and raises.  A figure line whose value is not a finite number raises
    SpiceOutError naming the line, as does one name given two different values.
    """
    figs: dict[str, float] = {}
    where: dict[str, int] = {}
    for lineno, line in enumerate(text.splitlines(), 1):
        m = FIGURE_LINE.match(line)
        if m is None:
            continue
        name, token, rest = m.group(1), m.group(2), m.group(3).split()
        val = _number(token)
        if val is None:
            raise SpiceOutError(f"line {lineno}: {line.strip()!r}: value of {name} is not a finite number")
        if rest and NUMBER.fullmatch(rest[0]):
            raise SpiceOutError(f"line {lineno}: {line.strip()!r}: {name} has more than one value")
        if name in figs and figs[name] != val:
            raise SpiceOutError(
                f"line {lineno}: {line.strip()!r}: {name} already read as {figs[name]!r} on line {where[name]}"
            )
        figs[name] = val
        where[name] = lineno
    return figs


def require(figs: dict[str, float], names: Iterable[str]) -> tuple[float, ...]:
    """The values of names in figs, in the order given; raises listing every missing name."""
    names = [names] if isinstance(names, str) else list(names)
    missing = [n for n in names if n not in figs]
    if missing:
        have = ", ".join(sorted(figs)) or "none"
        raise SpiceOutError(f"missing figure(s): {', '.join(missing)} (present: {have})")
    return tuple(figs[n] for n in names)


PathOrText = Union[str, "os.PathLike[str]"]


def read_table(path_or_text: PathOrText, columns: int, header: bool = False) -> list[list[float]]:
    """Whitespace columns of numbers (ngspice wrdata) as one list per column.

    path_or_text is a path (os.PathLike, or a str without a newline) or the text
    itself (a str containing a newline).  Blank lines and '#' comments are skipped.
    With header=True the first remaining line holds column names (ngspice
    `set wr_vecnames`) and is skipped.  Every row must have exactly `columns`
    finite numbers; a row that does not raises SpiceOutError with its line number,
    and so does a table with no rows.  A missing file raises FileNotFoundError.
    """
    if isinstance(columns, bool) or not isinstance(columns, int) or columns < 1:
        raise ValueError(f"columns must be a positive integer, got {columns!r}")
    if isinstance(path_or_text, str) and "\n" in path_or_text:
        text, src = path_or_text, "text"
    else:
        path = Path(path_or_text)
        text, src = path.read_text(encoding="utf-8", errors="replace"), str(path)

    cols: list[list[float]] = [[] for _ in range(columns)]
    header_left = header
    for lineno, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        fields = body.split()
        if header_left:
            header_left = False
            if len(fields) != columns:
                raise SpiceOutError(
                    f"{src}: line {lineno}: header has {len(fields)} names, expected {columns}: {line.strip()!r}"
                )
            continue
        if len(fields) != columns:
            raise SpiceOutError(
                f"{src}: line {lineno}: {len(fields)} columns, expected {columns}: {line.strip()!r}"
            )
        for j, tok in enumerate(fields):
            val = _number(tok)
            if val is None:
                raise SpiceOutError(
                    f"{src}: line {lineno}: column {j + 1} {tok!r} is not a finite number: {line.strip()!r}"
                )
            cols[j].append(val)
    if not cols[0]:
        raise SpiceOutError(f"{src}: no data rows")
    return cols
