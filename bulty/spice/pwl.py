"""Piecewise-linear input waveforms: linear ramps measured the way Liberty measures them.

A Liberty transition ``slew`` is the time between the slew thresholds
(e.g. 20 % and 80 % of VDD), multiplied by ``slew_derate_from_library``.
So a linear ramp with library slew ``s`` spends ``s / derate`` between the
thresholds and ``s / derate / (upper - lower)`` going rail to rail
(with 20-80 % and derate 1.0: ``s / 0.6``).
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Edge:
    """A rail-to-rail ramp whose *input threshold* crossing is at ``t_th``."""
    t_th: float          # s, time the ramp crosses the input threshold
    rising: bool
    slew: float          # s, library transition of the ramp


def full_ramp(slew: float, lower: float, upper: float, derate: float) -> float:
    """Rail-to-rail time of a linear ramp whose library transition is ``slew``.

    lower, upper: slew thresholds as fractions of the swing (0.2, 0.8).
    """
    return slew / derate / (upper - lower)


def pwl_points(edges: list[Edge], vdd: float, v_start: float, th_rise: float, th_fall: float,
               lower: float, upper: float, derate: float) -> list[tuple[float, float]]:
    """(t, v) corners of a waveform made of ``edges`` (sorted, non-overlapping).

    th_rise / th_fall: input thresholds as fractions of VDD (0.5). Each ramp is
    placed so that it crosses its threshold at ``Edge.t_th``.
    """
    pts = [(0.0, v_start)]
    v = v_start
    for e in edges:
        r = full_ramp(e.slew, lower, upper, derate)
        frac = th_rise if e.rising else (1.0 - th_fall)
        t0 = e.t_th - frac * r
        if t0 <= pts[-1][0]:
            raise ValueError(f"edge at {e.t_th:.4g} s overlaps the previous one (ramp {r:.4g} s)")
        v1 = vdd if e.rising else 0.0
        if (v1 == v):
            raise ValueError(f"edge at {e.t_th:.4g} s does not change the level {v}")
        pts.append((t0, v))
        pts.append((t0 + r, v1))
        v = v1
    return pts


def spice_vector(pts: list[tuple[float, float]]) -> str:
    """The points as an ngspice ``alter @v[pwl] = [ ... ]`` vector body."""
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)
