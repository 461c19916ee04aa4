"""crossings, count_transitions, period and sample_at on signals with known answers."""
import pathlib

import numpy as np
import pytest

import vepod.measure as M

from vepod.measure.edges import (Direction, count_transitions, crossings,
                                 period, sample_at)
from vepod.measure.waves import read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"


def clock(period_s, high_s, edge_s, first_s, n_periods, dt):
    """A trapezoidal clock 0..1 V: rises from first_s + k period (0-100 % in edge_s)."""
    t = np.arange(0, first_s + n_periods * period_s, dt)
    v = np.zeros_like(t)
    for k in range(n_periods):
        t0 = first_s + k * period_s
        up = np.clip((t - t0) / edge_s, 0, 1)
        down = np.clip((t - (t0 + edge_s + high_s)) / edge_s, 0, 1)
        v = np.where((t >= t0) & (t < t0 + period_s), up - down, v)
    return t, v


def test_rc_clock_from_ngspice_rise_and_fall_apart():
    d = read_wrdata(CASES / "rc_paired_names.txt", ["v(clk)", "v(out)"])
    t, clk = d["time"], d["v(clk)"]
    rise = crossings(t, clk, 0.5, "rise")
    fall = crossings(t, clk, 0.5, Direction.FALL)
    # pulse(0 1 0.2n 100p 100p 400p 1n): 50 % of the rise at 0.25 ns, of the fall at 0.75 ns
    assert rise == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], abs=1e-15)
    assert fall == pytest.approx([0.75e-9, 1.75e-9, 2.75e-9, 3.75e-9], abs=1e-15)
    both = crossings(t, clk, 0.5, "both")
    assert both == pytest.approx(np.sort(np.concatenate([rise, fall])), abs=1e-15)
    assert period(t, clk, 0.5) == pytest.approx(1e-9, rel=1e-9)
    # the 10 ps RC lags a 100 ps ramp by about its time constant (1 - e^-5 of it at 50 %)
    lag = crossings(t, d["v(out)"], 0.5, "rise") - rise
    assert lag == pytest.approx(np.full(4, 9.93e-12), abs=0.3e-12)


def test_crossing_interpolates_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 0.0])
    assert crossings(t, v, 0.6, "rise") == pytest.approx([1.5])
    assert crossings(t, v, 0.6, "fall") == pytest.approx([2.4])
    assert crossings(t, v, 1.5, "both").size == 0


def test_period_of_known_clock():
    t, v = clock(period_s=1.25e-9, high_s=0.5e-9, edge_s=50e-12, first_s=0.1e-9,
                 n_periods=6, dt=1e-12)
    assert period(t, v, 0.5) == pytest.approx(1.25e-9, rel=1e-6)
    # a clock at half the period gives half the answer (a factor of 2 is caught)
    t2, v2 = clock(0.625e-9, 0.25e-9, 50e-12, 0.1e-9, 12, 1e-12)
    assert period(t2, v2, 0.5) == pytest.approx(0.625e-9, rel=1e-6)


def test_period_needs_three_rising_edges():
    t, v = clock(1e-9, 0.4e-9, 50e-12, 0.1e-9, 2, 1e-12)
    assert crossings(t, v, 0.5, "rise").size == 2
    with pytest.raises(ValueError, match="3 rising edges"):
        period(t, v, 0.5)


def test_count_transitions_in_window():
    t, v = clock(1e-9, 0.4e-9, 50e-12, 0.2e-9, 4, 1e-12)
    # rises at 0.225, 1.225, ... ns; falls at 0.675, 1.675, ... ns
    assert count_transitions(t, v, 0.5, 0.0, 2e-9) == 4
    assert count_transitions(t, v, 0.5, 0.5e-9, 1.5e-9) == 2
    assert count_transitions(t, v, 0.5, 0.7e-9, 1.2e-9) == 0
    # half-open window: a crossing at t0 counts, one at t1 does not
    tc = crossings(t, v, 0.5, "both")
    assert count_transitions(t, v, 0.5, tc[1], tc[3]) == 2
    with pytest.raises(ValueError, match="outside"):
        count_transitions(t, v, 0.5, 0.0, 10e-9)
    with pytest.raises(ValueError, match="before"):
        count_transitions(t, v, 0.5, 1e-9, 1e-9)


def test_sample_at_reads_bits_not_their_complement():
    ui, dt = 78.125e-12, 78.125e-12 / 32
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0])
    t = np.arange(bits.size * 32) * dt
    v = 0.28 + 0.42 * np.repeat(bits, 32)
    mid = (np.arange(bits.size) + 0.5) * ui
    assert np.array_equal(sample_at(t, v, mid, 0.49), bits)
    with pytest.raises(ValueError, match="outside"):
        sample_at(t, v, mid + ui, 0.49)


@pytest.mark.parametrize("t, v, message", [
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], "backwards"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "non-finite"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "length"),
    ([0.0], [0.0], "at least"),
])
def test_garbled_waveform_fails(t, v, message):
    with pytest.raises(ValueError, match=message):
        crossings(t, v, 0.5, "rise")


def test_bad_direction_fails():
    with pytest.raises(ValueError, match="direction"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# edge_phase: the mean phase of edges against a bit grid, on the circle

def test_edge_phase_of_a_known_grid():
    ui = 78.125e-12
    t0 = 45e-12
    times = t0 + 22.6e-12 + ui * np.array([3, 4, 9, 17, 40])
    assert M.edge_phase(times, t0, ui) == pytest.approx(22.6e-12, abs=1e-15)


def test_edge_phase_averages_across_the_boundary():
    # edges 2 ps either side of the grid's boundary average to it, not to the UI's middle
    ui = 100e-12
    times = np.array([98e-12, 202e-12, 298e-12, 402e-12])
    ph = M.edge_phase(times, 0.0, ui)
    assert min(ph, ui - ph) == pytest.approx(0.0, abs=1e-15)


def test_edge_phase_sign_of_a_late_edge():
    ui = 100e-12
    early = M.edge_phase(np.array([110e-12, 210e-12]), 0.0, ui)
    late = M.edge_phase(np.array([130e-12, 230e-12]), 0.0, ui)
    assert early == pytest.approx(10e-12) and late == pytest.approx(30e-12)


@pytest.mark.parametrize("times, grid, ui", [([], 0.0, 1e-10), ([1e-10, np.nan], 0.0, 1e-10),
                                             ([1e-10], 0.0, 0.0), ([0.0, 50e-12], 0.0, 100e-12)])
def test_edge_phase_bad_input_fails(times, grid, ui):
    with pytest.raises(ValueError):
        M.edge_phase(times, grid, ui)


# transition_2080: 20 % to 80 % of a transition

def _ramp(t, t0, dur, lo, hi):
    return lo + (hi - lo) * np.clip((t - t0) / dur, 0.0, 1.0)


def test_transition_2080_of_linear_ramps_both_ways():
    t = np.arange(0, 400e-12, 0.1e-12)
    up = _ramp(t, 100e-12, 50e-12, 0.28, 0.70)        # 0-100 % in 50 ps: 20-80 % is 30 ps
    assert M.transition_2080(t, up, 0.28, 0.70, 0.0) == pytest.approx(30e-12, rel=1e-3)
    down = _ramp(t, 100e-12, 20e-12, 0.70, 0.28)      # 12 ps
    assert M.transition_2080(t, down, 0.70, 0.28, 0.0) == pytest.approx(12e-12, rel=1e-3)
    # the wrong direction finds no transition
    with pytest.raises(ValueError):
        M.transition_2080(t, up, 0.70, 0.28, 0.0)


def test_transition_2080_takes_the_first_after():
    t = np.arange(0, 800e-12, 0.1e-12)
    v = _ramp(t, 100e-12, 20e-12, 0.0, 1.0) - _ramp(t, 300e-12, 20e-12, 0.0, 1.0) \
        + _ramp(t, 500e-12, 60e-12, 0.0, 1.0)
    assert M.transition_2080(t, v, 0.0, 1.0, 0.0) == pytest.approx(12e-12, rel=1e-3)
    assert M.transition_2080(t, v, 0.0, 1.0, 400e-12) == pytest.approx(36e-12, rel=1e-3)


def test_transition_2080_bad_input_fails():
    t = np.arange(0, 100e-12, 1e-12)
    with pytest.raises(ValueError):
        M.transition_2080(t, np.zeros_like(t), 0.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        M.transition_2080(t, np.full_like(t, np.nan), 0.0, 1.0, 0.0)


# --- nearest_offsets: each time's nearest partner ---------------------------------------------
def test_nearest_offsets_of_known_lags_either_way():
    from vepod.measure import nearest_offsets
    a = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    b = a + np.array([3e-12, -5e-12, 7e-12, -2e-12])
    assert nearest_offsets(a, b, 20e-12) == pytest.approx([3e-12, -5e-12, 7e-12, -2e-12])
    # swapped: the signs flip, the same pairs
    assert nearest_offsets(b, a, 20e-12) == pytest.approx([-3e-12, 5e-12, -7e-12, 2e-12])
    # outside the window: dropped, not clipped
    assert nearest_offsets(a, b, 6e-12) == pytest.approx([3e-12, -5e-12, -2e-12])


def test_nearest_offsets_picks_the_nearer_of_two_and_takes_a_single_partner():
    from vepod.measure import nearest_offsets
    assert nearest_offsets([1.0], [0.2, 1.3], 1.0) == pytest.approx([0.3])
    assert nearest_offsets([1.0], [0.8, 1.3], 1.0) == pytest.approx([-0.2])
    assert nearest_offsets([1.0, 2.0], [1.5], 1.0) == pytest.approx([0.5, -0.5])
    assert nearest_offsets([], [1.0], 1.0).size == 0


@pytest.mark.parametrize("a,b,w", [([2.0, 1.0], [1.0], 1.0), ([1.0], [[1.0]], 1.0),
                                   ([1.0], [1.0], float("nan"))])
def test_nearest_offsets_of_garbled_input_fails(a, b, w):
    from vepod.measure import nearest_offsets
    with pytest.raises(ValueError):
        nearest_offsets(a, b, w)
