# ----------------------------------------------------------------------------
# nosh/arrhenius.py: activation energy from ln(value) against 1/kT
# ----------------------------------------------------------------------------
"""ln(value) = ln(prefactor) - E0 / kT, T = temp_c + 273.15 K: a value that falls
as the temperature falls gives E0 > 0."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Iterable

K_EV = 8.617333262e-5  # Boltzmann constant, eV/K (CODATA 2018, exact by SI definition)
ZERO_C_K = 273.15  # 0 C in kelvin


class FitError(ValueError):
    """The points cannot give an Arrhenius fit (too few, garbled or degenerate)."""


@dataclass(frozen=True)
class Fit:
    """Result of fit_e0.

    e0_ev      activation energy in eV (minus the slope of ln(value) against 1/kT)
    prefactor  the fitted value at 1/kT = 0, in the unit of the values
    max_resid  largest absolute residual of ln(value) about the line (ln units)
    residuals  residual of ln(value) at each point, in input order (ln units)
    """

    e0_ev: float
    prefactor: float
    max_resid: float
    residuals: tuple[float, ...]


def _as_floats(name: str, seq: Iterable[object]) -> list[float]:
    try:
        items = list(seq)
    except TypeError as exc:
        raise FitError(f"{name}: not a sequence of numbers ({exc})") from None
    out = []
    for i, v in enumerate(items):
        if isinstance(v, (str, bytes)):
            raise FitError(f"{name}[{i}] = {v!r} is not a number")
        try:
            f = float(v)  # type: ignore[arg-type]
        except (TypeError, ValueError):
            raise FitError(f"{name}[{i}] = {v!r} is not a number") from None
        if not math.isfinite(f):
            raise FitError(f"{name}[{i}] = {f!r} is not a finite number")
        out.append(f)
    return out


def fit_e0(temps_c: Iterable[float], values: Iterable[float]) -> Fit:
    """Least-squares fit of ln(values) against 1/(k*T), T = temps_c + 273.15 K.

    Raises FitError on fewer than 2 points, sequences of different lengths, a
    non-finite or non-numeric entry, a value <= 0, two equal temperatures, or a
    temperature at or below absolute zero (-273.15 C).
    """
    t = _as_floats("temps_c", temps_c)
    v = _as_floats("values", values)
    if len(t) != len(v):
        raise FitError(f"lengths differ: {len(t)} temperatures, {len(v)} values")
    if len(t) < 2:
        raise FitError(f"need at least 2 points for a fit, got {len(t)}")
    for i, (tc, val) in enumerate(zip(t, v)):
        if tc + ZERO_C_K <= 0.0:
            raise FitError(f"temps_c[{i}] = {tc!r} C is at or below absolute zero (-273.15 C)")
        if val <= 0.0:
            raise FitError(f"values[{i}] = {val!r} at {tc!r} C is not positive; ln() needs a value > 0")
    seen: dict[float, int] = {}
    for i, tc in enumerate(t):
        if tc in seen:
            raise FitError(f"temps_c[{seen[tc]}] and temps_c[{i}] are equal ({tc!r} C)")
        seen[tc] = i

    x = [1.0 / (K_EV * (tc + ZERO_C_K)) for tc in t]
    y = [math.log(val) for val in v]
    n = len(x)
    xm = math.fsum(x) / n
    ym = math.fsum(y) / n
    sxx = math.fsum((xi - xm) ** 2 for xi in x)
    sxy = math.fsum((xi - xm) * (yi - ym) for xi, yi in zip(x, y))
    slope = sxy / sxx  # sxx > 0: the temperatures are distinct
    intercept = ym - slope * xm
    residuals = tuple(yi - (intercept + slope * xi) for xi, yi in zip(x, y))
    return Fit(
        e0_ev=-slope,
        prefactor=math.exp(intercept),
        max_resid=max(abs(r) for r in residuals),
        residuals=residuals,
    )


def value_at(prefactor: float, e0_ev: float, temp_c: float) -> float:
    """prefactor exp(-E0 / kT) at temp_c: the specification's I_OUT = I_REF exp(-E0 / kT) with I_REF as prefactor."""
    t_k = float(temp_c) + ZERO_C_K
    if not t_k > 0.0:
        raise ValueError(f"{temp_c!r} C is at or below absolute zero (-273.15 C)")
    return float(prefactor) * math.exp(-float(e0_ev) / (K_EV * t_k))


def err_pct(e0: float, target: float) -> float:
    """Error of e0 against target in percent: 100 * (e0 - target) / target."""
    e0 = float(e0)
    target = float(target)
    if not (math.isfinite(e0) and math.isfinite(target)):
        raise ValueError(f"err_pct needs finite numbers, got e0={e0!r}, target={target!r}")
    if target == 0.0:
        raise ValueError("err_pct: target is 0, a relative error is undefined")
    return 100.0 * (e0 - target) / target
