# ----------------------------------------------------------------------------
# benches/idd.py: supply currents over whole oscillator periods
# ----------------------------------------------------------------------------
"""Rows idd and idd_budget: ia_ua is the IP's analog supply current, vdda's (with I_REF's master) and the ladder's
rail bias on vddd (id_ua) together; the bench's kit-cell load sits on its own source (benches/osc_load.spice)."""

import math

from nosh.codes import design_codes
from nosh.core_e0 import FIT_TEMPS_C, measure
from nosh.osc import frequency
from nosh import bench
from nosh.sim import Sim


def main() -> int:
    sim = Sim.from_env()
    code = design_codes("tt")[0.05]
    iout = measure(sim, code).rows["iout"]
    if not all(i > 0 for i in iout):
        raise ValueError(f"code {code}: I_OUT {iout} is not positive at every fit temperature")
    # DC I_OUT at this temperature, between the fit points on ln(I_OUT): it only sets the run's length.
    ln_i = [math.log(i) for i in iout]
    t = sim.temp
    j = min(max(sum(1 for tc in FIT_TEMPS_C if tc <= t) - 1, 0), len(FIT_TEMPS_C) - 2)
    w = (t - FIT_TEMPS_C[j]) / (FIT_TEMPS_C[j + 1] - FIT_TEMPS_C[j])
    iout_dc = math.exp(ln_i[j] + w * (ln_i[j + 1] - ln_i[j]))
    r = frequency(sim, code, t, iout_dc)
    print(f"code = {code}")
    print(f"f_hz = {r.f_hz:.4f}")
    print(f"iout_na = {r.iout_a * 1e9:.4f}")
    print(f"# {r.periods} whole periods in {r.pieces} piece(s) of the run")
    print(f"ia_vdda_ua = {r.ia_a * 1e6:.5f}")
    print(f"id_ua = {r.id_a * 1e6:.5f}")
    print(f"ia_ua = {(r.ia_a + r.id_a) * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    bench.run("idd", main)
