# ----------------------------------------------------------------------------
# benches/ring.py: the ring's f/I_OUT at the five fit temperatures
# ----------------------------------------------------------------------------
"""Design bench ring (R3; no row): the core's I_OUT at the typical 0.15 and 0.05 eV design codes at each fit
temperature (core sweep at this corner), then the ring alone (benches/ring.sp) fed that current from the bench;
prints K = f / I_OUT at each temperature, its drift over -20..70 C, and the ratio of K at the two currents."""

from nosh import bench, ring
from nosh.core_e0 import FIT_TEMPS_C, measure
from nosh.model_params import design_codes
from nosh.sim import Sim


def main() -> int:
    sim = Sim.from_env()
    codes = design_codes()
    ks = {}
    for target, name in ((0.15, "015"), (0.05, "005")):
        code = codes[target]
        iout = measure(sim, code).rows["iout"]
        runs = [ring.run(sim, tc, i, name=f"ring{name}_t{tc:+06.1f}") for tc, i in zip(FIT_TEMPS_C, iout)]
        for r in runs:
            print(f"# {target} eV code {code} {r.temp_c:6.1f} C: source {r.iset_a:.4e} A, I_OUT {r.iout_a:.4e} A, "
                  f"f {r.f_hz:.5g} Hz ({r.periods} periods, {r.pieces} piece(s))")
            print(f"k_{name}_{ring.temp_tag(r.temp_c)}_hz_per_a = {r.k:.6e}")
        ks[name] = [r.k for r in runs]
        print(f"k_drift_{name}_pct = {ring.drift_pct(ks[name]):.3f}")
    ratio = [a / b for a, b in zip(ks["005"], ks["015"])]
    print(f"# K at the 0.05 eV code's I_OUT over K at the 0.15 eV code's, by temperature: "
          + ", ".join(f"{x:.4f}" for x in ratio))
    print(f"k_current_pct = {100 * (max(ratio, key=lambda x: abs(x - 1)) - 1):.3f}")
    return 0


if __name__ == "__main__":
    bench.run("ring", main)
