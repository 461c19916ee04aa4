"""The model's worst case and its budget on the block figures of each corner
(benches/mismatch/figures/CORNER.json, generated from blocks runs; tt's is the model's test input
tests/cases/model/figures_tt.json): at every corner and boost code the worst case lies at or below
the same-bits eye, and no sequence tried through the model's own chain (each single change of the
worst sequences within the local search's reach, and the same-bits stream's own worst bits) opens
less; the budget takes each term's worst over the neighbours' patterns, and the neighbours'
streams are those patterns."""
import pathlib

import numpy as np
import pytest

from vepod.model.figures import BlockFigures
from vepod.model.lane import FLIP_BEFORE, FLIP_MIN_V, LaneModel
from vepod.model.link import DQ_INITIAL, prbs_start
from vepod.model.settings import NEIGHBOUR_PATTERNS, Codes, LaneSettings

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
# the lane's codes (u, w, boost, vref, trim_e, trim_o, strobe) at each corner in the CI run of
# commit 1811b5e (the logic's, found on that run's model)
LANE_CODES = {"tt": (15, 16, 3, 74, -1, -1, 19), "ss": (24, 25, 3, 77, -1, -1, 19),
              "ff": (9, 9, 3, 74, 1, 0, 10)}


@pytest.fixture(scope="module")
def model():
    """model(corner): one LaneModel a corner for the whole module. The model is deterministic, so
    one instance serves every test, and its caches hold the worst cases that the tests share."""
    made = {}

    def get(corner):
        if corner not in made:
            fg = BlockFigures.from_json(ROOT / "benches" / "mismatch" / "figures"
                                        / f"{corner}.json")
            made[corner] = LaneModel(fg)
        return made[corner]
    return get


def codes(corner, boost):
    c = LANE_CODES[corner]
    return Codes(c[0], c[1], boost, *c[3:])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("boost", [0, 1, 2, 3])
def test_worst_case_lies_at_or_below_the_same_bits_eye(model, corner, boost):
    m = model(corner)
    c = codes(corner, boost)
    e = m.eye_pda(c)
    sb = m.eye_same_bits(c, bounce=False)        # the same ideal rails as the worst case
    assert 0 < e.height <= sb.height_v
    assert 0 < e.width_ui <= sb.width_ui
    # its levels are those of its own sequences through the whole chain
    one, zero = m.worst_patterns(c)
    assert one.bits[one.at] == 1 and zero.bits[zero.at] == 0
    assert one.level_v - zero.level_v == pytest.approx(e.height, abs=1e-12)


@pytest.mark.parametrize("corner", CORNERS)
def test_worst_case_less_the_budget_lies_below_the_bounced_eyes(model, corner):
    m = model(corner)
    c = Codes(*LANE_CODES[corner])
    h, w = m.eye_worst(c)
    for nb in NEIGHBOUR_PATTERNS:
        sb = m.eye_same_bits(c, neighbours=nb)
        assert h <= sb.height_v and w <= sb.width_ui, nb


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("boost", [0, 1, 2, 3])
def test_no_tried_sequence_opens_less_than_the_worst_case(model, corner, boost):
    """At the worst case's best phase, through the model's own chain (LaneModel._chain_levels,
    ideal rails): every single change of the worst 1's and the worst 0's sequences among the
    FLIP_BEFORE bits before the sampled one and every bit after it (the local search's reach),
    and the same-bits stream's lowest 1 and highest 0 there (the lane's sent bits up to each, and
    as many after it as the worst sequences hold), each against the other side's worst level,
    opens no less than the worst case. Tolerance FLIP_MIN_V (1 uV): the search keeps a change
    only when it moves a level by more than that (on the committed figures some bits after the
    sampled one move the 1 by up to 0.9 uV, which it leaves)."""
    m = model(corner)
    c = codes(corner, boost)
    e = m.eye_pda(c)
    one, zero = m.worst_patterns(c)
    assert one.tau_s == zero.tau_s == e.tau_best and one.at == zero.at
    tau = np.array([e.tau_best])

    def level(bits, initial, n_lo):
        return float(m._chain_levels(c, bits, initial, n_lo, tau)[0])

    # the worst case's levels are its own sequences' through the chain
    assert level(one.bits, one.initial, -one.at) == pytest.approx(one.level_v, abs=1e-12)
    assert level(zero.bits, zero.initial, -zero.at) == pytest.approx(zero.level_v, abs=1e-12)
    assert one.level_v - zero.level_v == pytest.approx(e.height, abs=1e-12)
    tried = []                                    # (what, opening [V])
    for p, other, sign in ((one, zero, 1.0), (zero, one, -1.0)):
        assert p.at >= FLIP_BEFORE and p.bits.size > p.at + 1
        for j in range(p.at - FLIP_BEFORE, p.bits.size):
            if j == p.at:
                continue
            b = p.bits.copy()
            b[j] ^= 1
            lv = level(b, p.initial, -p.at)
            tried.append((f"bit {j - p.at:+d} of the worst {int(sign > 0)}",
                          sign * (lv - other.level_v)))
    # the same-bits stream (the lane's sent bits, ideal rails) at the same phase
    st = m.st
    sent = st.sent_stream()
    run = m.run(c, sent, bounce=False)
    n = prbs_start(sent) + st.preamble_bits + np.arange(st.compared_bits)
    y = np.interp(st.t_grid0 + n * m.ui + e.tau_best, run.t, run.y)
    ones = sent[n] == 1
    after = one.bits.size - one.at - 1
    for k, other, sign in ((n[ones][np.argmin(y[ones])], zero, 1.0),
                           (n[~ones][np.argmax(y[~ones])], one, -1.0)):
        lv = level(sent[:k + 1 + after], DQ_INITIAL, -int(k))
        # the same bit through the lane's run (its own grid and start, ideal rails): within
        # 1 mV of the chain (0.16 to 0.40 mV seen), so that it is the bit the stream sampled
        assert lv == pytest.approx(float(y[n == k][0]), abs=1e-3)
        tried.append((f"the same-bits stream's bit {k}", sign * (lv - other.level_v)))
    assert len(tried) == 2 * (FLIP_BEFORE + after) + 2
    low = [(what, op) for what, op in tried if op < e.height - FLIP_MIN_V]
    assert not low, (corner, boost, e.height, low)


class _Budget(LaneModel):
    """A LaneModel whose budget terms are given (the worst-picking rule alone): each[pattern] at
    every skew but those in skewed[(pattern, skew_ui)]."""

    def __init__(self, each, skewed=None):
        self._each = each
        self._skewed = skewed or {}

    def bounce_budget_of(self, codes, bits=None, neighbours="phases", skew_ui=0.0):
        return self._skewed.get((neighbours, skew_ui), self._each[neighbours])


@pytest.mark.parametrize("order", [0, 1])
def test_budget_takes_each_terms_worst_in_either_order(order):
    a = {"dv1": 3e-3, "dv0": 1e-3, "dt": 9e-12}
    b = {"dv1": 1e-3, "dv0": 4e-3, "dt": 14e-12}
    q = {"dv1": 0.5e-3, "dv0": 0.5e-3, "dt": 2e-12}
    each = {"phases": q, "in_phase": a, "inverted": b} if order == 0 else \
        {"phases": q, "in_phase": b, "inverted": a}
    bb = _Budget(each).bounce_budget(None)
    assert (bb["dv1"], bb["dv0"], bb["dt"]) == (3e-3, 4e-3, 14e-12)
    big, other = ("inverted", "in_phase") if order == 0 else ("in_phase", "inverted")
    assert bb["pattern_dt"] == big and bb["pattern_dv0"] == big and bb["pattern_dv1"] == other
    # every skew gives the same terms here: the one nearest 0 is named
    assert bb["skew_dt_ui"] == 0.0 and bb["skew_dv1_ui"] == 0.0
    assert _Budget(each).worst_neighbours(None) == big


@pytest.mark.parametrize("skews", [(-0.5, 0.75), (0.75, -0.5)])
def test_budget_takes_the_worst_skew_and_names_it(skews):
    """A skewed case that is worse sets the term and its skew is named; the lane's pattern is
    still the worst aligned one (skew 0)."""
    q = {"dv1": 0.5e-3, "dv0": 0.5e-3, "dt": 2e-12}
    a = {"dv1": 3e-3, "dv0": 1e-3, "dt": 9e-12}
    b = {"dv1": 1e-3, "dv0": 4e-3, "dt": 14e-12}
    hi, lo = skews
    skewed = {("in_phase", hi): {"dv1": 6e-3, "dv0": 1e-3, "dt": 20e-12},
              ("inverted", lo): {"dv1": 1e-3, "dv0": 5e-3, "dt": 15e-12}}
    m = _Budget({"phases": q, "in_phase": a, "inverted": b}, skewed)
    bb = m.bounce_budget(None)
    assert (bb["dv1"], bb["dv0"], bb["dt"]) == (6e-3, 5e-3, 20e-12)
    assert (bb["pattern_dv1"], bb["skew_dv1_ui"]) == ("in_phase", hi)
    assert (bb["pattern_dv0"], bb["skew_dv0_ui"]) == ("inverted", lo)
    assert (bb["pattern_dt"], bb["skew_dt_ui"]) == ("in_phase", hi)
    assert bb["each"]["in_phase"] == a                  # the aligned terms
    assert m.worst_neighbours(None) == "inverted"       # 14 ps aligned against 9


def test_the_neighbours_switch_with_dq_at_the_pads():
    """On the committed tt figures, a neighbour sending DQ's bits crosses its tx pad's mid level
    within 3 ps of DQ (the neighbours launched with DQ's transmit latency), and a skew of a
    quarter UI moves it that much later; inverted, it crosses the other way at the same time."""
    from vepod import measure as W
    fg = BlockFigures.from_json(ROOT / "tests" / "cases" / "model" / "figures_tt.json")
    m = LaneModel(fg)
    c = Codes(15, 16, 3, 73, 0, 0, 17)
    ui = m.ui

    def lag(pattern, skew):
        r = m.link.run(c, m._bits(None), bounce=False, neighbours=pattern, skew_s=skew * ui)
        k = r.t > 3e-9
        t, a, b = r.t[k], r.v_near[k], r.v_near_nb1[k]
        xa = W.crossings(t, a, 0.5 * (a.max() + a.min()), "both")
        xb = W.crossings(t, b, 0.5 * (b.max() + b.min()), "both")
        return float(np.median(W.nearest_offsets(xa, xb, 0.5 * ui)))
    assert abs(lag("in_phase", 0.0)) < 3e-12
    assert abs(lag("inverted", 0.0)) < 3e-12
    assert lag("in_phase", 0.25) == pytest.approx(0.25 * ui + lag("in_phase", 0.0), abs=1e-12)
    with pytest.raises(ValueError, match="skew"):
        m.link.run(c, m._bits(None), bounce=False, neighbours="in_phase", skew_s=5 * ui)


def test_neighbour_streams_follow_the_pattern(model):
    st = LaneSettings.from_files()
    dq = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1])
    assert all(np.array_equal(x, dq) for x in st.neighbour_bits(10, "in_phase", dq))
    assert all(np.array_equal(x, 1 - dq) for x in st.neighbour_bits(10, "inverted", dq))
    ph = st.neighbour_bits(10, "phases")
    assert len(ph) == 7 and not all(np.array_equal(x, ph[0]) for x in ph)
    with pytest.raises(ValueError):
        st.neighbour_bits(10, "nokit")
    with pytest.raises(ValueError):
        st.neighbour_bits(10, "in_phase")              # DQ's bits are needed
    with pytest.raises(ValueError):
        st.neighbour_bits(10, "inverted", dq[:5])      # of the wrong length
    with pytest.raises(ValueError):
        model("tt").run(codes("tt", 3), neighbours="quiet")
