# ----------------------------------------------------------------------------
# nosh/bench.py: entry point of the command benches and post scripts
# ----------------------------------------------------------------------------

from __future__ import annotations

import sys

from .sim import SimError


def run(name: str, main, *args) -> None:
    """Runs main(*args) and exits with its code.  A failure that names its cause (a simulation that did not run,
    a garbled or missing figure or file, a missing environment variable) prints one line `name: cause` and
    exits 1: a bench that could not measure gives no figure."""
    try:
        code = main(*args)
    except (SimError, ValueError, KeyError, OSError) as e:
        print(f"{name}: {e}", file=sys.stderr)
        sys.exit(1)
    sys.exit(code)
