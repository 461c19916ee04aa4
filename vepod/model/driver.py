"""The transmitters: a Thevenin source behind its output resistance, with real edges.

A driver in state x (0: pulled down, 1: pulled up; between them during an edge) is a Thevenin
source (as benches/parts/bench_drv.sp is, and as the tx's six legs are taken to be)

    v_s(t) = v_ss(t) + x(t) (v_dd(t) - v_ss(t))      behind R_s                       [V, ohm]

and it draws i_dd = x (v_dd - v_pad) / R_s from its VDDQ and returns i_ss = (1 - x)(v_pad - v_ss)
/ R_s into its VSSQ. x(t) for a bit sequence b_n on the grid t_n = t0 + n ui is a sum of edges:

    x(t) = b_(-1) + sum over n of (b_n - b_(n-1)) e_dir(t - t_n - t50_dir - s_dir(r_n))  (source_x)

with e_dir the rising or falling edge's shape, 0 to 1, about its middle t50_dir, and s_dir(r_n) its
shift by the class r_n of the run of equal bits before it (1, 2, 3, 4, 5 or more: RUN_CLASSES).
The shapes: a raised cosine of 0-100 % duration T, e(t) = (1 - cos(pi (t/T + 1/2))) / 2 for
|t| < T/2 (20-80 % = 0.4097 T), a linear ramp (20-80 % = 0.6 T; the bench drivers' control,
vepod/pwl.py), or a measured edge (TableEdge: a table about the edge's centroid).

The DQ driver (the tx) is its own Thevenin source, measured (measured_source): R_s = Ron_pd at
its w code, and from the tx decks' pad voltage and current into the lane's channel (the blocks
bench, benches/model_tx.sp and model_tx_prbs.sp: v_s = v_pad + R_s i_pad, which is exact for that
load whatever R_s is, and a source of the same shape behind R_s gives the same pad into any
load to the extent that the tx is a Thevenin source), the shape of each direction's long-run
edge, and each run class's delay from the bit's grid time to the edge's centroid. The centroid
(the mean of the edge's crossing times of 2.5 %, 7.5 % .. 97.5 % of VDDQ: the time weighted by
dv_s/dt) is where a low-pass far end puts an edge, to first order: the tx's falling edge ends in
a slow foot (20 to 80 % in 12 ps, the last 20 % in 25 ps more, at tt) and its rising edge has a
shoulder near half swing, so a crossing of one level misplaces them against the far pad by up to
5 ps (the note "Model: the far pad's channel, the tx's edges and the start", step 5). Figures
made before the tx decks wrote the pad's current (the development file, the ideal one) give the
DQ driver raised cosines fitted (fit_source) so that the model's own near-pad step into the
lane's channel shows the tx figures' 20-80 % time and 50 % crossing (tx_rise_2080_s,
tx_fall_2080_s, tx_delay_s, tx_delay_fall_s, read as benches/model_tx.sp reads them), and run
shifts fitted at the near pad (fit_runs).
Not modelled: Ron_pu's difference from Ron_pd (0.12 ohm at VDDQ/2 at tt; the high level is
VDDQ whatever it is), an edge's shape after a short run (one shape a direction: the long run's),
a delay's dependence on more than the run before the edge (the run before that moves the tx's
falling edge after a one-bit run by up to 2.6 ps at ss) or on the bit's place in the
serialiser's byte (up to 5 ps on a rising edge at tt), and the pre-drivers' gate drive moving
with the bounce of VSSQ against the core ground (only the rails' levels move the edge here).
"""
from __future__ import annotations

import dataclasses
import math
import numbers

import numpy as np
from scipy.optimize import brentq

from . import grid as gr

SHAPES = ("cosine", "linear")
COSINE_2080 = (math.acos(-0.6) - math.acos(0.6)) / math.pi     # 20-80 % of a raised cosine / T
RUN_CLASSES = 5       # run lengths 1, 2, 3, 4 and 5 or more bits before an edge
LINEAR_2080 = 0.6


@dataclasses.dataclass(frozen=True)
class Edge:
    """One edge of a source: its middle t50 [s] after the bit's grid time, its 0-100 % duration
    t0100 [s], and its shape (cosine or linear)."""
    t50: float
    t0100: float
    shape: str = "cosine"

    def __post_init__(self):
        if self.shape not in SHAPES:
            raise ValueError(f"shape must be one of {SHAPES}, got {self.shape!r}")
        for n in ("t50", "t0100"):
            v = getattr(self, n)
            if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v):
                raise ValueError(f"{n} must be a finite number, got {v!r}")
        if not self.t0100 > 0:
            raise ValueError(f"t0100 must be positive, got {self.t0100!r}")

    @property
    def t2080(self) -> float:
        return self.t0100 * (COSINE_2080 if self.shape == "cosine" else LINEAR_2080)

    @property
    def half(self) -> float:
        """How far [s] from its middle the edge moves (it is 0 before and 1 after)."""
        return self.t0100 / 2

    @property
    def moment(self) -> float:
        """The edge's first moment [s] after the bit's grid time, the integral of t de: its
        middle, the shapes being symmetric about it."""
        return float(self.t50)

    def e(self, t) -> np.ndarray:
        """The edge's shape, 0 to 1, at t [s] from its middle."""
        u = np.clip(np.asarray(t, dtype=float) / self.t0100 + 0.5, 0.0, 1.0)
        if self.shape == "linear":
            return u
        return 0.5 * (1.0 - np.cos(np.pi * u))


@dataclasses.dataclass(frozen=True)
class TableEdge:
    """A measured edge: its shape e (0 to 1) on the grid tau [s] from its centroid, held at 0
    before tau[0] and at 1 after tau[-1]; t50 [s] its centroid after the bit's grid time."""
    t50: float
    tau: tuple
    table: tuple

    def __post_init__(self):
        if isinstance(self.t50, bool) or not isinstance(self.t50, numbers.Real) \
                or not math.isfinite(self.t50):
            raise ValueError(f"t50 must be a finite number, got {self.t50!r}")
        tau = np.asarray(self.tau, dtype=float)
        e = np.asarray(self.table, dtype=float)
        if tau.ndim != 1 or tau.size < 8 or e.shape != tau.shape:
            raise ValueError("a measured edge needs a time grid of 8 points or more and a value "
                             "at each")
        if not (np.all(np.isfinite(tau)) and np.all(np.isfinite(e))):
            raise ValueError("a measured edge must hold finite numbers")
        if np.any(np.diff(tau) <= 0) or not tau[0] < 0 < tau[-1]:
            raise ValueError("a measured edge's grid must rise strictly and hold its centroid")
        if abs(e[0]) > 1e-9 or abs(e[-1] - 1) > 1e-9:
            raise ValueError("a measured edge must run from 0 at its grid's start to 1 at its end")

    @property
    def half(self) -> float:
        return float(max(-self.tau[0], self.tau[-1]))

    @property
    def moment(self) -> float:
        """The edge's first moment [s] after the bit's grid time, the integral of t de (where a
        low-pass far end puts it): t50 plus the table's own, tau[-1] less the integral of e over
        tau. The blocks bench's centroid, the mean of the crossing times of 2.5 .. 97.5 % (t50),
        is the same for an edge that rises through each level once; the tx's differ by 0.1 ps
        (rising) and 0.7 ps (falling) at tt, which a far pad 16 UI and more after the edges
        shows (vepod/model/farpad.py)."""
        tau = np.asarray(self.tau, dtype=float)
        e = np.asarray(self.table, dtype=float)
        return float(self.t50 + tau[-1] - np.sum(0.5 * (e[1:] + e[:-1]) * np.diff(tau)))

    def e(self, t) -> np.ndarray:
        """The edge's shape, 0 to 1, at t [s] from its centroid."""
        return np.interp(np.asarray(t, dtype=float), self.tau, self.table)


@dataclasses.dataclass(frozen=True)
class Source:
    """A driver: its rising and falling edges (Edge or TableEdge) and its output resistance r_s
    [ohm]; rise_run and fall_run [s] move an edge's middle by the length of the run of bits before
    it (1, 2, 3, 4, 5 or more: RUN_CLASSES), the data-dependent timing of the transistor tx
    (measured_source, fit_runs); zero for a bench driver."""
    rise: Edge | TableEdge
    fall: Edge | TableEdge
    r_s: float
    rise_run: tuple = (0.0,) * 5
    fall_run: tuple = (0.0,) * 5

    def __post_init__(self):
        if isinstance(self.r_s, bool) or not isinstance(self.r_s, numbers.Real) \
                or not self.r_s > 0:
            raise ValueError(f"r_s must be a positive resistance, got {self.r_s!r}")
        for n in ("rise_run", "fall_run"):
            v = getattr(self, n)
            if len(v) != RUN_CLASSES or not all(math.isfinite(float(x)) for x in v):
                raise ValueError(f"{n} must hold {RUN_CLASSES} finite shifts")


def bench_source(edge_2080, r_s=40.0) -> Source:
    """A bench driver (benches/parts/bench_drv.sp): its control's linear ramps of 20-80 % edge_2080,
    centred on the bit boundaries (vepod/pwl.py), behind r_s."""
    e = Edge(t50=0.0, t0100=edge_2080 / LINEAR_2080, shape="linear")
    return Source(rise=e, fall=e, r_s=r_s)


def measured_source(r_s, tau, rise, fall, delay_rise, delay_fall) -> Source:
    """The tx as its own Thevenin source behind r_s [ohm] (the module's text): its long-run edges'
    shapes rise, fall (0 to 1) on tau [s] from their centroids, and the delays [s] from a bit's
    grid time to its edge's centroid after a run of 1, 2, 3, 4, 5 or more equal bits (the last
    class is the long run's: each edge's t50, and the shifts are the other classes' against it)."""
    for name, d in (("delay_rise", delay_rise), ("delay_fall", delay_fall)):
        if len(d) != RUN_CLASSES:
            raise ValueError(f"{name} must hold {RUN_CLASSES} delays, one a run class")
    dr = [float(x) for x in delay_rise]
    df = [float(x) for x in delay_fall]
    return Source(rise=TableEdge(t50=dr[-1], tau=tuple(tau), table=tuple(rise)),
                  fall=TableEdge(t50=df[-1], tau=tuple(tau), table=tuple(fall)), r_s=r_s,
                  rise_run=tuple(x - dr[-1] for x in dr), fall_run=tuple(x - df[-1] for x in df))


def _bits(name, bits):
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence of 0/1")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return b.astype(int)


def source_x(t, bits, t0, ui, src: Source, initial=None) -> np.ndarray:
    """x(t) of the sequence `bits`, bit n on the grid t0 + n ui (see the module's text). Before
    bit 0 the driver holds `initial` (default: bit 0's level, so no edge at t0)."""
    b = _bits("bits", bits)
    t = np.asarray(t, dtype=float)
    prev = int(b[0]) if initial is None else int(initial)
    if prev not in (0, 1):
        raise ValueError("initial must be 0 or 1")
    x = np.full(t.shape, float(prev))
    seq = np.concatenate([[prev], b])
    d = np.diff(seq)
    runs = run_lengths(b, prev)
    half = max(src.rise.half, src.fall.half) + max(map(abs, src.rise_run + src.fall_run))
    dt = t[1] - t[0] if t.size > 1 else 1.0
    for n in np.nonzero(d)[0]:
        edge, shift = (src.rise, src.rise_run) if d[n] > 0 else (src.fall, src.fall_run)
        tc = t0 + n * ui + edge.t50 + shift[runs[n] - 1]
        lo = int(np.searchsorted(t, tc - half - dt))
        hi = int(np.searchsorted(t, tc + half + dt))
        x[lo:hi] += d[n] * edge.e(t[lo:hi] - tc)
        x[hi:] += d[n]
    return x


def run_lengths(bits, initial):
    """For each bit n, the class (1..RUN_CLASSES) of the run of equal bits that ends at bit n - 1
    (the bits before the first count as `initial` held long)."""
    b = np.asarray(bits, dtype=int)
    out = np.empty(b.size, dtype=int)
    run = RUN_CLASSES
    prev = int(initial)
    for n, x in enumerate(b):
        out[n] = min(run, RUN_CLASSES)
        run = run + 1 if x == prev else 1
        prev = x
    return out


def edge_classes(t_cross, bits, t0, ui, t50, initial):
    """For crossings t_cross [s] of edges with middles near t0 + n ui + t50: the bit n of each and
    the run class before it; crossings with no edge of the sequence at their n are dropped."""
    b = np.asarray(bits, dtype=int)
    n = np.round((np.asarray(t_cross) - t0 - t50) / ui).astype(int)
    seq = np.concatenate([[int(initial)], b])
    ok = (n >= 0) & (n < b.size)
    ok[ok] = seq[n[ok] + 1] != seq[n[ok]]
    return n[ok], run_lengths(b, initial)[n[ok]], np.asarray(t_cross)[ok]


def fit_runs(near_of, src: Source, bits, t0, ui, target_r, target_f, level_r, level_f, t_win,
             initial=1, passes=4):
    """src with rise_run and fall_run set so that the model's own near pad, for the sequence bits
    (near_of(src) -> (t, v)), crosses level_r (level_f) at the mean delays target_r (target_f)
    [s, from each edge's grid time] for the edges after each run class. Classes with no edge
    in the window t_win = (t_a, t_b) keep the shift of the next shorter class."""
    if len(target_r) != RUN_CLASSES or len(target_f) != RUN_CLASSES:
        raise ValueError(f"fit_runs: the targets must hold {RUN_CLASSES} delays each")
    rr = np.zeros(RUN_CLASSES)
    ff = np.zeros(RUN_CLASSES)
    for _ in range(passes):
        s = dataclasses.replace(src, rise_run=tuple(rr), fall_run=tuple(ff))
        t, v = near_of(s)
        for shift, target, level, direction, edge in (
                (rr, target_r, level_r, True, s.rise), (ff, target_f, level_f, False, s.fall)):
            sgn = v - level
            neg = sgn < 0
            k = np.nonzero(neg[:-1] != neg[1:])[0]
            k = k[neg[k] == direction]
            tc = t[k] + (0 - sgn[k]) / (sgn[k + 1] - sgn[k]) * (t[k + 1] - t[k])
            tc = tc[(tc > t_win[0]) & (tc < t_win[1])]
            n, cls, tc = edge_classes(tc, bits, t0, ui, edge.t50, initial)
            for c in range(1, RUN_CLASSES + 1):
                sel = cls == c
                if sel.any():
                    shift[c - 1] += target[c - 1] - float(np.mean(tc[sel] - t0 - n[sel] * ui))
                elif c > 1:
                    shift[c - 1] = shift[c - 2]
    return dataclasses.replace(src, rise_run=tuple(float(x) for x in rr),
                               fall_run=tuple(float(x) for x in ff))


def incident_edge(t, v, ui, t_from):
    """(t20, t50, t80, v_before, v_incident) of the first edge of v after t_from, read as
    benches/model_tx.sp reads the pad: levels 40 ps before the first crossing of a quarter of the
    step and 2 UI after that crossing; crossings by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i0 = int(np.searchsorted(t, t_from))
    if i0 >= v.size - 2:
        raise ValueError("incident_edge: t_from lies at the waveform's end")
    v0 = v[i0]
    dev = np.abs(v[i0:] - v0)
    if dev.max() < 1e-6:
        raise ValueError("incident_edge: no edge after t_from")

    def cross(level, start):
        s = v[start:] - level
        idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
        if idx.size == 0:
            raise ValueError("incident_edge: the level is never crossed")
        k = start + int(idx[0])
        return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])

    # the first crossing of a quarter of the largest excursion (the incident step is at least
    # half of it), then the bench's rule: a quarter of the incident step
    k1 = i0 + int(np.argmax(dev >= 0.25 * dev.max()))
    lev = v0 + 0.5 * (v[k1] - v0)
    for _ in range(3):
        tr = cross(lev, i0)
        vb = float(np.interp(tr - 40e-12, t, v))
        vi = float(np.interp(tr + 2 * ui, t, v))
        lev = vb + 0.25 * (vi - vb)
    out = [cross(vb + k * (vi - vb), i0) for k in (0.2, 0.5, 0.8)]
    return out[0], out[1], out[2], vb, vi


def fit_source(near: gr.Response, vdd, r_s, tx_2080, tx_delay, ui, rising, shape="cosine"):
    """The Edge whose near-pad step (near: the response from the Thevenin source to the near pad,
    with the far end held at its rail) shows a 20-80 % time of tx_2080 [s] and its 50 % crossing
    tx_delay [s] after the edge's grid time. The grid of `near` must last a few UI past the edge."""
    g = near.grid
    t = g.t
    t_edge = 4 * ui                              # the grid time of the fitted edge
    if t[-1] < t_edge + 6 * ui:
        raise ValueError("fit_source: the grid is too short for the fit")

    def pad_of(edge):
        src = Source(rise=edge, fall=edge, r_s=r_s)
        x = source_x(t, [0, 1] if rising else [1, 0], t_edge - ui, ui, src)
        return gr.apply(near, vdd * x)

    def meas(t0100):
        e = Edge(t50=0.0, t0100=t0100, shape=shape)
        t20, t50, t80, _, _ = incident_edge(t, pad_of(e), ui, t_edge - 2 * ui)
        return t80 - t20, t50 - t_edge

    lo, hi = 0.5e-12, 2.0 * ui
    e_lo, e_hi = meas(lo)[0], meas(hi)[0]
    if not e_lo < tx_2080 < e_hi:
        raise ValueError(f"fit_source: a 20-80 % time of {tx_2080 * 1e12:.2f} ps is outside what "
                         f"the source can give through this load ({e_lo * 1e12:.2f} to "
                         f"{e_hi * 1e12:.2f} ps)")
    t0100 = brentq(lambda T: meas(T)[0] - tx_2080, lo, hi, xtol=1e-15)
    lag = meas(t0100)[1]
    return Edge(t50=tx_delay - lag, t0100=t0100, shape=shape)
