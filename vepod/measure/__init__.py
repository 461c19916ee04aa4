"""Measurements on simulated waveforms: wrdata files, edges, bit streams, eyes and energy."""
from .bits import BitCount, align, count
from .edges import Direction, count_transitions, crossings, period, sample_at
from .energy import energy, per_bit
from .eye import Eye, Openings, eye, openings
from .waves import read_wrdata

__all__ = ["BitCount", "Direction", "Eye", "Openings", "align", "count", "count_transitions",
           "crossings", "energy", "eye", "openings", "per_bit", "period", "read_wrdata",
           "sample_at"]
