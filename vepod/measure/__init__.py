"""Measurements on simulated waveforms: wrdata files, edges, bit streams, eyes, slicer
margins, the opening of two given patterns, and energy."""
from .bits import BitCount, align, count
from .edges import (Direction, count_transitions, crossings, edge_phase, nearest_offsets, period,
                    sample_at, transition_2080)
from .energy import energy, per_bit
from .eye import Eye, Openings, eye, openings
from .margin import Margin, centre_error, margin_figures, slicer_margins
from .pattern import PatternOpening, pattern_opening
from .waves import read_wrdata

__all__ = ["BitCount", "Direction", "Eye", "Margin", "Openings", "PatternOpening", "align",
           "centre_error", "count", "count_transitions", "crossings", "edge_phase", "energy", "eye",
           "margin_figures", "nearest_offsets", "openings", "pattern_opening", "per_bit", "period", "read_wrdata",
           "sample_at", "slicer_margins", "transition_2080"]
