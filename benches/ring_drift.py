# ----------------------------------------------------------------------------
# benches/ring_drift.py: the drawn ring's f / I_OUT drift over -20..70 C (row ring_drift)
# ----------------------------------------------------------------------------
"""Row ring_drift of signoff/nosh_cco.toml (architecture sections 3 and 4, review R3): the ring alone
(benches/ring.sp through nosh.ring.run, continued transients as in bench ring), extracted, fed at each fit
temperature the specification's I_OUT = I_REF exp(-E0 / kT) for the 0.15 eV code (I_REF 200 nA: about 0.2 nA at
-20 C, 1.3 nA at 70 C), so that the row judges the ring and not the core. Prints K = f / I_OUT at each temperature
(Hz/A) and drift_pct = (max K - min K) / mean K in %."""

from nosh import bench, ring
from nosh.arrhenius import value_at
from nosh.core_e0 import FIT_TEMPS_C
from nosh.sim import Sim

I_REF_A = 200e-9
E0_EV = 0.15


def main() -> int:
    sim = Sim.from_env()
    runs = [ring.run(sim, tc, value_at(I_REF_A, E0_EV, tc), name=f"ring_t{tc:+06.1f}") for tc in FIT_TEMPS_C]
    for r in runs:
        print(f"# {r.temp_c:6.1f} C: source {r.iset_a:.4e} A, I_OUT {r.iout_a:.4e} A, f {r.f_hz:.5g} Hz "
              f"({r.periods} periods, {r.pieces} piece(s))")
        print(f"k_{ring.temp_tag(r.temp_c)}_hz_per_a = {r.k:.6e}")
    print(f"drift_pct = {ring.drift_pct([r.k for r in runs]):.3f}")
    return 0


if __name__ == "__main__":
    bench.run("ring_drift", main)
