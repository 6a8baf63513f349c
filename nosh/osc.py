"""Oscillator frequency of the whole chain at one code and temperature (benches/osc_f.sp).

The run's length follows the period expected from the core's DC I_OUT: T = 5 C_L vdda / I_OUT (R3), with
C_L about 0.235 pF on each stage including its parasitics; the deck measures three whole periods after two.
"""

from __future__ import annotations

from dataclasses import dataclass

from .sim import Sim
from .spiceout import read_figures, require

C_STAGE_F = 0.235e-12
STAGES = 5


@dataclass(frozen=True)
class OscRun:
    code: int
    temp_c: float
    f_hz: float
    iout_a: float
    ia_a: float

    @property
    def k(self) -> float:
        """f / I_OUT in Hz per A: 1 / (5 C_L vdda) for an ideal ring."""
        return self.f_hz / self.iout_a


def expected_period(iout_a: float, vdd: float) -> float:
    if not iout_a > 0:
        raise ValueError(f"I_OUT {iout_a} A gives no period")
    return STAGES * C_STAGE_F * vdd / iout_a


def frequency(sim: Sim, code: int, temp_c: float, iout_dc_a: float, name: str = "") -> OscRun:
    vdd = float(sim.env.get("SIGNOFF_VDD", "1.2"))
    t = expected_period(iout_dc_a, vdd)
    params = {"code": code, "tstop": f"{9 * t:.4g}", "tstep": f"{t / 400:.4g}"}
    out = sim.run(name or f"osc_c{code:03d}_t{temp_c:+06.1f}", "osc_f.sp", params, temp=temp_c)
    f_hz, io, ia = require(read_figures(out), ("f_hz", "iout_a", "ia_a"))
    # i(Vm) is negative (I_OUT flows from the oscillator's input into the core), i(Via) too.
    return OscRun(code, temp_c, f_hz, -io, -ia)
