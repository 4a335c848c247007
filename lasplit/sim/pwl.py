"""Power-clock and input waveforms: levels at tick boundaries, linear ramps between.

A tick is one ramp time T. A waveform is the list of its levels at t = 0, T, 2T, ...;
equal neighbours make a flat, different neighbours a linear ramp of one tick, so
every waveform is a trapezoid train by construction.
"""
from __future__ import annotations


def points(levels: list[float], tick_s: float, t0: float = 0.0) -> list[tuple[float, float]]:
    """(t, v) corners of the PWL, dropping points inside a flat."""
    pts = [(t0, levels[0])]
    for k in range(1, len(levels)):
        prev, cur = levels[k - 1], levels[k]
        nxt = levels[k + 1] if k + 1 < len(levels) else None
        if cur == prev and nxt == cur:
            continue
        pts.append((t0 + k * tick_s, cur))
    return pts


def pwl(levels: list[float], tick_s: float, t0: float = 0.0) -> str:
    """SPICE source value: 'PWL(0 0.9 2e-08 1.8 ...)'."""
    body = " ".join(f"{t:.6g} {v:.6g}" for t, v in points(levels, tick_s, t0))
    return f"PWL({body})"
