"""benches/lane/lane.py's pad_alignment: the neighbour's crossings against DQ's at the tx pads, on
square-ish waveforms whose answer is known by construction."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import lane  # noqa: E402

UI = 78.125e-12


def _wave(bits, t, delay, edge=10e-12):
    """A 0/1 stream on the grid n UI + delay, its edges linear ramps of `edge`."""
    v = np.zeros_like(t)
    for n, b in enumerate(bits):
        t0 = n * UI + delay
        ramp = np.clip((t - t0) / edge + 0.5, 0, 1)
        prev = bits[n - 1] if n else 0
        if b != prev:
            v = np.where(t >= t0 - edge / 2, prev + (b - prev) * ramp, v)
        else:
            v = np.where(t >= t0 - edge / 2, b, v)
    return v


BITS = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 1]
T = np.arange(0, (len(BITS) + 2) * UI, 0.25e-12)


@pytest.mark.parametrize("lag", [6e-12, -9e-12])
def test_a_known_lag_in_phase_and_inverted(lag):
    dq = 0.7 * _wave(BITS, T, 100e-12)
    nb = 0.7 * _wave(BITS, T, 100e-12 + lag)
    inv = 0.7 * (1 - _wave(BITS, T, 100e-12 + lag))
    for v in (nb, inv):
        got = lane.pad_alignment(T, dq, v, 0.0, T[-1], UI)
        assert got == pytest.approx(lag, abs=0.3e-12)
    # swapped: the sign flips
    assert lane.pad_alignment(T, nb, dq, 0.0, T[-1], UI) == pytest.approx(-lag, abs=0.3e-12)


def test_a_neighbour_that_does_not_switch_fails():
    dq = 0.7 * _wave(BITS, T, 100e-12)
    held = np.full_like(T, 0.7)
    held[:10] = 0.0                       # one crossing at the start, none in the window
    with pytest.raises(lane.LaneError):
        lane.pad_alignment(T, dq, held, 0.5e-9, T[-1], UI)
    with pytest.raises(lane.LaneError):   # a window too short to hold 8 of DQ's crossings
        lane.pad_alignment(T, dq, dq, 0.0, 2 * UI, UI)
