"""Peak distortion, same-bits levels and the bathtub on pulses with cursors known by hand."""
import itertools
import math

import numpy as np
import pytest

from vepod.model import pda

UI = 78.125e-12
SPS = 64
DT = UI / SPS
# a pulse constant over each UI: [0, pre, main, post1, post2]; bit 0 sampled in [2 UI, 3 UI)
CUR = [0.0, 0.05, 0.30, 0.06, -0.02]
U0 = -0.10


def ident(u):
    return np.asarray(u, dtype=float)


def square_pulse(cur=CUR, u0=U0, n_ui=16):
    t = np.arange(n_ui * SPS + 1) * DT
    p = np.zeros_like(t)
    for i, c in enumerate(cur):
        p[(t >= i * UI) & (t < (i + 1) * UI)] = c
    # S(t) = sum over k >= 0 of p(t - k ui), so that S(t) - S(t - ui) = p(t)
    s = np.zeros_like(t)
    for k in range(n_ui + 1):
        s += np.interp(t - k * UI, t, p, left=0.0, right=0.0)
    return pda.Pulse(t=t, s_r=s, s_f=s, u0=u0, ui=UI)


def test_peak_distortion_eye_by_hand():
    pulse = square_pulse()
    tau = 2.5 * UI + np.arange(-96, 97) * DT
    e = pda.pda_eye(pulse, ident, tau)
    # main less the sum of |ISI| on each side: 0.30 - (0.05 + 0.06 + 0.02)
    assert e.height == pytest.approx(0.17, abs=1e-9)
    assert e.low1[96] == pytest.approx(U0 + 0.30 - 0.02, abs=1e-9)
    assert e.high0[96] == pytest.approx(U0 + 0.05 + 0.06, abs=1e-9)
    assert e.width_ui == pytest.approx(1.0, abs=2.0 / SPS)
    assert e.centre == pytest.approx(2.5 * UI, abs=2 * DT)


def test_mirrored_isi_gives_the_same_height():
    a = pda.pda_eye(square_pulse([0.0, 0.05, 0.30, 0.06, -0.02]), ident,
                    2.5 * UI + np.arange(-96, 97) * DT)
    b = pda.pda_eye(square_pulse([0.0, -0.02, 0.30, 0.06, 0.05]), ident,
                    2.5 * UI + np.arange(-96, 97) * DT)
    assert a.height == pytest.approx(b.height, abs=1e-12)
    # a larger ISI closes it more, whichever side holds it
    c = pda.pda_eye(square_pulse([0.0, 0.10, 0.30, 0.06, -0.02]), ident,
                    2.5 * UI + np.arange(-96, 97) * DT)
    d = pda.pda_eye(square_pulse([0.0, 0.05, 0.30, 0.06, -0.07]), ident,
                    2.5 * UI + np.arange(-96, 97) * DT)
    assert c.height == pytest.approx(0.12, abs=1e-9)
    assert d.height == pytest.approx(0.12, abs=1e-9)


def test_curve_maps_the_extremes():
    pulse = square_pulse()
    tau = 2.5 * UI + np.arange(-96, 97) * DT
    e = pda.pda_eye(pulse, lambda u: 2 * np.asarray(u) + 0.01, tau)
    assert e.height == pytest.approx(2 * 0.17, abs=1e-9)


def test_same_bits_levels_by_hand():
    pulse = square_pulse()
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    lv = pda.sequence_levels(pulse, ident, bits, 2.5 * UI)
    # u_i = u0 + 0.30 b_i + 0.05 b_(i+1) + 0.06 b_(i-1) - 0.02 b_(i-2), zeros before bit 0
    hand = [-0.10 + 0.30 + 0.00 + 0.00 - 0.00,     # bit 0 = 1, next 0
            -0.10 + 0.00 + 0.05 + 0.06 - 0.00,     # bit 1 = 0, next 1, prev 1
            -0.10 + 0.30 + 0.05 + 0.00 - 0.02,     # bit 2 = 1
            -0.10 + 0.30 + 0.00 + 0.06 - 0.00,     # bit 3 = 1
            -0.10 + 0.00 + 0.00 + 0.06 - 0.02,     # bit 4 = 0
            -0.10 + 0.00 + 0.05 + 0.00 - 0.02,     # bit 5 = 0
            -0.10 + 0.30 + 0.00 + 0.00 - 0.00,     # bit 6 = 1
            -0.10 + 0.00 + 0.00 + 0.06 - 0.00]     # bit 7 = 0
    assert lv == pytest.approx(hand, abs=1e-12)
    assert pda.eye_of_levels(lv, bits) == pytest.approx(min(hand[0], hand[2], hand[3], hand[6])
                                                        - max(hand[1], hand[4], hand[5], hand[7]))
    assert pda.eye_of_levels(lv, bits) == pytest.approx(0.20 - 0.01, abs=1e-12)


def smooth_step(t, t0, tr, a):
    return a * 0.5 * (1 + np.tanh((t - t0) / tr))


@pytest.mark.parametrize("order", ["rise slower", "fall slower"])
def test_unequal_edges_dynamic_programming_against_enumeration(order):
    t = np.arange(7 * SPS + 1) * DT
    slow, fast = smooth_step(t, 3 * UI, 30e-12, 0.4), smooth_step(t, 2.8 * UI, 10e-12, 0.4)
    s_r, s_f = (slow, fast) if order == "rise slower" else (fast, slow)
    pulse = pda.Pulse(t=t, s_r=s_r, s_f=s_f, u0=-0.2, ui=UI)
    tau = np.array([3.2 * UI, 3.6 * UI, 4.1 * UI])
    n, P, D = pulse.cursors(tau)
    lo, hi = pda.extremes(n, P, D)
    i0 = int(np.nonzero(n == 0)[0][0])
    best_lo = np.full(tau.size, np.inf)
    best_hi = np.full(tau.size, -np.inf)
    for seq in itertools.product((0, 1), repeat=n.size + 1):   # one bit before the window
        b = np.array(seq[1:])
        prev = np.array(seq[:-1])
        u = P @ b + D @ np.abs(b - prev)
        if b[i0] == 1:
            best_lo = np.minimum(best_lo, u)
        else:
            best_hi = np.maximum(best_hi, u)
    assert lo == pytest.approx(best_lo, abs=1e-12)
    assert hi == pytest.approx(best_hi, abs=1e-12)
    assert np.any(np.abs(D) > 1e-3)


def test_bathtub_width_of_a_square_eye():
    pulse = square_pulse([0.0, 0.0, 0.30, 0.0, 0.0], u0=-0.15)
    tau = 2.5 * UI + np.arange(-512, 513) * (UI / 256)
    e = pda.pda_eye(pulse, ident, tau)
    ber = pda.with_jitter(tau, pda.ber_v(e, 0.0, 1e-3), 0.01 * UI)
    w, lo, hi = pda.width_at(tau, ber, 1e-12, UI)
    # margins of 150 mV inside the UI (no error at 1 mV rms), a coin outside; the jitter of
    # 0.01 UI rms eats Q(1e-12) = 7.03 of its sigma at each edge
    assert w == pytest.approx(1 - 2 * pda.Q_1E12 * 0.01, abs=0.01)
    assert 0.5 * (lo + hi) == pytest.approx(2.5 * UI, abs=UI / 128)
    no_jitter = pda.width_at(tau, pda.ber_v(e, 0.0, 1e-3), 1e-12, UI)[0]
    assert no_jitter == pytest.approx(1.0, abs=0.01)
    # a threshold 149 mV up leaves 1 mV of margin to the ones: BER(1 mV / 1 mV) = Q(1) / 2 > 1e-12
    assert pda.width_at(tau, pda.ber_v(e, 0.149, 1e-3), 1e-12, UI)[0] == 0.0


def test_q_tail():
    assert pda.q_tail(0.0) == pytest.approx(0.5)
    assert pda.q_tail(pda.Q_1E12) == pytest.approx(1e-12, rel=1e-3)
    assert pda.q_tail(-1.0) == pytest.approx(1 - pda.q_tail(1.0))


def test_bad_pulse_and_phases_fail():
    t = np.arange(100) * DT
    s = np.zeros_like(t)
    with pytest.raises(ValueError, match="uniform"):
        pda.Pulse(t=np.r_[t[:50], t[50:] + DT / 2], s_r=s, s_f=s, u0=0.0, ui=UI)
    with pytest.raises(ValueError, match="finite"):
        pda.Pulse(t=t, s_r=np.r_[s[:-1], math.nan], s_f=s, u0=0.0, ui=UI)
    with pytest.raises(ValueError, match="rising"):
        pda.pda_eye(square_pulse(), ident, np.array([3, 2, 1, 0]) * DT)
    with pytest.raises(ValueError, match="no phase opens"):
        pda.pda_eye(square_pulse([0.0, 0.2, 0.30, 0.2, 0.0]), ident,
                    2.5 * UI + np.arange(-96, 97) * DT)
    with pytest.raises(ValueError):
        pda.sequence_levels(square_pulse(), ident, [0, 2, 1], UI)
    with pytest.raises(ValueError):
        pda.eye_of_levels([0.1, 0.2], [1, 1])


def run_edges(dr, df):
    t = np.arange(6 * SPS + 1) * DT
    # a slow rise with a ringing tail and a faster fall, each moved by the run before it
    s_r = smooth_step(t, 2.5 * UI, 25e-12, 0.4) - smooth_step(t, 3.6 * UI, 10e-12, 0.03) \
        + smooth_step(t, 4.2 * UI, 30e-12, 0.03)
    s_f = smooth_step(t, 2.4 * UI, 12e-12, 0.4)
    return pda.RunEdges(t=t, s_r=s_r, s_f=s_f, u0=-0.2, ui=UI, dr=dr, df=df)


@pytest.mark.parametrize("dr,df", [((-12e-12, -6e-12, -3e-12, -1e-12, 0.0), (-8e-12, 0, 0, 0, 0)),
                                   ((0, 0, 0, 0, 0), (-12e-12, -6e-12, -3e-12, -1e-12, 0.0)),
                                   ((9e-12, 0, 0, 0, 0), (0, 0, 0, 0, 0))])
def test_run_dependent_edges_dynamic_programming_against_enumeration(dr, df):
    e = run_edges(dr, df)
    tau = np.array([2.7 * UI, 3.0 * UI, 3.3 * UI])
    w = pda.worst_runs(e, tau)
    at = w.at
    best1 = np.full(tau.size, np.inf)
    best0 = np.full(tau.size, -np.inf)
    for init in (0, 1):
        for seq in itertools.product((0, 1), repeat=w.n.size):
            b = np.array(seq)
            u = pda.run_levels(e, b, init, tau)[at]
            if b[at] == 1:
                best1 = np.minimum(best1, u)
            else:
                best0 = np.maximum(best0, u)
    assert w.low1 == pytest.approx(best1, abs=1e-12)
    assert w.high0 == pytest.approx(best0, abs=1e-12)
    # the sequences returned give the extremes
    for i in range(tau.size):
        assert pda.run_levels(e, w.bits1[i], int(w.init1[i]), tau[i])[at] == \
            pytest.approx(w.low1[i], abs=1e-12)
        assert pda.run_levels(e, w.bits0[i], int(w.init0[i]), tau[i])[at] == \
            pytest.approx(w.high0[i], abs=1e-12)


def test_run_shifts_close_the_eye_and_equal_edges_give_the_pulse_eye():
    # with equal edges and no shifts: main less the ISI on each side, the textbook figure
    pulse = square_pulse()
    s = 0.5 * (pulse.s_r + pulse.s_f)
    tau = np.array([2.5 * UI])
    w = pda.worst_runs(pda.RunEdges(t=pulse.t, s_r=s, s_f=s, u0=U0, ui=UI), tau)
    assert (w.low1 - w.high0)[0] == pytest.approx(0.17, abs=1e-9)
    # a single 1 whose fall comes 20 ps early after it (a run of one) is shorter: sampled late in
    # its UI, its level drops by the main cursor (the square pulse is gone 20 ps sooner)
    late = np.array([2.9 * UI])
    base = pda.worst_runs(pda.RunEdges(t=pulse.t, s_r=s, s_f=s, u0=U0, ui=UI), late)
    early = pda.worst_runs(pda.RunEdges(t=pulse.t, s_r=s, s_f=s, u0=U0, ui=UI,
                                        df=(-20e-12, 0, 0, 0, 0)), late)
    assert early.low1[0] < base.low1[0] - 0.1


def test_bad_run_edges_fail():
    e = run_edges((0,) * 5, (0,) * 5)
    with pytest.raises(ValueError):
        pda.RunEdges(t=e.t, s_r=e.s_r, s_f=e.s_f, u0=0.0, ui=UI, dr=(0.0,) * 4)
    with pytest.raises(ValueError):
        pda.RunEdges(t=e.t, s_r=e.s_r, s_f=e.s_f, u0=0.0, ui=UI, df=(UI, 0, 0, 0, 0))
    with pytest.raises(ValueError):
        pda.RunEdges(t=e.t, s_r=e.s_r[:-1], s_f=e.s_f, u0=0.0, ui=UI)
    with pytest.raises(ValueError):
        pda.worst_runs(e, np.array([3 * UI, 2 * UI]))
    with pytest.raises(ValueError):
        pda.run_levels(e, [0, 2, 1], 0, 2.5 * UI)
