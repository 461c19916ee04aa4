"""Inner eye opening of a sampled NRZ waveform, labelled by the bits that were sent.

Sent bit n is taken to occupy the waveform from t_ref + (n + lag) ui to t_ref + (n + lag + 1) ui.
The search runs over x = lag + phase on a grid of n_phase points a UI, for every lag in lag_range
(consecutive integers), so an eye that straddles a UI boundary of t_ref is still found whole.
At each x, every compared bit n is sampled at t_ref + (n + x) ui (linear interpolation) and

    opening(x) = min over the 1-bits of v  -  max over the 0-bits of v.

The best x is the grid point of largest opening; where several neighbouring points share it
(within TIE_RTOL of the waveform's peak-to-peak, as on a flat-topped synthetic eye), the middle
of that plateau. height is that opening (V): the inner
opening at the best phase. width_ui is the span of x, contiguous around the best point, over
which the opening is positive, with its two ends placed by linear interpolation of the opening
to zero between grid points. lag = floor(best x) is the best integer lag and phase = best x - lag
(UI, 0 <= phase < 1). A 1-bit is expected high: an inverted waveform has no positive opening.

Compared bits: the sent bits n whose sampling times, for every x searched, fall inside the
waveform. The waveform must be uniformly sampled (as with ngspice's `.options interp`).

Note on a jitter-free trapezoid: when all edges cross the threshold at one instant, the opening
is positive over the whole UI but for that instant, so width_ui tends to 1; the span where it is
fully open (opening = 2A) is 1 - tr/UI. Edges displaced by +-dj give width_ui = 1 - 2 dj/UI.
"""
from __future__ import annotations

import dataclasses
import numbers

import numpy as np

from .bits import _bits
from .edges import _finite, waveform

MIN_BITS = 8          # compared bits needed, with both values among them
UNIFORM_RTOL = 1e-3   # allowed spread of the sample interval, relative to its mean
TIE_RTOL = 1e-9       # openings this close (relative to the waveform's peak-to-peak) tie


@dataclasses.dataclass(frozen=True)
class Eye:
    """height (V), width_ui (UI), phase (UI in [0, 1)) and lag (bits) of the best opening."""
    height: float
    width_ui: float
    phase: float
    lag: int


@dataclasses.dataclass(frozen=True)
class Openings:
    """x = lag + phase (UI) on the search grid, the opening there (V), bits compared, and the
    waveform's peak-to-peak (V)."""
    x: np.ndarray
    opening: np.ndarray
    bits: int
    span: float


def _lags(lag_range) -> np.ndarray:
    try:
        raw = list(lag_range)
    except TypeError:
        raise ValueError(f"lag_range must be a sequence of integers, got {lag_range!r}") \
            from None
    if not raw:
        raise ValueError("lag_range is empty")
    if any(isinstance(k, bool) or not isinstance(k, numbers.Integral) for k in raw):
        raise ValueError(f"lag_range must hold integers, got {raw!r}")
    lags = [int(k) for k in raw]
    if lags != list(range(lags[0], lags[0] + len(lags))):
        raise ValueError(f"lag_range must be consecutive rising integers, got {lags}")
    return np.array(lags)


def openings(t, v, ui, t_ref, sent, lag_range, n_phase) -> Openings:
    """The opening at every searched x; see the module's text. Checks as for eye()."""
    t, v = waveform(t, v, min_len=4)
    ui = _finite("ui", ui)
    t_ref = _finite("t_ref", t_ref)
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    if isinstance(n_phase, bool) or not isinstance(n_phase, numbers.Integral) or n_phase < 2:
        raise ValueError(f"n_phase must be an integer of at least 2, got {n_phase!r}")
    bits = _bits("sent", sent)
    lags = _lags(lag_range)
    dt = np.diff(t)
    mean_dt = (t[-1] - t[0]) / (t.size - 1)
    if np.max(np.abs(dt - mean_dt)) > UNIFORM_RTOL * mean_dt:
        raise ValueError("the waveform is not uniformly sampled (resample it, e.g. with "
                         "ngspice's .options interp)")

    x = lags[0] + np.arange(lags.size * n_phase) / n_phase
    n = np.arange(bits.size)
    first = t_ref + (n + x[0]) * ui
    last = t_ref + (n + x[-1]) * ui
    keep = (first >= t[0]) & (last <= t[-1])
    n, labels = n[keep], bits[keep]
    if n.size < MIN_BITS:
        raise ValueError(f"too short: {n.size} sent bits fall inside the waveform at every lag "
                         f"searched, {MIN_BITS} needed")
    ones, zeros = labels == 1, labels == 0
    if not ones.any() or not zeros.any():
        raise ValueError("the compared bits need both ones and zeros")
    samples = np.interp(t_ref + (n[:, None] + x[None, :]) * ui, t, v)
    opening = samples[ones].min(axis=0) - samples[zeros].max(axis=0)
    return Openings(x=x, opening=opening, bits=int(n.size), span=float(np.ptp(v)))


def open_span_ends(x, y, tie_tol):
    """(best index, x_lo, x_hi, clipped) of an opening y (> 0 somewhere) over a rising grid x: the
    largest y, moved to the middle of its plateau (the points within tie_tol of it), and the span
    around it where y > 0, its ends interpolated linearly between grid points, or at an end of x
    where y is still positive there (clipped counts those ends: 0, 1 or 2)."""
    y = np.asarray(y, dtype=float)
    best = int(np.argmax(y))
    tie = y >= y[best] - tie_tol
    a = b = best
    while a > 0 and tie[a - 1]:
        a -= 1
    while b < y.size - 1 and tie[b + 1]:
        b += 1
    best = (a + b) // 2
    lo = best
    while lo > 0 and y[lo - 1] > 0:
        lo -= 1
    hi = best
    while hi < y.size - 1 and y[hi + 1] > 0:
        hi += 1
    clipped = 0
    if lo == 0:
        x_lo, clipped = float(x[0]), clipped + 1
    else:
        x_lo = float(x[lo - 1] + (0 - y[lo - 1]) / (y[lo] - y[lo - 1]) * (x[lo] - x[lo - 1]))
    if hi == y.size - 1:
        x_hi, clipped = float(x[-1]), clipped + 1
    else:
        x_hi = float(x[hi] + (0 - y[hi]) / (y[hi + 1] - y[hi]) * (x[hi + 1] - x[hi]))
    return best, x_lo, x_hi, clipped


def open_span(x, y, tie_tol, at_end="the open span reaches an end of the phases searched"):
    """(best index, x_lo, x_hi) of an opening y over a rising grid x (open_span_ends). Raises when
    nothing opens, or (with the message at_end) when the span reaches an end of x."""
    y = np.asarray(y, dtype=float)
    best = int(np.argmax(y))
    if not y[best] > 0:
        raise ValueError(f"no phase opens: the largest opening is {y[best]:.4g}")
    best, x_lo, x_hi, clipped = open_span_ends(x, y, tie_tol)
    if clipped:
        raise ValueError(at_end)
    return best, x_lo, x_hi


def eye(t, v, ui, t_ref, sent, lag_range, n_phase) -> Eye:
    """Inner eye (height V, width UI, best phase UI, best lag) of v against the sent bits.

    Raises ValueError on bad or garbled input, on a non-uniform or too-short waveform, when no
    phase opens, and when the open span reaches an end of the searched range (widen lag_range).
    """
    o = openings(t, v, ui, t_ref, sent, lag_range, n_phase)
    op = o.opening
    best, x_lo, x_hi = open_span(o.x, op, TIE_RTOL * o.span,
                                 "the open span reaches an end of lag_range; widen it")
    lag_index, phase_index = divmod(best, n_phase)
    return Eye(height=float(op[best]), width_ui=float(x_hi - x_lo),
               phase=phase_index / n_phase, lag=int(o.x[0]) + lag_index)
