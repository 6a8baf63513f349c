# ----------------------------------------------------------------------------
# nosh/results.py: readers of a sign-off run's figures and logs
# ----------------------------------------------------------------------------
"""A missing file, a wrong header or a value that is not a number raises ResultsError."""

from __future__ import annotations

import csv
import io
import os
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .spiceout import SpiceOutError, read_figures

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MODEL_F_COLUMNS = ("code", "target_ev", "temp_c", "iout_model_a", "f_model_hz", "f_transistor_hz")
FIT_TEMPS_C = (-20.0, 2.5, 25.0, 47.5, 70.0)
# The track bench's line for one temperature (benches/track.py).
TRACK_LINE = re.compile(r"^#\s+([0-9.]+) eV code (\d+)\s+(-?[0-9.]+) C: f (\S+) Hz, I_OUT (\S+) A")


class ResultsError(ValueError):
    """A run's file that is missing, garbled or lacks a figure."""


def _text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as e:
        raise ResultsError(f"{path}: {e.strerror or e}") from None


def _float(token: str, where: str) -> float:
    try:
        v = float(token)
    except ValueError:
        raise ResultsError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(v):
        raise ResultsError(f"{where}: {token!r} is not a finite number")
    return v


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self) -> str:
        """The corner's name: the first word of `where` ('fast vdd=1.08 vddd=1.08' -> 'fast')."""
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]


def read_values(path: Path) -> list[Value]:
    """signoff's spec/values.csv: one figure a row and place."""
    rows = list(csv.reader(io.StringIO(_text(path))))
    if not rows or rows[0] != VALUES_HEADER:
        raise ResultsError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    out = []
    for n, r in enumerate(rows[1:], 2):
        if len(r) != len(VALUES_HEADER) or not r[0] or not r[1]:
            raise ResultsError(f"{path} line {n}: {r} is not row,where,value,unit,netlist")
        out.append(Value(r[0], r[1], _float(r[2], f"{path} line {n}"), r[3], r[4]))
    if not out:
        raise ResultsError(f"{path}: no figures")
    return out


def values_of(values: list[Value], row: str) -> list[Value]:
    return [v for v in values if v.row == row]


def value_at(values: list[Value], row: str, corner: str) -> float:
    """The one figure of `row` at `corner`; none or two raise."""
    got = [v.value for v in values if v.row == row and v.corner == corner]
    if len(got) != 1:
        raise ResultsError(f"row {row} has {len(got)} figures at {corner}, not one")
    return got[0]


def read_table_md(path: Path) -> dict[str, dict[str, str]]:
    """signoff's spec/table.md: each row's cells by column, keyed by the row's text (its `about`)."""
    lines = [ln.strip() for ln in _text(path).splitlines() if ln.strip().startswith("|")]
    if len(lines) < 3:
        raise ResultsError(f"{path}: no table")
    cells = [[c.strip() for c in ln.strip("|").split("|")] for ln in lines]
    if cells[0] != TABLE_HEADER:
        raise ResultsError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    out = {}
    for n, c in enumerate(cells[2:], 3):
        if len(c) != len(TABLE_HEADER):
            raise ResultsError(f"{path}: table row {n} has {len(c)} cells, not {len(TABLE_HEADER)}")
        out[c[0]] = dict(zip(TABLE_HEADER, c))
    return out


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str
    config: str          # nosh_watch or nosh_core
    lo: float | None
    hi: float | None
    unit: str
    stretch: bool
    corners: tuple

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]


def read_rows(config: Path, root: Path) -> list[Row]:
    """The [[spec]] rows of a configuration and of the files it includes, in that order (included first)."""
    out, seen = [], set()

    def load(path: Path, name: str):
        if path in seen:
            raise ResultsError(f"{path} is included twice")
        seen.add(path)
        try:
            data = tomllib.loads(_text(path))
        except tomllib.TOMLDecodeError as e:
            raise ResultsError(f"{path}: {e}") from None
        inc = data.get("include", [])
        for i in [inc] if isinstance(inc, str) else inc:
            load(root / i, name)
        for s in data.get("spec", []):
            try:
                out.append(Row(s["name"], s["figure"], s.get("about", ""), name, s.get("min"), s.get("max"),
                               s.get("unit", ""), bool(s.get("stretch", False)), tuple(s.get("corners", ()))))
            except KeyError as e:
                raise ResultsError(f"{path}: a [[spec]] has no {e.args[0]}") from None

    load(root / config, Path(config).stem)
    return out


def read_pending(path: Path) -> dict[str, str]:
    """signoff/pending: key -> reason."""
    out = {}
    for ln in _text(path).splitlines():
        if not ln.strip() or ln.lstrip().startswith("#"):
            continue
        key, _, reason = ln.strip().partition(" ")
        out[key] = reason.strip()
    return out


def read_verdict(path: Path) -> str:
    """The verdict of report.json (PASS, OPEN, FAIL ...)."""
    try:
        v = json.loads(_text(path))["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ResultsError(f"{path}: no verdict") from None
    if not isinstance(v, str) or not v:
        raise ResultsError(f"{path}: no verdict")
    return v


def read_faults(path: Path) -> list[tuple[str, str]]:
    """The planted faults of report.json and signoff's status of each (pass: the fault was caught)."""
    try:
        items = json.loads(_text(path))["checks"].get("faults", {}).get("items", [])
        return [(i["name"], i["status"]) for i in items]
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError):
        raise ResultsError(f"{path}: garbled faults") from None


def bench_log(run: Path, bench: str, corner: str) -> str:
    """The log of a bench at a corner in a run folder: command.log (command bench) or run.log (deck)."""
    d = Path(run) / "spec" / bench / corner
    for name in ("command.log", "run.log"):
        if (d / name).is_file():
            return _text(d / name)
    raise ResultsError(f"{d}: no command.log or run.log")


def bench_figures(run: Path, bench: str, corner: str) -> dict[str, float]:
    try:
        return read_figures(bench_log(run, bench, corner))
    except SpiceOutError as e:
        raise ResultsError(f"{bench} at {corner}: {e}") from None


@dataclass(frozen=True)
class FPoint:
    target_ev: float
    code: int
    temp_c: float
    f_hz: float
    iout_a: float


def read_track_log(text: str, where: str = "track log") -> list[FPoint]:
    """The five temperatures of each target in a track bench's log; anything else in the log is ignored."""
    pts = []
    for ln in text.splitlines():
        m = TRACK_LINE.match(ln)
        if m:
            pts.append(FPoint(_float(m.group(1), where), int(m.group(2)), _float(m.group(3), where),
                              _float(m.group(4).rstrip(","), where), _float(m.group(5), where)))
    _check_points(pts, where)
    return pts


def read_model_f(path: Path) -> list[FPoint]:
    """The model bench's model_f.csv, with the model's f (f_model_hz) and I_OUT in each point; f_transistor_hz,
    filled only where the bench ran the whole chain, is not read."""
    rows = list(csv.reader(io.StringIO(_text(path))))
    if not rows or any(c not in rows[0] for c in MODEL_F_COLUMNS):
        raise ResultsError(f"{path}: header lacks one of {','.join(MODEL_F_COLUMNS)}")
    col = {c: rows[0].index(c) for c in MODEL_F_COLUMNS}
    pts = []
    for n, r in enumerate(rows[1:], 2):
        if len(r) != len(rows[0]):
            raise ResultsError(f"{path} line {n}: {len(r)} fields, not {len(rows[0])}")
        w = f"{path} line {n}"
        code = _float(r[col["code"]], w)
        if code != int(code):
            raise ResultsError(f"{w}: code {code} is not an integer")
        pts.append(FPoint(_float(r[col["target_ev"]], w), int(code), _float(r[col["temp_c"]], w),
                          _float(r[col["f_model_hz"]], w), _float(r[col["iout_model_a"]], w)))
    _check_points(pts, str(path), more_ok=True)
    return pts


def _check_points(pts: list[FPoint], where: str, more_ok: bool = False) -> None:
    """Each target has one point at each fit temperature (and, with more_ok, at other temperatures too)."""
    if not pts:
        raise ResultsError(f"{where}: no points")
    for t in {p.target_ev for p in pts}:
        temps = sorted(p.temp_c for p in pts if p.target_ev == t)
        fit = sorted(x for x in temps if x in FIT_TEMPS_C)
        if fit != sorted(FIT_TEMPS_C) or len(set(temps)) != len(temps) or (temps != fit and not more_ok):
            raise ResultsError(f"{where}: {t} eV has points at {temps} C, not one at each of {list(FIT_TEMPS_C)} C")
    bad = [p for p in pts if p.f_hz <= 0]
    if bad:
        raise ResultsError(f"{where}: f is not positive at {bad[0].target_ev} eV, {bad[0].temp_c} C")


def by_target(pts: list[FPoint]) -> dict[float, list[FPoint]]:
    """Points grouped by target, each group in order of temperature."""
    out: dict[float, list[FPoint]] = {}
    for p in sorted(pts, key=lambda p: (p.target_ev, p.temp_c)):
        out.setdefault(p.target_ev, []).append(p)
    return out


def track_points(run: Path, corner: str = "tt") -> list[FPoint]:
    """f of the whole chain at the five temperatures, at 0.05, 0.10 and 0.15 eV (track_005, track_010, track)."""
    pts = []
    for bench in ("track_005", "track_010", "track"):
        pts += read_track_log(bench_log(run, bench, corner), f"{bench} at {corner}")
    if len(by_target(pts)) != 3:
        raise ResultsError(f"the track logs at {corner} give targets {sorted(by_target(pts))}, not three")
    return pts


def e0_trim(run: Path, corner: str) -> dict[str, tuple[int, float, float]]:
    """The e0 bench's trimmed code, E0 (eV) and error (%) for tags 005, 010, 015 at one corner's folder."""
    figs = bench_figures(run, "e0", corner)
    out = {}
    for tag in ("005", "010", "015"):
        try:
            code, e0, err = figs[f"code_{tag}"], figs[f"e0_{tag}_ev"], figs[f"err_{tag}_pct"]
        except KeyError as e:
            raise ResultsError(f"e0 at {corner}: no figure {e.args[0]}") from None
        out[tag] = (int(code), e0, err)
    return out


# What a run simulated, from the cells.spice that signoff writes in its folder: a comment line a cell, "* CELL,
# extracted by Magic" for a drawn leaf taken from its layout, "* CELL" for its schematic.
CELLS_HEAD = re.compile(r"^\* The cells of bench (\S+)\s*$")
CELL_LINE = re.compile(r"^\* (nosh_\w+)(, extracted by Magic)?\s*$")
CORE_LEAVES = ("nosh_mirror", "nosh_ladder", "nosh_thermo", "nosh_divider")
RING = "nosh_cco"


def read_cells(path: Path) -> dict[str, bool]:
    """cell -> True where the run simulated its extraction, False where its schematic (a run's cells.spice)."""
    lines = _text(path).splitlines()
    if not lines or not CELLS_HEAD.match(lines[0]):
        raise ResultsError(f"{path}: not a cells.spice of signoff (no '* The cells of bench' line)")
    out = {}
    for ln in lines[1:]:
        m = CELL_LINE.match(ln)
        if m:
            if m.group(1) in out:
                raise ResultsError(f"{path}: {m.group(1)} is listed twice")
            out[m.group(1)] = m.group(2) is not None
    if not out:
        raise ResultsError(f"{path}: no cell listed")
    return out


def netlist_words(cells: dict[str, bool]) -> str:
    """The words for what was simulated: "extracted leaves" (all five drawn leaves extracted), "schematic leaves",
    or each part as it was run ("extracted core, schematic ring", "extracted nosh_thermo, ...; schematic ...")."""
    if not cells:
        raise ResultsError("no cells to describe")
    if set(cells) == set(CORE_LEAVES) | {RING} and len(set(cells.values())) == 1:
        return "extracted leaves" if all(cells.values()) else "schematic leaves"
    parts = []
    core = [c for c in CORE_LEAVES if c in cells]
    if len(core) == len(CORE_LEAVES) and len({cells[c] for c in core}) == 1:
        parts.append((cells[core[0]], "core"))
        rest = [c for c in cells if c not in CORE_LEAVES]
    else:
        rest = list(cells)
    for c in rest:
        parts.append((cells[c], "ring" if c == RING else c))
    words = []
    for state, name in (("extracted", True), ("schematic", False)):
        names = [n for s, n in parts if s is name]
        if names:
            words.append(f"{state} " + " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names))
    return ", ".join(words)


def bench_netlist(run: Path, bench: str) -> str:
    """The words for what `bench` simulated, from every cells.spice under its run folder (spec/BENCH/...): one set
    of words where all agree, otherwise each folder's ("tt: ...; fast: ..."). No folder or no cells.spice raises."""
    d = Path(run) / "spec" / bench
    files = sorted(Path(root) / "cells.spice" for root, _, names in os.walk(d, followlinks=True)
                   if "cells.spice" in names)
    if not files:
        raise ResultsError(f"{d}: no cells.spice, so no record of what the bench simulated")
    words = {str(f.parent.relative_to(d)): netlist_words(read_cells(f)) for f in files}
    if len(set(words.values())) == 1:
        return next(iter(words.values()))
    return "; ".join(f"{k}: {w}" for k, w in words.items())


TRACK_BENCHES = ("track_005", "track_010", "track")


def benches_netlist(run: Path, benches, where: str = "") -> str:
    """What several benches simulated (the datasheet plot's footer, review RV17): "benches A, B at tt; WORDS" where
    their cells.spice agree, otherwise each bench's words."""
    words = {b: bench_netlist(run, b) for b in benches}
    at = f" {where}" if where else ""
    if len(set(words.values())) == 1:
        return f"benches {', '.join(words)}{at}; {next(iter(words.values()))}"
    return "; ".join(f"bench {b}{at}: {w}" for b, w in words.items())
