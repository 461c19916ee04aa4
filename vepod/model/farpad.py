"""DQ's far pad for the loops' decisions: the superposition of every bit sent, over the channel's
whole tail, with the tx's run-dependent edges.

The channel is linear and the tx is a Thevenin source whose edges are its long-run edges' shapes,
each moved by the run before it (vepod/model/driver.py), so for bits b_n sent on the grid n ui
the far pad at a time t after bit 0's grid time is, with ideal rails, exactly

    v(t) = u0 + sum_n b_n p(t - n ui) + sum_n e_(j_n)(t - n ui)                             [V]
    p(t) = S(t) - S(t - ui),   S = (S_r + S_f) / 2
    e_(rise,k)(t) = S_r(t - dr_k) - S(t),   e_(fall,k)(t) = S(t) - S_f(t - df_k)

where u0 is the far pad's DC level of a long run of zeros, S_r and S_f its responses to a long
run's rising and falling edge (each from 0 to the swing, from the edge's grid time, S = 0 before
it), j_n the kind of bit n's edge (none; a rise or a fall after a run of k = 1 .. RUNS equal bits,
the last class RUNS or more: kinds()) and dr_k, df_k that edge's shift against the long run's
(pda.RunEdges' terms, which the worst case takes the same way: pda.run_levels). With equal edges
and no shifts e = |b_n - b_(n-1)| D, pda's module text.

Memory. The channel's skin-effect tail is long (the model at tt on tests/cases/model/
figures_tt.json: the far pad's step is 12.4 mV short of its DC swing 64 UI after the edge,
2.26 mV after 1024 UI and 0.15 mV after 16384 UI), so p is kept to TAIL_UI, each term on the
finest grid it needs:
- lags 0 .. EDGE_UI: each bit's p and e whole, at each of the grid's PER_UI phases of a UI (but
  for the first lags, the channel's delay, where they are below QUIET_V);
- lags EDGE_UI + 1 .. FAR_UI: each bit's p and its edge's time term (below), at the start of the
  row and of the next one, along the line between (the curvature of p across a UI: 10 uV at most
  on a held level at tt);
- lags FAR_UI + 1 .. TAIL_UI: the same, with the edges' shifts by their runs left out (c alone),
  counted in blocks of FAR_BLOCK bits against the kernels' mean over each block (p changes by
  2 % across one), on every FAR_EVERY-th row and along the line between rows (the bit that enters
  them moves the far pad by p at FAR_UI + 1, 1.7 uV at tt);
- beyond TAIL_UI the rest of p, swing - S(TAIL_UI ui), on the share of 1s among the oldest REST_UI
  bits (a level held since longer, or a pattern's mean).
Beyond EDGE_UI each edge's response is the mean step's moved by the edge's own time against it,
to first order:
    e_j(t) = -s_j delta_j S'(t),   delta_(rise,k) = c + dr_k,   delta_(fall,k) = -c + df_k
with s_j = +1 for a rise and -1 for a fall and c = (c_r - c_f) / 2, half the long-run rising
edge's first moment less the falling one's (driver.TableEdge.moment; at tt c = -5.3 ps, and the
exact e of every class lies within 2 uV of this from 24 UI on). S is the fine steps' (the
model's grid, as the pulses and the worst case take it) to JOIN_UI and a run of the mean step on
ui / 2 beyond (LaneModel._far_tail), which meet within 30 uV there; p's first lag beyond JOIN_UI
is taken across the two, so that p sums to the slow run's step. Against the far pad's cyclic
steady state in closed form (LinkModel.dq_far_cyclic) the superposition of a long PRBS7 stream
lies within 0.06 mV at every point of its grid at tt (tests/test_model_farpad.py holds it to
0.1 mV).
rows() needs TAIL_UI + 1 bits before its first row; the caller gives the line's earlier level
there.

The waveform (rows()) is the far pad on rows of the grid: row r holds t = r ui + phi ui / PER_UI
for the phases phi = 0 .. PER_UI - 1, as the model's own grid holds it (vepod/model/grid.py).
"""
from __future__ import annotations

import dataclasses
import math

import numpy as np
from numpy.lib.stride_tricks import as_strided

from .pda import RUNS

PER_UI = 64            # the model's grid: points a UI (vepod/model/grid.py, SAMPLES_PER_UI)
EDGE_UI = 24           # lags [UI] to which each edge's own response is kept whole, at every phase
JOIN_UI = 200          # lag [UI] from which S is the slow tail's step (the fine steps reach 256 UI)
FAR_UI = 1024          # lags [UI] to which each row's bits are its own (the far ones: linear)
TAIL_UI = 16384        # lags [UI] to which p is kept (the step's tail: the module's text)
FAR_EVERY = 32         # rows between two on which the far bits are taken (linear between)
FAR_BLOCK = 16         # the far bits are counted in blocks of this many, against p's mean there
QUIET_V = 1e-6         # V: the fine kernels below this at the first lags (the channel's delay;
                       # the fine steps' numerical floor there: 0.15 uV at tt)
REST_UI = 512          # the oldest bits whose share of 1s takes the rest beyond TAIL_UI
SETTLED_V = 0.5e-3     # V: how near its DC swing the step must lie after TAIL_UI (the rest is
                       # taken on the oldest bits' share of 1s: the module's text)
N_KINDS = 2 * RUNS + 1
N_STATES = N_KINDS + 1  # a bit's state: its kind, or N_KINDS for a 1 with no edge (a 0: kind 0)


def _kind_of_code() -> np.ndarray:
    """The kind (kinds()) of bit n for each code sum_i b_(n-i) 2^i, i = 0 .. RUNS: the bit and the
    RUNS bits before it."""
    out = np.zeros(1 << (RUNS + 1), dtype=np.int64)
    for code in range(out.size):
        b = [(code >> i) & 1 for i in range(RUNS + 1)]       # b[0] the bit, b[i] i bits before
        if b[0] != b[1]:
            run = 1
            while run < RUNS and b[run + 1] == b[1]:
                run += 1
            out[code] = run if b[0] == 1 else RUNS + run
    return out


KIND_OF_CODE = _kind_of_code()


def _codes(b) -> np.ndarray:
    """sum_i b_(n-i) 2^i (i = 0 .. RUNS) for each bit of b (int8 0/1), bits[0] held before it."""
    n = b.size
    held = np.concatenate([np.full(RUNS, b[0], dtype=np.uint8), b.view(np.uint8)])
    code = held[RUNS:].copy()
    for i in range(1, RUNS + 1):
        code |= held[RUNS - i:RUNS - i + n] << i
    return code


def _windows(a, first, count, width) -> np.ndarray:
    """The rows a[first + i : first + i + width], i = 0 .. count - 1, as a view (no copy)."""
    if first < 0 or first + count + width - 1 > a.size:
        raise ValueError("a window reaches past the array")
    return as_strided(a[first:], shape=(count, width), strides=(a.strides[0], a.strides[0]),
                      writeable=False)


def kinds(bits) -> np.ndarray:
    """j_n for each bit of `bits` (0/1): 0 no edge, k a rise after a run of k equal bits, RUNS + k
    a fall after a run of k (k = 1 .. RUNS, the last class RUNS or more; pda.RUNS); before bits[0]
    the line holds bits[0] long (driver.run_lengths' classes)."""
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be a non-empty sequence of 0/1")
    return KIND_OF_CODE[_codes(b.astype(np.int8))]


@dataclasses.dataclass(frozen=True)
class FarPad:
    """The far pad's superposition (module's text), ready for rows(): ui [s], u0 [V], and the
    kernels, earliest lag first (as a window of bits meets them): fine (lags, N_STATES, PER_UI),
    b p + e_j of a bit in each state at lags EDGE_UI .. quiet at each phase (the lags below quiet,
    the channel's delay, hold none above QUIET_V); near (4, n) of
    a bit at the row's start and at the next row's, then of its edge's s_j delta_j [s] at both,
    at lags FAR_UI .. EDGE_UI + 1; far (4, n) the same of a bit and of its edge (|b_n -
    b_(n-1)|, c alone) at lags TAIL_UI .. FAR_UI + 1, each the mean over a block of FAR_BLOCK;
    rest (2,) p's sum beyond TAIL_UI at both;
    s_delta (N_KINDS,) s_j delta_j [s] of each kind (0 for none)."""
    ui: float
    u0: float
    quiet: int
    fine: np.ndarray
    near: np.ndarray
    far: np.ndarray
    rest: np.ndarray
    s_delta: np.ndarray

    @classmethod
    def from_steps(cls, ui, u0, swing, s_r, s_f, s_tail, dt_tail, dr, df, c_half) -> "FarPad":
        """The far pad's kernels from its steps: s_r, s_f [V] the responses to a long run's rising
        and falling edge on the grid ui / PER_UI from the edge's grid time, over JOIN_UI + 1 UI at
        least; s_tail [V] the mean step S on a grid of dt_tail [s] from the same time, over
        TAIL_UI + 1 UI at least (read from JOIN_UI on), which must have settled there to within
        SETTLED_V of swing [V], the DC levels' difference; u0 [V] the long run of zeros' level;
        dr, df [s] the edges' shifts after a run of 1 .. RUNS bits against the long run's;
        c_half [s] the long-run rising edge's first moment less the falling one's, halved."""
        per = PER_UI
        dt = ui / per
        s_r = np.asarray(s_r, dtype=float)
        s_f = np.asarray(s_f, dtype=float)
        s_tail = np.asarray(s_tail, dtype=float)
        n_fine = (JOIN_UI + 1) * per
        if s_r.ndim != 1 or s_r.shape != s_f.shape or s_r.size < n_fine:
            raise ValueError(f"the far steps must be two arrays of {n_fine} points or more")
        if not dt_tail > 0 or s_tail.ndim != 1 or (s_tail.size - 1) * dt_tail < (TAIL_UI + 1) * ui:
            raise ValueError(f"the tail's step must reach {TAIL_UI + 1} UI")
        for name, a in (("s_r", s_r), ("s_f", s_f), ("s_tail", s_tail)):
            if not np.all(np.isfinite(a)):
                raise ValueError(f"{name} holds a value that is not finite")
        for name, d in (("dr", dr), ("df", df)):
            if len(d) != RUNS or not all(math.isfinite(float(x)) for x in d):
                raise ValueError(f"{name} must hold {RUNS} finite shifts")
        if not (math.isfinite(u0) and math.isfinite(swing) and math.isfinite(c_half) and ui > 0):
            raise ValueError("u0, swing and c_half must be finite and ui positive")
        tt = np.arange(s_tail.size) * dt_tail
        s_end = float(np.interp(TAIL_UI * ui, tt, s_tail))
        if not abs(s_end - swing) <= SETTLED_V:
            raise ValueError(f"the far pad's step lies {abs(s_end - swing) * 1e3:.2f} mV from its "
                             f"DC swing after {TAIL_UI} UI: the tail has not settled")
        t = np.arange(s_r.size) * dt
        s_fine = 0.5 * (s_r + s_f)
        ds_fine = np.gradient(s_fine, dt)
        ds_tail = np.gradient(s_tail, dt_tail)
        join = JOIN_UI * ui

        def at(x, tq):                              # 0 before the edge's grid time
            return np.interp(tq, t, x, left=0.0)

        def s_all(tq):                              # the fine step, then the tail's
            return np.where(tq < join, at(s_fine, tq), np.interp(tq, tt, s_tail))

        def ds_all(tq):
            return np.where(tq < join, np.interp(tq, t, ds_fine), np.interp(tq, tt, ds_tail))

        def p(lag, ph):                             # p at lags (rows) and phases [s] (columns)
            tq = lag[:, None] * ui + ph[None, :]
            return s_all(tq) - s_all(tq - ui)

        def kd(lag, ph):                            # -S' there
            return -ds_all(lag[:, None] * ui + ph[None, :])

        # fine: bits and edges of lags EDGE_UI .. 0, at every phase
        ph = np.arange(per) * dt
        lag = np.arange(EDGE_UI, -1, -1)
        te = lag[:, None] * ui + ph[None, :]
        pl = p(lag, ph)
        fine = np.zeros((lag.size, N_STATES, per))           # a state's p and e at each lag
        fine[:, N_KINDS] = pl                                 # a 1, no edge
        for k in range(RUNS):
            fine[:, 1 + k] = pl + at(s_r, te - dr[k]) - at(s_fine, te)
            fine[:, 1 + RUNS + k] = at(s_fine, te) - at(s_f, te - df[k])
        # near and far: at the row's start and the next row's
        ph = np.array([0.0, ui])
        lag = np.arange(FAR_UI, EDGE_UI, -1)
        near = np.concatenate([p(lag, ph).T, kd(lag, ph).T])
        lag = np.arange(TAIL_UI, FAR_UI, -1)
        far = np.concatenate([p(lag, ph).T, c_half * kd(lag, ph).T])
        far = far.reshape(4, -1, FAR_BLOCK).mean(axis=2)
        loud = np.nonzero(np.max(np.abs(fine), axis=(1, 2)) >= QUIET_V)[0]
        quiet = int(EDGE_UI - loud[-1]) if loud.size else EDGE_UI + 1
        fine = fine[:EDGE_UI - quiet + 1]
        rest = swing - s_all(TAIL_UI * ui + ph)
        s_delta = np.zeros(N_KINDS)
        s_delta[1:1 + RUNS] = [c_half + float(x) for x in dr]
        s_delta[1 + RUNS:] = [c_half - float(x) for x in df]
        return cls(ui=float(ui), u0=float(u0), quiet=quiet, fine=fine, near=near, far=far,
                   rest=rest, s_delta=s_delta)

    def rows(self, bits, r0) -> np.ndarray:
        """The far pad [V] on rows r0 .. len(bits) - 1 (row r: r ui + phi ui / PER_UI after bit 0's
        grid time, phi = 0 .. PER_UI - 1; one row a line) for `bits` (0/1, bit n on n ui), r0 at
        least TAIL_UI + 1 (the module's text): u0; each row's bits and edges of lags to EDGE_UI
        against their kernels at each phase; those of lags to FAR_UI at the row's start and the
        next row's, along the line between; the far ones, lags to TAIL_UI and the rest beyond,
        the same on every FAR_EVERY-th row and the last, along the line between the rows."""
        b = np.asarray(bits)
        n = b.size if b.ndim == 1 else 0
        if isinstance(r0, bool) or not isinstance(r0, (int, np.integer)) \
                or not TAIL_UI < r0 < n:
            raise ValueError(f"the first row must lie more than {TAIL_UI} bits after the first "
                             f"bit and before the last, is {r0!r} of {n}")
        if not np.all((b == 0) | (b == 1)):
            raise ValueError("bits must hold only 0 and 1")
        return self._rows(b.astype(np.int8), r0)

    def _rows(self, b, r0) -> np.ndarray:
        """rows() for bits already checked, as int8."""
        n = b.size
        bf = b.astype(float)
        count = n - r0
        # the states (kinds and levels) of the bits of lags to FAR_UI (from the RUNS before them)
        lo = r0 - FAR_UI
        kind = KIND_OF_CODE[_codes(b[lo - RUNS:])[RUNS:]]
        state = kind + N_KINDS * ((kind == 0) & (b[lo:] == 1))
        k = self.fine.shape[0]                         # lags EDGE_UI .. quiet
        lags = np.arange(k) * N_STATES + _windows(state, FAR_UI - EDGE_UI, count, k)
        fine = np.einsum("ijk->ik", np.take(self.fine.reshape(-1, PER_UI), lags, axis=0))
        # the near bits (lags to FAR_UI): each row a window, the kernels along them
        width = FAR_UI - EDGE_UI
        a, sd = bf[lo:lo + count + width - 1], self.s_delta[kind][:count + width - 1]
        ends = np.stack([np.correlate(a, self.near[k], "valid")
                         + np.correlate(sd, self.near[2 + k], "valid") for k in (0, 1)], axis=1)
        # the far bits and edges on every FAR_EVERY-th row from r0 and one at or past the last
        # (its far bits are sent), in blocks counted once, along the line between the rows
        step = -(-(n - 1 - r0) // FAR_BLOCK) * FAR_BLOCK
        at = np.unique(np.append(np.arange(r0, r0 + step, FAR_EVERY), r0 + step))
        lo = r0 - TAIL_UI
        hi = r0 + step - FAR_UI
        ones = bf[lo:hi].reshape(-1, FAR_BLOCK) @ np.ones(FAR_BLOCK)
        edges = np.abs(np.diff(bf[lo - 1:hi])).reshape(-1, FAR_BLOCK) @ np.ones(FAR_BLOCK)
        far = np.empty((at.size, 2))
        blocks = (TAIL_UI - FAR_UI) // FAR_BLOCK
        for i, r in enumerate(at):
            q = (r - r0) // FAR_BLOCK
            share = bf[r - TAIL_UI:r - TAIL_UI + REST_UI].sum() / REST_UI
            far[i] = self.far[:2] @ ones[q:q + blocks] + self.far[2:] @ edges[q:q + blocks] \
                + share * self.rest
        rr = np.arange(r0, n)
        ends = ends + np.stack([np.interp(rr, at, far[:, k]) for k in (0, 1)], axis=1)
        ph = np.arange(PER_UI) / PER_UI
        return self.u0 + fine + ends[:, :1] * (1 - ph) + ends[:, 1:] * ph
