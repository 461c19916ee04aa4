"""The CTLE's boost with its two sides (vepod/model/ctle.py, "The boost's two sides"): the figures'
cuts are optional and checked, the curve c scales each side by its own cut, the model's output
keeps g's settled levels and cuts a fall's excursion, and the blocks bench's fit of the cuts
(benches/blocks/blocks.py, ctle_cut_fit) finds known cuts on a waveform built with them."""
import json
import pathlib
import sys

import numpy as np
import pytest

from vepod.model import ctle as mct
from vepod.model import grid as gr
from vepod.model.figures import BlockFigures
from vepod.model.link import LinkModel
from vepod.model.settings import Codes, LaneSettings

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import blocks as bb  # noqa: E402

TT = ROOT / "tests" / "cases" / "model" / "figures_tt.json"
IDEAL = ROOT / "tests" / "cases" / "model" / "figures_ideal.json"
UI = 78.125e-12


def raw(path=TT):
    return json.loads(path.read_text())


def with_cuts(fall, rise, path=TT):
    r = raw(path)
    r["ctle_cut_fall"], r["ctle_cut_rise"] = list(fall), list(rise)
    return BlockFigures.from_dict(r)


# --- figures -------------------------------------------------------------------------------------
def test_cuts_are_optional_and_read_by_code():
    r = raw(IDEAL)
    r.pop("ctle_cut_fall", None)
    r.pop("ctle_cut_rise", None)
    fg = BlockFigures.from_dict(r)
    assert not fg.has_ctle_cut and fg.ctle_cut(3) == (0.0, 0.0)
    fg = with_cuts([0, 0.1, 0.2, 0.3], [0, 0.01, 0.02, 0.03], IDEAL)
    assert fg.has_ctle_cut
    assert fg.ctle_cut(2) == (0.2, 0.02) and fg.ctle_cut(3) == (0.3, 0.03)


@pytest.mark.parametrize("fall,rise,message", [
    ([0, 0.1, 0.2, 0.3], [], "ctle_cut_rise"),                 # one side alone
    ([0, 0.1, 0.2], [0, 0.1, 0.2], "ctle_cut_fall"),           # three codes
    ([0.1, 0.1, 0.2, 0.3], [0, 0, 0, 0], "code 0"),            # code 0 is the reference
    ([0, 0.1, 1.0, 0.3], [0, 0, 0, 0], "within"),              # a whole side cut
    ([0, 0.1, 0.2, 0.3], [0, 0, -1.2, 0], "within"),
    ([0, 0.1, float("nan"), 0.3], [0, 0, 0, 0], "finite"),
])
def test_garbled_cuts_fail(fall, rise, message):
    r = raw(IDEAL)
    r["ctle_cut_fall"], r["ctle_cut_rise"] = fall, rise
    with pytest.raises(ValueError, match=message):
        BlockFigures.from_dict(r)


# --- the curve c ---------------------------------------------------------------------------------
def test_cut_scales_each_side_by_its_own_share():
    x = np.array([-0.1, -0.02, 0.0, 0.03, 0.2])
    assert mct.cut(x, 0.25, 0.05) == pytest.approx([-0.075, -0.015, 0.0, 0.0285, 0.19])
    # the two shares swapped give another curve: a swapped side is caught
    assert mct.cut(x, 0.05, 0.25) == pytest.approx([-0.095, -0.019, 0.0, 0.0225, 0.15])


# --- the model's output --------------------------------------------------------------------------
def _y(fg, bits):
    st = LaneSettings.from_files()
    lk = LinkModel(fg, st)
    codes = Codes(15, 16, 3, 73, 0, 0, 16)
    g, v = lk.dq_far(codes, bits, 0.2e-9, 0.2e-9 + (len(bits) + 4) * UI, initial=0)
    return g.t, lk.dq_y(codes, g, v)


@pytest.mark.parametrize("side", ["fall", "rise"])
def test_the_cut_keeps_the_levels_and_cuts_one_side(side):
    """A cut of the fall side only raises the output (its excursion below code 0's response is
    made smaller), and most after the fall; a cut of the rise side only lowers it, most after
    the rise; the settled levels stay the plain form's."""
    bits = [0] * 40 + [1] * 40 + [0] * 40
    t, yp = _y(with_cuts([0] * 4, [0] * 4), bits)
    share = [0, 0.2, 0.2, 0.2]
    cuts = (share, [0] * 4) if side == "fall" else ([0] * 4, share)
    _, yc = _y(with_cuts(*cuts), bits)
    d = (yc - yp) * (1 if side == "fall" else -1)
    assert d.min() >= -1e-12
    t1 = 0.2e-9 + 40 * UI                  # the rise's grid time; the fall at t1 + 40 UI
    for lo, hi in ((t1 + 30 * UI, t1 + 40 * UI), (t1 + 70 * UI, t1 + 80 * UI)):
        assert d[(t > lo) & (t < hi)].max() < 0.3e-3
    after_rise = d[(t > t1) & (t < t1 + 20 * UI)].max()
    after_fall = d[(t > t1 + 40 * UI) & (t < t1 + 60 * UI)].max()
    mine, other = (after_fall, after_rise) if side == "fall" else (after_rise, after_fall)
    assert mine > 3e-3 and mine > 3 * other


# --- the bench's fit -----------------------------------------------------------------------------
def _synthetic(fall, rise, n_bits=135):
    """A waveform of known cuts: y_m a boosted bit stream, y_0 a smoothed copy, y_tr made from
    them with the cuts (the bench's form), on a grid of ui/64."""
    from vepod.prbs import prbs7
    bits = np.concatenate([[0] * 8, prbs7(127)]).astype(int)[:n_bits]
    dt = UI / 64
    t = np.arange((bits.size + 12) * 64) * dt
    t0 = 0.2e-9
    idx = np.clip(((t - t0) / UI).astype(int), 0, bits.size - 1)
    sq = np.where(t < t0, -0.1, np.where(bits[idx] == 1, 0.1, -0.1))
    k = np.exp(-np.arange(200) * dt / 15e-12)
    y_0 = np.convolve(sq, k / k.sum())[:t.size]
    kb = np.exp(-np.arange(200) * dt / 6e-12)
    y_m = y_0 + 0.6 * (np.convolve(sq, kb / kb.sum())[:t.size] - y_0)
    y_tr = y_0 + mct.cut(y_m - y_0, fall, rise)
    return t, y_m, y_0, y_tr, bits, t0, t[-1]


@pytest.mark.parametrize("fall,rise", [(0.2, 0.05), (0.05, 0.2), (-0.1, 0.0)])
def test_the_fit_finds_known_cuts(fall, rise):
    t, y_m, y_0, y_tr, bits, t0, t_end = _synthetic(fall, rise)
    cf, cr, before, after = bb.ctle_cut_fit(t, y_tr, t, y_m, y_0, bits, t0, UI, t_end)
    assert cf == pytest.approx(fall, abs=1e-6) and cr == pytest.approx(rise, abs=1e-6)
    assert after == pytest.approx(0.0, abs=1e-9) and before > 1e-4


def test_the_eye_phase_of_a_known_delay():
    t, y_m, y_0, y_tr, bits, t0, t_end = _synthetic(0.0, 0.0)
    d = 3 * UI + 20 * UI / 64
    tau = bb.eye_phase(t + d, y_m, bits, t0, UI, 8, bits.size - 1)
    tau0 = bb.eye_phase(t, y_m, bits, t0, UI, 8, bits.size - 1)
    assert tau - tau0 == pytest.approx(d, abs=UI / 64 + 1e-15)


def test_a_garbled_or_short_waveform_fails():
    t, y_m, y_0, y_tr, bits, t0, t_end = _synthetic(0.2, 0.05)
    bad = y_tr.copy()
    bad[100] = np.nan
    with pytest.raises(bb.BlocksError, match="finite"):
        bb.ctle_cut_fit(t, bad, t, y_m, y_0, bits, t0, UI, t_end)
    half = t.size // 2
    with pytest.raises(bb.BlocksError, match="ends at"):
        bb.ctle_cut_fit(t[:half], y_tr[:half], t, y_m, y_0, bits, t0, UI, t_end)
    with pytest.raises(bb.BlocksError, match="one sign"):
        bb.ctle_cut_fit(t, y_tr, t, y_m, y_m - np.abs(y_m) - 1e-3, bits, t0, UI, t_end)
    with pytest.raises(bb.BlocksError, match="not this form"):
        bb.ctle_cut_fit(t, y_0 + 3.0 * (y_m - y_0), t, y_m, y_0, bits, t0, UI, t_end)


@pytest.mark.parametrize("boost_db,want", [
    ((0.60, 2.45, 4.94, 7.27), (True, True, True)),      # the design at tt (benches/ctle_ac.sp)
    ((7.10, 7.20, 6.90, 4.90), (False, False, False)),   # code 0 boosting most (a slipped decode)
    ((0.60, 1.55, 1.65, 7.27), (False, True, True)),     # 0.95 dB over code 0 is too little
])
def test_the_cuts_premise_is_a_boost_over_code_0(boost_db, want):
    assert tuple(bb.cut_premise(boost_db, c) for c in (1, 2, 3)) == want
