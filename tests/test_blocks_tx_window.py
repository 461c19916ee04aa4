"""benches/blocks/blocks.py's sim_tx: the tx decks' waveforms must hold every time it reads.

The two tx decks' runs end where the bench stops reading (model_tx.sp at 5.3 ns, model_tx_prbs.sp
at 12.52 ns in the bench's mode). np.interp holds a waveform's end value past its end, and an edge
past the end is simply not there, so a waveform that ends too early must fail, not give a step
that is flat at its end or a run-class mean over fewer edges.
"""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import blocks  # noqa: E402
from vepod.bench import DeckRun  # noqa: E402

TX = {"tx_delay_rise_ps": [393.6], "tx_delay_fall_ps": [398.3], "tx_rise_2080_ps": [26.0],
      "tx_fall_2080_ps": [15.8], "tx_lo_before_rise_v": [0.263], "tx_inc_rise_v": [0.629],
      "tx_hi_before_fall_v": [0.703], "tx_inc_fall_v": [0.337]}


def wave(path, t_end, ramp_at):
    t = np.arange(0, t_end + 0.5e-12, 1e-12)
    v = 0.263 + (0.629 - 0.263) * np.clip((t - ramp_at) / 30e-12 + 0.5, 0, 1)
    path.write_text("time v(pad) v(far) i_pad\n"
                    + "\n".join(f"{a:.6e} {b:.6e} {b:.6e} 0" for a, b in zip(t, v)) + "\n")


def runs(tmp_path, pad_end, prbs_end):
    (tmp_path / "t").mkdir()
    (tmp_path / "q").mkdir()
    t50 = 45e-12 + 22.6e-12 + 24 * 78.125e-12 + 393.6e-12
    wave(tmp_path / "t" / "tx_pad.txt", pad_end, t50)
    wave(tmp_path / "q" / "tx_prbs.txt", prbs_end, 5e-9)
    return (DeckRun("model_tx", tmp_path / "t", TX, ""),
            DeckRun("model_tx_prbs", tmp_path / "q", {}, ""))


def env():
    return type("E", (), {"corner": "tt", "vdd": 0.7})()


def test_a_pad_waveform_that_ends_before_the_rising_step_is_read_fails(tmp_path):
    # the step is read to 2 UI after the rising edge's 50 % time (about 2.49 ns)
    t, q = runs(tmp_path, 2.45e-9, 12.52e-9)
    with pytest.raises(blocks.BlocksError, match="does not hold the rising step"):
        blocks.sim_tx(env(), 15, 15, t, q, {}, 40.0)


def test_a_prbs_waveform_that_ends_inside_the_window_fails(tmp_path):
    t, q = runs(tmp_path, 5.3e-9, 12.4e-9)
    with pytest.raises(blocks.BlocksError, match="does not hold the window"):
        blocks.sim_tx(env(), 15, 15, t, q, {}, 40.0)
