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
