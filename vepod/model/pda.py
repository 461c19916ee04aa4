"""Peak distortion: the worst-case eye of a pulse response, the bathtub and the timing margin.

The CTLE's linear part (before its static curve g, vepod/model/ctle.py) sees, for sent bits b_n on
the grid n ui, at a time tau after bit 0's grid time,

    u(tau) = u0 + sum_n b_n P_n + sum_n |b_n - b_(n-1)| D_n                                [V]
    P_n = p(tau - n ui),   p(t) = S(t) - S(t - ui),   S = (S_r + S_f) / 2
    D_n = (S_r(tau - n ui) - S_f(tau - n ui)) / 2

where u0 is the level of a long run of zeros, S_r the response to one rising transition at time 0
(from u0 to u0 + swing) and S_f that of one falling transition, taken positive (from u0 + swing
down, read as swing minus the waveform). With equal edges D = 0 and this is the pulse response's
superposition; with unequal ones (the tx's rise is slower than its fall) the D terms couple
neighbouring bits, and the extremes are found exactly by dynamic programming over the bits
(state b_(n-1)):

    low1(tau)  = min over all sequences with b_0 = 1 of u(tau),   high0(tau) = max with b_0 = 0
    opening(tau) = g(low1) - g(high0)                                              (peak distortion)

g is monotone, so the extremes of y = g(u) are g of those of u. With D = 0 and g the identity the
opening is p_0 - sum over n != 0 of |p_n|, the textbook figure (main cursor less the ISI on each
side). Height: the largest opening; width: the span of tau around it with a positive opening,
its ends interpolated linearly (as vepod/measure/eye.py does for a folded waveform).

Bathtub: a slicer of threshold thr at phase tau errs on the worst pattern with
    BER_v(tau) = (Q((g(low1) - thr - dv1) / sigma_n) + Q((thr + dv0 - g(high0)) / sigma_n)) / 2
(Q the Gaussian tail, sigma_n the noise at the slicer's input, dv1 and dv0 a voltage budget on each
side), and a Gaussian sampling jitter of sigma_j spreads it over phase:
    BER(tau) = integral of BER_v(tau + j) N(j; 0, sigma_j) dj
This takes every bit as the worst pattern: a bound, not a rate (an estimate, with the noise and
jitter it assumes). width_at(ber) is the span of tau around the best with BER(tau) <= ber.

Edges that depend on the bits before them (worst_runs). A transmitter whose edge after a run of
k equal bits is moved by dr_k (rising) or df_k (falling) [s] (k = 1..RUNS, the last class "RUNS or
more") sends, for bits b_n, the superposition of its transitions

    u(tau) = u0 + b_before swing_dc + sum over rises at n of S_r(tau - n ui - dr_k(n))
                                    - sum over falls at n of S_f(tau - n ui - df_k(n))

with k(n) the length of the run that ends at bit n - 1 (the double-edge responses of
peak-distortion analysis, each edge its own response and its own timing), b_before the bit held
before the window since long (swing_dc the DC difference of the two held levels: a response that
has not settled by the grid's end would otherwise count a level held long as that response's
last value). S_r and S_f are kept
whole, with no window on their difference: this is exact for a linear chain. The extremes are
found exactly by dynamic programming over the bits with the state (last bit, its run's class):
2 RUNS states, each with the path that reaches it, so that each phase's worst sequence is
returned with its extreme (WorstRuns)."""
from __future__ import annotations

import dataclasses
import math

import numpy as np
from scipy.special import erfc

from vepod.measure.eye import open_span as measured_open_span

Q_1E12 = 7.034484  # Q(7.0345) = 1e-12


def q_tail(x) -> np.ndarray:
    """Q(x) = P(N(0,1) > x) = erfc(x / sqrt 2) / 2."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / math.sqrt(2.0))


@dataclasses.dataclass(frozen=True)
class Pulse:
    """The DQ bit's responses in the CTLE's linear domain on a uniform grid t [s] from bit 0's grid
    time: s_r, s_f (V, each rising from 0 to the swing), u0 (V), ui (s). t[0] must be 0 and the
    responses must have settled (to the swing) by the grid's end."""
    t: np.ndarray
    s_r: np.ndarray
    s_f: np.ndarray
    u0: float
    ui: float

    def __post_init__(self):
        t = np.asarray(self.t, dtype=float)
        if t.ndim != 1 or t.size < 16 or t[0] != 0:
            raise ValueError("Pulse: t must be a grid from 0 of at least 16 points")
        dt = np.diff(t)
        if np.any(dt <= 0) or np.max(np.abs(dt - dt[0])) > 1e-6 * dt[0]:
            raise ValueError("Pulse: t must be uniform")
        for n in ("s_r", "s_f"):
            a = np.asarray(getattr(self, n), dtype=float)
            if a.shape != t.shape or not np.all(np.isfinite(a)):
                raise ValueError(f"Pulse: {n} must be finite, on t")
        if not (math.isfinite(self.u0) and self.ui > 0):
            raise ValueError("Pulse: u0 must be finite and ui positive")
        if self.ui < 4 * dt[0]:
            raise ValueError("Pulse: the grid must resolve the UI")

    @property
    def swing(self) -> float:
        return float(0.5 * (self.s_r[-1] + self.s_f[-1]))

    def edge_window(self, t_end, t_taper) -> "Pulse":
        """The same pulse with D = (S_r - S_f)/2 kept to t_end [s] and taken to 0 over t_taper [s]
        after it (a raised cosine); S = (S_r + S_f)/2 is unchanged. The edges' difference is a
        short-time effect; where a static curve in the chain makes the two transitions' slow tails
        differ a little, that difference would add up over every bit of the window in extremes()
        (a few mV a bit), which superposition does not give a nonlinear chain."""
        if not (t_end > 0 and t_taper > 0):
            raise ValueError("edge_window: t_end and t_taper must be positive")
        t = np.asarray(self.t, dtype=float)
        w = np.ones_like(t)
        k = t > t_end
        w[k] = 0.5 * (1 + np.cos(np.pi * np.clip((t[k] - t_end) / t_taper, 0, 1)))
        s = 0.5 * (np.asarray(self.s_r) + np.asarray(self.s_f))
        d = 0.5 * (np.asarray(self.s_r) - np.asarray(self.s_f)) * w
        return Pulse(t=t, s_r=s + d, s_f=s - d, u0=self.u0, ui=self.ui)

    def _at(self, s, tq):
        tq = np.asarray(tq, dtype=float)
        return np.interp(tq, self.t, s, left=0.0, right=float(s[-1]))

    def p(self, tq) -> np.ndarray:
        """The pulse p(t) = S(t) - S(t - ui) at tq [s] (0 before t = 0)."""
        s = 0.5 * (self.s_r + self.s_f)
        return self._at(s, tq) - self._at(s, np.asarray(tq) - self.ui)

    def d(self, tq) -> np.ndarray:
        """D(t) = (S_r(t) - S_f(t)) / 2 at tq [s]."""
        return self._at(0.5 * (self.s_r - self.s_f), tq)

    def cursors(self, tau) -> tuple:
        """(n, P, D): bit indices n (bit 0 the sampled one; n < 0 earlier bits) and the arrays
        P[n] and D[n] (one row a phase in tau [s])."""
        tau = np.atleast_1d(np.asarray(tau, dtype=float))
        length = self.t[-1]
        n_lo = int(math.floor((tau.min() - length) / self.ui)) - 1
        n_hi = int(math.ceil(tau.max() / self.ui)) + 1
        n = np.arange(n_lo, n_hi + 1)
        tq = tau[:, None] - n[None, :] * self.ui
        return n, self.p(tq), self.d(tq)


RUNS = 5    # run classes of the edges' timing: 1, 2, 3, 4 and 5 or more equal bits before an edge


@dataclasses.dataclass(frozen=True)
class RunEdges:
    """A transmitter's responses with run-dependent edges (module's text): t [s] a uniform grid
    from the transition's grid time, s_r and s_f [V] (each rising from 0 to the swing; s_f the
    fall taken positive), u0 [V] the level of a long run of zeros, ui [s], and dr, df [s] the
    edges' shifts after a run of 1 .. RUNS bits (RUNS: that many or more), against s_r and s_f;
    swing_dc [V] the DC level of a long run of ones less u0 (None: the responses' last values)."""
    t: np.ndarray
    s_r: np.ndarray
    s_f: np.ndarray
    u0: float
    ui: float
    dr: tuple = (0.0,) * RUNS
    df: tuple = (0.0,) * RUNS
    swing_dc: float | None = None

    def __post_init__(self):
        Pulse(t=self.t, s_r=self.s_r, s_f=self.s_f, u0=self.u0, ui=self.ui)   # the same checks
        for n in ("dr", "df"):
            v = np.asarray(getattr(self, n), dtype=float)
            if v.shape != (RUNS,) or not np.all(np.isfinite(v)):
                raise ValueError(f"RunEdges: {n} must hold {RUNS} finite shifts")
            if np.any(np.abs(v) >= self.ui):
                raise ValueError(f"RunEdges: a shift in {n} reaches a UI")
        if self.swing_dc is not None and not (isinstance(self.swing_dc, float)
                                              and math.isfinite(self.swing_dc)):
            raise ValueError("RunEdges: swing_dc must be a finite number or None")

    @property
    def swing(self) -> float:
        """The held levels' difference: swing_dc, or the responses' last values' mean."""
        if self.swing_dc is not None:
            return float(self.swing_dc)
        return float(0.5 * (self.s_r[-1] + self.s_f[-1]))

    def _at(self, s, tq):
        return np.interp(tq, self.t, s, left=0.0, right=float(s[-1]))


@dataclasses.dataclass(frozen=True)
class WorstRuns:
    """worst_runs' answer, for each phase tau [s] (one row a phase): low1 and high0 [V] (the least u
    with the sampled bit a 1, the largest with it a 0, u0 included), and the sequences that give
    them: bits1, bits0 (rows of 0/1 over the bits n[0] .. n[-1], bit 0 the sampled one at index
    at), init1, init0 (the bit held long before n[0] in each)."""
    tau: np.ndarray
    n: np.ndarray
    low1: np.ndarray
    high0: np.ndarray
    bits1: np.ndarray
    bits0: np.ndarray
    init1: np.ndarray
    init0: np.ndarray

    @property
    def at(self) -> int:
        return int(np.nonzero(self.n == 0)[0][0])


def run_levels(edges: RunEdges, bits, initial, tau) -> np.ndarray:
    """u at tau [s] after the grid time of each bit of `bits` (bit i on i ui), sent after `initial`
    held long: the superposition of worst_runs (module's text) for one given sequence."""
    b = np.asarray(bits, dtype=int)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)) or initial not in (0, 1):
        raise ValueError("bits must be a non-empty sequence of 0/1 and initial 0 or 1")
    ui = edges.ui
    tau = np.atleast_1d(np.asarray(tau, dtype=float))
    out = np.full((b.size, tau.size), edges.u0 + initial * edges.swing)
    prev, run = int(initial), RUNS
    for j, x in enumerate(b):
        k = min(run, RUNS) - 1
        if x != prev:
            tq = tau[None, :] + (np.arange(b.size)[:, None] - j) * ui
            if x == 1:
                out += edges._at(edges.s_r, tq - edges.dr[k])
            else:
                out -= edges._at(edges.s_f, tq - edges.df[k])
            run = 1
        else:
            run += 1
        prev = int(x)
    return out if out.shape[1] > 1 else out[:, 0]


def worst_runs(edges: RunEdges, tau) -> WorstRuns:
    """The extremes of u over every sequence at each phase tau [s] (rising grid), by dynamic
    programming over the state (last bit, run class) (module's text), with the sequences."""
    tau = np.atleast_1d(np.asarray(tau, dtype=float))
    if tau.ndim != 1 or np.any(np.diff(tau) <= 0):
        raise ValueError("tau must be a rising grid of phases")
    ui = edges.ui
    n_lo = int(math.floor((tau.min() - edges.t[-1]) / ui)) - 1
    n_hi = int(math.ceil(tau.max() / ui)) + 1
    n = np.arange(n_lo, n_hi + 1)
    ns = 2 * RUNS                                     # state b * RUNS + (k - 1)
    m = tau.size
    out = {}
    for sign, b0 in ((1.0, 1), (-1.0, 0)):
        cost = np.full((ns, m), np.inf)
        cost[RUNS - 1] = 0.0                          # a long run of zeros before n[0]
        cost[2 * RUNS - 1] = sign * edges.swing       # or of ones
        start = cost.copy()
        back = np.zeros((n.size, ns, m), dtype=np.int8)
        for i, nn in enumerate(n):
            rise = np.stack([edges._at(edges.s_r, tau - nn * ui - edges.dr[k]) for k in range(RUNS)])
            fall = np.stack([edges._at(edges.s_f, tau - nn * ui - edges.df[k]) for k in range(RUNS)])
            new = np.full((ns, m), np.inf)
            arg = np.zeros((ns, m), dtype=np.int8)
            for b in ((b0,) if nn == 0 else (0, 1)):
                for s in range(ns):
                    pb, k = divmod(s, RUNS)
                    if b == pb:
                        to, c = b * RUNS + min(k + 1, RUNS - 1), cost[s]
                    else:
                        to = b * RUNS
                        c = cost[s] + sign * (rise[k] if b == 1 else -fall[k])
                    better = c < new[to]
                    new[to] = np.where(better, c, new[to])
                    arg[to] = np.where(better, s, arg[to])
            cost, back[i] = new, arg
        end = np.argmin(cost, axis=0)
        val = sign * cost[end, np.arange(m)] + edges.u0
        bits = np.zeros((m, n.size), dtype=np.int8)
        st = end.copy()
        for i in range(n.size - 1, -1, -1):
            bits[:, i] = st // RUNS
            st = back[i, st, np.arange(m)]
        init = (st // RUNS).astype(np.int8)
        if not np.all(start[st, np.arange(m)] < np.inf):
            raise RuntimeError("worst_runs: a path does not start from a held level")
        out[b0] = (val, bits, init)
    return WorstRuns(tau=tau, n=n, low1=out[1][0], high0=out[0][0], bits1=out[1][1],
                     bits0=out[0][1], init1=out[1][2], init0=out[0][2])


def extremes(n, P, D):
    """(low1, high0) for each row (phase) of cursor arrays P and D over bits n (module's text):
    the least u with b_0 = 1 and the largest with b_0 = 0, less u0. Bits run from n[0] (the
    earliest) to n[-1]; the bit before n[0] may be either."""
    P = np.atleast_2d(P)
    D = np.atleast_2d(D)
    if P.shape != D.shape or P.shape[1] != len(n):
        raise ValueError("extremes: P and D must be (phases, bits) on n")
    i0 = int(np.nonzero(np.asarray(n) == 0)[0][0])

    def run(sign, b0):
        # best[s] = best (sign * cost) so far with the last bit s
        best = np.zeros((P.shape[0], 2))
        for i in range(P.shape[1]):
            allowed = (b0,) if i == i0 else (0, 1)
            new = np.full_like(best, np.inf)
            for b in allowed:
                for s in (0, 1):
                    c = best[:, s] + sign * (b * P[:, i] + abs(b - s) * D[:, i])
                    new[:, b] = np.minimum(new[:, b], c)
            best = new
        return sign * np.min(best, axis=1)

    return run(1.0, 1), run(-1.0, 0)


@dataclasses.dataclass(frozen=True)
class PdaEye:
    """The peak-distortion eye: phases tau [s], the levels g(low1), g(high0) [V] there, and the
    height [V], width [UI], best phase tau_best and the open span's ends [s]."""
    tau: np.ndarray
    low1: np.ndarray
    high0: np.ndarray
    height: float
    width_ui: float
    tau_best: float
    tau_lo: float
    tau_hi: float

    @property
    def centre(self) -> float:
        """The middle of the open span [s]."""
        return 0.5 * (self.tau_lo + self.tau_hi)


def open_span(x, y):
    """(best index, x_lo, x_hi): the largest y, the middle of its plateau, and the span around it
    where y > 0 with linearly interpolated ends (vepod/measure/eye.py's open_span, the lane's
    eye's own rule). Raises when nothing opens or the span reaches an end of x."""
    y = np.asarray(y, dtype=float)
    return measured_open_span(x, y, 1e-12 * max(1.0, abs(float(np.max(y)))))


def pda_eye(pulse: Pulse, g, tau) -> PdaEye:
    """The peak-distortion eye over phases tau [s] (rising), through the static curve g."""
    tau = np.asarray(tau, dtype=float)
    if tau.ndim != 1 or tau.size < 4 or np.any(np.diff(tau) <= 0):
        raise ValueError("tau must be a rising grid of phases")
    n, P, D = pulse.cursors(tau)
    lo, hi = extremes(n, P, D)
    low1 = g(pulse.u0 + lo)
    high0 = g(pulse.u0 + hi)
    op = low1 - high0
    best, x_lo, x_hi = open_span(tau, op)
    return PdaEye(tau=tau, low1=low1, high0=high0, height=float(op[best]),
                  width_ui=(x_hi - x_lo) / pulse.ui, tau_best=float(tau[best]),
                  tau_lo=x_lo, tau_hi=x_hi)


def ber_v(eye: PdaEye, thr, sigma_n, dv1=0.0, dv0=0.0) -> np.ndarray:
    """The worst-pattern error rate at each phase of eye for a threshold thr [V] (module's text)."""
    if not sigma_n > 0:
        raise ValueError("sigma_n must be positive")
    return 0.5 * (q_tail((eye.low1 - thr - dv1) / sigma_n)
                  + q_tail((thr + dv0 - eye.high0) / sigma_n))


def with_jitter(tau, ber, sigma_j) -> np.ndarray:
    """BER(tau) spread by a Gaussian jitter of sigma_j [s] (tau uniform); beyond the grid's ends the
    rate is taken as its end values."""
    tau = np.asarray(tau, dtype=float)
    ber = np.asarray(ber, dtype=float)
    if not sigma_j > 0:
        return ber.copy()
    dt = tau[1] - tau[0]
    k = int(math.ceil(8 * sigma_j / dt))
    j = np.arange(-k, k + 1) * dt
    w = np.exp(-0.5 * (j / sigma_j) ** 2)
    w /= w.sum()
    padded = np.concatenate([np.full(k, ber[0]), ber, np.full(k, ber[-1])])
    return np.convolve(padded, w[::-1], mode="valid")


def width_at(tau, ber, target, ui) -> tuple:
    """(width [UI], tau_lo, tau_hi): the span around the lowest BER where BER <= target, its ends
    interpolated in log10(BER); (0, nan, nan) when the BER never reaches target."""
    tau = np.asarray(tau, dtype=float)
    lb = np.log10(np.maximum(np.asarray(ber, dtype=float), 1e-300))
    y = math.log10(target) - lb
    if not np.max(y) > 0:
        return 0.0, math.nan, math.nan
    _, lo, hi = open_span(tau, y)
    return (hi - lo) / ui, lo, hi


def sequence_levels(pulse: Pulse, g, bits, tau) -> np.ndarray:
    """y = g(u) at tau [s] after each bit's grid time, for the sequence `bits` sent after a long run
    of zeros (the same superposition as extremes(), for one given sequence)."""
    b = np.asarray(bits, dtype=int)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be a non-empty sequence of 0/1")
    prev = np.concatenate([[0], b[:-1]])
    k = np.arange(b.size)
    tq = tau + (k[:, None] - k[None, :]) * pulse.ui       # sample of bit i, contribution of bit j
    u = pulse.u0 + pulse.p(tq) @ b + pulse.d(tq) @ np.abs(b - prev)
    return g(u)


def eye_of_levels(levels, bits) -> float:
    """The inner opening of sampled levels: the lowest 1 less the highest 0."""
    b = np.asarray(bits, dtype=int)
    lv = np.asarray(levels, dtype=float)
    if lv.shape != b.shape or not (b == 1).any() or not (b == 0).any():
        raise ValueError("levels and bits must match, with both values among the bits")
    return float(np.min(lv[b == 1]) - np.max(lv[b == 0]))
