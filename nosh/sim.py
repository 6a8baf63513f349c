# ----------------------------------------------------------------------------
# nosh/sim.py: runs ngspice decks for the command benches
# ----------------------------------------------------------------------------
"""Every failure raises SimError, the transient-op fall-back in a DC or OP run too (N6)."""

from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .spiceraw import read_raw

ROOT = Path(__file__).resolve().parent.parent

# ngspice lines that mean the run is void.
_FATAL = re.compile(r"^(Error|ERROR|.*\bfatal\b|.*simulation\(s\) aborted|.*Timestep too small|"
                    r".*singular matrix|.*no such vector|.*Error:)", re.IGNORECASE)


# The lines by which ngspice 45 reports a transient that stopped with "timestep too small" (N1).
_STOP = re.compile(r"^(.*Timestep too small|.*simulation\(s\) aborted)", re.IGNORECASE)
# What ngspice 45 prints at the end of a batch run whose transient stopped: no error of its own.
_AFTER_STOP = re.compile(r"^Error: incomplete or empty netlist$")


# ngspice's fall-back when gmin and source stepping fail: it takes the operating point from a short transient,
# which may not have settled (review RV1: I_OUT -3.9 pA where +70 pA is right). In a DC or OP analysis that is a
# failed run; a transient's own starting point may take it, since the transient goes on settling.
_OPTRAN = re.compile(r"^Note: Transient op started", re.IGNORECASE)
# Analyses that are DC or operating points: op, dc, and ac, noise, tf, pz and sens, which start from an op.
_DC_OP = re.compile(r"^\s*\.?(op|dc|ac|noise|tf|pz|sens)\b", re.IGNORECASE | re.MULTILINE)


NO_DC = "the DC or OP analysis did not converge"


class SimError(RuntimeError):
    """A simulation that did not run to its end."""


def log_faults(deck: str, out: str, stop_ok: bool = False) -> list[str]:
    """The lines of ngspice's output `out` that void a run of `deck`: errors, a transient that stopped (unless
    stop_ok), and the transient-op fall-back where the deck runs a DC or OP analysis."""
    lines = [ln.strip() for ln in out.splitlines()]
    bad = [ln for ln in lines if _FATAL.match(ln) and "OSDI" not in ln]
    if stop_ok and any(_STOP.match(ln) for ln in bad):
        bad = [ln for ln in bad if not (_STOP.match(ln) or _AFTER_STOP.match(ln))]
    if _DC_OP.search(deck):
        bad += [f"{ln} ({NO_DC})" for ln in lines if _OPTRAN.match(ln)]
    return bad


@dataclass(frozen=True)
class Piece:
    """One piece of a continued transient: its start in the whole run's time and its raw data."""

    t0: float
    names: list
    data: np.ndarray
    stopped: bool

    def col(self, name: str) -> np.ndarray:
        try:
            return self.data[:, self.names.index(name.lower())]
        except ValueError:
            raise SimError(f"the run saved no {name}") from None

    @property
    def t(self) -> np.ndarray:
        """Time in the whole run."""
        return self.t0 + self.col("time")


def state_ic(names: list, row: np.ndarray, card: str = ".ic") -> str:
    """`.ic` lines (or `.nodeset` ones) for every circuit node at its value in `row`.  Nodes inside compiled
    device models (names with '#') cannot take one; the operating point that the held nodes set solves them."""
    lines = []
    for n, v in zip(names, row):
        if n.startswith("v(") and n.endswith(")") and "#" not in n:
            lines.append(f"{card} {n}={v:.12g}")
    if not lines:
        raise SimError("the run saved no node voltages to continue from")
    return "\n".join(lines) + "\n"


def _spiceinit(pdk_root: str) -> str:
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


@dataclass
class Sim:
    """One corner's simulation context, taken from signoff's environment (or given by hand)."""

    header: Path
    netlist: Path
    workdir: Path
    env: dict = field(default_factory=dict)
    # No time limit of its own: a run is bounded by counts (pieces, iterations) and the bench by signoff's minutes.
    timeout_s: int | None = None

    @classmethod
    def from_env(cls) -> "Sim":
        try:
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            workdir = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        for p in (header, netlist):
            if not p.is_file():
                raise SimError(f"{p} does not exist")
        return cls(header, netlist, workdir, dict(os.environ))

    @property
    def temp(self) -> float:
        return float(self.env.get("SIGNOFF_TEMP", "27"))

    @property
    def corner(self) -> str:
        return self.env.get("SIGNOFF_CORNER", "tt")

    def deck(self, bench, params: dict | None = None, extra: str = "", temp: float | None = None) -> str:
        """The text of a run: title, header, netlist, params, then the bench deck without its title.
        `temp` runs the deck at another temperature than the corner's (ngspice `option temp`)."""
        src = (bench if isinstance(bench, Path) else ROOT / "benches" / bench).read_text()
        title, _, body = src.partition("\n")
        body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", self.env.get("PDK_ROOT", "/opt/pdk"))
        if temp is not None:
            if ".control\n" not in body:
                raise SimError(f"{bench} has no .control block to set the temperature in")
            body = body.replace(".control\n", f".control\noption temp={temp}\n", 1)
        sets = "".join(f".param {k}={v}\n" for k, v in (params or {}).items())
        # A bench's own `.param name=default` lines give way to the values set here.
        for k in (params or {}):
            body = re.sub(rf"^\.param\s+{re.escape(k)}\s*=.*$", f"* .param {k} set by the run", body, flags=re.M)
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n{sets}{extra}{body}")

    def run(self, name: str, bench: str, params: dict | None = None, extra: str = "",
            outputs: tuple[str, ...] = (), temp: float | None = None, stop_ok: bool = False) -> str:
        """Runs one deck in workdir/name and returns ngspice's output; files in `outputs` must be written.
        With stop_ok, a transient that stopped with "timestep too small" is not an error (the caller reads
        where it stopped, see run_continued); every other error still is. Every call simulates: no run is
        shared with another bench or kept for a later one."""
        d = self.workdir / name
        d.mkdir(parents=True, exist_ok=True)
        init = _spiceinit(self.env.get("PDK_ROOT", "/opt/pdk"))
        (d / ".spiceinit").write_text(init)
        deck = d / "run.sp"
        deck.write_text(self.deck(bench, params, extra, temp).replace("$RUNDIR", str(d)))
        for o in outputs:
            (d / o).unlink(missing_ok=True)
        return self._ngspice(deck, outputs, stop_ok)

    def _ngspice(self, deck: Path, outputs: tuple[str, ...], stop_ok: bool) -> str:
        d = deck.parent
        try:
            p = subprocess.run(["ngspice", "-b", str(deck)], cwd=d, capture_output=True, text=True,
                               timeout=self.timeout_s)
        except FileNotFoundError:
            raise SimError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise SimError(f"{deck}: ngspice ran past {self.timeout_s} s") from None
        out = p.stdout + p.stderr
        (d / "run.log").write_text(out)
        stopped = any(_STOP.match(ln.strip()) for ln in out.splitlines())
        bad = log_faults(deck.read_text(), out, stop_ok)
        if bad or (p.returncode != 0 and not (stop_ok and stopped)):
            raise SimError(f"{deck}: ngspice failed (exit {p.returncode}): {' | '.join(bad[:3])}")
        for o in outputs:
            if not (d / o).is_file():
                raise SimError(f"{deck}: ngspice wrote no {o}")
        return out

    def run_continued(self, name: str, bench: str, params: dict, tstop: float, first_extra: str = "",
                      temp: float | None = None, max_pieces: int = 80, each_piece=None) -> list:
        """Runs a transient deck to tstop.  Where ngspice 45 stops with "timestep too small" (a stop that the
        gate-tunnelling current of the kit's lv devices brings about, doc/design-notes.md N1), the run goes on
        from the point before the last accepted one: every node is held there by .ic, and the operating point so
        found starts the next piece.  The deck reads its length from {tstop}, saves all and writes
        $RUNDIR/piece.raw after `run`.  each_piece(k, t0, folder, pieces so far), when given, is called before
        piece k, which starts at t0 of the whole run, runs in `folder`, and returns more deck text for it.
        Returns the pieces in order; raises when a piece makes no headway or when more than max_pieces are
        needed."""
        pieces, t0, extra = [], 0.0, first_extra
        for k in range(max_pieces):
            rem = tstop - t0
            sub = f"{name}/p{k:02d}"
            more = ""
            if each_piece is not None:
                (self.workdir / sub).mkdir(parents=True, exist_ok=True)
                more = each_piece(k, t0, self.workdir / sub, pieces)
            out = self.run(sub, bench, {**params, "tstop": f"{rem:.9g}"}, extra=extra + more, temp=temp,
                           outputs=("piece.raw",), stop_ok=True)
            stopped = any(_STOP.match(ln.strip()) for ln in out.splitlines())
            raw = self.workdir / sub / "piece.raw"
            names, data = read_raw(raw)
            raw.unlink()
            piece = Piece(t0, names, data, stopped)
            tl = piece.col("time")
            pieces.append(piece)
            if not stopped:
                if len(tl) == 0 or tl[-1] < rem * (1 - 1e-6):
                    raise SimError(f"{sub}: the run ended at {tl[-1] if len(tl) else 0:.6g} s of {rem:.6g} s")
                return pieces
            if len(tl) < 3:
                raise SimError(f"{sub}: ngspice stopped at the piece's start ({len(tl)} points)")
            t0 += tl[-2]
            extra = state_ic(names, data[-2])
        raise SimError(f"{name}: ngspice still stops after {max_pieces} pieces")
