"""Piecewise-linear (PWL) waveforms for ngspice from a bit sequence.

A bit k occupies [t0 + k ui, t0 + (k + 1) ui). Each change of level is a linear ramp centred on the
bit boundary, so the waveform crosses the mid level exactly at t0 + k ui. The edge time is given
from 20 % to 80 % of the swing (edge_2080, as the project's benches state edges); the ramp from 0 %
to 100 % is therefore edge_2080 / 0.6 long. Before t0 the waveform holds `initial` (default: the
level of the first bit, so no edge at t0); after the last bit it holds the last level.

Two forms for ngspice 45:
  inline(t, v)          the text `pwl(t1 v1 t2 v2 ...)` with `+` continuation lines, for a V or I
                        source line (`Vctl ctl 0 ` + inline(...)).
  write_file(path, ...) two plain columns (time value), the data file of an XSPICE `filesource`
                        (ngspice 45 has no `pwl file=` form: its parser rejects it; and filesource
                        does not read unit suffixes, so the file holds plain numbers).
Times in s, levels in V (or A). Bad input raises ValueError.
"""
from __future__ import annotations

import math
import pathlib

import numpy as np

EDGE_FRACTION = 0.6   # the 20 % to 80 % part of a linear 0 % to 100 % ramp


def _finite(name, x):
    if isinstance(x, bool) or not isinstance(x, (int, float, np.floating, np.integer)) \
            or not math.isfinite(x):
        raise ValueError(f"{name} must be a finite number, got {x!r}")
    return float(x)


def ramp_0100(edge_2080):
    """0 %-100 % duration [s] of a linear ramp whose 20 %-80 % time is edge_2080 [s]."""
    e = _finite("edge_2080", edge_2080)
    if e <= 0:
        raise ValueError(f"edge_2080 must be > 0, got {edge_2080!r}")
    return e / EDGE_FRACTION


def bits_to_pwl(bits, ui, t0, edge_2080, low, high, initial=None):
    """Breakpoints (t [s], v) of the PWL for `bits` (a sequence of 0/1).

    ui [s] bit time; t0 [s] start of bit 0; edge_2080 [s] 20-80 % edge time; low, high the levels.
    initial: level index (0 or 1) held before t0; None means the first bit's (no edge at t0).
    The 0-100 % ramp must be shorter than ui, and an edge at t0 must not start before time 0.
    """
    b = list(bits) if not isinstance(bits, (str, bytes)) else None
    if b is None:
        raise ValueError("bits must be a sequence of 0/1 integers, not a string")
    if len(b) == 0:
        raise ValueError("bits is empty")
    for i, x in enumerate(b):
        if isinstance(x, bool) or x not in (0, 1):
            raise ValueError(f"bits[{i}] = {x!r}: each bit must be 0 or 1")
    ui = _finite("ui", ui)
    t0 = _finite("t0", t0)
    lo = _finite("low", low)
    hi = _finite("high", high)
    if ui <= 0:
        raise ValueError(f"ui must be > 0, got {ui!r}")
    if t0 < 0:
        raise ValueError(f"t0 must be >= 0, got {t0!r}")
    if lo == hi:
        raise ValueError("low and high levels are equal")
    r = ramp_0100(edge_2080)
    if r >= ui:
        raise ValueError(f"0-100 % ramp {r:.4g} s (edge_2080 / 0.6) is not shorter than ui {ui:.4g} s")
    if initial is None:
        prev = b[0]
    elif isinstance(initial, bool) or initial not in (0, 1):
        raise ValueError(f"initial must be 0, 1 or None, got {initial!r}")
    else:
        prev = initial
    level = (lo, hi)
    t, v = [0.0], [level[prev]]
    for k, x in enumerate(b):
        if x != prev:
            tc = t0 + k * ui
            if tc - r / 2 <= 0:
                raise ValueError(f"the edge at t0 = {t0:.4g} s would start before 0: "
                                 f"t0 must exceed half the 0-100 % ramp, {r/2:.4g} s")
            t += [tc - r / 2, tc + r / 2]
            v += [level[prev], level[x]]
            prev = x
    t_end = t0 + len(b) * ui
    if t_end > t[-1]:
        t.append(t_end)
        v.append(level[prev])
    return np.array(t), np.array(v)


def inline(t, v, per_line=4):
    """ngspice text `pwl(t1 v1 ...)` for breakpoints t [s], v, with `+` continuation lines."""
    t, v = _check_points(t, v)
    pairs = [f"{a:.12g} {b:.9g}" for a, b in zip(t, v)]
    lines = ["pwl(" + "  ".join(pairs[:per_line])]
    for i in range(per_line, len(pairs), per_line):
        lines.append("+ " + "  ".join(pairs[i:i + per_line]))
    lines[-1] += ")"
    return "\n".join(lines)


def write_file(path, t, v):
    """Write breakpoints t [s], v as two plain columns, for an XSPICE filesource. Returns the path."""
    t, v = _check_points(t, v)
    p = pathlib.Path(path)
    p.write_text("".join(f"{a:.12e} {b:.9e}\n" for a, b in zip(t, v)))
    return p


def _check_points(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 1:
        raise ValueError("t and v must be 1-D arrays of one length, not empty")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t and v must be finite")
    if t[0] < 0 or np.any(np.diff(t) <= 0):
        raise ValueError("times must start at >= 0 and increase strictly")
    return t, v


def spectrum(f, t, v):
    """Fourier transform V(f) = integral v(t) exp(-j 2 pi f t) dt [V s] of a PWL that starts and ends
    at 0 (v[0] = v[-1] = 0), at f [Hz]. From v'' = sum of slope steps dS_k delta(t - t_k):
    V(f) = -sum dS_k exp(-j w t_k) / w^2, and the area at f = 0."""
    t, v = _check_points(t, v)
    if v[0] != 0 or v[-1] != 0:
        raise ValueError("spectrum: the PWL must start and end at 0")
    f = np.asarray(f, dtype=float)
    slope = np.diff(v) / np.diff(t)
    ds = np.diff(np.concatenate([[0.0], slope, [0.0]]))
    w = 2 * np.pi * f
    out = np.empty(f.shape, dtype=complex)
    nz = w != 0
    out[nz] = -np.sum(ds[None, :] * np.exp(-1j * w[nz, None] * t[None, :]), axis=1) / w[nz] ** 2
    out[~nz] = np.trapezoid(v, t) if hasattr(np, "trapezoid") else np.trapz(v, t)
    return out
