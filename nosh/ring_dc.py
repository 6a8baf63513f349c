# ----------------------------------------------------------------------------
# nosh/ring_dc.py: the ring's frequency from its DC mirror currents
# ----------------------------------------------------------------------------
"""The ring's period from each stage's source and sink currents, read at DC (benches/e0_mismatch.sp; architecture
8.2, review RR4).

Stage k's node n<k> charges at I_ch,k, its source's current, while its switch is off, and discharges at
I_dis,k = I_snk,k - I_ch,k, its sink's current less the source's, which stays on, while the switch is on. The next
stage turns where n<k> crosses V_T, so each stage spends C_L V_T / I_ch,k rising to that point and
C_L (vdda - V_T) / I_dis,k falling to it, and one period holds one of each for every stage:

    T = sum_k C_L (V_T / I_ch,k + (vdda - V_T) / I_dis,k),   f = 1 / T

With I_ch = I_dis = I_OUT at every stage this is 5 C_L vdda / I_OUT, the architecture's period (section 8.2),
whatever V_T. V_T shares each stage's time between its two currents: V_T = vdda / 2 gives them equal weight.
"""

from __future__ import annotations

import math
from typing import Sequence

from .arrhenius import Fit, fit_e0


def _positive(name: str, seq) -> list[float]:
    try:
        vals = [float(v) for v in seq]
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a sequence of numbers: {seq!r}") from None
    if not vals:
        raise ValueError(f"{name}: no stages")
    for i, v in enumerate(vals):
        if not (math.isfinite(v) and v > 0.0):
            raise ValueError(f"{name}[{i}] = {v!r} is not a positive finite current")
    return vals


def ring_period(c_l: float, vdda: float, v_turn: float, i_src: Sequence[float], i_snk: Sequence[float]) -> float:
    """T = sum_k C_L (V_T / I_ch,k + (vdda - V_T) / I_dis,k), I_ch,k = i_src[k], I_dis,k = i_snk[k] - i_src[k].

    Raises ValueError on unequal stage counts, a current that is not positive, a sink that does not exceed its
    source (the stage could not discharge), or V_T outside (0, vdda)."""
    c_l, vdda, v_turn = float(c_l), float(vdda), float(v_turn)
    if not (math.isfinite(c_l) and c_l > 0.0):
        raise ValueError(f"C_L = {c_l!r} F is not positive")
    if not (math.isfinite(vdda) and 0.0 < v_turn < vdda):
        raise ValueError(f"V_T = {v_turn!r} V is not between 0 and vdda = {vdda!r} V")
    src = _positive("i_src", i_src)
    snk = _positive("i_snk", i_snk)
    if len(src) != len(snk):
        raise ValueError(f"{len(src)} sources against {len(snk)} sinks")
    t = 0.0
    for k, (ic, isk) in enumerate(zip(src, snk), 1):
        i_dis = isk - ic
        if not i_dis > 0.0:
            raise ValueError(f"stage {k}: sink {isk!r} A does not exceed its source {ic!r} A")
        t += c_l * (v_turn / ic + (vdda - v_turn) / i_dis)
    return t


def ring_frequency(c_l: float, vdda: float, v_turn: float, i_src, i_snk) -> float:
    """1 / ring_period(...)"""
    return 1.0 / ring_period(c_l, vdda, v_turn, i_src, i_snk)


def e0_from_ring(temps_c: Sequence[float], i_src: Sequence[Sequence[float]], i_snk: Sequence[Sequence[float]],
                 c_l: float, vdda: float, v_turn: float) -> Fit:
    """E0 fitted from ln f against 1/kT, f from each temperature's stage currents (i_src[j], i_snk[j] at
    temps_c[j]). C_L and vdda set f's scale and leave E0 alone."""
    if not (len(temps_c) == len(i_src) == len(i_snk)):
        raise ValueError(f"{len(temps_c)} temperatures, {len(i_src)} source sets, {len(i_snk)} sink sets")
    f = [ring_frequency(c_l, vdda, v_turn, s, n) for s, n in zip(i_src, i_snk)]
    return fit_e0(temps_c, f)
