"""The model on a typical-corner figures file from hand runs of the blocks' benches
(tests/cases/model/figures_tt_dev.json, its `sources` name them): the eye the lane's codes give
opens, and the loops' model trains every bit of the byte (the logic's bench closes its loops on
this)."""
import pathlib

import numpy as np
import pytest

from vepod.model.figures import BlockFigures
from vepod.model.lane import LaneModel
from vepod.model.settings import Codes
from vepod.model.loop import LoopModel
from vepod.prbs import prbs7

ROOT = pathlib.Path(__file__).resolve().parents[1]
FG = BlockFigures.from_json(ROOT / "tests" / "cases" / "model" / "figures_tt_dev.json")


@pytest.fixture(scope="module")
def loop():
    return LoopModel.from_figures(FG, seed=1)


def test_peak_distortion_eye_opens_at_the_lanes_codes():
    m = LaneModel(FG)
    # the codes of the hand runs behind the dev figures (ZQ 15, 15; boost 3, vref 70 % of VDDQ:
    # code 70 of the 7-bit DAC, 30 of the 6-bit one; trims 0, strobe 16)
    e = m.eye_pda(Codes(15, 15, 3, 70, 0, 0, 16))
    # the specification's slow-corner row (70 mV, 0.40 UI) holds at tt with room
    assert e.height > 0.07 and e.width_ui > 0.4
    # the CTLE's compression keeps it below the pad's swing of 0.42 V
    assert e.height < 0.42


def test_loops_train_every_bit(loop):
    assert loop.n_bits == 8
    assert loop.latency_bits % 16 != 0
    # ZQ: the loop's codes sit where the comparator flips
    u, w = loop.u, loop.w
    assert loop.zq_compare(0, u + 1, 0) == 1 or loop.zq_compare(0, u - 1, 0) == 0
    bits = np.tile(prbs7(127), 6)[:16 * 40]
    L = loop.latency_bits
    for b in range(8):
        s = int(round(loop.centre_strobe(b, 70, 0, 0)))
        te = int(round(loop.centre_trim(b, "even", 70, s)))
        to = int(round(loop.centre_trim(b, "odd", 70, s)))
        assert -31 <= te <= 31 and -31 <= to <= 31, f"bit {b}: trims {te}, {to} out of range"
        s = int(round(loop.centre_strobe(b, 70, te, to)))
        assert 0 <= s <= 31
        q = loop.rx_word(b, list(bits), 70, te, to, s)
        # at the trained codes the word holds the bits sent L earlier, give or take the whole bits
        # that the strobe's move from code 16 makes
        got = [list(bits[len(bits) - 16 - L + k:len(bits) - L + k]) for k in range(-2, 3)]
        assert list(q) in got, f"bit {b}: the word is not the sent bits at any latency"
