"""bounce and peak_to_peak on rails of known shape."""
import numpy as np
import pytest

from vepod.measure.rails import bounce, peak_to_peak


def _spikes(up_mv, down_mv):
    """A rail at 0 V with one spike up and one down (triangles, exact peaks at samples)."""
    t = np.arange(0, 41) * 1e-12                          # 0 to 40 ps, 1 ps apart
    v = np.zeros(t.size)
    v[8:13] = np.array([0.0, 0.5, 1.0, 0.5, 0.0]) * up_mv * 1e-3      # peak at 10 ps
    v[26:31] = -np.array([0.0, 0.5, 1.0, 0.5, 0.0]) * down_mv * 1e-3  # trough at 28 ps
    return t, v


@pytest.mark.parametrize("up, down", [(30.0, 50.0), (50.0, 30.0)])
def test_largest_magnitude_either_sign(up, down):
    t, v = _spikes(up, down)
    assert bounce(t, v, 0.0, 40e-12) == pytest.approx(50e-3, rel=1e-12)
    assert peak_to_peak(t, v, 0.0, 40e-12) == pytest.approx(80e-3, rel=1e-12)


def test_window_excludes_and_cuts():
    t, v = _spikes(30.0, 50.0)
    # only the up spike lies in 0..20 ps
    assert bounce(t, v, 0.0, 20e-12) == pytest.approx(30e-3, rel=1e-12)
    # a window ending halfway up the trough's edge (27.5 ps, between samples): the rail there is
    # -37.5 mV by interpolation, not the -50 mV peak at 28 ps
    assert bounce(t, v, 20e-12, 27.5e-12) == pytest.approx(37.5e-3, rel=1e-12)
    assert peak_to_peak(t, v, 20e-12, 27.5e-12) == pytest.approx(37.5e-3, rel=1e-12)


def test_against_a_reference_node():
    t = np.linspace(0, 1e-9, 1001)
    board = 0.7 - 0.004 * np.cos(2 * np.pi * 3e9 * (t - 0.5e-9))   # the board rail moves too
    die = board - 0.012 * np.exp(-((t - 0.5e-9) / 20e-12) ** 2)   # a 12 mV droop against it
    assert bounce(t, die, 0.0, 1e-9, ref=board) == pytest.approx(12e-3, rel=1e-9)
    # against a constant instead, the board's own 4 mV dip at the droop adds in
    assert bounce(t, die, 0.0, 1e-9, ref=0.7) == pytest.approx(16e-3, rel=1e-9)
    # a constant reference of the rail's level
    assert bounce(t, np.full(t.size, 0.7), 0.0, 1e-9, ref=0.69) == pytest.approx(10e-3, rel=1e-9)


def test_peak_to_peak_of_a_triangle():
    t = np.linspace(0, 4e-9, 401)
    v = 0.49 + 0.01 * (2 / np.pi) * np.arcsin(np.sin(2 * np.pi * 1e9 * t))   # +-10 mV triangle
    assert peak_to_peak(t, v, 0.0, 4e-9) == pytest.approx(20e-3, rel=1e-9)
    assert bounce(t, v, 0.0, 4e-9, ref=0.49) == pytest.approx(10e-3, rel=1e-9)


@pytest.mark.parametrize("t, v, t0, t1, ref, message", [
    ([0, 1, 2], [0, np.nan, 0], 0, 2, 0.0, "non-finite"),
    ([0, 1, 2], [0, 0], 0, 2, 0.0, "length"),
    ([0, 2, 1], [0, 0, 0], 0, 1, 0.0, "backwards"),
    ([0, 1, 2], [0, 0, 0], 1, 1, 0.0, "before"),
    ([0, 1, 2], [0, 0, 0], 1.5, 0.5, 0.0, "before"),
    ([0, 1, 2], [0, 0, 0], -0.5, 2, 0.0, "outside"),
    ([0, 1, 2], [0, 0, 0], 0, 2.5, 0.0, "outside"),
    ([0, 1, 2], [0, 0, 0], float("nan"), 1, 0.0, "finite"),
    ([0, 1, 2], [0, 0, 0], "a", 1, 0.0, "number"),
    ([0, 1, 2], [0, 0, 0], 0, 2, [0.0, 0.0], "ref must be"),
    ([0, 1, 2], [0, 0, 0], 0, 2, [0.0, np.inf, 0.0], "ref holds"),
    ([0, 1, 2], [0, 0, 0], 0, 2, float("nan"), "finite"),
    ([0], [0], 0, 0, 0.0, "at least"),
])
def test_bad_input_fails(t, v, t0, t1, ref, message):
    with pytest.raises(ValueError, match=message):
        bounce(np.array(t, float), np.array(v, float), t0, t1, ref=ref)


def test_peak_to_peak_bad_input_fails():
    with pytest.raises(ValueError, match="non-finite"):
        peak_to_peak([0, 1, 2], [0, np.inf, 0], 0, 2)
    with pytest.raises(ValueError, match="outside"):
        peak_to_peak([0, 1, 2], [0, 0, 0], 0, 3)
    with pytest.raises(ValueError, match="backwards"):
        peak_to_peak([0, 2, 1], [0, 0, 0], 0, 1)
