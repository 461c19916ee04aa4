"""Threshold crossings of sampled waveforms: edge times, transition counts, period, sampling.

A waveform is two 1-D arrays of equal length: t (s, never going backwards) and v (V, or any unit).
Crossing rule: with s[k] = (v[k] >= level), a rising crossing lies between samples k and k+1 where
s goes from False to True, a falling one where it goes from True to False; its time is found by
linear interpolation, t[k] + (level - v[k]) (t[k+1] - t[k]) / (v[k+1] - v[k]).
"""
from __future__ import annotations

import enum
import math

import numpy as np


class Direction(enum.Enum):
    RISE = "rise"
    FALL = "fall"
    BOTH = "both"


def _direction(direction) -> Direction:
    try:
        return Direction(direction.value if isinstance(direction, Direction) else direction)
    except ValueError:
        raise ValueError(f"direction must be one of {[d.value for d in Direction]}, "
                         f"got {direction!r}") from None


def _finite(name: str, x) -> float:
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {x!r}") from None
    if not math.isfinite(x):
        raise ValueError(f"{name} must be finite, got {x!r}")
    return x


def waveform(t, v, min_len: int = 2) -> tuple[np.ndarray, np.ndarray]:
    """t and v as float arrays, checked: 1-D, equal length >= min_len, finite, t not going back."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("t and v must be 1-D")
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    if t.size < min_len:
        raise ValueError(f"a waveform needs at least {min_len} samples, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("t goes backwards")
    if t[-1] <= t[0]:
        raise ValueError("t spans no time")
    return t, v


def crossings(t, v, level, direction=Direction.BOTH) -> np.ndarray:
    """Times (s) at which v crosses level in the given direction ('rise', 'fall' or 'both')."""
    t, v = waveform(t, v)
    level = _finite("level", level)
    d = _direction(direction)
    s = v >= level
    change = np.flatnonzero(s[1:] != s[:-1])
    if d is Direction.RISE:
        change = change[s[change + 1]]
    elif d is Direction.FALL:
        change = change[~s[change + 1]]
    k = change
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def nearest_offsets(a, b, within) -> np.ndarray:
    """For each time in a (s, rising), the nearest time in b (rising) less it, kept where that
    offset lies within +-within (s, exclusive); empty when either is empty."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    within = _finite("within", within)
    if a.ndim != 1 or b.ndim != 1 or np.any(np.diff(a) < 0) or np.any(np.diff(b) < 0):
        raise ValueError("a and b must be rising 1-D arrays of times")
    if a.size == 0 or b.size == 0:
        return np.zeros(0)
    if b.size == 1:
        d = b[0] - a
    else:
        j = np.clip(np.searchsorted(b, a), 1, b.size - 1)
        d = np.where(np.abs(b[j] - a) < np.abs(b[j - 1] - a), b[j], b[j - 1]) - a
    return d[np.abs(d) < within]


def count_transitions(t, v, level, t0, t1) -> int:
    """Number of crossings of level, either way, at times in [t0, t1).

    The window must lie inside the waveform's time span.
    """
    t, v = waveform(t, v)
    t0 = _finite("t0", t0)
    t1 = _finite("t1", t1)
    if t0 >= t1:
        raise ValueError(f"t0 ({t0!r}) must be before t1 ({t1!r})")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0!r}, {t1!r}] lies outside the data [{t[0]!r}, {t[-1]!r}]")
    tc = crossings(t, v, level, Direction.BOTH)
    return int(np.count_nonzero((tc >= t0) & (tc < t1)))


def period(t, v, level) -> float:
    """Mean interval (s) between successive rising crossings of level; needs 3 rising edges."""
    tc = crossings(t, v, level, Direction.RISE)
    if tc.size < 3:
        raise ValueError(f"period needs at least 3 rising edges through {level!r}, "
                         f"found {tc.size}")
    return float(np.mean(np.diff(tc)))


def sample_at(t, v, times, threshold) -> np.ndarray:
    """Bits (0 or 1, int array) of v at the given times: 1 where v > threshold, else 0.

    v is interpolated linearly between samples; every time must lie inside the waveform.
    """
    t, v = waveform(t, v)
    threshold = _finite("threshold", threshold)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError("times must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(times)):
        raise ValueError("times holds a non-finite value")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"a sampling time lies outside the data [{t[0]!r}, {t[-1]!r}]")
    return (np.interp(times, t, v) > threshold).astype(int)


def edge_phase(times, t_grid, ui) -> float:
    """Where a data stream's edges sit against a bit grid: their mean phase, in s, in [0, ui).

    times  edge crossing times (s); t_grid a time of the grid (s); ui the grid's step (s).
    Each edge's phase is (t - t_grid) mod ui; the mean is taken on the circle (the angle of the
    mean of exp(2 pi j phase / ui)), so edges that straddle the grid's boundary average to the
    boundary and not to the middle of the UI. Needs at least one edge; raises when the phases
    cancel out (no mean direction).
    """
    ui = _finite("ui", ui)
    t_grid = _finite("t_grid", t_grid)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError("times must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(times)):
        raise ValueError("times holds a non-finite value")
    z = np.mean(np.exp(2j * np.pi * ((times - t_grid) / ui % 1.0)))
    if abs(z) < 1e-6:
        raise ValueError("the edges' phases cancel out: no mean phase")
    return float((np.angle(z) / (2 * np.pi) % 1.0) * ui)


def transition_2080(t, v, v_from, v_to, after) -> float:
    """20 % to 80 % time (s) of the first transition from v_from to v_to that starts after `after`.

    The 20 % and 80 % levels are v_from + 0.2 (v_to - v_from) and v_from + 0.8 (v_to - v_from);
    a rising transition has v_to > v_from, a falling one v_to < v_from. The 80 % crossing taken is
    the first one after the 20 % crossing. Raises when either crossing is missing.
    """
    t, v = waveform(t, v)
    v_from = _finite("v_from", v_from)
    v_to = _finite("v_to", v_to)
    after = _finite("after", after)
    if v_to == v_from:
        raise ValueError("v_from and v_to are equal: no transition")
    d = Direction.RISE if v_to > v_from else Direction.FALL
    l20 = v_from + 0.2 * (v_to - v_from)
    l80 = v_from + 0.8 * (v_to - v_from)
    t20 = crossings(t, v, l20, d)
    t20 = t20[t20 > after]
    if t20.size == 0:
        raise ValueError(f"no 20 % crossing ({l20:.4g}) after {after!r}")
    t80 = crossings(t, v, l80, d)
    t80 = t80[t80 > t20[0]]
    if t80.size == 0:
        raise ValueError(f"no 80 % crossing ({l80:.4g}) after the 20 % one")
    return float(t80[0] - t20[0])
