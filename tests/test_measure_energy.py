"""energy and per_bit on supplies of known power."""
import numpy as np
import pytest

from vepod.measure.energy import energy, per_bit


def test_constant_power_supply():
    t = np.linspace(0, 1e-9, 101)
    v = np.full(t.size, 0.7)
    i = np.full(t.size, 10e-3)          # out of the supply into the circuit
    assert energy(t, v, i, 0.0, 1e-9) == pytest.approx(7e-12, rel=1e-12)
    # a window between samples is cut by interpolation, not rounded to samples
    assert energy(t, v, i, 0.155e-9, 0.855e-9) == pytest.approx(4.9e-12, rel=1e-12)
    # current into the supply (it is charged) is negative energy
    assert energy(t, v, -i, 0.0, 1e-9) == pytest.approx(-7e-12, rel=1e-12)


def test_linear_current_is_integrated_exactly():
    # i rises from 0 to 20 mA over 2 ns at 0.7 V: 0.7 * 0.5 * 20e-3 * 2e-9 = 14 pJ
    t = np.linspace(0, 2e-9, 7)
    i = 10e-3 * t / 1e-9
    assert energy(t, np.full(t.size, 0.7), i, 0.0, 2e-9) == pytest.approx(14e-12, rel=1e-12)
    # the second half carries three quarters of it
    assert energy(t, np.full(t.size, 0.7), i, 1e-9, 2e-9) == pytest.approx(10.5e-12, rel=1e-12)


def test_uneven_samples_and_repeated_time():
    t = np.array([0.0, 0.1e-9, 0.1e-9, 0.4e-9, 1.0e-9])
    v = np.full(t.size, 0.7)
    i = np.full(t.size, 2e-3)
    assert energy(t, v, i, 0.0, 1e-9) == pytest.approx(1.4e-12, rel=1e-12)


def test_per_bit():
    assert per_bit(7e-12, 10) == pytest.approx(0.7e-12)
    assert per_bit(7e-12, 5) == pytest.approx(1.4e-12)
    for bad in (0, -3, 2.5, True):
        with pytest.raises(ValueError, match="bits"):
            per_bit(7e-12, bad)
    with pytest.raises(ValueError, match="energy"):
        per_bit(float("nan"), 10)


@pytest.mark.parametrize("t, v, i, t0, t1, message", [
    ([0, 1, 2], [0.7, np.nan, 0.7], [1, 1, 1], 0, 2, "non-finite"),
    ([0, 1, 2], [0.7, 0.7, 0.7], [1, np.inf, 1], 0, 2, "non-finite"),
    ([0, 1, 2], [0.7, 0.7], [1, 1, 1], 0, 2, "length"),
    ([0, 1, 2], [0.7, 0.7, 0.7], [1, 1, 1], 1, 1, "before"),
    ([0, 1, 2], [0.7, 0.7, 0.7], [1, 1, 1], 1.5, 0.5, "before"),
    ([0, 1, 2], [0.7, 0.7, 0.7], [1, 1, 1], -0.1, 2, "outside"),
    ([0, 1, 2], [0.7, 0.7, 0.7], [1, 1, 1], 0, 2.1, "outside"),
    ([0, 2, 1], [0.7, 0.7, 0.7], [1, 1, 1], 0, 1, "backwards"),
    ([0, 1, 2], [0.7, 0.7, 0.7], [1, 1, 1], float("nan"), 1, "finite"),
])
def test_bad_input_fails(t, v, i, t0, t1, message):
    with pytest.raises(ValueError, match=message):
        energy(np.array(t, float), np.array(v, float), np.array(i, float), t0, t1)
