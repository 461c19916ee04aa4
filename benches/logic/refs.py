"""Reference answers for the logic bench, taken from a loop model's own decisions.

The logic bench checks what vepod_ctrl found against what the model implies, computed here from
the model's interface alone (zq_compare, rx_word, and centre_trim where the model has it), so
the same checks serve the loop model and the test double:

- zq_trim_search / zq_trim_expected: the ZQ comparator's own trim that zq_cal's search finds on
  the model (both comparator inputs on mid, az = 1): the successive approximation's trials, and
  its result, which for a trim law rising with the code is the largest trim at which the
  comparator decides 1, or TRIM_MIN when it decides 1 at none.
- zq_crossing_pu / zq_crossing_pd: the code at which the comparator's decision changes at a given
  trim, az = 0 (the pull-up leg at or below 240 ohm next to a code above; the pull-down at or
  below the pull-up).
- find_lag: the lane's latency modulo the PRBS7 period, from the received stream at given codes.
- slicer_errors: each slicer's errors at given codes over two PRBS7 periods (each slicer then sees
  every one of the 127 phases, so every pattern of the sequence).
- longest_run / strobe_window: the longest run of passing codes and its centre.
- centre_trim: the model's own centre, or, when the model does not give it, a fit over the vref
  windows that the model's decisions give at three trims.

Codes: vref 0..127 (the 7-bit DAC, vref = VDDQ (70 + code)/200; the logic's search sweeps 0..124
and reset code 70); trims are signed integers here (TRIM_MIN..TRIM_MAX, -64..+63: the model's
range, vepod/model/figures.py); tc_to_int and int_to_tc convert from and to the 7-bit two's
complement code t6:t0 that the logic's registers and pins carry and the slicer takes (t6 the sign,
weight -64). Every function raises ValueError on input it cannot use, never returns a silent
default.
"""
from __future__ import annotations

import sys
import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

if str(ROOT / "scripts") not in sys.path:
    sys.path.insert(0, str(ROOT / "scripts"))

import gen_trim_mid  # noqa: E402
from vepod.model.figures import TRIM_MAX, TRIM_MIN  # noqa: E402
from vepod.prbs import PERIOD, prbs7  # noqa: E402

# the trim's nominal trip curve that the logic holds (rtl/trim_mid.sv, generated from these
# figures by scripts/gen_trim_mid.py)
TRIM_TABLE = gen_trim_mid.load_table()

WORD = 16
WARM_WORDS = 24         # words sent before the compared ones (beyond any lane latency here)
COMPARE_WORDS = 16      # 256 bits: two PRBS7 periods, every phase at each slicer
N_VREF = 128            # the vref DAC's codes
VREF_RESET = 70         # the logic's reset vref code (70 % of VDDQ)
VREF_SWEEP_TOP = 124    # the top code of the logic's vref search (its coarse sweep: 0, 4, .., 124)
PROBE_STEP = 2          # a probe's first moves, vref codes (vref_train_bit's ProbeStep) ...
MOVES_NEAR = 4          # ... for this many moves (MovesNear)
PROBE_STEP_FAR = 4      # then this (ProbeStepFar)
MOVES_MAX = 12          # a probe's moves at most (MovesMax)
PROBE_TOP = 126         # an upper probe's highest code (127 when odd; ProbeTop)


TRIM_BITS = 7           # the trim code t6:t0


def _whole(name, v):
    """An integer (not a bool, not a float with a fraction); raises ValueError otherwise."""
    if isinstance(v, bool) or not isinstance(v, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {v!r}")
    return int(v)


def tc_to_int(code):
    """The 7-bit two's complement trim code t6:t0 (0..127, as a register or the pins read) to the
    signed trim -64..+63: t6 weighs -64, t5..t0 +32..+1."""
    code = _whole("trim code", code)
    if not 0 <= code < (1 << TRIM_BITS):
        raise ValueError(f"not a {TRIM_BITS}-bit trim code: {code}")
    return code - (1 << TRIM_BITS) if code >> (TRIM_BITS - 1) else code


def int_to_tc(value):
    """The signed trim (TRIM_MIN..TRIM_MAX, -64..+63) to its 7-bit two's complement code t6:t0;
    0 is 0 (all pins low)."""
    value = _whole("trim", value)
    if not TRIM_MIN <= value <= TRIM_MAX:
        raise ValueError(f"trim out of range {TRIM_MIN}..{TRIM_MAX}: {value}")
    return value & ((1 << TRIM_BITS) - 1)


def unpack(value, width, count):
    """Fields of a packed vector: element k at bits [k*width + width-1 : k*width]."""
    value = int(value)
    if value < 0 or value >> (width * count):
        raise ValueError(f"value does not fit {count} fields of {width} bits")
    mask = (1 << width) - 1
    return [(value >> (k * width)) & mask for k in range(count)]


def pack(fields, width):
    out = 0
    for k, f in enumerate(fields):
        f = int(f)
        if not 0 <= f < (1 << width):
            raise ValueError(f"field {k} = {f} does not fit {width} bits")
        out |= f << (k * width)
    return out


def _crossing(decisions, first, what):
    """The first code whose decision is not `first`, for decisions that run `first` ... then
    the other value. None when all are the same (no pair of codes brackets the target)."""
    d = [int(x) for x in decisions]
    if any(x not in (0, 1) for x in d):
        raise ValueError(f"{what}: the comparator gave a value that is not 0 or 1: {d}")
    k = next((i for i, x in enumerate(d) if x != first), None)
    if k is None:
        return None
    if any(x == first for x in d[k:]):
        raise ValueError(f"{what}: the decisions are not monotonic in the code: {d}")
    return k if k > 0 else None


ZQ_SEARCH_BITS = TRIM_BITS    # the search's trials: one a bit of c = trim - TRIM_MIN
ZQ_MID_CODE = 16              # u and w while the search runs (zq_cal's mid-code)


def _decision(v, what):
    if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or int(v) not in (0, 1):
        raise ValueError(f"{what}: the comparator gave {v!r}, not 0 or 1")
    return int(v)


def zq_az_decision(model, trim):
    """The comparator's decision with both inputs on mid (az = 1) at this trim, with sel, u and w
    as zq_cal holds them in its search (0, 16, 16)."""
    trim = _whole("trim", trim)
    if not TRIM_MIN <= trim <= TRIM_MAX:
        raise ValueError(f"trim out of range {TRIM_MIN}..{TRIM_MAX}: {trim}")
    return _decision(model.zq_compare(0, ZQ_MID_CODE, ZQ_MID_CODE, az=1, trim=trim),
                     f"az = 1, trim {trim}")


def zq_trim_search(model):
    """zq_cal's search on the model: successive approximation over c = trim - TRIM_MIN (0..127),
    the most significant bit first, from c = 0; each trial sets bit k on the bits kept and keeps
    it where the comparator decided 1 with both inputs on mid. Returns (trim kept, the trials'
    trims in order): the trim kept is the largest trial trim that decided 1, TRIM_MIN if none."""
    c, trials = 0, []
    for k in range(ZQ_SEARCH_BITS - 1, -1, -1):
        t = (c | 1 << k) + TRIM_MIN
        trials.append(t)
        if zq_az_decision(model, t):
            c |= 1 << k
    return c + TRIM_MIN, trials


def zq_trim_expected(model):
    """The trim that zq_cal's search must find on the model. Its decisions with both inputs on
    mid are read at every trim and must run 1s, then 0s (a trip point rising with the code; any
    other order raises ValueError, as a comparator the search cannot trim); the answer is the
    largest trim that decides 1, or TRIM_MIN when none does, and must equal the search's own
    result on the model (zq_trim_search)."""
    d = [zq_az_decision(model, t) for t in range(TRIM_MIN, TRIM_MAX + 1)]
    ones = [TRIM_MIN + i for i, x in enumerate(d) if x]
    if any(b > a for a, b in zip(d, d[1:])):
        raise ValueError(f"the comparator's decisions with both inputs on mid do not fall with the "
                         f"trim (1s, then 0s): 1 at trims {ones}")
    want = ones[-1] if ones else TRIM_MIN
    got, _ = zq_trim_search(model)
    if got != want:
        raise ValueError(f"the search's result {got} is not the largest trim deciding 1, {want}")
    return want


def zq_trim_at_rail(trim):
    """Whether a trim that the search kept lies at an end of the trim's range (zq_cal's rail
    flag, ZQ_STATUS[21])."""
    trim = _whole("trim", trim)
    if not TRIM_MIN <= trim <= TRIM_MAX:
        raise ValueError(f"trim out of range {TRIM_MIN}..{TRIM_MAX}: {trim}")
    return trim in (TRIM_MIN, TRIM_MAX)


def _az0(model, sel, u, w, trim):
    trim = _whole("trim", trim)
    if not TRIM_MIN <= trim <= TRIM_MAX:
        raise ValueError(f"trim out of range {TRIM_MIN}..{TRIM_MAX}: {trim}")
    return model.zq_compare(sel, u, w, az=0, trim=trim)


def zq_crossing_pu(model, w=16, *, trim):
    """The pull-up code the loop must keep at this comparator trim (az = 0): the lowest u with the
    leg at or below 240 ohm (decision 1), next to u - 1 above it. None when every code gives the
    same decision."""
    return _crossing([_az0(model, 0, u, w, trim) for u in range(32)], 0, "pull-up")


def zq_crossing_pd(model, u, *, trim):
    """The pull-down code the loop must keep at this comparator trim (az = 0): the lowest w with
    the pull-down at or below the pull-up (decision 0), next to w - 1 weaker. None when every code
    gives the same decision."""
    return _crossing([_az0(model, 1, u, w, trim) for w in range(32)], 1, "pull-down")


def zq_expected(model):
    """What zq_cal must find on the model: {"trim", "u", "w"} (u, w None where the comparator
    has no crossing at that trim)."""
    trim = zq_trim_expected(model)
    u = zq_crossing_pu(model, 16, trim=trim)
    w = zq_crossing_pd(model, u, trim=trim) if u is not None else None
    return {"trim": trim, "u": u, "w": w}


def _stream(n_words, seed=0x7F):
    return prbs7(n_words * WORD, seed=seed).astype(np.int64)


def received(model, bit, tx, vref, trim_e, trim_o, strobe, first_word, n_words):
    """The words the model delivers for prefixes of tx ending at words first_word+1 ..
    first_word+n_words, concatenated (bit 0 of each word first)."""
    out = []
    for q in range(first_word, first_word + n_words):
        word = np.asarray(model.rx_word(bit, tx[:WORD * (q + 1)], vref, trim_e, trim_o, strobe))
        if word.shape != (WORD,) or np.any((word != 0) & (word != 1)):
            raise ValueError(f"rx_word gave {word!r}, not 16 values of 0 or 1")
        out.append(word.astype(np.int64))
    return np.concatenate(out)


def find_lag(model, bit, vref=VREF_RESET, trim_e=0, trim_o=0, strobe=16):
    """The received stream's delay behind the sent one, modulo the PRBS7 period, at codes
    where the bit is error-free. Raises when no delay matches every compared bit."""
    n_words = WARM_WORDS + COMPARE_WORDS
    tx = _stream(n_words)
    r = received(model, bit, tx, vref, trim_e, trim_o, strobe, WARM_WORDS, COMPARE_WORDS)
    j0 = WARM_WORDS * WORD
    idx = np.arange(j0, j0 + r.size)
    for lag in range(PERIOD):
        if np.array_equal(r, tx[idx - lag]):
            return lag
    raise ValueError(f"bit {bit}: no latency makes the received stream error-free at "
                     f"vref {vref}, trims {trim_e}/{trim_o}, strobe {strobe}")


def slicer_errors(model, bit, lag, vref, trim_e, trim_o, strobe):
    """Errors of the even and the odd slicer over 256 compared bits (128 each)."""
    n_words = WARM_WORDS + COMPARE_WORDS
    tx = _stream(n_words)
    r = received(model, bit, tx, vref, trim_e, trim_o, strobe, WARM_WORDS, COMPARE_WORDS)
    j0 = WARM_WORDS * WORD
    idx = np.arange(j0, j0 + r.size)
    err = r != tx[idx - int(lag)]
    pos = np.arange(r.size) % WORD
    return int(err[pos % 2 == 0].sum()), int(err[pos % 2 == 1].sum())


def longest_run(passes):
    """(first, last) index of the longest run of True (the first of equal runs); None if none."""
    best, cur_start, best_len = None, None, 0
    for i, p in enumerate(passes):
        if p not in (True, False, 0, 1):
            raise ValueError(f"pass flags must be booleans: {p!r}")
        if p:
            if cur_start is None:
                cur_start = i
            if i - cur_start + 1 > best_len:
                best_len = i - cur_start + 1
                best = (cur_start, i)
        else:
            cur_start = None
    return best


def strobe_window(model, bit, lag, vref, trim_e, trim_o):
    """Longest run of strobe codes at which both slicers are error-free: (lo, hi, centre)."""
    passes = []
    for s in range(32):
        e, o = slicer_errors(model, bit, lag, vref, trim_e, trim_o, s)
        passes.append(e == 0 and o == 0)
    run = longest_run(passes)
    if run is None:
        raise ValueError(f"bit {bit}: no strobe code is error-free")
    lo, hi = run
    return lo, hi, 0.5 * (lo + hi)


def _vref_window(model, bit, slicer, lag, trim, strobe, start):
    """Error-free vref codes of one slicer around `start` at this trim, within the logic's search
    range 0..124: (lo, hi) or None."""
    def ok(v):
        te, to = (trim, 0) if slicer == 0 else (0, trim)
        e, o = slicer_errors(model, bit, lag, v, te, to, strobe)
        return (e if slicer == 0 else o) == 0
    if not ok(start):
        cands = [v for v in range(VREF_SWEEP_TOP + 1) if ok(v)]
        if not cands:
            return None
        start = cands[len(cands) // 2]
    lo = start
    while lo > 0 and ok(lo - 1):
        lo -= 1
    hi = start
    while hi < VREF_SWEEP_TOP and ok(hi + 1):
        hi += 1
    return lo, hi


def centre_trim(model, bit, slicer, vref, strobe, lag=None):
    """The trim that centres the slicer in the eye at this vref and strobe code.

    From the model when it gives it (model.centre_trim). Otherwise from its decisions: the
    centre of the slicer's error-free vref window, c(t), at trims -16, 0, +16 moves linearly
    with the trim (the threshold is vref + (offset + k t)/G); the trim at which c(t) = vref is
    the centre. Its resolution is a fraction of a vref code, so it serves a check of one code
    only where the model gives no centre of its own."""
    if hasattr(model, "centre_trim"):
        return float(model.centre_trim(bit, slicer, vref, strobe))
    if lag is None:
        raise ValueError("the fallback centre needs the bit's latency (find_lag)")
    ts, cs = [], []
    for t in (-16, 0, 16):
        win = _vref_window(model, bit, slicer, lag, t, strobe, vref)
        if win is None or win[0] == 0 or win[1] == VREF_SWEEP_TOP:    # cut by the range
            continue
        ts.append(t)
        cs.append(0.5 * (win[0] + win[1]))
    if len(ts) < 2:
        raise ValueError(f"bit {bit} slicer {slicer}: too few whole vref windows to fit a centre")
    slope, icpt = np.polyfit(ts, cs, 1)
    if slope == 0:
        raise ValueError("the vref window does not move with the trim")
    return float((vref - icpt) / slope)


def _half_up(a, b):
    """round((a + b) / 2), halves up (toward +inf), for integers."""
    return (int(a) + int(b) + 1) // 2


def strobe_midpoint(lo, hi, sc):
    """The trained strobe from its window lo..hi: the middle, halves up, but sc (the strobe at
    which the trims' edges were verified) where the middle is a half code and sc its lower
    neighbour (vref_train_bit's step 5)."""
    lo, hi, sc = _whole("strobe window lo", lo), _whole("strobe window hi", hi), \
        _whole("the trims' strobe", sc)
    up = _half_up(lo, hi)
    return sc if (lo + hi) % 2 and sc == up - 1 else up


def trim_midpoint(lo, hi):
    """The trained trim from a slicer's edges lo <= hi: their midpoint through the trim's nominal
    trip curve, rounded, halves away from 0 (rtl/trim_mid.sv; scripts/gen_trim_mid.py)."""
    return gen_trim_mid.trim_mid(lo, hi, TRIM_TABLE)


def probe_code(vstar, moves, up):
    """A probe's vref code after `moves` outward moves from V* (vref_train_bit's text): 2 codes
    a move for the first MOVES_NEAR moves, PROBE_STEP_FAR after them, never past the probe's
    limit of its own parity (PROBE_TOP or PROBE_TOP + 1 up, 0 or 1 down)."""
    v, moves = _whole("V*", vstar), _whole("moves", moves)
    if not 0 <= v < N_VREF or moves < 0:
        raise ValueError(f"V* {v} or moves {moves} out of range")
    for m in range(moves):
        step = PROBE_STEP if m < MOVES_NEAR else PROBE_STEP_FAR
        v = min(v + step, PROBE_TOP | (v & 1)) if up else max(v - step, v & 1)
    return v


def search_errors(r, top=VREF_SWEEP_TOP):
    """What in a trained bit's registers (tb.TB.bit_results) breaks the search's own arithmetic
    (the logic's search, vref_train_bit's header): the coarse windows on codes 0, 4, .., top;
    V* = (lo_e + hi_e + lo_o + hi_o) / 4 (halves up) and H = ((hi_e - lo_e) + (hi_o - lo_o)) / 4
    (down), H limited to V* and top - V* (a readback only); both probes start at V* and move
    outward (probe_code: 2 codes a move, 4 after MOVES_NEAR moves), at most MOVES_MAX moves
    each: the upper probe at probe_code(V*, m_up, up) (at most 127, the DAC's top, which an
    upper probe may reach) or, with no move of its own, at the code of a lower probe that
    moved (it followed that probe: a downward sweep there held its upper edges); the lower
    probe at probe_code(V*, m_dn, down) (at least 0) or, with no move of its own, at a code that
    the upper probe took (probe_code(V*, j, up), j <= m_up: an upward sweep there held its lower
    edges); vref the probes' midpoint (their sum even); the edges inside the trims' range, each
    trim the midpoint of its edges through the trim's nominal trip curve (trim_midpoint, halves
    away from 0) and the strobe the midpoint of its window (strobe_midpoint: halves up, or the
    trims' own strobe at a tie). A list of messages, empty when all hold."""
    out = []
    (lo_e, hi_e), (lo_o, hi_o) = r["vref_win_e"], r["vref_win_o"]
    for name, v in (("lo_e", lo_e), ("hi_e", hi_e), ("lo_o", lo_o), ("hi_o", hi_o)):
        if v % 4 or not 0 <= v <= top:
            out.append(f"vref window end {name} = {v}: not a code of the sweep 0, 4, .., {top}")
    if lo_e > hi_e or lo_o > hi_o:
        out.append(f"vref windows {r['vref_win_e']}, {r['vref_win_o']} end below their start")
    vs = (lo_e + hi_e + lo_o + hi_o + 2) // 4
    h = min(((hi_e - lo_e) + (hi_o - lo_o)) // 4, vs, top - vs)
    if (r["vstar"], r["half"]) != (vs, h):
        out.append(f"V*, H = {r['vstar']}, {r['half']}; the windows give {vs}, {h}")
    vs, mu, md = r["vstar"], r["moves_up"], r["moves_dn"]
    if not (0 <= mu <= MOVES_MAX and 0 <= md <= MOVES_MAX):
        out.append(f"moves {mu} up, {md} down: more than {MOVES_MAX}, or negative")
        return out
    want_up = probe_code(vs, mu, True)
    followed = mu == 0 and md > 0 and r["vup"] == r["vdn"]
    if r["vup"] != want_up and not followed:
        out.append(f"the upper probe at {r['vup']} after {mu} move(s) from V* = {vs}: not at "
                   f"{want_up}, nor (with no move of its own) at a moved lower probe's code")
    if md:
        ok_dn = r["vdn"] == probe_code(vs, md, False)
    else:
        ok_dn = r["vdn"] in [probe_code(vs, j, True) for j in range(mu + 1)]
    if not ok_dn:
        out.append(f"the lower probe at {r['vdn']} after {md} move(s) of its own from V* = {vs} "
                   f"(the upper probe's {mu}): not a code it can take")
    if (r["vup"] + r["vdn"]) % 2 or r["vref"] != (r["vup"] + r["vdn"]) // 2:
        out.append(f"vref {r['vref']} is not the midpoint of the probes {r['vdn']}, {r['vup']}")
    for s, key in ((0, "trim_e"), (1, "trim_o")):
        if not (TRIM_MIN < r["t_dn"][s] <= r["t_up"][s] < TRIM_MAX):
            out.append(f"{key}'s edges {r['t_dn'][s]}..{r['t_up'][s]}: not a run inside the "
                       f"trims' range, its ends short of {TRIM_MIN} and {TRIM_MAX}")
        want = trim_midpoint(r["t_dn"][s], r["t_up"][s])
        if r[key] != want:
            out.append(f"{key} {r[key]}, the edges {r['t_dn'][s]}..{r['t_up'][s]} give {want}")
    want = strobe_midpoint(*r["strobe_win"], r["strobe_edges"])
    if r["strobe"] != want:
        out.append(f"strobe {r['strobe']}, its window {r['strobe_win']} with the trims' strobe "
                   f"{r['strobe_edges']} gives {want}")
    return out
