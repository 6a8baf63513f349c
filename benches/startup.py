"""startup bench (row startup): at this corner, trim the code to 0.15 eV (the smallest legal I_OUT), ramp both
supplies from 0 in 100 us, and print I_OUT's error 5 ms after the ramp against its settled (DC) value, with the
voltage of each slow node of the I_D2 and I_OUT paths at 5 ms (R5)."""

from nosh.core_e0 import FIT_TEMPS_C, trim
from nosh import bench
from nosh.sim import Sim
from nosh.spiceout import read_figures, require

NODES = ("g2", "id2s", "id2", "s", "d5", "iin")


def main() -> int:
    sim = Sim.from_env()
    t, runs = trim(sim, 0.15)
    iout_dc = runs[t.code].rows["iout"][FIT_TEMPS_C.index(sim.temp)]
    out = read_figures(sim.run("ramp", "startup.sp", {"code": t.code}))
    i5, = require(out, ("iout_5ms",))
    print(f"code = {t.code}")
    print(f"iout_settled_na = {iout_dc * 1e9:.5f}")
    print(f"iout_5ms_na = {-i5 * 1e9:.5f}")
    for n in NODES:
        v5, = require(out, (f"v_{n}_5ms",))
        print(f"# {n}: {v5:.4f} V at 5 ms")
    print(f"iout_err_pct = {100 * (-i5 - iout_dc) / iout_dc:.3f}")
    return 0


if __name__ == "__main__":
    bench.run("startup", main)
