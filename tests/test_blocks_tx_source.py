"""benches/blocks/blocks.py's tx source figures (tx_vs_*): the tx's Thevenin source v_pad +
R_s i_pad, its long-run edges' shapes about their centroids and its edges' centroids by run class.

Known answers: tx decks' files written from a source of raised-cosine edges with set delays by run
class (symmetric edges: the centroid is the middle), seen at a pad that is not a copy of the
source (v_pad = v_s / 2 + v_s 60 ps earlier / 10 + VDDQ / 5, as a line's reflection would add,
i_pad = (v_s - v_pad) / R_s: a wrong R_s or sign leaves that echo in the source's edges); a file
without the current, and a current of the wrong sign, fail.
"""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import blocks  # noqa: E402
from vepod.bench import DeckRun  # noqa: E402
from vepod.model import driver as md  # noqa: E402
from vepod.model.settings import LaneSettings  # noqa: E402

VDD, R_S = 0.7, 40.0
ST = LaneSettings.from_files()
UI = ST.ui_s
RISE = [380e-12, 384e-12, 384.5e-12, 385e-12, 386e-12]
FALL = [391e-12, 395e-12, 396e-12, 396e-12, 396.5e-12]
SRC = md.Source(rise=md.Edge(RISE[-1], 50e-12), fall=md.Edge(FALL[-1], 30e-12), r_s=R_S,
                rise_run=tuple(x - RISE[-1] for x in RISE),
                fall_run=tuple(x - FALL[-1] for x in FALL))
TX = {"tx_delay_rise_ps": [386.0], "tx_delay_fall_ps": [396.5], "tx_rise_2080_ps": [20.5],
      "tx_fall_2080_ps": [12.3], "tx_lo_before_rise_v": [0.175], "tx_inc_rise_v": [0.525],
      "tx_hi_before_fall_v": [0.525], "tx_inc_fall_v": [0.175]}


def write(path, bits, t_end, scale=1.0, columns=4):
    t = np.arange(0, t_end + 0.5e-12, 1e-12)
    vs = VDD * md.source_x(t, bits, ST.t_grid0, UI, SRC, initial=1)
    vp = vs / 2 + np.interp(t - 60e-12, t, vs) / 10 + VDD / 5
    i = scale * (vs - vp) / R_S
    rows = (f"{a:.6e} {b:.9e} {b:.9e} {c:.9e}" if columns == 4 else f"{a:.6e} {b:.9e} {b:.9e}"
            for a, b, c in zip(t, vp, i))
    path.write_text("time v(pad) v(far) i_pad\n" + "\n".join(rows) + "\n")


def runs(tmp_path, **kw):
    (tmp_path / "t").mkdir()
    (tmp_path / "q").mkdir()
    # model_tx.sp's data: bytes 0 to 2 zero, 3 to 6 one, 7 to 10 zero
    write(tmp_path / "t" / "tx_pad.txt", [0] * 24 + [1] * 32 + [0] * 32, 5.3e-9, **kw)
    write(tmp_path / "q" / "tx_prbs.txt", ST.sent_stream()[:blocks.TX_PRBS_BITS], 12.52e-9, **kw)
    env = type("E", (), {"corner": "tt", "vdd": VDD})()
    return env, DeckRun("model_tx", tmp_path / "t", TX, ""), \
        DeckRun("model_tx_prbs", tmp_path / "q", {}, "")


def test_the_source_and_its_centroids_by_run_class(tmp_path):
    env, t, q = runs(tmp_path)
    f = blocks.sim_tx(env, 15, 15, t, q, {}, R_S)
    assert f["tx_vs_delay_run_rise_s"] == pytest.approx(RISE, abs=0.05e-12)
    assert f["tx_vs_delay_run_fall_s"] == pytest.approx(FALL, abs=0.05e-12)
    tau = np.array(f["tx_vs_t_s"])
    assert (tau[0], tau[-1]) == pytest.approx((-60e-12, 100e-12))
    # the long-run edges' shapes about their centroids: the cosines themselves
    assert f["tx_vs_rise"] == pytest.approx(md.Edge(0.0, 50e-12).e(tau), abs=2e-3)
    assert f["tx_vs_fall"] == pytest.approx(md.Edge(0.0, 30e-12).e(tau), abs=2e-3)


def test_a_wrong_source_resistance_leaves_the_echo_in_the_edges(tmp_path):
    env, t, q = runs(tmp_path)
    f = blocks.sim_tx(env, 15, 15, t, q, {}, 2 * R_S)
    tau = np.array(f["tx_vs_t_s"])
    assert np.max(np.abs(np.array(f["tx_vs_rise"]) - md.Edge(0.0, 50e-12).e(tau))) > 0.05


def test_a_tx_file_without_the_current_fails(tmp_path):
    env, t, q = runs(tmp_path, columns=3)
    with pytest.raises(blocks.BlocksError, match="4 numbers"):
        blocks.sim_tx(env, 15, 15, t, q, {}, R_S)


def test_a_current_of_the_wrong_sign_leaves_no_source_edge(tmp_path):
    # v_pad - R_s i_pad is the pad's mirror about VDDQ / 2: no crossing of the low levels
    env, t, q = runs(tmp_path, scale=-1.0)
    with pytest.raises(blocks.BlocksError, match="no rising crossing"):
        blocks.sim_tx(env, 15, 15, t, q, {}, R_S)
