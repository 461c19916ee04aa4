"""vepod/model/farpad.py, the far pad that the loops decide on: the edges' kinds, known answers on
made-up steps (run-dependent edges against pda.run_levels, a tail summed by hand over a cyclic
pattern), bad input refused, and the committed tt figures' far pad against the model's own
cyclic steady state and LinkModel.dq_far."""
import pathlib

import numpy as np
import pytest

from vepod.model import farpad as fp
from vepod.model import pda
from vepod.model.driver import RUN_CLASSES, run_lengths
from vepod.model.figures import BlockFigures
from vepod.model.loop import LoopModel
from vepod.model.settings import VREF_RESET, Codes
from vepod.prbs import prbs7

ROOT = pathlib.Path(__file__).resolve().parents[1]
UI = 78.125e-12
PER = fp.PER_UI
DT = UI / PER
N_FINE = (fp.JOIN_UI + 2) * PER
DT_TAIL = UI / 2
T_FINE = np.arange(N_FINE) * DT
T_TAIL = np.arange((fp.TAIL_UI + 4) * 2) * DT_TAIL
U0, SWING = 0.28, 0.42


def ramp(t, t0, width):
    return SWING * np.clip((t - t0) / width, 0.0, 1.0)


def test_kinds_are_the_run_classes():
    assert RUN_CLASSES == pda.RUNS
    rng = np.random.default_rng(7)
    for _ in range(200):
        b = rng.integers(0, 2, rng.integers(1, 40))
        prev = np.concatenate([[b[0]], b[:-1]])
        k = run_lengths(b, b[0])
        want = np.where(b != prev, np.where(b == 1, k, pda.RUNS + k), 0)
        assert np.array_equal(fp.kinds(b), want)
    # by hand: a rise after one 0 (held 1s before it: the 0 is a fall after a long run)
    assert list(fp.kinds([1, 0, 1, 1, 0, 0, 0, 0, 0, 0, 1])) == [0, 10, 1, 0, 7, 0, 0, 0, 0, 0, 5]
    for bad in ([], [0, 2, 1], [[0, 1]]):
        with pytest.raises(ValueError):
            fp.kinds(bad)


def short_pad(dr, df):
    """Steps that settle within EDGE_UI: a 2 UI rise from 6 UI, a 1.5 UI fall from 6.5 UI."""
    s_r = ramp(T_FINE, 6 * UI, 2 * UI)
    s_f = ramp(T_FINE, 6.5 * UI, 1.5 * UI)
    s_tail = np.full(T_TAIL.size, SWING)
    return fp.FarPad.from_steps(UI, U0, SWING, s_r, s_f, s_tail, DT_TAIL, dr, df, 0.0), s_r, s_f


def test_run_dependent_edges_are_run_levels():
    """Steps that settle within EDGE_UI: the far pad is pda.run_levels' superposition exactly,
    each edge moved by the run before it (the worst case's way)."""
    dr = (-9e-12, -4e-12, -2e-12, -1e-12, 0.0)
    df = (6e-12, 3e-12, 1e-12, 0.5e-12, 0.0)
    pad, s_r, s_f = short_pad(dr, df)
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 96)
    held = 1
    seq = np.concatenate([np.full(fp.TAIL_UI + 1, held), bits])
    rows = pad.rows(seq, fp.TAIL_UI + 1)
    edges = pda.RunEdges(t=T_FINE[:40 * PER], s_r=s_r[:40 * PER], s_f=s_f[:40 * PER], u0=U0,
                         ui=UI, dr=dr, df=df, swing_dc=SWING)
    n = bits.size - 7                                   # the bits whose instants rows hold
    for phase in (0, 13, 40, 63):                      # tau on the grid: 6 UI and phase points
        tau = 6 * UI + phase * DT
        want = pda.run_levels(edges, bits, held, tau)[:n]
        got = rows[np.arange(n) + 6, phase]
        assert got == pytest.approx(want, abs=1e-9)
    # the shifts matter: a rise after a single 0 is 9 ps early, 24 mV on its ramp
    plain = short_pad((0.0,) * 5, (0.0,) * 5)[0].rows(seq, fp.TAIL_UI + 1)
    assert np.max(np.abs(plain - rows)) > SWING / (2 * UI) * 9e-12 * 0.95


def test_an_exponential_tail_summed_by_hand():
    """S(t) = swing (1 - A e^(-t/tau)) from the edge's grid time, both edges alike and unshifted:
    on a pattern of period P sent over and over, at t after bit 0's grid time (0 <= t < ui),
        v = u0 + b_0 S(t) + swing A (e^(ui/tau) - 1) e^(-t/tau) sum_(r=1..P) b_(-r) e^(-r ui/tau)
            / (1 - e^(-P ui/tau))
    (the bits' form of the module's text, p's geometric tail over every period before). Within
    10 uV: the far bits (beyond FAR_UI) are taken every FAR_EVERY rows and along the line between,
    and the bit entering them moves the far pad by p at FAR_UI + 1, 4 uV here (1.7 uV at tt); the
    rest beyond TAIL_UI (0.35 mV here) is taken on the oldest bits' share of 1s."""
    A, tau = 0.05, 4000 * UI
    s_fine = SWING * (1 - A * np.exp(-T_FINE / tau))
    s_tail = SWING * (1 - A * np.exp(-T_TAIL / tau))
    pad = fp.FarPad.from_steps(UI, U0, SWING, s_fine, s_fine, s_tail, DT_TAIL, (0.0,) * 5,
                               (0.0,) * 5, 0.0)
    pattern = np.array([1, 1, 0, 1, 0, 0, 0])
    P = pattern.size
    seq = np.tile(pattern, (fp.TAIL_UI + 4 * P) // P + 1)
    r0 = seq.size - 3 * P
    rows = pad.rows(seq, r0)
    x = np.exp(-UI / tau)
    for r in range(r0, seq.size):
        b = lambda m: pattern[(r - m) % P]              # noqa: E731  the bit m before row r's
        tail = sum(b(k) * x ** k for k in range(1, P + 1)) / (1 - x ** P)
        t = np.arange(PER) * DT
        want = U0 + b(0) * SWING * (1 - A * np.exp(-t / tau)) \
            + SWING * A * (1 / x - 1) * np.exp(-t / tau) * tail
        assert rows[r - r0] == pytest.approx(want, abs=10e-6)
    # the same tail cut at 64 UI, as the pulses of PULSE_UI held it, lies some 20 mV off
    assert SWING * A * np.exp(-64 * UI / tau) > 0.02


def test_bad_steps_and_bits_fail():
    s = ramp(T_FINE, 6 * UI, 2 * UI)
    tail = np.full(T_TAIL.size, SWING)
    z = (0.0,) * 5
    with pytest.raises(ValueError, match="far steps"):
        fp.FarPad.from_steps(UI, U0, SWING, s[:-2 * PER], s[:-2 * PER], tail, DT_TAIL, z, z, 0.0)
    with pytest.raises(ValueError, match="reach"):
        fp.FarPad.from_steps(UI, U0, SWING, s, s, tail[:1000], DT_TAIL, z, z, 0.0)
    with pytest.raises(ValueError, match="not settled"):
        fp.FarPad.from_steps(UI, U0, SWING, s, s, tail - 1e-3, DT_TAIL, z, z, 0.0)
    with pytest.raises(ValueError, match="finite"):
        fp.FarPad.from_steps(UI, U0, SWING, np.where(T_FINE > UI, np.nan, s), s, tail, DT_TAIL,
                             z, z, 0.0)
    with pytest.raises(ValueError, match="shifts"):
        fp.FarPad.from_steps(UI, U0, SWING, s, s, tail, DT_TAIL, (0.0,) * 4, z, 0.0)
    pad = fp.FarPad.from_steps(UI, U0, SWING, s, s, tail, DT_TAIL, z, z, 0.0)
    seq = np.zeros(fp.TAIL_UI + 40, dtype=int)
    with pytest.raises(ValueError, match="first row"):
        pad.rows(seq, fp.TAIL_UI)
    seq[-3] = 2
    with pytest.raises(ValueError, match="only 0 and 1"):
        pad.rows(seq, fp.TAIL_UI + 1)


# --- the committed tt figures ---------------------------------------------------------------------
FG = BlockFigures.from_json(ROOT / "tests" / "cases" / "model" / "figures_tt.json")
M = LoopModel.from_figures(FG)
SEQ = prbs7(127).astype(int)
STROBE = 19          # the mismatch bench's mismatch-free circuit's code at tt (its runs by hand)


def _cyclic():
    codes = Codes(M.u, M.w, M.boost, VREF_RESET, 0, 0, STROBE)
    g, v = M.lane.link.dq_far_cyclic(codes, SEQ)
    return codes, g, v


def test_the_closed_form_is_dq_far_over_many_periods():
    """dq_far_cyclic against dq_far over 32 periods of PRBS7, the mean of two runs, the line held
    at 0 and at 1 before them: each run's start has not settled (the step's tail, 0.78 mV short
    of its swing 3900 UI after an edge, leaves +-0.3 mV), and the two starts cancel to the
    pattern's 1/127 imbalance. Within 0.05 mV at every point of the last period but one. By
    hand, the period's mean is the DC levels' at the source's mean x: the share of 1s, 64/127,
    and each fall's first moment after its grid time less each rise's (each at its run class's
    shift: driver.TableEdge.moment), over the period."""
    codes, g, v = _cyclic()
    link, ui = M.lane.link, M.lane.ui
    K = 32
    runs = [link.dq_far(codes, np.tile(SEQ, K), 0.0, (K * 127 + 2) * ui, initial=i)
            for i in (0, 1)]
    t = runs[0][0].t
    mean = 0.5 * (runs[0][1] + runs[1][1])
    sel = (t >= (K - 2) * 127 * ui) & (t < (K - 1) * 127 * ui)
    period = g.nfft * g.dt
    ref = np.interp(t[sel] % period, np.arange(g.nfft) * g.dt, v, period=period)
    assert np.max(np.abs(mean[sel] - ref)) < 0.05e-3
    low, high = link.dq_far_dc(codes)
    src = link.dq_source(M.u, M.w)
    kind = fp.kinds(np.tile(SEQ, 2))[127:]                 # each edge's run, taken cyclically
    k = np.arange(1, pda.RUNS + 1)
    late = sum(np.sum(kind == pda.RUNS + c) * (src.fall.moment + src.fall_run[c - 1])
               - np.sum(kind == c) * (src.rise.moment + src.rise_run[c - 1]) for c in k)
    x_mean = 64 / 127 + late / (127 * ui)
    # within 5 uV: the edges' shapes are sampled on the grid (ui/64) where x is built
    assert np.mean(v) == pytest.approx(low + x_mean * (high - low), abs=5e-6)
    assert abs(np.mean(v) - (low + 64 / 127 * (high - low))) > 5e-3      # the edges' 16 mV


def test_the_loops_far_pad_is_the_cyclic_steady_state():
    """The far pad that rx_word takes (the superposition, FarPad.rows) on a PRBS7 stream longer
    than the tail against the closed form: within 0.1 mV at every point of the grid over two
    periods, and at the even slicer's 127 instants at strobe 19 the mean, the lowest 1 and the
    highest 0 within 0.1 mV (the module's text: the two grids' steps meet within 30 uV, the
    edges' first-order terms beyond 24 UI, the lines across a UI and between rows). The pulses
    over 64 UI that the loops took before lay 6 to 17 mV low there (the note "Model: the far pad
    that the loops decide on, and its cyclic steady state")."""
    codes, g, v = _cyclic()
    ui = M.lane.ui
    seq = np.tile(SEQ, (fp.TAIL_UI + 4 * 127) // 127 + 1)
    r0 = seq.size - 2 * 127
    rows = M.pad.rows(seq, r0)
    period = g.nfft * g.dt
    t = (r0 + np.arange(rows.size) / PER) * ui
    ref = np.interp(t % period, np.arange(g.nfft) * g.dt, v, period=period)
    assert np.max(np.abs(rows.ravel() - ref)) < 0.1e-3
    n = np.arange(127)
    ins = (seq.size - 2 * 127 + n) * ui + M.tau[0, STROBE]
    ins = ins[ins < t[-1]]
    got = np.interp(ins, t, rows.ravel())
    want = np.interp(ins % period, np.arange(g.nfft) * g.dt, v, period=period)
    b = SEQ[n[:ins.size]]
    assert abs(np.mean(got - want)) < 0.1e-3
    assert abs(np.min(got[b == 1]) - np.min(want[b == 1])) < 0.1e-3
    assert abs(np.max(got[b == 0]) - np.max(want[b == 0])) < 0.1e-3
