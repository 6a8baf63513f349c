# ----------------------------------------------------------------------------
# benches/analog.py: E0 from f of the joined analog part, and its floor frequency
# ----------------------------------------------------------------------------
"""Rows of signoff/nosh_analog.toml on the whole extraction: analog_e0_005/010/015 (E0 fitted from ln f at -20, 25
and 70 C at the code trimmed on f, nosh/analog.py) and analog_osc_f_cold (f at -20 C at the 0.15 eV
code, judged at the slow corner, whose temperature it is)."""

import os

from nosh import bench
from nosh.analog import FIT_TEMPS_C, trim_and_fit
from nosh.arrhenius import err_pct
from nosh.model_params import design_codes
from nosh.sim import Sim

TARGETS = {"005": 0.05, "010": 0.10, "015": 0.15}


def main() -> int:
    sim = Sim.from_env()
    # the run's length comes from the typical design code's E0 per code (spice/nosh_codes.spice)
    ev_per_code = 0.15 / design_codes()[0.15]
    found = trim_and_fit(sim, TARGETS.values(), ev_per_code, int(os.environ.get("NOSH_WORKERS", "3")))
    for tag, target in TARGETS.items():
        code, fit, runs = found[target]
        for tc in FIT_TEMPS_C:
            r = runs[tc]
            print(f"# {target} eV code {code} {tc:6.1f} C: f {r.f_hz:.5g} Hz ({r.periods} periods, {r.pieces} piece(s))")
        print(f"code_{tag} = {code}")
        print(f"e0_f_{tag}_ev = {fit.e0_ev:.6f}")
        print(f"err_{tag}_pct = {err_pct(fit.e0_ev, target):.4f}")
        print(f"fit_resid_{tag} = {fit.max_resid:.3e}")
    print(f"f_cold_hz = {found[0.15][2][FIT_TEMPS_C[0]].f_hz:.4f}")
    return 0


if __name__ == "__main__":
    bench.run("analog", main)
