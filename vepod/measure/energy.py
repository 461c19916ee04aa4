"""Energy drawn from a supply over a window, and per bit.

Sign convention: i is the current out of the supply's positive terminal into the circuit, so a
supply that delivers power gives a positive energy. ngspice's i(Vx) is the current into the
source's positive terminal, the opposite sign: pass -i(Vx).
"""
from __future__ import annotations

import math
import numbers

import numpy as np


def energy(t, v, i, t0, t1) -> float:
    """Integral of v(t) i(t) dt (J) from t0 to t1, by the trapezoid rule.

    v*i is interpolated linearly at t0 and t1 when they fall between samples. Raises ValueError
    on a non-finite value, arrays of different lengths or shapes, a time axis that goes
    backwards, t0 >= t1, or a window that reaches outside the data.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or i.ndim != 1:
        raise ValueError("t, v and i must be 1-D")
    if not (t.size == v.size == i.size):
        raise ValueError(f"t, v and i differ in length ({t.size}, {v.size}, {i.size})")
    if t.size < 2:
        raise ValueError("energy needs at least 2 samples")
    for name, a in (("t", t), ("v", v), ("i", i)):
        if not np.all(np.isfinite(a)):
            raise ValueError(f"{name} holds a non-finite value")
    for name, x in (("t0", t0), ("t1", t1)):
        if isinstance(x, bool) or not isinstance(x, numbers.Real) or not math.isfinite(x):
            raise ValueError(f"{name} must be a finite number, got {x!r}")
    if np.any(np.diff(t) < 0):
        raise ValueError("t goes backwards")
    if t0 >= t1:
        raise ValueError(f"t0 ({t0!r}) must be before t1 ({t1!r})")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0!r}, {t1!r}] lies outside the data [{t[0]!r}, {t[-1]!r}]")
    p = v * i
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    pw = np.concatenate(([np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]))
    return float(np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw)))


def per_bit(energy_j, bits) -> float:
    """Energy a bit (J): energy_j over a whole positive count of bits."""
    if isinstance(energy_j, bool) or not isinstance(energy_j, numbers.Real) \
            or not math.isfinite(energy_j):
        raise ValueError(f"energy must be a finite number, got {energy_j!r}")
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    return float(energy_j) / int(bits)
