"""LoopModel: the receive side of the 8 bits of the byte, as the logic's loops see it each word clock.

    m = LoopModel.from_figures(figures, open_zq=False, seed=1, input_offsets_v=None)
    m.n_bits                                   # 8
    m.zq_compare(sel, u, w) -> int             # vepod/model/receiver.py, zq_compare
    m.rx_word(bit, tx_bits, vref, trim_e, trim_o, strobe) -> np.ndarray of 16 ints (0/1)
    m.centre_trim(bit, slicer, vref, strobe) -> float
    m.centre_strobe(bit, vref, trim_e, trim_o) -> float
    m.slicer_clean(bit, slicer, vref, trim, strobe) -> bool
    m.sent_word(tx_bits) -> np.ndarray of 16 ints (0/1)

Every bit has the lane's channel, driver and CTLE at the ZQ codes (u, w) and boost code given to
from_figures (default: the codes whose tables lie nearest 40 ohm, and lane.toml's boost), with
ideal rails (the byte's bounce is not in the loops' model); bit 0 has the transistor slicers'
offsets only, bits 1..7 the drawn ones (receiver.Offsets.draw(8, seed)). Codes: vref 0..127 (the
7-bit DAC), trims TRIM_MIN..TRIM_MAX, -64..+63 (the slicer's 7-bit two's complement code:
vepod/model/figures.py), strobe 0..31; the sampling instants are those of vref code 70 (the
logic's reset code, 70 % of VDDQ).

Offsets. The drawn ones (a few tens of mV) act on the levels after the CTLE's static curve: the
CTLE's, through its DC gain (u_off in the formula below), the slicers' at their inputs. A large
offset of a bit's receive path referred to the pad (input_offsets_v[bit], V; none by default), such
as a pair of CTLE tails far apart in threshold gives, is a DC offset of the CTLE's input, common
to both slicers: it is taken before the static curve, in the bit's own pulse (LaneModel.pulse's
u_off), so that the curve compresses the levels where it would (the stage sees pad - vref - offset:
a bit offset by +150 mV needs vref 150 mV lower to be centred).

Decisions. Word position j (0..15) of the word the deserialiser delivers when len(tx_bits) = N
bits have been sent holds the decision on the bit of index n_j = N - 16 + j - L (L = latency_bits,
a whole number of bits: the bits from a bit's grid time to the decision that takes it at strobe
code 16, plus the deserialiser's one word), taken by the even slicer at even j, the odd one at
odd j. That slicer samples at tau(strobe) after bit n_j's grid time (LaneModel.sampling, with the
strobe delay table read at the code), where the CTLE's linear output is

    u = u0(vref) + sum_m b_(n_j + m) P_m(tau) + sum_m |b_(n_j + m) - b_(n_j + m - 1)| D_m(tau)

(vepod/model/pda.py; bits before the first are 0, the line's reset state), and decides 1 when
g(u - u_off) > trip(trim) + slicer offset. A strobe moved past a bit's edge samples the
neighbouring bit: tau moves and the cursors with it.

centre_trim: over the 127 windows of a cyclic PRBS7 (what training sends), the trim (a float,
beyond TRIM_MIN..TRIM_MAX when out of range) whose threshold lies midway between the lowest 1 and
the highest 0 at that strobe code. centre_strobe: the middle of the largest run of strobe codes
(a float, the table extended along its end steps) at which both slicers, at their trims, decide
every PRBS7 bit right; raises when there is none. slicer_clean: whether that slicer, at these
codes, decides every one of the 127 windows of a cyclic PRBS7 right (what a trial of every PRBS7
phase at the slicer finds error-free). sent_word: the sent bits that the word positions of
rx_word's word carry, as they would be decided without an error (n_j above).
"""
from __future__ import annotations

import dataclasses
import math

import numpy as np

from vepod.prbs import prbs7

from . import ctle as mct
from . import receiver as rcv
from .figures import TRIM_MAX, TRIM_MIN, BlockFigures
from .lane import LaneModel
from .settings import VREF_MAX, VREF_RESET, Codes, LaneSettings

WORD = 16
N_BITS = 8


def _int(name, v, lo, hi):
    if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or not lo <= v <= hi:
        raise ValueError(f"{name} must be an integer {lo}..{hi}, got {v!r}")
    return int(v)


def rx_codes(tx_bits, vref, trim_e, trim_o, strobe):
    """The checked arguments of an rx_word call: (vref, (trim_e, trim_o), strobe, len(tx_bits));
    tx_bits must be a positive multiple of a word long."""
    vref = _int("vref", vref, 0, VREF_MAX)
    trims = (_int("trim_e", trim_e, TRIM_MIN, TRIM_MAX), _int("trim_o", trim_o, TRIM_MIN, TRIM_MAX))
    strobe = _int("strobe", strobe, 0, 31)
    N = len(tx_bits)
    if N == 0 or N % WORD:
        raise ValueError(f"tx_bits must be a positive multiple of {WORD} long, is {N}")
    return vref, trims, strobe, N


def _input_offsets(v, n_bits):
    """The bits' CTLE input offsets [V] as a tuple of n_bits floats (zeros for None); raises on a
    wrong count or a value that is not finite or beyond +-0.4 V (the CTLE's DC sweep)."""
    if v is None:
        return (0.0,) * n_bits
    try:
        out = tuple(float(x) for x in v)
    except (TypeError, ValueError):
        raise ValueError(f"input_offsets_v must be {n_bits} numbers, got {v!r}") from None
    if len(out) != n_bits:
        raise ValueError(f"input_offsets_v must hold {n_bits} values (one a bit), holds {len(out)}")
    for x in out:
        if not math.isfinite(x) or abs(x) > 0.4:
            raise ValueError(f"an input offset of {x!r} V is not finite or beyond +-0.4 V")
    return out


def tx_window(tx_bits, first, dtype):
    """tx_bits from bit `first` on (zeros before bit 0), as dtype; only 0s and 1s."""
    tail = np.asarray(tx_bits[max(0, first):], dtype=dtype)
    if tail.size and not np.all((tail == 0) | (tail == 1)):
        raise ValueError("tx_bits must hold only 0 and 1")
    return np.concatenate([np.zeros(max(0, -first), dtype=dtype), tail])


def _slicer(s):
    if s in (0, "e", "even"):
        return 0
    if s in (1, "o", "odd"):
        return 1
    raise ValueError(f"slicer must be 0/'even' or 1/'odd', got {s!r}")


def nearest_40(table) -> int:
    """The code whose six-leg resistance lies nearest 40 ohm."""
    return int(np.argmin(np.abs(np.asarray(table, dtype=float) - 40.0)))


@dataclasses.dataclass(frozen=True)
class _Phase:
    """Cursors at one sampling phase: bit offsets m (rising), P and D (V)."""
    m: np.ndarray
    P: np.ndarray
    D: np.ndarray
    y0: float


class LoopModel:
    """The byte's receivers for the logic's loops (module's text)."""

    def __init__(self, lane: LaneModel, u, w, boost, offsets: rcv.Offsets, open_zq=False,
                 input_offsets_v=None):
        self.lane = lane
        self.fg = lane.fg
        self.u = _int("u", u, 0, 31)
        self.w = _int("w", w, 0, 31)
        self.boost = _int("boost", boost, 0, 3)
        self.offsets = offsets
        self.open_zq = bool(open_zq)
        self.n_bits = offsets.n_bits
        self.input_offsets_v = _input_offsets(input_offsets_v, self.n_bits)
        fg = self.fg
        ui = lane.ui
        codes = Codes(self.u, self.w, self.boost, VREF_RESET, 0, 0, 16)
        self.h0 = mct.dc_gain(fg, self.boost)
        sm = lane.sampling(codes)
        # sampling instants after the nominal bit's grid time, per slicer, at every strobe code
        d16 = fg.strobe_delay_s[16]
        self._tau16 = (sm["tau_e"], sm["tau_o"])
        delays = fg.array("strobe_delay_s")
        self.tau = np.stack([t + (delays - d16) for t in self._tau16])     # (2, 32)
        self._cache = {}
        t_lat = max(self._tau16) + fg.slicer_clk_q_s
        lat = WORD + int(math.ceil(t_lat / ui))
        # even positions take the even slicer: L must have the parity of the even slicer's bits
        if (lat - sm["parity_e"]) % 2:
            lat += 1
        self.latency_bits = lat
        self.parity_e = sm["parity_e"]
        m_hi = max(int(self.phase(VREF_RESET, s, c, uo).m[-1]) for s in (0, 1) for c in (0, 31)
                   for uo in sorted(set(self.input_offsets_v)))
        if m_hi > lat - WORD:
            raise ValueError("the pulse's precursors reach past the latency (bits not yet sent)")
        self._prbs_windows = {}

    @classmethod
    def from_figures(cls, figures: BlockFigures, open_zq=False, seed=1, settings=None, zq=None,
                     boost=None, input_offsets_v=None) -> "LoopModel":
        st = settings if settings is not None else LaneSettings.from_files()
        lane = LaneModel(figures, st)
        if zq is None:
            u, w = nearest_40(figures.ron_pu_ohm), nearest_40(figures.ron_pd_ohm)
        else:
            u, w = zq
        return cls(lane, u, w, st.boost if boost is None else boost,
                   rcv.Offsets.draw(N_BITS, seed), open_zq, input_offsets_v)

    def with_input_offsets(self, input_offsets_v) -> "LoopModel":
        """This model (its lane, codes, drawn offsets and comparator) with other input offsets."""
        return LoopModel(self.lane, self.u, self.w, self.boost, self.offsets, self.open_zq,
                         input_offsets_v)

    # --- cursors -------------------------------------------------------------------------------
    def pulse(self, vref, u_off=0.0):
        """The pulse (LaneModel.pulse) at this vref code and the loop's ZQ and boost codes, with a
        DC offset u_off [V] of the CTLE's input."""
        return self.lane.pulse(Codes(self.u, self.w, self.boost, vref, 0, 0, 16), u_off)

    def _phase_tau(self, vref, tau, u_off=0.0) -> _Phase:
        pulse = self.pulse(vref, u_off)
        n, P, D = pulse.cursors(np.array([tau]))
        # bit n (earlier n < 0) contributes p(tau - n ui): offset m = n from the sampled bit
        keep = (np.abs(P[0]) > 1e-7) | (np.abs(D[0]) > 1e-7)
        idx = np.nonzero(keep)[0]
        lo, hi = idx[0], idx[-1] + 1
        return _Phase(m=n[lo:hi], P=P[0][lo:hi], D=D[0][lo:hi], y0=pulse.u0)

    def phase(self, vref, s, code, u_off=0.0) -> _Phase:
        """Cursors of slicer s (0 even, 1 odd) at an integer strobe code, cached; u_off [V] the
        CTLE input's offset (a bit's input_offsets_v)."""
        key = (vref, s, code, float(u_off))
        if key not in self._cache:
            self._cache[key] = self._phase_tau(vref, self.tau[s, code], u_off)
        return self._cache[key]

    def _phase_at(self, vref, s, code_f, u_off=0.0) -> _Phase:
        """Cursors at a continuous strobe code (the table extended along its end steps)."""
        d = self.fg.array("strobe_delay_s")
        c = np.arange(32.0)
        if code_f < 0:
            dd = d[0] + code_f * (d[1] - d[0])
        elif code_f > 31:
            dd = d[31] + (code_f - 31) * (d[31] - d[30])
        else:
            dd = float(np.interp(code_f, c, d))
        return self._phase_tau(vref, self._tau16[s] + dd - d[16], u_off)

    def _y(self, ph: _Phase, windows, bit):
        """y for bit windows (rows: bits at offsets ph.m[0]-1 .. ph.m[-1]); the CTLE's input offset
        enters through the stage's DC gain."""
        b = windows[:, 1:]
        prev = windows[:, :-1]
        return ph.y0 + b @ ph.P + np.abs(b - prev) @ ph.D - self.h0 * self.offsets.ctle[bit]

    # --- the logic's calls ---------------------------------------------------------------------
    def zq_compare(self, sel, u, w) -> int:
        return rcv.zq_compare(self.fg, sel, u, w, self.open_zq)

    def rx_word(self, bit, tx_bits, vref, trim_e, trim_o, strobe) -> np.ndarray:
        bit = _int("bit", bit, 0, self.n_bits - 1)
        vref, trims, strobe, N = rx_codes(tx_bits, vref, trim_e, trim_o, strobe)
        L = self.latency_bits
        uo = self.input_offsets_v[bit]
        ph0 = self.phase(vref, 0, strobe, uo)
        ph1 = self.phase(vref, 1, strobe, uo)
        m_lo = min(ph0.m[0], ph1.m[0]) - 1
        first = N - WORD - L + m_lo            # the earliest bit any position needs
        seq = tx_window(tx_bits, first, int)   # seq[0] is bit `first`
        out = np.empty(WORD, dtype=int)
        for s, ph in ((0, ph0), (1, ph1)):
            j = np.arange(s, WORD, 2)
            n = N - WORD + j - L
            cols = n[:, None] + np.arange(ph.m[0] - 1, ph.m[-1] + 1)[None, :] - first
            y = self._y(ph, seq[cols], bit)
            thr = rcv.trip(self.fg, trims[s]) + (self.offsets.even, self.offsets.odd)[s][bit]
            out[j] = (y > thr).astype(int)
        return out

    def _prbs(self, ph: _Phase):
        key = (int(ph.m[0]), int(ph.m[-1]))
        if key not in self._prbs_windows:
            seq = prbs7(127).astype(int)
            m = np.arange(ph.m[0] - 1, ph.m[-1] + 1)
            idx = (np.arange(127)[:, None] + m[None, :]) % 127
            self._prbs_windows[key] = (seq[idx], seq)
        return self._prbs_windows[key]

    def _levels(self, bit, ph: _Phase):
        win, seq = self._prbs(ph)
        y = self._y(ph, win, bit)
        return y[seq == 1], y[seq == 0]

    def centre_trim(self, bit, slicer, vref, strobe) -> float:
        bit = _int("bit", bit, 0, self.n_bits - 1)
        s = _slicer(slicer)
        vref = _int("vref", vref, 0, VREF_MAX)
        strobe = _int("strobe", strobe, 0, 31)
        y1, y0 = self._levels(bit, self.phase(vref, s, strobe, self.input_offsets_v[bit]))
        centre = 0.5 * (float(np.min(y1)) + float(np.max(y0)))
        off = (self.offsets.even, self.offsets.odd)[s][bit]
        return rcv.trim_of(self.fg, centre - off)

    def slicer_clean(self, bit, slicer, vref, trim, strobe) -> bool:
        bit = _int("bit", bit, 0, self.n_bits - 1)
        s = _slicer(slicer)
        vref = _int("vref", vref, 0, VREF_MAX)
        trim = _int("trim", trim, TRIM_MIN, TRIM_MAX)
        strobe = _int("strobe", strobe, 0, 31)
        y1, y0 = self._levels(bit, self.phase(vref, s, strobe, self.input_offsets_v[bit]))
        thr = rcv.trip(self.fg, trim) + (self.offsets.even, self.offsets.odd)[s][bit]
        # rx_word decides 1 where y > thr
        return bool(np.min(y1) > thr and np.max(y0) <= thr)

    def sent_word(self, tx_bits) -> np.ndarray:
        N = len(tx_bits)
        if N == 0 or N % WORD:
            raise ValueError(f"tx_bits must be a positive multiple of {WORD} long, is {N}")
        first = N - WORD - self.latency_bits
        return tx_window(tx_bits, first, int)[:WORD].copy()

    def centre_strobe(self, bit, vref, trim_e, trim_o, step=0.125) -> float:
        bit = _int("bit", bit, 0, self.n_bits - 1)
        vref = _int("vref", vref, 0, VREF_MAX)
        trims = (_int("trim_e", trim_e, TRIM_MIN, TRIM_MAX),
                 _int("trim_o", trim_o, TRIM_MIN, TRIM_MAX))
        codes = np.arange(-16.0, 48.0 + step / 2, step)
        ok = np.ones(codes.size, dtype=bool)
        for s in (0, 1):
            thr = rcv.trip(self.fg, trims[s]) + (self.offsets.even, self.offsets.odd)[s][bit]
            for i, c in enumerate(codes):
                y1, y0 = self._levels(bit, self._phase_at(vref, s, c,
                                                          self.input_offsets_v[bit]))
                ok[i] &= bool(np.min(y1) > thr and np.max(y0) < thr)
        if not ok.any():
            raise ValueError(f"no strobe code lets both slicers of bit {bit} decide every bit "
                             f"right at vref {vref}, trims {trims}")
        # the largest run of open codes
        best, start, run_start = (0, 0), None, None
        for i, o in enumerate(np.append(ok, False)):
            if o and run_start is None:
                run_start = i
            if not o and run_start is not None:
                if i - run_start > best[1] - best[0]:
                    best = (run_start, i)
                run_start = None
        a, b = best
        if a == 0 or b == codes.size:
            raise ValueError("the open strobe codes reach an end of the range searched")
        return float(0.5 * (codes[a] + codes[b - 1]))
