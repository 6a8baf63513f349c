# ----------------------------------------------------------------------------
# nosh/iref_tc.py: E0 against I_REF's temperature coefficient (review RV10)
# ----------------------------------------------------------------------------
"""I_REF = I0 (1 + alpha (T - T0)), T0 = 27 C. Architecture 8.4: E0 from I_OUT moves by alpha T0 (k T0 / E0 - 1)."""

from __future__ import annotations

import math

from .arrhenius import K_EV, ZERO_C_K

T0_C = 27.0
PPM_STEP = 100e-6          # the figures are given per 100 ppm/K


def estimate_pct(e0_ev: float, t0_c: float = T0_C) -> float:
    """Architecture 8.4's change of E0, in % per 100 ppm/K: 100 x 1e-4 T0 (k T0 / E0 - 1)."""
    if not (math.isfinite(e0_ev) and e0_ev > 0):
        raise ValueError(f"E0 {e0_ev!r} eV is not a positive number")
    t0 = t0_c + ZERO_C_K
    return 100.0 * PPM_STEP * t0 * (K_EV * t0 / e0_ev - 1.0)


def change_pct(points: dict) -> float:
    """{alpha (1/K): E0 (eV)} with alpha = 0 among them: the least-squares slope dE0/dalpha over E0 at alpha = 0,
    in % per 100 ppm/K."""
    if 0.0 not in points:
        raise ValueError("no E0 at alpha = 0")
    xs, ys = list(points), [points[a] for a in points]
    for a, e in zip(xs, ys):
        if not (math.isfinite(a) and math.isfinite(e) and e > 0):
            raise ValueError(f"alpha {a!r}, E0 {e!r}: not a finite alpha with a positive E0")
    if len(set(xs)) < 2:
        raise ValueError("fewer than two coefficients")
    xm, ym = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - xm) * (y - ym) for x, y in zip(xs, ys)) / sum((x - xm) ** 2 for x in xs)
    return 100.0 * PPM_STEP * slope / points[0.0]
