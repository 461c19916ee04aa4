"""vepod/measure/pattern.py: the opening of a `one` and a `zero` pattern over phases, on
waveforms whose answer is known by construction."""
import numpy as np
import pytest

from vepod.measure import pattern_opening

UI = 78.125e-12
T1, T0 = 5e-9, 12e-9          # the sampled bits' grid times
TAU = 0.8e-9                  # the model's phase
GRID = np.arange(0.0, 20e-9, 0.5e-12)


def wave(peak_at_ui, y1_peak=0.10, slope=0.5, y0=-0.05, y0_slope=0.0):
    """(t, v): v a triangle around T1 + TAU + peak_at_ui ui (y1_peak, falling `slope` V a UI either
    side), and around T0 + TAU a line y0 + y0_slope (tau - TAU)/ui; -0.05 V elsewhere; t a
    0.5 ps grid with the corners added (not uniform)."""
    pk = T1 + TAU + peak_at_ui * UI
    tb = [0.0, pk - 2 * UI, pk, pk + 2 * UI, T0 + TAU - 2 * UI, T0 + TAU + 2 * UI, 20e-9]
    vb = [-0.05, y1_peak - 2 * slope, y1_peak, y1_peak - 2 * slope, y0 - 2 * y0_slope,
          y0 + 2 * y0_slope, -0.05]
    t = np.unique(np.concatenate([GRID, tb]))
    return t, np.interp(t, tb, vb)


@pytest.mark.parametrize("peak", [-10 / 64, 10 / 64])
def test_known_opening_its_phase_and_width(peak):
    o = pattern_opening(*wave(peak), T1, T0, TAU, UI)
    assert o.open_v == pytest.approx(0.15, abs=1e-9)                 # 0.10 - (-0.05)
    assert o.tau_best == pytest.approx(TAU + peak * UI, abs=1e-15)
    assert o.at_model_v == pytest.approx(0.15 - 0.5 * 10 / 64, abs=1e-9)
    assert o.width_ui == pytest.approx(0.6, abs=1e-6)                # 0.15 / 0.5 either side
    assert o.clipped == 0
    assert o.tau.size == 97 and o.tau[48] == pytest.approx(TAU)      # 1.5 UI at ui/64
    assert np.diff(o.tau) == pytest.approx(np.full(96, UI / 64))


def test_a_sloping_zero_moves_the_best_phase():
    # y1 - y0 = 0.15 - 0.5 |x| - s x (x in UI): best at x = 0, 0.15; it closes at 0.15 / (0.5 + s)
    # on the side where s x > 0 and at 0.15 / (0.5 - s) on the other
    for s in (0.1, -0.1):
        t, v = wave(0.0, y0_slope=s)
        o = pattern_opening(t, v, T1, T0, TAU, UI)
        assert o.open_v == pytest.approx(0.15, abs=1e-9)
        assert o.width_ui == pytest.approx(0.15 / 0.6 + 0.15 / 0.4, abs=1e-6)
        y0 = np.interp(T0 + o.tau, t, v)
        assert np.allclose(o.y0, y0)


@pytest.mark.parametrize("peak,lo,hi,clipped", [(0.0, -0.75, 0.75, 2), (0.5, 0.2, 0.75, 1),
                                                 (-0.5, -0.75, -0.2, 1)])
def test_a_span_open_to_an_end_of_the_phases_is_cut_there(peak, lo, hi, clipped):
    # slope 0.1 V a UI: y1 - y0 = 0.15 - 0.1 |x| stays open over the whole 1.5 UI; slope 0.5 with
    # the peak half a UI off closes at 0.3 UI from it on one side only
    slope = 0.1 if peak == 0.0 else 0.5
    o = pattern_opening(*wave(peak, slope=slope), T1, T0, TAU, UI)
    assert o.clipped == clipped
    assert o.width_ui == pytest.approx(hi - lo, abs=1e-6)
    assert o.open_v == pytest.approx(0.15, abs=1e-9)
    assert o.tau_best == pytest.approx(TAU + peak * UI, abs=1e-15)
    assert pattern_opening(*wave(0.1, slope=0.5), T1, T0, TAU, UI).clipped == 0


def test_swapped_patterns_do_not_open():
    # y0 - y1 = -0.15 + 0.1 |x|: highest at the span's ends, still closed
    o = pattern_opening(*wave(0.0, slope=0.1), T0, T1, TAU, UI)
    assert o.open_v == pytest.approx(-0.15 + 0.1 * 0.75, abs=1e-9)
    assert o.at_model_v == pytest.approx(-0.15, abs=1e-9)
    assert o.width_ui == 0.0 and o.clipped == 0


def test_a_half_height_is_seen():
    a = pattern_opening(*wave(0.0), T1, T0, TAU, UI)
    b = pattern_opening(*wave(0.0, y1_peak=0.025), T1, T0, TAU, UI)
    assert a.open_v == pytest.approx(2 * b.open_v, abs=1e-9)
    assert a.width_ui == pytest.approx(2 * b.width_ui, abs=1e-6)


def test_bad_or_garbled_input_fails():
    T, v = wave(0.0)
    with pytest.raises(ValueError, match="outside its waveform"):
        pattern_opening(T, v, T1, 19.5e-9, TAU, UI)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        pattern_opening(T, bad, T1, T0, TAU, UI)
    with pytest.raises(ValueError):
        pattern_opening(T[::-1], v, T1, T0, TAU, UI)
    with pytest.raises(ValueError):
        pattern_opening(T, v[:-1], T1, T0, TAU, UI)
    for kw in ({"ui": 0.0}, {"span_ui": -1.0}, {"per_ui": 2}, {"per_ui": 64.0}):
        args = {"ui": UI, **kw}
        with pytest.raises(ValueError):
            pattern_opening(T, v, T1, T0, TAU, **args)
    with pytest.raises(ValueError):
        pattern_opening(T, v, float("nan"), T0, TAU, UI)


# --- each pattern in a run of its own (zero_wave) -------------------------------------------------

def split(peak, **kw):
    """wave()'s two patterns in two runs of their own: the `one`'s run holds the triangle around
    T1 + TAU and -0.05 V elsewhere; the `zero`'s run (on a grid of its own, 0.7 ps) the line around
    T0 + TAU and a level far from both elsewhere, so that reading the wrong run is seen."""
    t, v = wave(peak, **kw)
    one = (t, np.where(np.abs(t - (T1 + TAU)) < 3 * UI, v, -0.05))
    t0 = np.arange(0.0, 20e-9, 0.7e-12)
    v0 = np.where(np.abs(t0 - (T0 + TAU)) < 3 * UI, np.interp(t0, t, v), 0.3)
    return one, (t0, v0)


@pytest.mark.parametrize("peak", [-10 / 64, 10 / 64])
def test_two_runs_give_the_one_run_s_answer(peak):
    (t, v), zero = split(peak)
    o = pattern_opening(t, v, T1, T0, TAU, UI, zero_wave=zero)
    assert o.open_v == pytest.approx(0.15, abs=1e-9)
    assert o.tau_best == pytest.approx(TAU + peak * UI, abs=1e-15)
    assert o.width_ui == pytest.approx(0.6, abs=1e-6)
    assert np.allclose(o.y0, -0.05)                       # read from the zero's own run


def test_two_runs_swapped_do_not_open():
    # the zero's run given as the one's and the other way round: y1 - y0 at T1 reads 0.3 - ...
    (t, v), (t0, v0) = split(0.0, slope=0.1)
    o = pattern_opening(t0, v0, T0, T1, TAU, UI, zero_wave=(t, v))
    assert o.open_v == pytest.approx(-0.15 + 0.1 * 0.75, abs=1e-9)
    assert o.width_ui == 0.0
    # the zero's run read at the one's time: its level far from both, the opening off by 0.35 V
    o = pattern_opening(t, v, T1, T1, TAU, UI, zero_wave=(t0, v0))
    assert o.open_v == pytest.approx(0.10 - 0.3, abs=1e-9)


def test_a_garbled_or_short_zero_run_fails():
    (t, v), (t0, v0) = split(0.0)
    bad = v0.copy()
    bad[10] = np.inf
    for zw in ((t0, bad), (t0, v0[:-1]), (t0[::-1], v0), (t0,), "x", None.__class__):
        with pytest.raises(ValueError):
            pattern_opening(t, v, T1, T0, TAU, UI, zero_wave=zw)
    short = t0 < T0 + TAU
    with pytest.raises(ValueError, match="zero pattern's phases"):
        pattern_opening(t, v, T1, T0, TAU, UI, zero_wave=(t0[short], v0[short]))
