"""Supply bounce and peak-to-peak of a rail (or any node) over a window.

A rail is two 1-D arrays of equal length, t (s, never going backwards) and v (V), checked as
vepod.measure.edges.waveform checks them. The window [t0, t1] must lie inside the data; the
waveform is cut there by linear interpolation, so a peak between the window's edge and the next
sample counts only as far as it reaches inside the window.
"""
from __future__ import annotations

import numbers

import numpy as np

from .edges import _finite, waveform


def _window(t, v, t0, t1):
    """t and v inside [t0, t1], with v interpolated at t0 and t1."""
    t0 = _finite("t0", t0)
    t1 = _finite("t1", t1)
    if t0 >= t1:
        raise ValueError(f"t0 ({t0!r}) must be before t1 ({t1!r})")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0!r}, {t1!r}] lies outside the data [{t[0]!r}, {t[-1]!r}]")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return tw, vw


def bounce(t, v, t0, t1, ref=0.0) -> float:
    """Largest |v - ref| (same unit as v) over [t0, t1].

    ref is a number (the rail's nominal level, e.g. 0 for a VSSQ against the board's ground) or an
    array sampled on the same t (the node that v is measured against, e.g. the board's VDDQ).
    Raises ValueError on a non-finite value, arrays of different lengths, a time axis that goes
    backwards, t0 >= t1, or a window outside the data.
    """
    t, v = waveform(t, v)
    if isinstance(ref, numbers.Real) and not isinstance(ref, bool):
        r = np.full(t.size, _finite("ref", ref))
    else:
        r = np.asarray(ref, dtype=float)
        if r.ndim != 1 or r.size != t.size:
            raise ValueError(f"ref must be a number or a 1-D array of {t.size} samples")
        if not np.all(np.isfinite(r)):
            raise ValueError("ref holds a non-finite value")
    _, d = _window(t, v - r, t0, t1)
    return float(np.max(np.abs(d)))


def peak_to_peak(t, v, t0, t1) -> float:
    """Largest minus smallest v over [t0, t1]. Raises ValueError as bounce does."""
    t, v = waveform(t, v)
    _, vw = _window(t, v, t0, t1)
    return float(np.max(vw) - np.min(vw))
