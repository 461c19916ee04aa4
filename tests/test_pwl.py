"""Known-answer tests of vepod/pwl.py (bit sequence to ngspice PWL)."""
import numpy as np
import pytest

from vepod import pwl

PS = 1e-12


def test_breakpoints_known_answer():
    # 20-80 % edge of 12 ps: the 0-100 % ramp is 20 ps, centred on each bit boundary
    t, v = pwl.bits_to_pwl([0, 1, 1, 0], 100 * PS, 50 * PS, 12 * PS, 0.0, 1.0)
    assert np.allclose(t / PS, [0, 140, 160, 340, 360, 450])
    assert np.allclose(v, [0, 0, 1, 1, 0, 0])


def test_crossings_and_edge_time():
    ui, t0, e = 78.125 * PS, 100 * PS, 15 * PS
    bits = [1, 0, 1, 1, 0, 0, 1]
    t, v = pwl.bits_to_pwl(bits, ui, t0, e, 0.1, 0.8, initial=0)
    tt = np.arange(0, t[-1], 0.01 * PS)
    vv = np.interp(tt, t, v)
    mid = 0.45
    up = tt[1:][(vv[:-1] < mid) & (vv[1:] >= mid)]
    dn = tt[1:][(vv[:-1] >= mid) & (vv[1:] < mid)]
    assert np.allclose(up / PS, [100, 100 + 2 * 78.125, 100 + 6 * 78.125], atol=0.02)
    assert np.allclose(dn / PS, [100 + 78.125, 100 + 4 * 78.125], atol=0.02)
    # the first rising edge's 20 % to 80 % time
    lo, hi = 0.1 + 0.2 * 0.7, 0.1 + 0.8 * 0.7
    seg = (tt > 80 * PS) & (tt < 120 * PS)
    t20 = tt[seg][np.argmax(vv[seg] >= lo)]
    t80 = tt[seg][np.argmax(vv[seg] >= hi)]
    assert (t80 - t20) / PS == pytest.approx(15.0, abs=0.05)
    assert pwl.ramp_0100(15 * PS) == pytest.approx(25 * PS)


def test_levels_in_both_orders():
    # swapping low and high inverts the waveform: not the same answer
    t1, v1 = pwl.bits_to_pwl([1, 0, 1], 100 * PS, 50 * PS, 12 * PS, 0.0, 0.7)
    t2, v2 = pwl.bits_to_pwl([1, 0, 1], 100 * PS, 50 * PS, 12 * PS, 0.7, 0.0)
    assert np.allclose(t1, t2)
    assert np.allclose(v1 + v2, 0.7)
    assert v1[0] == 0.7 and v2[0] == 0.0


def test_initial_level_gives_an_edge_at_t0():
    t, v = pwl.bits_to_pwl([1], 100 * PS, 50 * PS, 12 * PS, 0.0, 1.0, initial=0)
    assert np.allclose(t / PS, [0, 40, 60, 150])
    assert np.allclose(v, [0, 0, 1, 1])
    t, v = pwl.bits_to_pwl([1, 1], 100 * PS, 50 * PS, 12 * PS, 0.0, 1.0)
    assert np.allclose(t / PS, [0, 250]) and np.allclose(v, [1, 1])


def test_inline_text_and_file(tmp_path):
    t, v = pwl.bits_to_pwl([0, 1, 0, 1, 0, 1], 100 * PS, 50 * PS, 12 * PS, 0.0, 1.0)
    text = pwl.inline(t, v, per_line=4)
    assert text.startswith("pwl(") and text.endswith(")")
    assert all(l.startswith("+ ") for l in text.splitlines()[1:])
    nums = np.array(text.replace("pwl(", "").replace(")", "").replace("+", "").split(), float)
    assert np.allclose(nums[0::2], t, rtol=1e-10, atol=0) and np.allclose(nums[1::2], v)
    p = pwl.write_file(tmp_path / "w.txt", t, v)
    back = np.loadtxt(p)
    assert np.allclose(back[:, 0], t, rtol=1e-11) and np.allclose(back[:, 1], v)
    assert "e" in p.read_text().split()[2]        # plain numbers, no unit suffixes


def test_spectrum_known_answer():
    ui = 78.125 * PS
    t, v = pwl.bits_to_pwl([1, 0], ui, 100 * PS, 15 * PS, 0.0, 1.0, initial=0)
    f = np.array([0.0, 1e9, 6.4e9, 20e9])
    x = pwl.spectrum(f, t, v)
    assert x[0].real == pytest.approx(ui, rel=1e-9)          # area of a 1 V, 1 UI trapezoid
    # against a fine numerical Fourier integral
    tt = np.linspace(0, t[-1], 200001)
    vv = np.interp(tt, t, v)
    ref = [np.trapezoid(vv * np.exp(-2j * np.pi * fk * tt), tt) if hasattr(np, "trapezoid")
           else np.trapz(vv * np.exp(-2j * np.pi * fk * tt), tt) for fk in f]
    assert np.allclose(x, ref, rtol=1e-5, atol=1e-18)
    # the sign of the phase: the pulse centre (139 ps) delays the phase by w * 139 ps
    assert np.angle(x[1]) == pytest.approx(-2 * np.pi * 1e9 * (100 * PS + ui / 2), abs=1e-6)


@pytest.mark.parametrize("kw", [
    dict(bits=[0, 2]),
    dict(bits="0101"),
    dict(bits=[]),
    dict(bits=[True, False]),
    dict(ui=0.0),
    dict(ui=float("nan")),
    dict(t0=-1e-12),
    dict(edge_2080=0.0),
    dict(edge_2080=60 * PS),           # 100 ps 0-100 % ramp is not shorter than the 78 ps UI
    dict(low=0.5, high=0.5),
    dict(initial=2),
    dict(initial=1, bits=[0, 1], t0=5 * PS),    # the edge at t0 would start before time 0
])
def test_bad_input_raises(kw):
    args = dict(bits=[0, 1, 0], ui=78.125 * PS, t0=100 * PS, edge_2080=15 * PS, low=0.0, high=1.0)
    args.update(kw)
    with pytest.raises(ValueError):
        pwl.bits_to_pwl(**args)


def test_bad_points_raise(tmp_path):
    with pytest.raises(ValueError):
        pwl.inline([0, 2e-12, 1e-12], [0, 1, 1])     # times not increasing
    with pytest.raises(ValueError):
        pwl.write_file(tmp_path / "x", [0, 1e-12], [0, float("nan")])
    with pytest.raises(ValueError):
        pwl.spectrum([1e9], [0, 1e-12, 2e-12], [0, 1, 1])   # does not return to 0
