"""Runs ngspice decks for the command benches.

A command bench (signoff's `command = ...`) gets the corner's model header and the cells' netlist as files
($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and a folder of its own ($SIGNOFF_DIR). `Sim` joins them with one of the
project's bench decks (benches/*.sp, plain ngspice decks with a title line), sets `.param` values in front of
the deck's own defaults, runs ngspice in batch with one thread, and returns its output. Any failure (ngspice
exits non-zero, prints an error, or leaves out a file the deck writes) raises SimError: a simulation that
could not run is never read as a result.
"""

from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice lines that mean the run is void.
_FATAL = re.compile(r"^(Error|ERROR|.*\bfatal\b|.*simulation\(s\) aborted|.*Timestep too small|"
                    r".*singular matrix|.*no such vector|.*Error:)", re.IGNORECASE)


class SimError(RuntimeError):
    """A simulation that did not run to its end."""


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
    timeout_s: int = 1800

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

    def deck(self, bench: str, params: dict | None = None, extra: str = "", temp: float | None = None) -> str:
        """The text of a run: title, header, netlist, params, then the bench deck without its title.
        `temp` runs the deck at another temperature than the corner's (ngspice `option temp`)."""
        src = (ROOT / "benches" / bench).read_text()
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
            outputs: tuple[str, ...] = (), temp: float | None = None) -> str:
        """Runs one deck in workdir/name and returns ngspice's output; files in `outputs` must be written."""
        d = self.workdir / name
        d.mkdir(parents=True, exist_ok=True)
        (d / ".spiceinit").write_text(_spiceinit(self.env.get("PDK_ROOT", "/opt/pdk")))
        deck = d / "run.sp"
        deck.write_text(self.deck(bench, params, extra, temp).replace("$RUNDIR", str(d)))
        for o in outputs:
            (d / o).unlink(missing_ok=True)
        try:
            p = subprocess.run(["ngspice", "-b", str(deck)], cwd=d, capture_output=True, text=True,
                               timeout=self.timeout_s)
        except FileNotFoundError:
            raise SimError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise SimError(f"{deck}: ngspice ran past {self.timeout_s} s") from None
        out = p.stdout + p.stderr
        (d / "run.log").write_text(out)
        bad = [ln for ln in out.splitlines() if _FATAL.match(ln.strip()) and "OSDI" not in ln]
        if p.returncode != 0 or bad:
            raise SimError(f"{deck}: ngspice failed (exit {p.returncode}): {' | '.join(bad[:3])}")
        for o in outputs:
            if not (d / o).is_file():
                raise SimError(f"{deck}: ngspice wrote no {o}")
        return out
