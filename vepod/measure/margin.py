"""Each slicer's sampling margin: its input at its own sampling instants against its threshold.

Two slicers share one input v (V) and take alternate bits: the even one at its clock's edges
edges_e (s), the odd one at edges_o (s); each samples `aperture` (s) after its clock edge, so its
sampling instants are its edges plus the aperture. The edges of both, merged in time order, take
consecutive bits: the edge at time t_first takes the first compared bit, sent[0], and the edges
after it take sent[1], sent[2], ... in order (as a lane's decisions do after its latency). Each
slicer has its own threshold thr (V), where it decides 1 above. For each slicer,

    one  = min over its compared 1-bits of v(edge + aperture)  -  thr        (V)
    zero = thr  -  max over its compared 0-bits of v(edge + aperture)         (V)

so both are positive when every one of its samples lies on the right side of its threshold, and
one + zero is the inner opening that slicer sees at its instants. Its centre error is its threshold
less the centre of that eye, the midpoint of its lowest 1 and highest 0 (centre_error):

    centre_err = thr - (lowest 1 + highest 0) / 2  =  (zero - one) / 2                 (V)

positive for a threshold above the centre (the 1 margin the smaller), negative below it. v is interpolated linearly
between samples (need not be uniform). one_bit and zero_bit give the compared bits' indexes
(into sent) of the lowest 1 and the highest 0 (the first of them on a tie).

Raises ValueError on bad or garbled input: a non-finite number, non-binary bits, t_first that is
not one of the edges, edges of the two slicers that do not alternate over the compared bits, too
few edges after t_first, a sampling instant outside the waveform, or a slicer whose compared bits
hold no 1 or no 0.
"""
from __future__ import annotations

import dataclasses

import numpy as np

from .bits import _bits
from .edges import _finite, waveform

EDGE_MATCH_RTOL = 1e-3   # t_first matches an edge within this share of the median edge spacing


@dataclasses.dataclass(frozen=True)
class Margin:
    """One slicer's margins (V): one = lowest 1 less thr, zero = thr less highest 0; the
    threshold thr (V); bits of each value it took; the indexes of the lowest 1 and the highest 0
    among the compared bits."""
    one: float
    zero: float
    thr: float
    n_one: int
    n_zero: int
    one_bit: int
    zero_bit: int


def _edges(name, x):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence of times")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds a non-finite value")
    if np.any(np.diff(a) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return a


def sampling_order(edges_e, edges_o, t_first, n):
    """(times, slicer) of the n merged edges from t_first on: slicer 0 for even, 1 for odd.
    Checks that t_first is an edge and that the slicers alternate over the n edges."""
    e = _edges("edges_e", edges_e)
    o = _edges("edges_o", edges_o)
    t_first = _finite("t_first", t_first)
    when = np.concatenate([e, o])
    who = np.concatenate([np.zeros(e.size, dtype=int), np.ones(o.size, dtype=int)])
    order = np.argsort(when, kind="stable")
    when, who = when[order], who[order]
    gaps = np.diff(when)
    tol = EDGE_MATCH_RTOL * (float(np.median(gaps)) if gaps.size else 0.0)
    hit = np.flatnonzero(np.abs(when - t_first) <= tol)
    if hit.size != 1:
        raise ValueError(f"t_first {t_first!r} is {'not' if hit.size == 0 else 'more than'} "
                         f"one of the slicers' edges")
    k0 = int(hit[0])
    if k0 + n > when.size:
        raise ValueError(f"{when.size - k0} edges from t_first on, {n} compared bits")
    when, who = when[k0:k0 + n], who[k0:k0 + n]
    if np.any(who[1:] == who[:-1]):
        j = int(np.flatnonzero(who[1:] == who[:-1])[0])
        raise ValueError(f"the even and odd edges do not alternate over the compared bits "
                         f"(two {'odd' if who[j] else 'even'} edges at {when[j]!r} and "
                         f"{when[j + 1]!r} s)")
    return when, who


def slicer_margins(t, v, edges_e, edges_o, aperture, t_first, sent, thr_e, thr_o):
    """{'e': Margin, 'o': Margin} of the even and the odd slicer; see the module's text."""
    t, v = waveform(t, v)
    aperture = _finite("aperture", aperture)
    thr = {"e": _finite("thr_e", thr_e), "o": _finite("thr_o", thr_o)}
    bits = _bits("sent", sent)
    when, who = sampling_order(edges_e, edges_o, t_first, bits.size)
    ts = when + aperture
    if ts[0] < t[0] or ts[-1] > t[-1]:
        raise ValueError(f"a sampling instant lies outside the waveform [{t[0]!r}, {t[-1]!r}]")
    y = np.interp(ts, t, v)
    out = {}
    for k, name in enumerate(("e", "o")):
        mine = who == k
        idx = np.flatnonzero(mine)
        ones, zeros = idx[bits[idx] == 1], idx[bits[idx] == 0]
        if ones.size == 0 or zeros.size == 0:
            raise ValueError(f"the {'even' if k == 0 else 'odd'} slicer's compared bits hold "
                             f"no {'1' if ones.size == 0 else '0'}")
        lo = int(ones[np.argmin(y[ones])])
        hi = int(zeros[np.argmax(y[zeros])])
        out[name] = Margin(one=float(y[lo] - thr[name]), zero=float(thr[name] - y[hi]),
                           thr=thr[name], n_one=int(ones.size), n_zero=int(zeros.size),
                           one_bit=lo, zero_bit=hi)
    return out


def centre_error(m):
    """A slicer's centre error (V) from its Margin m: its threshold less the midpoint of its lowest
    1 and highest 0 at its sampling instants, (m.zero - m.one) / 2 (the module's text); positive
    for a threshold above the centre. Raises ValueError when m is not a Margin or its margins are
    not finite numbers."""
    if not isinstance(m, Margin):
        raise ValueError(f"centre_error wants a Margin, got {type(m).__name__}")
    for name in ("one", "zero"):
        x = getattr(m, name)
        if isinstance(x, (bool, str, bytes)) or not isinstance(x, (int, float, np.number)):
            raise ValueError(f"the margin's {name} must be a number, got {x!r}")
        if not np.isfinite(x):
            raise ValueError(f"the margin's {name} must be finite, got {x!r}")
    return (float(m.zero) - float(m.one)) / 2


def margin_figures(margins, prefix=""):
    """The printed figures (mV) of slicer_margins' result: PREFIXmargin_e_one_mv,
    PREFIXmargin_e_zero_mv, PREFIXmargin_o_one_mv, PREFIXmargin_o_zero_mv, then each slicer's
    centre error (centre_error), PREFIXcentre_err_e_mv and PREFIXcentre_err_o_mv. Raises
    ValueError when margins lacks a slicer."""
    missing = [s for s in ("e", "o") if s not in margins]
    if missing:
        raise ValueError(f"margins hold no slicer {', '.join(missing)}")
    out = {}
    for s in ("e", "o"):
        m = margins[s]
        out[f"{prefix}margin_{s}_one_mv"] = m.one * 1e3
        out[f"{prefix}margin_{s}_zero_mv"] = m.zero * 1e3
    for s in ("e", "o"):
        out[f"{prefix}centre_err_{s}_mv"] = centre_error(margins[s]) * 1e3
    return out
