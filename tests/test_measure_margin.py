"""vepod.measure.margin: each slicer's sampling margin at its own instants, on waveforms whose
answer is known by construction."""
import dataclasses

import numpy as np
import pytest

from vepod.measure import Margin, centre_error, margin_figures, slicer_margins

UI = 100e-12
AP = 5e-12
T0 = 1e-9          # the first even edge


def case(levels, n=None, wrong=0.5):
    """Edges of both slicers (even at T0 + 2k UI, odd one UI later), and a waveform that is
    levels[j] at the j-th merged edge plus AP, and `wrong` (V) at each edge itself, at each edge
    less AP and at the middle between edges: sampling anywhere but edge + AP reads `wrong`."""
    levels = np.asarray(levels, dtype=float)
    n = levels.size if n is None else n
    edges = T0 + np.arange(n) * UI
    pts = []
    for j, te in enumerate(edges):
        pts += [(te - AP, wrong), (te, wrong), (te + AP, levels[j]), (te + UI / 2, wrong)]
    t, v = map(np.array, zip(*pts))
    t = np.concatenate([[0.0], t, [edges[-1] + 2 * UI]])
    v = np.concatenate([[wrong], v, [wrong]])
    return t, v, edges[0::2], edges[1::2]


# bits taken in turn: even, odd, even, odd, ...
BITS = [1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 0, 1]
LEVELS = [0.20, -0.10, -0.15, 0.30, 0.12, 0.25, -0.05, -0.20, 0.18, -0.12, -0.09, 0.22]


def test_known_answer_each_slicer_its_own_threshold():
    t, v, e, o = case(LEVELS)
    m = slicer_margins(t, v, e, o, AP, T0, BITS, thr_e=0.01, thr_o=-0.02)
    # even takes bits 0, 2, 4, ...: ones 0.20 0.12 0.18, zeros -0.15 -0.05 -0.09
    assert m["e"].one == pytest.approx(0.12 - 0.01, abs=1e-12)
    assert m["e"].zero == pytest.approx(0.01 - (-0.05), abs=1e-12)
    # odd takes bits 1, 3, 5, ...: ones 0.30 0.25 0.22, zeros -0.10 -0.20 -0.12
    assert m["o"].one == pytest.approx(0.22 - (-0.02), abs=1e-12)
    assert m["o"].zero == pytest.approx(-0.02 - (-0.10), abs=1e-12)
    assert (m["e"].one_bit, m["e"].zero_bit, m["o"].one_bit, m["o"].zero_bit) == (4, 6, 11, 1)
    assert (m["e"].n_one, m["e"].n_zero, m["o"].n_one, m["o"].n_zero) == (3, 3, 3, 3)
    assert m["e"].thr == 0.01 and m["o"].thr == -0.02
    f = margin_figures(m, prefix="model_")
    assert f == pytest.approx({"model_margin_e_one_mv": 110.0, "model_margin_e_zero_mv": 60.0,
                               "model_margin_o_one_mv": 240.0, "model_margin_o_zero_mv": 80.0,
                               "model_centre_err_e_mv": -25.0, "model_centre_err_o_mv": -80.0})


def test_a_sample_on_the_wrong_side_gives_a_negative_margin():
    lv = list(LEVELS)
    lv[8] = -0.03           # an even '1' below its threshold of 0.01
    lv[7] = 0.05            # an odd '0' above its threshold of -0.02
    t, v, e, o = case(lv)
    m = slicer_margins(t, v, e, o, AP, T0, BITS, 0.01, -0.02)
    assert m["e"].one == pytest.approx(-0.04, abs=1e-12)
    assert m["o"].zero == pytest.approx(-0.07, abs=1e-12)


def test_the_aperture_is_added_to_the_edge():
    t, v, e, o = case(LEVELS)
    m = slicer_margins(t, v, e, o, AP, T0, BITS, 0.0, 0.0)
    assert (m["e"].one, m["e"].zero) == pytest.approx((0.12, 0.05))
    for ap in (0.0, -AP):      # at the edge, or before it, every sample reads `wrong` (0.5 V)
        m = slicer_margins(t, v, e, o, ap, T0, BITS, 0.0, 0.0)
        assert (m["e"].one, m["e"].zero, m["o"].one, m["o"].zero) == \
            pytest.approx((0.5, -0.5, 0.5, -0.5))


def test_the_first_compared_edge_sets_which_bit_each_edge_takes():
    t, v, e, o = case(LEVELS)
    # from the second even edge on, edge j takes bit j - 2: even now sees levels 2, 4, ...
    m = slicer_margins(t, v, e, o, AP, T0 + 2 * UI, BITS[:10], 0.0, 0.0)
    # even: levels -0.15 0.12 -0.05 0.18 -0.09 against bits 1 0 1 0 0 1 ... of BITS[0::2]
    ys = np.array(LEVELS[2::2][:5])
    bs = np.array(BITS[0::2][:5])
    assert m["e"].one == pytest.approx(ys[bs == 1].min())
    assert m["e"].zero == pytest.approx(-ys[bs == 0].max())


@pytest.mark.parametrize("where", [0, 1, -1])
def test_worst_one_and_zero_found_in_either_order(where):
    # two unequal ones and two unequal zeros on the even slicer, the worse first or last
    bits = [1, 1, 1, 0, 0, 1, 0, 0, 1, 1, 0, 0]
    lv = [0.3 if b else -0.3 for b in bits]
    ones = [0, 2, 8]             # even positions holding 1
    zeros = [4, 6, 10]           # even positions holding 0
    lv[ones[where]] = 0.1
    lv[zeros[where]] = -0.2
    other = [k for k in ones if k != ones[where]][0]
    lv[other] = 0.15             # a second low '1', less low than the worst
    otherz = [k for k in zeros if k != zeros[where]][0]
    lv[otherz] = -0.25
    t, v, e, o = case(lv)
    m = slicer_margins(t, v, e, o, AP, T0, bits, 0.0, 0.0)
    assert m["e"].one == pytest.approx(0.1) and m["e"].one_bit == ones[where]
    assert m["e"].zero == pytest.approx(0.2) and m["e"].zero_bit == zeros[where]
    assert m["o"].one == pytest.approx(0.3) and m["o"].zero == pytest.approx(0.3)


@pytest.mark.parametrize("thr", [0.05, -0.05])
def test_the_threshold_sign(thr):
    t, v, e, o = case(LEVELS)
    m = slicer_margins(t, v, e, o, AP, T0, BITS, thr, thr)
    # a threshold up lowers the '1' margin and raises the '0' margin by as much
    assert m["e"].one == pytest.approx(0.12 - thr)
    assert m["e"].zero == pytest.approx(thr + 0.05)
    assert m["e"].one + m["e"].zero == pytest.approx(0.17)


def test_linear_interpolation_between_samples():
    t = np.array([0.0, 2e-9])
    v = np.array([-0.1, 0.3])
    e = np.array([0.4e-9, 0.8e-9])
    o = np.array([0.6e-9, 1.0e-9])
    # instants 0.5, 0.7, 0.9, 1.1 ns: v = 0.0, 0.04, 0.08, 0.12
    m = slicer_margins(t, v, e, o, 0.1e-9, 0.4e-9, [0, 0, 1, 1], 0.01, 0.02)
    assert m["e"].one == pytest.approx(0.08 - 0.01)
    assert m["e"].zero == pytest.approx(0.01 - 0.0)
    assert m["o"].one == pytest.approx(0.12 - 0.02)
    assert m["o"].zero == pytest.approx(0.02 - 0.04)


T, V, E, O = case(LEVELS)
GOOD = dict(t=T, v=V, edges_e=E, edges_o=O, aperture=AP, t_first=T0, sent=BITS, thr_e=0.0,
            thr_o=0.0)


@pytest.mark.parametrize("change,message", [
    ({"v": np.where(np.arange(V.size) == 5, np.nan, V)}, "non-finite"),
    ({"v": V[:-1]}, "differ in length"),
    ({"t": T[::-1]}, "backwards"),
    ({"sent": BITS[:-1] + [2]}, "not binary"),
    ({"sent": []}, "empty"),
    ({"sent": [1] * 12}, "no 0"),
    ({"sent": [0, 1] * 6}, "no 1"),
    ({"aperture": float("nan")}, "aperture must be finite"),
    ({"aperture": "5p"}, "aperture must be a number"),
    ({"thr_e": None}, "thr_e must be a number"),
    ({"thr_o": float("inf")}, "thr_o must be finite"),
    ({"t_first": T0 + UI / 2}, "not one of"),
    ({"t_first": T0 + 2 * UI}, "edges from t_first on"),
    ({"edges_e": []}, "non-empty"),
    ({"edges_e": E[::-1]}, "rise strictly"),
    ({"edges_o": np.where(np.arange(O.size) == 2, np.nan, O)}, "non-finite"),
    ({"edges_o": O + 2 * UI}, "do not alternate"),
    ({"aperture": 3 * UI}, "outside the waveform"),
])
def test_missing_or_garbled_input_fails(change, message):
    with pytest.raises(ValueError, match=message):
        slicer_margins(**{**GOOD, **change})


# --- the centre error: threshold less the midpoint of the lowest 1 and the highest 0 -------------

@pytest.mark.parametrize("thr,err_e,err_o", [(0.05, 0.015, -0.010), (-0.05, -0.085, -0.110),
                                             (0.035, 0.0, -0.025), (0.09, 0.055, 0.030)])
def test_centre_error_known_answer_above_and_below_the_centre(thr, err_e, err_o):
    # even slicer: lowest 1 0.12 V, highest 0 -0.05 V, so its centre is +0.035 V; odd slicer:
    # lowest 1 0.22 V, highest 0 -0.10 V, centre +0.06 V. A threshold above a slicer's centre
    # gives a positive error, one below it a negative one
    t, v, e, o = case(LEVELS)
    m = slicer_margins(t, v, e, o, AP, T0, BITS, thr, thr)
    assert centre_error(m["e"]) == pytest.approx(err_e, abs=1e-12)
    assert centre_error(m["o"]) == pytest.approx(err_o, abs=1e-12)


def test_centre_error_from_the_margins_and_in_the_figures():
    up = Margin(one=0.030, zero=0.090, thr=0.0, n_one=1, n_zero=1, one_bit=0, zero_bit=1)
    down = Margin(one=0.090, zero=0.030, thr=0.0, n_one=1, n_zero=1, one_bit=0, zero_bit=1)
    assert centre_error(up) == pytest.approx(0.030)         # the threshold 30 mV above the centre
    assert centre_error(down) == pytest.approx(-0.030)      # and 30 mV below it
    f = margin_figures({"e": up, "o": down}, prefix="model_")
    assert f["model_centre_err_e_mv"] == pytest.approx(30.0)
    assert f["model_centre_err_o_mv"] == pytest.approx(-30.0)
    assert list(f)[-2:] == ["model_centre_err_e_mv", "model_centre_err_o_mv"]
    # a closed eye still has a centre: lowest 1 at thr - 10 mV, highest 0 at thr + 30 mV
    closed = dataclasses.replace(up, one=-0.010, zero=-0.030)
    assert centre_error(closed) == pytest.approx(-0.010)


@pytest.mark.parametrize("bad,message", [
    ({"one": float("nan")}, "one must be finite"),
    ({"zero": float("inf")}, "zero must be finite"),
    ({"one": "0.03"}, "one must be a number"),
    ({"zero": None}, "zero must be a number"),
])
def test_centre_error_of_a_garbled_margin_fails(bad, message):
    m = dataclasses.replace(Margin(0.03, 0.09, 0.0, 1, 1, 0, 1), **bad)
    with pytest.raises(ValueError, match=message):
        centre_error(m)


def test_centre_error_wants_a_margin_and_the_figures_both_slicers():
    with pytest.raises(ValueError, match="wants a Margin"):
        centre_error((0.03, 0.09))
    m = Margin(0.03, 0.09, 0.0, 1, 1, 0, 1)
    with pytest.raises(ValueError, match="no slicer o"):
        margin_figures({"e": m})
