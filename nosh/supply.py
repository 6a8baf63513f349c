# ----------------------------------------------------------------------------
# nosh/supply.py: E0 and I_OUT over the supply, from the core's sweeps
# ----------------------------------------------------------------------------
"""Rows e0_supply_005, e0_supply_015 and iout_supply (architecture 8.2 step 1, review RR1).

E0 drift: at the code trimmed at the corner's own supply, E0(V) / E0(trimmed) - 1 at V = 1.08 and 1.32 V; the row
reads the larger magnitude, in %. I_OUT change: at one code and one temperature, I_OUT max / min - 1 over the
supplies swept (1.08, 1.32 V and the corner's own), in %; the row reads the larger of -20 and 70 C. A missing
supply or temperature, a value that is not a positive finite number, raises SupplyError."""

from __future__ import annotations

import math

SUPPLY_ENDS = (1.08, 1.32)       # the specification's supply range, V
IOUT_TEMPS_C = (-20.0, 70.0)     # the ends of the temperature range


class SupplyError(ValueError):
    """Figures over the supply that cannot be formed (a missing supply or temperature, a garbled value)."""


def _positive(what: str, v) -> float:
    if isinstance(v, (bool, str, bytes)):
        raise SupplyError(f"{what} = {v!r} is not a number")
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise SupplyError(f"{what} = {v!r} is not a number") from None
    if not math.isfinite(x) or x <= 0:
        raise SupplyError(f"{what} = {v!r} is not a positive finite number")
    return x


def _at(table: dict, v: float, what: str, unit: str = "V"):
    """table's entry at v (supply V, to 1 mV; or temperature C)."""
    got = [k for k in table if abs(float(k) - v) < 5e-4]
    if len(got) != 1:
        raise SupplyError(f"{what}: {'no' if not got else 'more than one'} entry at {v:g} {unit} (has {sorted(table)})")
    return table[got[0]]


def e0_drift_pct(e0_trimmed: float, e0_at: dict) -> dict:
    """{supply V: 100 (E0(V) / E0(trimmed) - 1)} at SUPPLY_ENDS; e0_at maps supply (V) to the fitted E0 (eV)."""
    ref = _positive("E0 at the trimmed code", e0_trimmed)
    return {v: 100.0 * (_positive(f"E0 at {v:.2f} V", _at(e0_at, v, "E0 over the supply")) / ref - 1.0)
            for v in SUPPLY_ENDS}


def worst_abs(pcts: dict) -> float:
    """The largest magnitude of the values of `pcts` (the row's figure)."""
    if not pcts:
        raise SupplyError("no values to take the worst of")
    vals = [float(x) for x in pcts.values()]
    if not all(math.isfinite(x) for x in vals):
        raise SupplyError(f"a value is not finite: {pcts}")
    return max(abs(x) for x in vals)


def iout_change_pct(iout: dict, temps=IOUT_TEMPS_C) -> dict:
    """{temperature C: 100 (max / min - 1)} of I_OUT over every supply in `iout`, which maps supply (V) to
    {temperature C: I_OUT (A)} and must hold both SUPPLY_ENDS."""
    for v in SUPPLY_ENDS:
        _at(iout, v, "I_OUT over the supply")
    out = {}
    for tc in temps:
        vals = []
        for v, by_t in iout.items():
            got = [k for k in by_t if abs(float(k) - tc) < 1e-6]
            if len(got) != 1:
                raise SupplyError(f"I_OUT at {float(v):.2f} V has no single point at {tc:g} C")
            vals.append(_positive(f"I_OUT at {float(v):.2f} V, {tc:g} C", by_t[got[0]]))
        out[tc] = 100.0 * (max(vals) / min(vals) - 1.0)
    return out


def iout_slope_pct(iout: dict, tc: float) -> float:
    """100 (I_OUT(1.32 V) / I_OUT(1.08 V) - 1) at tc: the change's sign, for the log."""
    lo, hi = (_positive(f"I_OUT at {v:.2f} V, {tc:g} C", _at(_at(iout, v, "I_OUT over the supply"), tc, f"I_OUT at {v:.2f} V", "C"))
              for v in SUPPLY_ENDS)
    return 100.0 * (hi / lo - 1.0)
