# ----------------------------------------------------------------------------
# nosh/ring.py: the ring's f/I_OUT at a bench current and temperature
# ----------------------------------------------------------------------------
"""benches/ring.sp measured as nosh/osc.py measures the chain (continued runs, the same period and current means)."""

from __future__ import annotations

from dataclasses import dataclass

from .osc import CURRENTS, expected_period, measure
from .sim import Sim

RUN_PERIODS = 8


@dataclass(frozen=True)
class RingRun:
    temp_c: float
    iset_a: float   # the bench source's current
    f_hz: float
    iout_a: float   # measured into the source (the 100 Gohm beside it included)
    periods: int
    pieces: int

    @property
    def k(self) -> float:
        """K = f / I_OUT in Hz per A (1 / (5 C_L vdda) for an ideal ring)."""
        return self.f_hz / self.iout_a


def run(sim: Sim, temp_c: float, iout_a: float, name: str = "") -> RingRun:
    """f and I_OUT of the ring at `temp_c` with the source set to `iout_a`, at the corner's supply."""
    vdd = float(sim.env.get("SIGNOFF_VDD", "1.2"))
    t = expected_period(iout_a, vdd)
    pieces = sim.run_continued(name or f"ring_t{temp_c:+06.1f}_i{iout_a:.3e}", "ring.sp",
                               {"iout": f"{iout_a:.6g}", "tstep": f"{t / 400:.4g}"}, RUN_PERIODS * t,
                               first_extra=".ic v(xcco.n1)=0\n", temp=temp_c)
    # the ring alone: I_OUT only (no part of the IP is on vddd here)
    f, (io,), n = measure(pieces, vdd / 2, currents=CURRENTS[:1])
    return RingRun(temp_c, iout_a, f, io, n, len(pieces))


def temp_tag(temp_c: float) -> str:
    """A temperature in a figure's name: -20 C is m20, 2.5 C is 2p5."""
    return f"m{-temp_c:g}".replace(".", "p") if temp_c < 0 else f"{temp_c:g}".replace(".", "p")


def drift_pct(ks) -> float:
    """(largest - smallest) / mean of K over the temperatures, in %."""
    ks = [float(k) for k in ks]
    if len(ks) < 2 or not all(k > 0 for k in ks):
        raise ValueError(f"K drift needs two or more positive values, got {ks}")
    return 100.0 * (max(ks) - min(ks)) / (sum(ks) / len(ks))
