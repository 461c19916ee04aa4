"""LaneModel: the model of one DQ bit of the lane, as the lane and blocks benches call it.

    m = LaneModel(figures, settings)          # BlockFigures of a corner, LaneSettings
    m.pulse_response(codes)      the pulse at the CTLE output (small signal) and its cursors
    m.eye_pda(codes)             the worst-case (peak-distortion) eye (pda.PdaEye), ideal rails
    m.worst_patterns(codes)      the sequences that set it at its best phase (WorstPattern: one, zero)
    m.eye_pulse(codes)           the eye of the pulse's superposition: the model's timing
                                 reference (not a worst case)
    m.far_pad(u, w)              DQ's far pad for the loops' decisions (vepod/model/farpad.py)
    m.eye_worst(codes)           (height_v, width_ui): the worst case less the bounce's budget
    m.eye_same_bits(codes, bits) (height_v, width_ui, fold): the model's waveform for the lane's
                                 sent bits, folded by vepod.measure.eye as benches/lane/lane.py folds
                                 the lane's (its best phase against the even clock edge in fold)
    m.margins_same_bits(codes, bits)  each slicer's sampling margin on those bits
                                 (vepod.measure.margin), as lane.py measures the lane's
    m.timing_margin_ui(codes)    the stretch row's estimate; m.timing_budget(codes) its terms
    m.bathtub(codes)             BER against sampling phase for each slicer
    m.bounce(codes, bits)        the bounce figures, with the names the lane prints
    m.bounce_budget(codes)       the budget, each term the worst over the neighbours' patterns
    m.worst_neighbours(codes)    the neighbours' pattern that sets its timing term
    m.best_strobe(codes)         the strobe code that puts both slicers' sampling instants nearest
                                 the eye's centre
The runs and eyes of the same bits take the neighbours' pattern (settings.NEIGHBOUR_PATTERNS:
their own PRBS7 phases by default, all in phase with DQ, all inverted).
codes = (u, w, boost, vref, trim_e, trim_o, strobe) for the bit (settings.Codes).

Timing. Bit n's grid time is t_grid(n) = data_change + dq_launch + n ui (settings). The pulse's
phases tau are times after a bit's grid time; the centre tau_c of the pulse's superposed eye
(eye_pulse: the middle of its open span) places bit n's eye at t_grid(n) + tau_c. A slicer's sampling instant is its
clock edge plus slicer_aperture; decision k takes the bit whose eye centre is nearest its
sampling instant. The strobe's clock edges come from DQS through the channel (vepod/model/link.py)
with DQS alone switching on the package supplies (its own bounce; the byte's, which is not
periodic, is in the budget), so best_strobe and LoopModel need no bit stream.

Worst case (eye_pda). The DQ bit's rising and falling responses at the CTLE output, each from a
long run, through the chain's linear part (the static curve's slope at 0, then H_n), with the
tx's edges moved by the run before them (its data-dependent timing, vepod/model/driver.py's
rise_run and fall_run): the double-edge responses of peak-distortion analysis. Superposed, they
are exact for that linear chain, so their whole difference is kept, with no window; at each
phase pda.worst_runs finds, by dynamic programming, the sequence with the least 1 and the one
with the largest 0. Each of those sequences is then run through the whole chain (the static
curve before H_n, as every waveform of the model), and its output at that phase is the worst
case's level there. At the best phase the two sequences are then searched locally through the
whole chain (_flip_search): one bit at a time among the FLIP_BEFORE before the sampled one and
those after it, each change kept when it pushes the level further (by more than FLIP_MIN_V), for
up to FLIP_PASSES passes; a sequence so found is then run at every phase and taken at each phase
where it lies further than that phase's own (else the best phase stepped on by one grid point a
search, ui/64, to a neighbour still holding the linear part's sequence, and at tt on the block
figures with the slice's pad capacitances four searches ended on a phase not searched, its 0
2.2 mV short of the worst: docs/notes/model-pad-capacitance.md); where the opening's best phase
then moves, the new one is searched as well (FLIP_PHASES at most). The linear part's extremes and the whole chain's part where the chain
is not linear in the bits: the boost's two sides (vepod/model/ctle.py) cut a fall's excursion more
than a rise's, so at tt, code 3, the linear part's highest 0 came after a 1 while the whole chain
put the same 0 after a 0 about 10 mV higher (the note "Model: the boost's two sides"). The curve
compresses the upper levels more than the lower (its slope at tt,
code 3: 0.61 at the low pad level, 0.50 at the high), so superposing responses taken through it
would carry that difference in every past transition's slow tail, whatever level the line sits
at when the bit is sampled; the linear part's superposition has no such term. A check that the
sequences found are the worst for the whole chain too: no one bit changed in them lowers the
opening by more than 0.5 mV (tests/test_model_lane_worst.py). The check against the transistors
is the lane bench's pattern setting (make worst-patterns, docs/worst-patterns.md).

Budget. The byte's bounce is a budget term, in voltage and in time: from the run of the lane's
bits with bounce against the same run with ideal rails, at the eye's best phase, dv1 = the
largest fall of a 1 and dv0 the largest rise of a 0 (V), and dt = the spread (latest minus
earliest) of the shift of the CTLE output's crossings of the slicer threshold (s). Each term is
the largest over the neighbours' patterns, launched with DQ's transmit latency so that they switch
with DQ at the pads (LinkModel.neighbour_delay_s): their own PRBS7 phases (the lane's default),
all in phase with DQ and all inverted (the byte's worst switching), the last two also at the
skews SKEWS_UI against DQ (-1 to +1 UI in quarter UI); bounce_budget names the pattern and the
skew that set each. eye_worst subtracts dv1 + dv0 from the worst case's height and dt from its
width. The timing margin (the specification's stretch row) is the width at BER 1e-12 of the
bathtub (Gaussian jitter 0.01 UI rms, noise 1 mV rms, the worst case's levels at every phase:
pda.py), less the timing budget: dt, the even/odd sampling skew (one strobe code serves both
slicers: |clk_o - clk_e - ui| at the lane's code), and half the largest strobe step (the code's
quantisation). An estimate: it rests on those assumptions.
"""
from __future__ import annotations

import dataclasses
import functools
import typing

import numpy as np

from vepod.measure.eye import Eye, eye as fold_eye
from vepod.measure.edges import nearest_offsets
from vepod.measure.margin import slicer_margins

from . import farpad
from . import pda
from . import receiver as rcv
from .channel import ChannelSpec
from .figures import BlockFigures
from .link import LinkModel, LinkRun, crossings, prbs_start
from .settings import NEIGHBOUR_PATTERNS, VREF_RESET, Codes, LaneSettings

N_PHASE = 64                  # the lane's fold: phases a UI (benches/lane/lane.py, measure)
LAGS = range(0, 4)            # the lane's fold: lags searched from t_ref = t_cmp0 - 2 ui
PULSE_UI = 64                 # UI of the pulse's grid (its responses settle well within)
PULSE_LEAD = 4                # UI before the pulse's transition
PULSE_TAIL = 4                # UI simulated past the pulse's grid and cut off
WORST_UI = 256                # UI of the worst case's responses: the channel's skin-effect tail is
                              # long (at tt the CTLE output's step is 2.2 % short of its DC swing at
                              # 64 UI, 0.6 % at 256 UI), and the held levels are the DC ones
TAIL_PER_UI = 2               # points a UI of the far pad's slow tail (_far_tail)
TAIL_MEMORY_UI = 32768        # UI by which the slow tail's FFT period outlasts its run
TAIL_END_UI = 256             # UI of the slow tail's run past farpad.TAIL_UI (at ui/2 its last
                              # UI ring by the grid's taper: 0.2 uV 64 UI before its end, 4 nV
                              # 256 UI before it, at tt)
SKEWS_UI = tuple(k / 4 for k in range(-4, 5))   # the neighbours' skews against DQ at the pads
                              # that the budget takes its worst over (in_phase and inverted)
FLIP_BEFORE = 16              # bits before the sampled one that the worst case's local search
                              # changes (with every bit after it)
FLIP_PASSES = 3               # passes of that search at most
FLIP_PHASES = 4               # best phases searched at most (each new best phase is searched)
FLIP_MIN_V = 1e-6             # V: the least move of a level that a change must give to be kept
EDGE_UI = 3                   # UI after the pulse's peak that its two edges' difference is kept
                              # (the pulse; the worst case keeps the whole difference)
JITTER_UI = 0.01              # the stretch row's assumptions
NOISE_V = 1e-3
BER_TARGET = 1e-12


@dataclasses.dataclass(frozen=True)
class PulseResponse:
    """The pulse at the CTLE output (the mean of the rising and falling transitions' responses
    through the chain, pda.Pulse.p): t [s] from the bit's grid time, v [V]; its peak-distortion
    centre t_main [s] and the cursors there
    (cursors[k] at t_main + (k - main) ui; k = main is the main cursor)."""
    t: np.ndarray
    v: np.ndarray
    ui: float
    t_main: float
    cursors: np.ndarray
    main: int


@dataclasses.dataclass(frozen=True)
class WorstPattern:
    """One side of the worst case at a phase: bits (0/1; the sampled bit at index at), the bit
    held long before bits[0] (initial), the phase tau_s [s] after the sampled bit's grid time,
    and the model's CTLE output there level_v [V] (ideal rails)."""
    bits: np.ndarray
    at: int
    initial: int
    tau_s: float
    level_v: float


class SameBits(typing.NamedTuple):
    height_v: float
    width_ui: float
    fold: "Fold"


@dataclasses.dataclass(frozen=True)
class Fold:
    """The folded same-bits eye, as lane.py holds it: tu, vu (the CTLE output resampled at ui/64
    from t_ref - ui), t_ref [s], ui [s], the vepod.measure Eye, phase_ui (best phase against the
    even clock edge t_cmp0, the lane's ctle_eye_phase_ui), and the bits compared."""
    tu: np.ndarray
    vu: np.ndarray
    t_ref: float
    ui: float
    eye: Eye
    phase_ui: float
    t_cmp0: float
    compared: np.ndarray


@dataclasses.dataclass(frozen=True)
class Bathtub:
    """BER against phase: tau_ui (phases after the eye's centre, UI), ber_e, ber_o (each slicer's
    threshold), and each one's width at the target [UI]."""
    tau_ui: np.ndarray
    ber_e: np.ndarray
    ber_o: np.ndarray
    width_e_ui: float
    width_o_ui: float
    target: float


def _identity(u):
    return np.asarray(u, dtype=float)


def _wrap(x):
    """x (UI) to (-0.5, 0.5]."""
    return x - np.ceil(x - 0.5)


class LaneModel:
    """The model's lane at one corner (module's text)."""

    def __init__(self, figures: BlockFigures, settings: LaneSettings | None = None,
                 channel: ChannelSpec = ChannelSpec(), bounce_iterations=6):
        if not isinstance(figures, BlockFigures):
            raise ValueError("LaneModel needs BlockFigures")
        self.fg = figures
        self.st = settings if settings is not None else LaneSettings.from_files()
        if not isinstance(self.st, LaneSettings):
            raise ValueError("settings must be LaneSettings")
        self.link = LinkModel(self.fg, self.st, channel, iterations=bounce_iterations)
        self.ui = self.st.ui_s

    # --- the pulse and the peak-distortion eye ---------------------------------------------------
    @functools.lru_cache(maxsize=16)
    def _far_steps(self, u, w, length_ui=PULSE_UI):
        """DQ's far pad for a rising and a falling transition at PULSE_LEAD ui (ideal rails), over
        length_ui UI after it (and PULSE_TAIL more, cut off by the callers)."""
        codes = Codes(u, w, 0, VREF_RESET, 0, 0, 0)
        n = PULSE_LEAD + length_ui + PULSE_TAIL
        t_stop = n * self.ui
        g, fr = self.link.dq_far(codes, [0] * PULSE_LEAD + [1] * (n - PULSE_LEAD), 0.0, t_stop)
        _, ff = self.link.dq_far(codes, [1] * PULSE_LEAD + [0] * (n - PULSE_LEAD), 0.0, t_stop)
        return g, fr, ff

    @functools.lru_cache(maxsize=16)
    def _far_tail(self, u, w):
        """(dt, S): the far pad's mean step S = (S_r + S_f) / 2 [V] from the edge's grid time on a
        grid of dt = ui / TAIL_PER_UI over farpad.TAIL_UI + TAIL_END_UI UI (ideal rails; its slow
        tail alone is read, from farpad.JOIN_UI to farpad.TAIL_UI + 1 UI), on an FFT period
        TAIL_MEMORY_UI longer, so that the run's end does not wrap onto its start (at tt the step
        is still 140 uV short of its DC swing 16384 UI after the edge and 22 uV after 32768 UI)."""
        codes = Codes(u, w, 0, VREF_RESET, 0, 0, 0)
        n = PULSE_LEAD + farpad.TAIL_UI + TAIL_END_UI
        t_stop = n * self.ui
        per = TAIL_PER_UI
        kw = dict(per_ui=per, memory=TAIL_MEMORY_UI * self.ui)
        g, fr = self.link.dq_far(codes, [0] * PULSE_LEAD + [1] * (n - PULSE_LEAD), 0.0, t_stop,
                                 **kw)
        _, ff = self.link.dq_far(codes, [1] * PULSE_LEAD + [0] * (n - PULSE_LEAD), 0.0, t_stop,
                                 **kw)
        k0 = PULSE_LEAD * per
        return g.dt, 0.5 * ((fr[k0:] - fr[0]) + (ff[0] - ff[k0:]))

    @functools.lru_cache(maxsize=16)
    def far_pad(self, u, w) -> farpad.FarPad:
        """DQ's far pad at codes u, w as the loops take it (vepod/model/farpad.py, ideal rails):
        the far steps over WORST_UI that the worst case takes, the slow tail to farpad.TAIL_UI
        (_far_tail), and the tx's run shifts and its long-run edges' first moments (dq_source)."""
        g, fr, ff = self._far_steps(u, w, WORST_UI)
        k0 = int(round(PULSE_LEAD * self.ui / g.dt))
        dt_tail, s_tail = self._far_tail(u, w)
        low, high = self.link.dq_far_dc(Codes(u, w, 0, VREF_RESET, 0, 0, 0))
        src = self.link.dq_source(u, w)
        rise_end, fall_end = src.rise_run[-1], src.fall_run[-1]
        return farpad.FarPad.from_steps(
            self.ui, low, high - low, fr[k0:] - fr[0], ff[0] - ff[k0:], s_tail, dt_tail,
            [x - rise_end for x in src.rise_run], [x - fall_end for x in src.fall_run],
            0.5 * ((src.rise.moment + rise_end) - (src.fall.moment + fall_end)))

    @functools.lru_cache(maxsize=256)
    def _pulse(self, u, w, boost, vref, u_off=0.0) -> pda.Pulse:
        """The pulse in the CTLE output's own domain: each transition's response through the whole
        chain (its static curve included), so that pda.py's superposition holds for the chain's
        small and large signals alike to first order (an approximation where the curve bends).
        u_off [V]: a DC offset of the CTLE's input, taken before its static curve (LinkModel's
        ctle_out), as a receive path's offset referred to the pad would be."""
        codes = Codes(u, w, boost, vref, 0, 0, 0)
        g, fr, ff = self._far_steps(u, w)
        yr = self.link.dq_y(codes, g, fr, u_off)
        yf = self.link.dq_y(codes, g, ff, u_off)
        ui = self.ui
        dt = g.dt
        k0 = int(round(PULSE_LEAD * ui / dt))
        k1 = k0 + int(round(PULSE_UI * ui / dt)) + 1   # the last PULSE_TAIL UI hold the responses'
        y0 = float(yr[0])                              # non-causal ends (the grid's taper): cut
        y1 = float(yf[0])
        t = g.t[k0:k1] - g.t[k0]
        p = pda.Pulse(t=t, s_r=yr[k0:k1] - y0, s_f=y1 - yf[k0:k1], u0=y0, ui=ui)
        # the edges' difference kept to EDGE_UI after the pulse's peak (pda.Pulse.edge_window)
        t_pk = float(t[int(np.argmax(p.p(t)))])
        return p.edge_window(t_pk + EDGE_UI * ui, EDGE_UI * ui)

    def pulse(self, codes, u_off=0.0) -> pda.Pulse:
        c = Codes.of(codes)
        u_off = float(u_off)
        if not np.isfinite(u_off):
            raise ValueError(f"u_off must be finite, got {u_off!r}")
        return self._pulse(c.u, c.w, c.boost, c.vref, u_off)

    def _tau_grid(self, pulse, per_ui=N_PHASE):
        """Phases [s] over the pulse's main lobe, from a quarter UI before its rise to its fall."""
        p = pulse.p(pulse.t)
        k = int(np.argmax(p))
        t_pk = pulse.t[k]
        return t_pk + np.arange(-per_ui * 3 // 2, per_ui * 3 // 2 + 1) * (self.ui / per_ui)

    def eye_pulse(self, codes) -> pda.PdaEye:
        """The eye of the pulse's superposition (pda.pda_eye on pulse(): the responses through the
        whole chain, the edges' difference kept to EDGE_UI after the peak), ideal rails, phases
        after the bit's grid time: its centre is the model's timing reference (where bit n's eye
        is placed: sampling, the same-bits fold, the bounce's window). Not a worst case: eye_pda
        is; nor what the logic's loop model decides on (far_pad, vepod/model/loop.py)."""
        c = Codes.of(codes)
        pulse = self.pulse(c)
        return pda.pda_eye(pulse, _identity, self._tau_grid(pulse))

    @functools.lru_cache(maxsize=16)
    def _run_edges(self, u, w, boost, vref) -> pda.RunEdges:
        """The DQ bit's rising and falling responses at the CTLE output through the chain's
        linear part (ctle_form "linear": the static curve's slope at 0, then H_n), each from a long
        run, and the tx's shifts of an edge after a run of 1 .. 5+ bits against those (the
        source's rise_run and fall_run less their long-run class): pda.RunEdges, exact
        superposition for the linear chain, over WORST_UI UI, with the DC levels of a long run of
        zeros and of ones (u0, u0 + swing_dc) as the levels held before its window."""
        codes = Codes(u, w, boost, vref, 0, 0, 0)
        g, fr, ff = self._far_steps(u, w, WORST_UI)
        link = self.link
        form = link.ctle_form
        try:
            link.ctle_form = "linear"
            yr = link.dq_y(codes, g, fr)
            yf = link.dq_y(codes, g, ff)
        finally:
            link.ctle_form = form
        ui = self.ui
        k0 = int(round(PULSE_LEAD * ui / g.dt))
        k1 = k0 + int(round(WORST_UI * ui / g.dt)) + 1
        src = link.dq_source(u, w)
        dr = tuple(float(x - src.rise_run[-1]) for x in src.rise_run)
        df = tuple(float(x - src.fall_run[-1]) for x in src.fall_run)
        return pda.RunEdges(t=g.t[k0:k1] - g.t[k0], s_r=yr[k0:k1] - yr[0],
                            s_f=yf[0] - yf[k0:k1], u0=float(yr[0]), ui=ui, dr=dr, df=df,
                            swing_dc=float(yf[0] - yr[0]))

    def _chain_levels(self, codes, bits, initial, n_lo, tau) -> np.ndarray:
        """The whole chain's CTLE output [V] (ideal rails, the model's own form) at phases tau [s]
        after bit 0's grid time, for `bits` on n = n_lo, n_lo + 1, .. after `initial` held long."""
        lead = PULSE_LEAD + 4
        seq = np.concatenate([np.full(lead, int(initial)), np.asarray(bits, dtype=int)])
        t_stop = (seq.size + PULSE_TAIL) * self.ui
        g, v_far = self.link.dq_far(codes, seq, 0.0, t_stop)
        y = self.link.dq_y(codes, g, v_far)
        return np.interp((lead - n_lo) * self.ui + np.asarray(tau, dtype=float), g.t, y)

    def _flip_search(self, codes, bits, initial, n_lo, tau, at, sign, level):
        """(bits, level): the sequence with the sampled bit at index `at` whose whole-chain level
        at tau [s] (_chain_levels) lies furthest in the direction -sign (a 1 lowest for sign +1, a
        0 highest for sign -1) among bits and the sequences reached from it by changing one bit
        at a time among the FLIP_BEFORE bits before the sampled one and every bit after it, each
        change kept when it moves the level by more than FLIP_MIN_V that way (FLIP_PASSES passes
        at most); level [V] is bits' own."""
        b = np.asarray(bits).copy()
        lo = max(0, at - FLIP_BEFORE)
        for _ in range(FLIP_PASSES):
            moved = False
            for j in range(lo, b.size):
                if j == at:
                    continue
                b[j] ^= 1
                lv = float(self._chain_levels(codes, b, initial, n_lo, np.array([tau]))[0])
                if sign * (level - lv) > FLIP_MIN_V:
                    level, moved = lv, True
                else:
                    b[j] ^= 1
            if not moved:
                break
        return b, level

    @functools.lru_cache(maxsize=16)
    def _worst(self, u, w, boost, vref, per_ui):
        """(PdaEye, WorstRuns): the worst case (eye_pda's text) on the phase grid of per_ui a UI."""
        c = Codes(u, w, boost, vref, 0, 0, 0)
        tau = self._tau_grid(self.pulse(c), per_ui)
        wr = pda.worst_runs(self._run_edges(u, w, boost, vref), tau)
        levels = {}
        for side, bits, init in ((1, wr.bits1, wr.init1), (0, wr.bits0, wr.init0)):
            lv = np.empty(tau.size)
            keys = [bits[i].tobytes() + bytes([int(init[i])]) for i in range(tau.size)]
            for key in set(keys):
                idx = np.array([i for i, k in enumerate(keys) if k == key])
                i0 = idx[0]
                lv[idx] = self._chain_levels(c, bits[i0], init[i0], int(wr.n[0]), tau[idx])
            levels[side] = lv
        op = levels[1] - levels[0]
        best, x_lo, x_hi = pda.open_span(tau, op)
        # the local search at the best phase (the module's text, "Worst case"): one-bit changes
        # of each side's sequence near the sampled bit, through the whole chain, until none
        # pushes its level further; then the best phase again, until it is one already searched
        bits = {1: wr.bits1.copy(), 0: wr.bits0.copy()}
        init = {1: wr.init1.copy(), 0: wr.init0.copy()}
        n_lo = int(wr.n[0])
        searched = set()
        while best not in searched and len(searched) < FLIP_PHASES:
            searched.add(best)
            for side, sign in ((1, 1.0), (0, -1.0)):
                b0, i0 = bits[side][best].copy(), int(init[side][best])
                b, lv = self._flip_search(c, b0, i0, n_lo, float(tau[best]), wr.at, sign,
                                          float(levels[side][best]))
                bits[side][best], levels[side][best] = b, lv
                if np.array_equal(b, b0):
                    continue
                # the sequence found is one at every phase: where its level lies further than
                # a phase's own, it is that phase's (so that the best phase does not step on to
                # a neighbour that still holds the linear part's sequence)
                at_all = self._chain_levels(c, b, i0, n_lo, tau)
                worse = sign * (levels[side] - at_all) > FLIP_MIN_V
                bits[side][worse], levels[side][worse] = b, at_all[worse]
                init[side][worse] = i0
            op = levels[1] - levels[0]
            best, x_lo, x_hi = pda.open_span(tau, op)
        wr = dataclasses.replace(wr, bits1=bits[1], bits0=bits[0], init1=init[1], init0=init[0])
        eye = pda.PdaEye(tau=tau, low1=levels[1], high0=levels[0], height=float(op[best]),
                         width_ui=(x_hi - x_lo) / self.ui, tau_best=float(tau[best]),
                         tau_lo=x_lo, tau_hi=x_hi)
        return eye, wr

    def eye_pda(self, codes, per_ui=N_PHASE) -> pda.PdaEye:
        """The worst-case eye at the CTLE output (ideal rails), phases after the bit's grid time
        (the module's text, "Worst case"): at each phase the sequences that give the least 1 and
        the largest 0 of the chain's linear part with the tx's run-dependent edges (pda.worst_runs,
        exact there), each then run through the whole chain (its static curve included), whose
        outputs at that phase are low1 and high0; height, width and centre from their difference."""
        c = Codes.of(codes)
        return self._worst(c.u, c.w, c.boost, c.vref, int(per_ui))[0]

    def worst_patterns(self, codes) -> tuple:
        """(one, zero): the WorstPattern of the worst case's 1 and of its 0 at its best phase."""
        c = Codes.of(codes)
        eye, wr = self._worst(c.u, c.w, c.boost, c.vref, N_PHASE)
        i = int(np.argmin(np.abs(wr.tau - eye.tau_best)))
        return (WorstPattern(bits=wr.bits1[i].astype(int), at=wr.at, initial=int(wr.init1[i]),
                             tau_s=float(eye.tau_best), level_v=float(eye.low1[i])),
                WorstPattern(bits=wr.bits0[i].astype(int), at=wr.at, initial=int(wr.init0[i]),
                             tau_s=float(eye.tau_best), level_v=float(eye.high0[i])))

    def pulse_response(self, codes) -> PulseResponse:
        c = Codes.of(codes)
        pulse = self.pulse(c)
        e = self.eye_pulse(c)
        n, P, _ = pulse.cursors(np.array([e.centre]))
        main = int(np.nonzero(n == 0)[0][0])
        # cursors ordered earliest bit first: bit n contributes p(tau - n ui); list by k = -n
        order = np.argsort(-n)
        return PulseResponse(t=pulse.t, v=pulse.p(pulse.t), ui=self.ui, t_main=e.centre,
                             cursors=P[0][order], main=int(np.nonzero(order == main)[0][0]))

    # --- the strobe ----------------------------------------------------------------------------
    @functools.lru_cache(maxsize=16)
    def _strobe_phases(self, u, vref):
        """Mean phases [s] of DQS's far-pad crossings, rising and falling, against the data grid
        (mod 2 ui), with DQS alone switching (its own bounce), over 64 DQS periods after 4 ns."""
        c = Codes(u, 0, 0, vref, 0, 0, 0)
        ui = self.ui
        n = 140
        bits = np.zeros(n, dtype=int)
        t_stop = self.st.data_change_s + n * ui
        run = self.link.run(c, bits, t_stop=t_stop, bounce=True, only_strobe=True)
        r, f = crossings(run.t, run.dqs_far)
        sel = lambda x: x[(x > 3e-9) & (x < t_stop - 0.5e-9)]  # noqa: E731
        r, f = sel(r), sel(f)
        if r.size < 8 or f.size < 8:
            raise ValueError("the strobe's far pad does not cross its reference: no clock")
        period = 2 * ui
        t0 = self.st.t_grid0

        def mean_phase(x):
            ang = 2 * np.pi * (x - t0) / period
            return float((np.angle(np.mean(np.exp(1j * ang))) / (2 * np.pi)) % 1.0) * period

        return mean_phase(r), mean_phase(f), float(np.ptp(run.dqs_far[run.t > 3e-9]))

    def sampling(self, codes) -> dict:
        """The two slicers' sampling instants against their bits at the strobe code: tau_e, tau_o
        [s] after the grid time of the bit each takes, the bits' parities, and the offsets [UI]
        from the eye's centre (d_e, d_o, in (-0.5, 0.5])."""
        c = Codes.of(codes)
        fg = self.fg
        e = self.eye_pulse(c)
        pr, pf, _ = self._strobe_phases(c.u, c.vref)
        d = fg.strobe_delay_s[c.strobe]
        ap = fg.slicer_aperture_s
        ui = self.ui
        out = {}
        for name, ph, extra in (("e", pr, 0.0), ("o", pf, fg.strobe_skew_s)):
            ts = ph + d + extra + ap                     # after t_grid0, modulo 2 ui
            k = int(round((ts - e.centre) / ui))         # bit (of grid index k mod 2) it takes
            out[f"tau_{name}"] = ts - k * ui
            out[f"parity_{name}"] = k % 2
            out[f"d_{name}"] = float(_wrap((ts - e.centre) / ui))
        return out

    def best_strobe(self, codes) -> int:
        """The strobe code whose two sampling instants lie nearest the eye's centre (the smaller of
        their larger offsets; ties to the lower code)."""
        c = Codes.of(codes)
        worst = []
        for s in range(32):
            sm = self.sampling(dataclasses.replace(c, strobe=s))
            worst.append(max(abs(sm["d_e"]), abs(sm["d_o"])))
        return int(np.argmin(worst))

    # --- same bits -----------------------------------------------------------------------------
    def _bits(self, bits):
        b = self.st.sent_stream() if bits is None else np.asarray(bits, dtype=int)
        return b

    @functools.lru_cache(maxsize=32)
    def _run_cached(self, codes: Codes, key: bytes, bounce: bool, neighbours: str,
                    skew_ui: float = 0.0) -> LinkRun:
        bits = np.frombuffer(key, dtype=np.int8).astype(int)
        p = prbs_start(bits)
        return self.link.run(codes, bits, t_stop=self.st.t_stop(p), bounce=bounce,
                             neighbours=neighbours, skew_s=skew_ui * self.ui)

    def run(self, codes, bits=None, bounce=True, neighbours="phases", skew_ui=0.0) -> LinkRun:
        """The model's lane for DQ's sent stream (default: the lane's, settings.sent_stream), to
        the lane run's stop time, the neighbours sending `neighbours` (NEIGHBOUR_PATTERNS),
        aligned with DQ at the pads and moved by skew_ui [UI] (LinkModel.run)."""
        b = self._bits(bits)
        if neighbours not in NEIGHBOUR_PATTERNS:
            raise ValueError(f"neighbours must be one of {NEIGHBOUR_PATTERNS}, got {neighbours!r}")
        return self._run_cached(Codes.of(codes), b.astype(np.int8).tobytes(), bool(bounce),
                                neighbours, float(skew_ui))

    def eye_same_bits(self, codes, bits=None, bounce=True, neighbours="phases") -> SameBits:
        """The same-bits eye (module's text): the lane's compared bits (after prbs_start and the
        preamble), the fold from the even or odd clock edge that takes the first of them."""
        c = Codes.of(codes)
        b = self._bits(bits)
        st, ui = self.st, self.ui
        run = self.run(c, b, bounce, neighbours)
        p = prbs_start(b)
        prbs = b[p:]
        pre, ncmp = st.preamble_bits, st.compared_bits
        if prbs.size < pre + ncmp:
            raise ValueError(f"the sent stream holds {prbs.size} PRBS7 bits, {pre + ncmp} needed")
        e = self.eye_pulse(c)
        edges = np.concatenate([run.clk_e, run.clk_o])
        n_of = np.round((edges + run.aperture - st.t_grid0 - e.centre) / ui).astype(int)
        hit = np.nonzero(n_of == p + pre)[0]
        if hit.size != 1:
            raise ValueError(f"{hit.size} clock edges take the first compared bit")
        t_cmp0 = float(edges[hit[0]])
        t_ref = t_cmp0 - 2 * ui
        tu = np.arange(t_ref - ui, t_ref + (ncmp + 6) * ui, ui / N_PHASE)
        if tu[-1] > run.t[-1]:
            raise ValueError("the model's run ends before the compared bits' eye window")
        vu = np.interp(tu, run.t, run.y)
        compared = prbs[pre:pre + ncmp]
        ey = fold_eye(tu, vu, ui, t_ref, compared, list(LAGS), N_PHASE)
        fold = Fold(tu=tu, vu=vu, t_ref=t_ref, ui=ui, eye=ey, phase_ui=ey.lag + ey.phase - 2.0,
                    t_cmp0=t_cmp0, compared=compared)
        return SameBits(height_v=ey.height, width_ui=ey.width_ui, fold=fold)

    def margins_same_bits(self, codes, bits=None, bounce=True, neighbours="phases") -> dict:
        """Each slicer's sampling margin over the same-bits eye's compared bits ({'e': Margin,
        'o': Margin}, vepod.measure.margin): the model's CTLE output y on the same run, sampled
        at each slicer's own instants (its clock edges in the run, the even one's at DQS's rising
        far-pad crossings and the odd one's at its falling ones, plus slicer_aperture_s), from the
        edge that takes the first compared bit (the fold's t_cmp0) on, against its threshold:
        its trip point at its trim (receiver.trip; bit 0 has no offset beyond it). lane.py
        measures the lane's with the same function, from its own first compared edge."""
        c = Codes.of(codes)
        b = self._bits(bits)
        sb = self.eye_same_bits(c, b, bounce, neighbours)
        run = self.run(c, b, bounce, neighbours)
        f = sb.fold
        return slicer_margins(run.t, run.y, run.clk_e, run.clk_o, run.aperture, f.t_cmp0,
                              f.compared, rcv.trip(self.fg, c.trim_e), rcv.trip(self.fg, c.trim_o))

    # --- bounce and the budget -----------------------------------------------------------------
    def _window(self, run, bits):
        """The compared window [s]: from the first compared bit's eye to the last one's."""
        st, ui = self.st, self.ui
        p = prbs_start(bits)
        c = Codes.of(run.codes)
        e = self.eye_pulse(c)
        t0 = st.t_grid0 + (p + st.preamble_bits) * ui + e.centre - 0.5 * ui
        return t0, t0 + st.compared_bits * ui

    def bounce(self, codes, bits=None, neighbours="phases") -> dict:
        """The bounce figures over the compared window, in mV, with the lane's names:
        bounce_tx_vssq_mv (largest |v(vssq_tx)| against the board), bounce_tx_vddq_mv (largest
        |v(vddq_tx) - VDDQ|), bounce_rx_vddq_mv, bounce_rx_vssq_mv, vref_pp_mv."""
        c = Codes.of(codes)
        b = self._bits(bits)
        run = self.run(c, b, True, neighbours)
        t0, t1 = self._window(run, b)
        k = (run.t >= t0) & (run.t <= t1)
        v = self.fg.vdd
        return {"bounce_tx_vssq_mv": 1e3 * float(np.max(np.abs(run.tx_ss[k]))),
                "bounce_tx_vddq_mv": 1e3 * float(np.max(np.abs(run.tx_dd[k] - v))),
                "bounce_rx_vddq_mv": 1e3 * float(np.max(np.abs(run.rx_dd[k] - v))),
                "bounce_rx_vssq_mv": 1e3 * float(np.max(np.abs(run.rx_ss[k]))),
                "vref_pp_mv": 1e3 * float(np.ptp(run.v_ref[k]))}

    def bounce_budget_of(self, codes, bits=None, neighbours="phases", skew_ui=0.0) -> dict:
        """dv1, dv0 [V] and dt [s] of the bounce (module's text), from the lane's bits, with the
        neighbours sending `neighbours` (NEIGHBOUR_PATTERNS) at skew_ui [UI] from DQ at the
        pads."""
        c = Codes.of(codes)
        b = self._bits(bits)
        run = self.run(c, b, True, neighbours, skew_ui)
        e = self.eye_pulse(c)
        st, ui = self.st, self.ui
        p = prbs_start(b)
        n = np.arange(p + st.preamble_bits, p + st.preamble_bits + st.compared_bits)
        ts = st.t_grid0 + n * ui + e.tau_best
        dy = np.interp(ts, run.t, run.y) - np.interp(ts, run.t, run.y_quiet)
        ones = b[n] == 1
        dv1 = max(0.0, float(np.max(-dy[ones]))) if ones.any() else 0.0
        dv0 = max(0.0, float(np.max(dy[~ones]))) if (~ones).any() else 0.0
        thr = rcv.trip(self.fg, c.trim_e)
        t0, t1 = self._window(run, b)
        k = (run.t >= t0) & (run.t <= t1)
        tq, yq, yb = run.t[k], run.y_quiet[k], run.y[k]
        rq, fq = crossings(tq, yq, thr)
        rb, fb = crossings(tq, yb, thr)
        shifts = [nearest_offsets(a, bb, 0.5 * ui) for a, bb in ((rq, rb), (fq, fb))
                  if a.size and bb.size]
        sh = np.concatenate(shifts) if shifts else np.zeros(1)
        return {"dv1": dv1, "dv0": dv0, "dt": float(np.ptp(sh)) if sh.size else 0.0}

    def bounce_budget(self, codes, bits=None) -> dict:
        """The budget (module's text): each of dv1, dv0 [V] and dt [s] the largest over the
        neighbours' patterns aligned at the pads (NEIGHBOUR_PATTERNS: their own phases, all in
        phase with DQ, all inverted) and over the skews SKEWS_UI of the last two, with the pattern
        and the skew that set it (pattern_dv1, skew_dv1_ui, ...; on a tie the first pattern in
        NEIGHBOUR_PATTERNS' order, then the skew nearest 0, then the earlier). each: every
        pattern's terms aligned (skew 0)."""
        cases = [(nb, 0.0) for nb in NEIGHBOUR_PATTERNS]
        cases += [(nb, k) for nb in NEIGHBOUR_PATTERNS if nb != "phases" for k in SKEWS_UI
                  if k != 0.0]
        every = {case: self.bounce_budget_of(codes, bits, *case) for case in cases}

        def rank(term):
            return lambda case: (every[case][term], -NEIGHBOUR_PATTERNS.index(case[0]),
                                 -abs(case[1]), -case[1])
        out = {}
        for term in ("dv1", "dv0", "dt"):
            worst = max(cases, key=rank(term))
            out[term] = every[worst][term]
            out[f"pattern_{term}"] = worst[0]
            out[f"skew_{term}_ui"] = worst[1]
        out["each"] = {nb: every[(nb, 0.0)] for nb in NEIGHBOUR_PATTERNS}
        return out

    def worst_neighbours(self, codes, bits=None) -> str:
        """The neighbours' pattern, aligned at the pads (skew 0), whose timing term is the largest
        (the lane bench runs it; only the three aligned runs are made)."""
        each = {nb: self.bounce_budget_of(codes, bits, nb) for nb in NEIGHBOUR_PATTERNS}
        return max(NEIGHBOUR_PATTERNS, key=lambda nb: (each[nb]["dt"],
                                                       -NEIGHBOUR_PATTERNS.index(nb)))

    def eye_worst(self, codes) -> tuple:
        """(height_v, width_ui): the peak-distortion eye less the bounce budget."""
        c = Codes.of(codes)
        e = self.eye_pda(c)
        bb = self.bounce_budget(c)
        return e.height - bb["dv1"] - bb["dv0"], e.width_ui - bb["dt"] / self.ui

    # --- bathtub and timing margin -------------------------------------------------------------
    def bathtub(self, codes, sigma_j_ui=JITTER_UI, sigma_n=NOISE_V, target=BER_TARGET,
                per_ui=256) -> Bathtub:
        c = Codes.of(codes)
        e = self.eye_pda(c, per_ui)
        tau = e.tau
        out = {}
        for s, trim in (("e", c.trim_e), ("o", c.trim_o)):
            thr = rcv.trip(self.fg, trim)
            ber = pda.with_jitter(tau, pda.ber_v(e, thr, sigma_n), sigma_j_ui * self.ui)
            w, _, _ = pda.width_at(tau, ber, target, self.ui)
            out[s] = (ber, w)
        return Bathtub(tau_ui=(tau - e.centre) / self.ui, ber_e=out["e"][0], ber_o=out["o"][0],
                       width_e_ui=out["e"][1], width_o_ui=out["o"][1], target=target)

    def timing_budget(self, codes) -> dict:
        """The timing budget's terms [UI]: bounce (dt), even/odd skew, strobe quantisation."""
        c = Codes.of(codes)
        sm = self.sampling(c)
        skew = abs(_wrap(sm["d_o"] - sm["d_e"]))
        steps = np.diff(self.fg.array("strobe_delay_s"))
        return {"bounce_ui": self.bounce_budget(c)["dt"] / self.ui, "skew_ui": float(skew),
                "strobe_step_ui": float(np.max(np.abs(steps))) / 2 / self.ui}

    def timing_margin_ui(self, codes) -> float:
        """The width at BER 1e-12 (the worse slicer) less the timing budget (an estimate)."""
        bt = self.bathtub(codes)
        return min(bt.width_e_ui, bt.width_o_ui) - sum(self.timing_budget(codes).values())
