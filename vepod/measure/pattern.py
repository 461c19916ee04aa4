"""The opening that two given bit patterns leave at a receiver's input, over a range of phases.

Two patterns are sent: in the first (`one`) the sampled bit is a 1, in the second (`zero`) a 0;
t_one and t_zero (s) are their sampled bits' grid times. Each may be sent in a run of its own:
v (on t) is the `one`'s waveform, and zero_wave = (t0, v0) the `zero`'s (default: the same
waveform, both patterns in one run). At phases tau (s) after the grid times,

    y1(tau) = v(t_one + tau),   y0(tau) = v0(t_zero + tau),   opening(tau) = y1(tau) - y0(tau)

on a grid of per_ui points a UI over span_ui UI centred on tau_model (the phase at which a model
puts the patterns' worst case); v is interpolated linearly between samples (need not be
uniform). open_v is the largest opening and tau_best the phase of it (the middle of a plateau
of equal openings, vepod/measure/eye.py's rule); at_model_v the opening at tau_model; width_ui the
span of tau around tau_best where the opening is positive, its two ends interpolated linearly
between grid points, 0 when no phase opens. A 1 is expected high: swapped patterns give a
negative opening.

Two given patterns need not close within the phases searched: away from the sampled bit,
y1 - y0 compares the patterns' neighbouring bits, and a worst-case `one` often follows a run of
1s where the `zero` follows a run of 0s, so the difference stays positive into the bits before.
The span is then cut at that end of the phases searched, and clipped counts the ends so cut
(0, 1 or 2): width_ui is then the span within the phases searched, a lower bound.

Raises ValueError on bad or garbled input: a non-finite number, a waveform (either) that is not
a rising time series, ui, span_ui or per_ui not positive, or a phase of either pattern outside
its waveform.
"""
from __future__ import annotations

import dataclasses
import numbers

import numpy as np

from .edges import _finite, waveform
from .eye import TIE_RTOL, open_span_ends


@dataclasses.dataclass(frozen=True)
class PatternOpening:
    """tau (s, the phases searched), y1 and y0 there (V); open_v (V) and tau_best (s) of the
    largest opening; at_model_v (V), the opening at tau_model; width_ui (UI); clipped, the ends
    of the open span cut at an end of the phases searched (0, 1 or 2)."""
    tau: np.ndarray
    y1: np.ndarray
    y0: np.ndarray
    open_v: float
    tau_best: float
    at_model_v: float
    width_ui: float
    tau_model: float
    clipped: int


def pattern_opening(t, v, t_one, t_zero, tau_model, ui, span_ui=1.5, per_ui=64,
                    zero_wave=None) -> PatternOpening:
    """The opening of the `one` and `zero` patterns (module's text); zero_wave, (t0, v0) of the
    `zero`'s own run (default: (t, v))."""
    t, v = waveform(t, v)
    if zero_wave is None:
        t0w, v0w = t, v
    else:
        try:
            t0w, v0w = zero_wave
        except (TypeError, ValueError):
            raise ValueError("zero_wave must be a pair (t, v) of the zero pattern's run") from None
        t0w, v0w = waveform(t0w, v0w)
    t_one = _finite("t_one", t_one)
    t_zero = _finite("t_zero", t_zero)
    tau_model = _finite("tau_model", tau_model)
    ui = _finite("ui", ui)
    span_ui = _finite("span_ui", span_ui)
    if not (ui > 0 and span_ui > 0):
        raise ValueError(f"ui and span_ui must be positive, got {ui!r} and {span_ui!r}")
    if isinstance(per_ui, bool) or not isinstance(per_ui, numbers.Integral) or per_ui < 4:
        raise ValueError(f"per_ui must be a whole number of at least 4, got {per_ui!r}")
    k = int(round(span_ui * per_ui / 2))
    tau = tau_model + np.arange(-k, k + 1) * (ui / per_ui)
    for name, t0, tw in (("one", t_one, t), ("zero", t_zero, t0w)):
        if t0 + tau[0] < tw[0] or t0 + tau[-1] > tw[-1]:
            raise ValueError(f"the {name} pattern's phases [{t0 + tau[0]!r}, {t0 + tau[-1]!r}] s "
                             f"lie outside its waveform [{tw[0]!r}, {tw[-1]!r}] s")
    y1 = np.interp(t_one + tau, t, v)
    y0 = np.interp(t_zero + tau, t0w, v0w)
    d = y1 - y0
    at_model = float(d[k])
    if not np.max(d) > 0:
        best = int(np.argmax(d))
        return PatternOpening(tau=tau, y1=y1, y0=y0, open_v=float(d[best]),
                              tau_best=float(tau[best]), at_model_v=at_model, width_ui=0.0,
                              tau_model=tau_model, clipped=0)
    best, lo, hi, clipped = open_span_ends(tau, d, TIE_RTOL * max(float(np.ptp(v)), float(np.ptp(v0w)), 1e-30))
    return PatternOpening(tau=tau, y1=y1, y0=y0, open_v=float(d[best]), tau_best=float(tau[best]),
                          at_model_v=at_model, width_ui=(hi - lo) / ui, tau_model=tau_model,
                          clipped=clipped)
