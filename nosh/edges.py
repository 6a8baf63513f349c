# ----------------------------------------------------------------------------
# nosh/edges.py: threshold crossings of a sampled waveform
# ----------------------------------------------------------------------------

from __future__ import annotations


def rising_edges(t, v, level: float) -> list[float]:
    """Times at which v crosses `level` upwards, linearly interpolated between samples."""
    if len(t) != len(v):
        raise ValueError(f"{len(t)} times against {len(v)} values")
    out = []
    for i in range(1, len(t)):
        if t[i] <= t[i - 1]:
            raise ValueError(f"time does not increase at sample {i}")
        if v[i - 1] < level <= v[i]:
            out.append(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out
