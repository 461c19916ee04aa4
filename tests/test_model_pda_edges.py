"""The double-edge responses with run-dependent edges (pda.RunEdges, run_levels, worst_runs) on
responses set by hand, so that every level can be worked out on paper.

The hand case (RAMPS): UI = 78.125 ps on a grid of UI/64 over 8 UI; u0 = -0.2 V; swing A = 0.4 V.

    s_r(t) = A clip((t - 1.00 UI) / UI, 0, 1)     the rise's response: a ramp over 1 .. 2 UI
    s_f(t) = A clip((t - 0.75 UI) / UI, 0, 1)     the fall's (taken positive): 0.75 .. 1.75 UI

Each bit is read at tau = 1.5 UI after its grid time. There its own edge, shifted by d (dr_k for a
rise, df_k for a fall, k the class of the run before it: 1 .. 5, 5 for five or more), stands at

    rise:  A (1.5 - 1.00 - d / UI) = A (0.50 - d / UI)       above the level before it (u0)
    fall:  A (1.5 - 0.75 - d / UI) = A (0.75 - d / UI)       below the level before it (u0 + A)

every edge of an earlier bit has settled (tau + 1 UI = 2.5 UI lies past both ramps' ends for
shifts under half a UI) and every later bit's edge has not begun (tau - 1 UI = 0.5 UI lies before
both ramps' starts for shifts under a quarter UI, 19.5 ps). So a bit's level is

    u0 + A (0.50 - dr_k / UI)     a 1 after a run of k zeros
    u0 + A (0.25 + df_k / UI)     a 0 after a run of k ones
    u0 + A b                      a bit b equal to the one before it

A later edge (d > 0) leaves a rise lower and a fall higher. The shifts (ps) differ between the
classes and between the edges, so that a class taken for another, a rise's shift taken for a
fall's or a shift of the wrong sign each gives another level:

    class      1     2     3     4     5
    dr_k     -12    -6    +9    -3    +4
    df_k     +10    -8    +5    -2    -6
"""
import numpy as np
import pytest

from vepod.model import pda

UI = 78.125e-12
SPS = 64
DT = UI / SPS
T = np.arange(8 * SPS + 1) * DT
U0, A = -0.2, 0.4
TAU = 1.5 * UI
DR = (-12e-12, -6e-12, 9e-12, -3e-12, 4e-12)
DF = (10e-12, -8e-12, 5e-12, -2e-12, -6e-12)


def ramp(t0_ui):
    return A * np.clip((T - t0_ui * UI) / UI, 0.0, 1.0)


def ramps(dr=DR, df=DF, **kw):
    return pda.RunEdges(t=T, s_r=ramp(1.0), s_f=ramp(0.75), u0=U0, ui=UI, dr=dr, df=df, **kw)


def rise_level(k):
    return U0 + A * (0.50 - DR[min(k, 5) - 1] / UI)


def fall_level(k):
    return U0 + A * (0.25 + DF[min(k, 5) - 1] / UI)


@pytest.mark.parametrize("k", [1, 2, 3, 4, 5, 6, 7])
def test_a_rise_after_k_zeros_takes_its_class_shift(k):
    """From a 1 held long: bit 0 falls after a long run of ones (class 5, df_5 = -6 ps: u0 + A
    (0.25 - 6/78.125) = -0.1307 V); bits 1 .. k-1 are zeros (u0); bit k rises after k zeros
    (class min(k, 5)): u0 + A (0.50 - dr_k / UI); bit k + 1 is a 1 (u0 + A)."""
    bits = [0] * k + [1, 1]
    lv = pda.run_levels(ramps(), bits, 1, TAU)
    hand = [fall_level(5)] + [U0] * (k - 1) + [rise_level(k), U0 + A]
    assert lv == pytest.approx(hand, abs=1e-12)
    # the hand values, written out for the classes with their own shift
    by_class = {1: -0.2 + 0.4 * (0.5 + 12 / 78.125), 2: -0.2 + 0.4 * (0.5 + 6 / 78.125),
                3: -0.2 + 0.4 * (0.5 - 9 / 78.125), 4: -0.2 + 0.4 * (0.5 + 3 / 78.125),
                5: -0.2 + 0.4 * (0.5 - 4 / 78.125)}
    assert lv[k] == pytest.approx(by_class[min(k, 5)], abs=1e-12)
    assert lv[0] == pytest.approx(-0.2 + 0.4 * (0.25 - 6 / 78.125), abs=1e-12)


@pytest.mark.parametrize("k", [1, 2, 3, 4, 5, 6, 7])
def test_a_fall_after_k_ones_takes_its_class_shift(k):
    """From a 0 held long: bit 0 rises after a long run of zeros (class 5, dr_5 = +4 ps: u0 + A
    (0.50 - 4/78.125) = -0.02048 V); bits 1 .. k-1 are ones (u0 + A); bit k falls after k ones
    (class min(k, 5)): u0 + A (0.25 + df_k / UI); bit k + 1 is a 0 (u0)."""
    bits = [1] * k + [0, 0]
    lv = pda.run_levels(ramps(), bits, 0, TAU)
    hand = [rise_level(5)] + [U0 + A] * (k - 1) + [fall_level(k), U0]
    assert lv == pytest.approx(hand, abs=1e-12)
    by_class = {1: -0.2 + 0.4 * (0.25 + 10 / 78.125), 2: -0.2 + 0.4 * (0.25 - 8 / 78.125),
                3: -0.2 + 0.4 * (0.25 + 5 / 78.125), 4: -0.2 + 0.4 * (0.25 - 2 / 78.125),
                5: -0.2 + 0.4 * (0.25 - 6 / 78.125)}
    assert lv[k] == pytest.approx(by_class[min(k, 5)], abs=1e-12)
    assert lv[0] == pytest.approx(-0.2 + 0.4 * (0.5 - 4 / 78.125), abs=1e-12)


def test_the_worst_case_takes_the_latest_rise_and_the_latest_fall():
    """worst_runs at tau = 1.5 UI: the lowest 1 is a rise after the class whose rise comes latest
    (dr_3 = +9 ps): u0 + A (0.50 - 9/78.125) = -0.046080 V, after exactly three zeros; the highest
    0 a fall after the class whose fall comes latest (df_1 = +10 ps): u0 + A (0.25 + 10/78.125)
    = -0.048800 V, after a single 1. A 1 after a 1 (u0 + A) and a 0 after a 0 (u0) lie further
    in. With the shifts' signs turned the answer would be -0.061440 and -0.059040 V (dr_1, df_2),
    with the rise's shifts taken for the fall's and back -0.051200 and -0.053920 V."""
    w = pda.worst_runs(ramps(), np.array([TAU]))
    assert w.low1[0] == pytest.approx(-0.2 + 0.4 * (0.5 - 9 / 78.125), abs=1e-12)
    assert w.high0[0] == pytest.approx(-0.2 + 0.4 * (0.25 + 10 / 78.125), abs=1e-12)
    at = w.at
    b1 = np.r_[w.init1[0], w.bits1[0]]                  # with the bit held before the window
    b0 = np.r_[w.init0[0], w.bits0[0]]
    a = at + 1
    assert list(b1[a - 4:a + 1]) == [1, 0, 0, 0, 1]    # three zeros before the sampled 1
    assert list(b0[a - 2:a + 1]) == [0, 1, 0]          # a single 1 before the sampled 0
    # the same sequences give the same levels through run_levels
    assert pda.run_levels(ramps(), w.bits1[0], int(w.init1[0]), TAU)[at] == \
        pytest.approx(w.low1[0], abs=1e-12)
    assert pda.run_levels(ramps(), w.bits0[0], int(w.init0[0]), TAU)[at] == \
        pytest.approx(w.high0[0], abs=1e-12)
    # without shifts: the rise at 0.5 A and the fall at 0.75 A below the held 1
    w0 = pda.worst_runs(ramps((0.0,) * 5, (0.0,) * 5), np.array([TAU]))
    assert (w0.low1[0], w0.high0[0]) == (pytest.approx(-0.2 + 0.2, abs=1e-12),
                                         pytest.approx(-0.2 + 0.1, abs=1e-12))


def creeping():
    """The ramps with a slow creep that has not settled by the grid's end: s_r gains 0.01 V and
    s_f 0.02 V over the 8 UI (s_r(8 UI) = 0.41 V, s_f(8 UI) = 0.42 V); the DC difference of the
    two held levels is 0.43 V (swing_dc), which neither response reaches on its grid."""
    s_r = ramp(1.0) + 0.01 * T / T[-1]
    s_f = ramp(0.75) + 0.02 * T / T[-1]
    return s_r, s_f


def test_held_levels_are_the_dc_levels():
    """run_levels' held levels (the bit held long before the window) are u0 and u0 + swing_dc,
    not the responses' last values; an edge's response is its own on its grid and its last value
    past it. By hand, at tau = 1.5 UI (s_f(1.5 UI) = 0.4 x 0.75 + 0.02 x 1.5/8 = 0.30375 V):
      a 1 held, then ones:                      u0 + 0.43 = 0.23 V at every bit
      a 0 held, then zeros:                     u0 = -0.2 V
      a 1 held, then zeros: bit 0 (its fall)    u0 + 0.43 - 0.30375 = -0.07375 V
                            bit 9 (10.5 UI on)  u0 + 0.43 - s_f(8 UI) = u0 + 0.01 = -0.19 V
      a 0 held, then ones:  bit 9               u0 + s_r(8 UI) = u0 + 0.41 = 0.21 V
    With no swing_dc the held 1 is the responses' last values' mean, 0.415 V above u0."""
    s_r, s_f = creeping()
    e = pda.RunEdges(t=T, s_r=s_r, s_f=s_f, u0=U0, ui=UI, swing_dc=0.43)
    assert e.swing == pytest.approx(0.43, abs=1e-15)
    assert pda.run_levels(e, [1, 1, 1], 1, TAU) == pytest.approx([0.23] * 3, abs=1e-12)
    assert pda.run_levels(e, [0, 0], 0, TAU) == pytest.approx([-0.2] * 2, abs=1e-12)
    zeros = pda.run_levels(e, [0] * 10, 1, TAU)
    assert zeros[0] == pytest.approx(-0.07375, abs=1e-12)
    assert zeros[9] == pytest.approx(-0.19, abs=1e-12)
    assert pda.run_levels(e, [1] * 10, 0, TAU)[9] == pytest.approx(0.21, abs=1e-12)
    bare = pda.RunEdges(t=T, s_r=s_r, s_f=s_f, u0=U0, ui=UI)
    assert bare.swing == pytest.approx(0.415, abs=1e-15)
    assert pda.run_levels(bare, [1, 1], 1, TAU) == pytest.approx([0.215] * 2, abs=1e-12)
    assert pda.run_levels(bare, [0], 1, TAU)[0] == pytest.approx(-0.2 + 0.415 - 0.30375,
                                                                 abs=1e-12)
    # worst_runs starts from the same held levels: at tau = 0.25 UI no ramp has begun, so the
    # highest 0 is a 1 held long whose fall at the sampled bit has only crept, by 0.02 x 0.25/8
    # V: u0 + 0.43 - 0.000625 = 0.229375 V (a held level of 0.415 would give 0.214375 V)
    w = pda.worst_runs(e, np.array([0.25 * UI]))
    assert w.high0[0] == pytest.approx(0.229375, abs=1e-12)


def test_garbled_run_edges_fail():
    e = ramps()
    with pytest.raises(ValueError, match="RunEdges"):
        pda.RunEdges(t=T, s_r=e.s_r, s_f=e.s_f, u0=U0, ui=UI, dr=DR[:4])
    with pytest.raises(ValueError, match="RunEdges"):
        pda.RunEdges(t=T, s_r=e.s_r, s_f=e.s_f, u0=U0, ui=UI, df=(np.nan,) + DF[1:])
    with pytest.raises(ValueError, match="RunEdges"):
        pda.RunEdges(t=T, s_r=e.s_r, s_f=e.s_f, u0=U0, ui=UI, swing_dc=float("inf"))
    with pytest.raises(ValueError):
        pda.run_levels(e, [], 0, TAU)
    with pytest.raises(ValueError):
        pda.run_levels(e, [0, 1], 2, TAU)
