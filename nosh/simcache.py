# ----------------------------------------------------------------------------
# nosh/simcache.py: one simulation of a deck that several benches run alike
# ----------------------------------------------------------------------------
"""The core's sweeps (nosh/core_e0.py) are the same runs in bench e0 and in the benches that trim before they
measure (model, osc, startup, track, idd): the same deck, header and cells at the same corner. ngspice gives the
same output for the same input, so such a run is simulated once and its output files copied to the others.

A run's key is the SHA-256 of what ngspice reads: the run's deck with every .include replaced by the text of the
file it names (recursively, comment lines left out) and then its own folder's name taken out, the .spiceinit, and the
bytes of every model library (.lib) and compiled model (osdi) those name, so that a changed kit is a new key. The
first process to ask for a key holds its lock while it simulates; a second one waits and then copies. A run that
fails is never stored: each caller that asks for it runs it and fails as it would alone."""

from __future__ import annotations

import fcntl
import hashlib
import re
import shutil
from pathlib import Path

CACHE_DIR = "build/simcache"
_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
# Files read as they are: the kit's model libraries and compiled models.
_BINARY = re.compile(r"^\s*(?:\.lib|osdi)\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class CacheError(RuntimeError):
    """A deck whose key cannot be made (an .include that names no file)."""


def expanded(text: str, seen: tuple = ()) -> str:
    """`text` with each .include line replaced by the named file's text, expanded in turn; comment lines
    (starting with '*') left out."""
    def one(m: re.Match) -> str:
        p = Path(m.group(1).strip("'\""))
        if not p.is_file():
            raise CacheError(f".include of {p}: no such file")
        if str(p) in seen:
            raise CacheError(f".include of {p} includes itself")
        return f"* <include>\n{expanded(p.read_text(), seen + (str(p),))}\n* </include>"

    body = _INCLUDE.sub(one, text)
    return "\n".join(ln for ln in body.splitlines() if not ln.lstrip().startswith("*") or ln.startswith("* <"))


def key(deck_text: str, rundir: Path, spiceinit: str) -> str:
    """The key of a run whose deck, written for folder `rundir`, is `deck_text`."""
    text = expanded(deck_text).replace(str(rundir), "$RUNDIR")
    h = hashlib.sha256()
    for part in (text, spiceinit):
        h.update(part.encode())
        h.update(b"\0")
    for name in sorted({m.group(1).strip("'\"") for t in (text, spiceinit) for m in _BINARY.finditer(t)}):
        p = Path(name)
        if not p.is_file():
            raise CacheError(f"{name}: no such file")
        h.update(name.encode() + b"\0" + hashlib.sha256(p.read_bytes()).digest())
    return h.hexdigest()


class Entry:
    """A key's place in the cache (root/KEY/) and its lock, held from enter to exit."""

    def __init__(self, root: Path, k: str):
        self.dir = root / k
        root.mkdir(parents=True, exist_ok=True)
        self._lock_path = root / f"{k}.lock"
        self._fd = None

    def __enter__(self) -> "Entry":
        self._fd = open(self._lock_path, "w")
        fcntl.flock(self._fd, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc) -> None:
        fcntl.flock(self._fd, fcntl.LOCK_UN)
        self._fd.close()

    def has(self, outputs) -> bool:
        return (self.dir / "run.log").is_file() and all((self.dir / o).is_file() for o in outputs)

    def store(self, rundir: Path, outputs) -> None:
        tmp = self.dir.with_name(self.dir.name + ".tmp")
        shutil.rmtree(tmp, ignore_errors=True)
        tmp.mkdir()
        for o in (*outputs, "run.log"):
            shutil.copy2(rundir / o, tmp / o)
        shutil.rmtree(self.dir, ignore_errors=True)
        tmp.rename(self.dir)

    def load(self, rundir: Path, outputs) -> str:
        """Copies the stored outputs into `rundir`, writes its run.log (saying where it came from) and returns
        ngspice's output as stored."""
        for o in outputs:
            shutil.copy2(self.dir / o, rundir / o)
        out = (self.dir / "run.log").read_text()
        (rundir / "run.log").write_text(f"* the same run as {self.dir} (nosh/simcache.py); its output:\n{out}")
        return out
