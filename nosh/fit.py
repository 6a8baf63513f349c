# ----------------------------------------------------------------------------
# nosh/fit.py: command line Arrhenius fit of a two-column file
# ----------------------------------------------------------------------------
"""python3 -m nosh.fit FILE [--target EV]; exits 2 on a missing, garbled or unfittable file."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .arrhenius import err_pct, fit_e0
from .spiceout import read_table


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m nosh.fit",
        description="E0 from ln(I) against 1/kT over a file of (temperature C, current A) rows.",
    )
    parser.add_argument("file", help="two-column text file: temperature in C, current in A")
    parser.add_argument("--target", type=float, help="target E0 in eV; also prints err_pct")
    args = parser.parse_args(argv)
    try:
        temps, currents = read_table(Path(args.file), 2)
        fit = fit_e0(temps, currents)
        err = err_pct(fit.e0_ev, args.target) if args.target is not None else None
    except (OSError, ValueError) as exc:
        msg = str(exc)
        if not msg.startswith(args.file):
            msg = f"{args.file}: {msg}"
        print(f"nosh.fit: error: {msg}", file=sys.stderr)
        return 2
    print(f"e0_ev = {fit.e0_ev:.9g}")
    print(f"prefactor = {fit.prefactor:.9g}")
    print(f"max_resid = {fit.max_resid:.3g}")
    print(f"points = {len(temps)}")
    if err is not None:
        print(f"err_pct = {err:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
