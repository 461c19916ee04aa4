"""eye on trapezoidal NRZ waveforms of known amplitude, edge time and edge displacement."""
import pathlib

import numpy as np
import pytest

from vepod.measure.eye import eye, openings

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"

UI = 78.125e-12
N_PHASE = 64
SPS = 64                       # samples a UI
A = 0.1                        # half swing (V)
MID = 0.49                     # centre (V)
TR = 20e-12                    # 0-100 % edge time


def prbs7():
    lines = [l for l in (CASES / "prbs7.txt").read_text().splitlines() if not l.startswith("#")]
    return np.array([int(c) for c in "".join(lines).strip()])


def nrz(bits, lag, tr=TR, jitter=None, level=None, tail=5):
    """Trapezoidal NRZ: bit n sits from (n + lag) UI, edges linear over tr centred on the bit
    boundary (moved by jitter[n] at the edge into bit n). level overrides a bit's level."""
    bits = np.asarray(bits)
    target = MID + A * (2 * bits - 1.0)
    for n, lv in (level or {}).items():
        target[n] = lv
    t = np.arange((bits.size + lag + tail) * SPS) * (UI / SPS)
    v = np.full(t.size, MID - A)
    prev = MID - A
    for n in range(bits.size):
        tb = (n + lag) * UI + (0.0 if jitter is None else jitter[n])
        v += (target[n] - prev) * np.clip((t - tb) / tr + 0.5, 0.0, 1.0)
        prev = target[n]
    return t, v


BITS = np.tile(prbs7(), 2)


def test_trapezoid_height_phase_and_width():
    t, v = nrz(BITS, lag=1)
    e = eye(t, v, UI, 0.0, BITS, range(0, 4), N_PHASE)
    assert e.height == pytest.approx(2 * A, rel=1e-9)
    assert e.lag == 1
    assert e.phase == pytest.approx(0.5, abs=1.0 / N_PHASE)
    # all edges cross at the boundary: open over the whole UI but that instant
    assert e.width_ui == pytest.approx(1.0, abs=1e-6)
    # fully open (2A) over 1 - tr/UI
    o = openings(t, v, UI, 0.0, BITS, range(0, 4), N_PHASE)
    full = np.count_nonzero(o.opening >= 2 * A - 1e-9) / N_PHASE
    assert full == pytest.approx(1 - TR / UI, abs=1.0 / N_PHASE)
    assert o.bits == BITS.size


def test_edge_displacement_sets_width():
    dj = 6e-12
    rng = np.random.default_rng(7)
    jitter = dj * rng.choice([-1.0, 1.0], size=BITS.size)
    t, v = nrz(BITS, lag=2, jitter=jitter)
    e = eye(t, v, UI, 0.0, BITS, range(0, 5), N_PHASE)
    assert e.lag == 2
    assert e.height == pytest.approx(2 * A, rel=1e-9)
    assert e.width_ui == pytest.approx(1 - 2 * dj / UI, abs=1e-3)


def test_best_lag_among_many():
    t, v = nrz(BITS, lag=3)
    e = eye(t, v, UI, 0.0, BITS, range(-1, 7), N_PHASE)
    assert e.lag == 3
    # t_ref moved by a quarter UI moves the phase, not the answer
    e2 = eye(t, v, UI, 0.25 * UI, BITS, range(-1, 7), N_PHASE)
    assert e2.height == pytest.approx(2 * A, rel=1e-9)
    assert e2.lag + e2.phase == pytest.approx(e.lag + e.phase - 0.25, abs=1.0 / N_PHASE)


def starting_with(b):
    """Two periods of PRBS7, rotated to start with b, 1 - b and to end with 1 - b, b.

    A bit made worst (a lowered 1, a raised 0) must have neighbours of the other value: the
    small edge into or out of a neighbour of its own value would reach the worst level late
    (or leave it early) and make that bit look better than its level at some phase."""
    p = prbs7()
    k = next(k for k in range(p.size)
             if p[k] == b and p[k + 1] == 1 - b and p[k - 1] == b and p[k - 2] == 1 - b)
    return np.tile(np.roll(p, -k), 2)


def worst_level(b, d):
    return MID + A - d if b == 1 else MID - A + d


@pytest.mark.parametrize("b", [1, 0])
@pytest.mark.parametrize("where", [0, -1])
def test_worst_bit_first_and_last(b, where):
    bits = starting_with(b)
    n = where % bits.size
    assert bits[n] == b
    t, v = nrz(bits, lag=1, level={n: worst_level(b, 0.03)})
    e = eye(t, v, UI, 0.0, bits, range(0, 4), N_PHASE)
    assert e.height == pytest.approx(2 * A - 0.03, rel=1e-9)


@pytest.mark.parametrize("one_first", [True, False])
def test_worst_one_and_zero_in_both_orders(one_first):
    bits = starting_with(1)
    # isolated zeros, between two ones (see starting_with)
    zeros = [k for k in range(1, bits.size - 1)
             if bits[k] == 0 and bits[k - 1] == 1 and bits[k + 1] == 1]
    one_at, zero_at = (0, zeros[-1]) if one_first else (bits.size - 1, zeros[0])
    d1, d0 = 0.03, 0.05
    t, v = nrz(bits, lag=1, level={one_at: worst_level(1, d1), zero_at: worst_level(0, d0)})
    e = eye(t, v, UI, 0.0, bits, range(0, 4), N_PHASE)
    assert e.height == pytest.approx(2 * A - d1 - d0, rel=1e-9)


def test_inverted_waveform_does_not_open():
    t, v = nrz(BITS, lag=1)
    with pytest.raises(ValueError, match="no phase opens"):
        eye(t, 2 * MID - v, UI, 0.0, BITS, range(0, 4), N_PHASE)


def test_non_uniform_sampling_fails():
    t, v = nrz(BITS, lag=1)
    keep = np.ones(t.size, dtype=bool)
    keep[100::7] = False
    with pytest.raises(ValueError, match="uniformly"):
        eye(t[keep], v[keep], UI, 0.0, BITS, range(0, 4), N_PHASE)


def test_too_short_fails():
    bits = BITS[:6]
    t, v = nrz(bits, lag=1)
    with pytest.raises(ValueError, match="too short"):
        eye(t, v, UI, 0.0, bits, range(0, 4), N_PHASE)


def test_open_span_at_range_end_fails():
    t, v = nrz(BITS, lag=1)
    with pytest.raises(ValueError, match="widen"):
        eye(t, v, UI, 0.0, BITS, range(1, 2), N_PHASE)


@pytest.mark.parametrize("kwargs, message", [
    (dict(ui=0.0), "ui"),
    (dict(n_phase=1), "n_phase"),
    (dict(lag_range=[0, 2]), "consecutive"),
    (dict(lag_range=[0.0, 1.0]), "integers"),
    (dict(lag_range=[]), "empty"),
    (dict(sent=np.where(BITS == 1, 2, 0)), "not binary"),
])
def test_bad_arguments_fail(kwargs, message):
    t, v = nrz(BITS, lag=1)
    args = dict(t=t, v=v, ui=UI, t_ref=0.0, sent=BITS, lag_range=range(0, 4), n_phase=N_PHASE)
    args.update(kwargs)
    with pytest.raises(ValueError, match=message):
        eye(**args)


def test_nan_in_waveform_fails():
    t, v = nrz(BITS, lag=1)
    v[500] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        eye(t, v, UI, 0.0, BITS, range(0, 4), N_PHASE)
