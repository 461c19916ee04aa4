#!/usr/bin/env python3
"""The far pad and the CTLE's output that the loop model decides on, against the model's own
cyclic steady state on PRBS7, at one corner.

Usage:  python3 scripts/loop_far_pad_check.py --corner tt --strobe 19 [--figures JSON]
                                              [--periods 130]

The reference is the model's waveform (vepod/model/link.py): LinkModel.dq_far for PERIODS periods
of PRBS7 (the line holding the period's last bit before them), read at its last period but one,
and its CTLE output at the reset vref (LinkModel.dq_y). The loop model is LoopModel.from_figures
on the corner's block figures (default benches/mismatch/figures/CORNER.json, the mismatch bench's
and the logic's known answers'), read at each slicer's 127 sampling instants at the strobe code
(LoopModel.tau; the mismatch bench's mismatch-free circuit trained to 19 at tt and ss and to 10
at ff in its runs by hand of 2026-12-21). Its far pad two ways: the superposition that rx_word
takes (LoopModel.pad.rows on a PRBS7 stream 130 periods long) and the closed form that levels
takes (LinkModel.dq_far_cyclic); its CTLE output two ways: LoopModel.levels and rx_word's
(LoopModel.y_word on the same stream).
Prints `name = value` for each slicer s (e, o), in mV:
  ref_far_s_low1_mv, ref_far_s_high0_mv, ref_y_s_low1_mv, ref_y_s_high0_mv   the reference's
      lowest 1 and highest 0 at the far pad and at the CTLE's output
  KIND_s_mean_err_mv, KIND_s_low1_err_mv, KIND_s_high0_err_mv, KIND_s_max_err_mv   the loop
      model's less the reference's: the mean of the 127 differences, the lowest 1's, the
      highest 0's, the largest one; KIND far_rx (rx_word's far pad), far_cyc (levels'), y_rx,
      y_cyc
  cpu_s   the run's CPU time
Cores: one (it sets one thread for numpy's BLAS). About 25 CPU s a corner.
Exit status: 0 when every figure was measured, 1 when a file is missing or garbled, 2 for bad
arguments.
"""
from __future__ import annotations

import argparse
import os
import pathlib
import sys
import time

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")      # one core (before numpy loads BLAS)
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

PERIOD = 127


def compare(levels, ref, bits) -> dict:
    """The figures of the module's text [V] for a model's levels against a reference's at the same
    instants (one a bit of `bits`, 0/1, both present): mean_err, low1_err (the model's lowest 1
    less the reference's), high0_err, max_err (the largest |difference|), and the reference's
    ref_low1 and ref_high0."""
    lv = np.asarray(levels, dtype=float)
    rf = np.asarray(ref, dtype=float)
    b = np.asarray(bits)
    if lv.ndim != 1 or lv.shape != rf.shape or lv.shape != b.shape:
        raise ValueError("the model's and the reference's levels and the bits must be one per "
                         "instant")
    if not (np.all(np.isfinite(lv)) and np.all(np.isfinite(rf))):
        raise ValueError("a level is not finite")
    if not np.all((b == 0) | (b == 1)) or not (b == 0).any() or not (b == 1).any():
        raise ValueError("the bits must be 0 or 1, both present")
    d = lv - rf
    one, zero = b == 1, b == 0
    return {"mean_err": float(np.mean(d)),
            "low1_err": float(np.min(lv[one]) - np.min(rf[one])),
            "high0_err": float(np.max(lv[zero]) - np.max(rf[zero])),
            "max_err": float(np.max(np.abs(d))),
            "ref_low1": float(np.min(rf[one])), "ref_high0": float(np.max(rf[zero]))}


def at_instants(t, v, instants):
    """v [V] on the rising grid t [s], read at instants [s] along the line between points."""
    t = np.asarray(t, dtype=float)
    ins = np.asarray(instants, dtype=float)
    if ins.min() < t[0] or ins.max() > t[-1]:
        raise ValueError("an instant lies outside the waveform")
    return np.interp(ins, t, np.asarray(v, dtype=float))


def measure(fg, strobe, periods) -> dict:
    """{name: value [V]} of the module's text for BlockFigures fg at a strobe code."""
    from vepod.model import farpad
    from vepod.model.loop import LoopModel, WORD
    from vepod.model.settings import VREF_RESET, Codes
    from vepod.prbs import prbs7
    if periods < 2:
        raise ValueError("the reference needs two periods or more")
    m = LoopModel.from_figures(fg)
    link, ui = m.lane.link, m.lane.ui
    seq = prbs7(PERIOD).astype(int)
    codes = Codes(m.u, m.w, m.boost, VREF_RESET, 0, 0, strobe)
    g, v = link.dq_far(codes, np.tile(seq, periods), 0.0, (periods * PERIOD + 2) * ui,
                       initial=int(seq[-1]))
    y = link.dq_y(codes, g, v)
    n_ref = (periods - 2) * PERIOD + np.arange(PERIOD)        # the last period but one
    gc, vc = link.dq_far_cyclic(codes, seq)
    tc = np.arange(gc.nfft + 1) * gc.dt                      # one period, closed
    stage, after = m._stage(0, VREF_RESET)
    y_cyc = m.y_cyclic(stage)
    # rx_word's: its far pad's rows and its CTLE's output over the words of a long stream
    k = (farpad.TAIL_UI + 4 * PERIOD) // PERIOD + 1
    stream = np.tile(seq, k)
    r0 = farpad.TAIL_UI + 1
    rows = m.pad.rows(stream, r0)
    t_rows = (r0 + np.arange(rows.size) / farpad.PER_UI) * ui
    words = stream[:(stream.size // WORD) * WORD]
    y_rx = {0: {}, 1: {}}
    n_words = words.size // WORD
    for q in range(n_words - 2 * PERIOD // WORD - 2, n_words + 1):
        yw = m.y_word(stage, words[:q * WORD], strobe) - after
        n = q * WORD - WORD + np.arange(WORD) - m.latency_bits
        for j in range(WORD):
            y_rx[j % 2][int(n[j]) % PERIOD] = yw[j]
    out = {}
    for s, name in ((0, "e"), (1, "o")):
        tau = m.tau[s, strobe]
        ref_far = at_instants(g.t, v, n_ref * ui + tau)
        ref_y = at_instants(g.t, y, n_ref * ui + tau)
        n_rx = (stream.size - 3 * PERIOD) // PERIOD * PERIOD + np.arange(PERIOD)
        far_rx = at_instants(t_rows, rows.ravel(), n_rx * ui + tau)
        far_cyc = at_instants(tc, np.append(vc, vc[0]), (np.arange(PERIOD) * ui + tau)
                              % (gc.nfft * gc.dt))
        if len(y_rx[s]) != PERIOD:
            raise ValueError(f"rx_word's words took {len(y_rx[s])} of the {PERIOD} bits")
        got = {"far_rx": (far_rx, ref_far), "far_cyc": (far_cyc, ref_far),
               "y_rx": (np.array([y_rx[s][i] for i in range(PERIOD)]), ref_y),
               "y_cyc": (m.at_instants(y_cyc, tau) - after, ref_y)}
        for kind, (lv, rf) in got.items():
            c = compare(lv, rf, seq)
            for key in ("mean_err", "low1_err", "high0_err", "max_err"):
                out[f"{kind}_{name}_{key}"] = c[key]
            if kind == "far_rx":
                out[f"ref_far_{name}_low1"], out[f"ref_far_{name}_high0"] = \
                    c["ref_low1"], c["ref_high0"]
            if kind == "y_rx":
                out[f"ref_y_{name}_low1"], out[f"ref_y_{name}_high0"] = \
                    c["ref_low1"], c["ref_high0"]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=("tt", "ss", "ff"), required=True)
    ap.add_argument("--strobe", type=int, required=True)
    ap.add_argument("--figures", type=pathlib.Path)
    ap.add_argument("--periods", type=int, default=130)
    a = ap.parse_args(argv)
    if not 0 <= a.strobe <= 31 or a.periods < 2:
        ap.error("--strobe is a code 0..31 and --periods 2 or more")
    from vepod.model.figures import BlockFigures
    t0 = time.process_time()
    try:
        fg = BlockFigures.from_json(a.figures or ROOT / "benches" / "mismatch" / "figures"
                                    / f"{a.corner}.json")
        if fg.corner != a.corner:
            raise ValueError(f"the figures are of {fg.corner}, not {a.corner}")
        out = measure(fg, a.strobe, a.periods)
    except (ValueError, OSError) as exc:
        print(f"loop_far_pad_check: {exc}", file=sys.stderr)
        return 1
    print(f"strobe = {a.strobe}\nperiods = {a.periods}")
    for k, x in out.items():
        print(f"{k}_mv = {x * 1e3:.2f}")
    print(f"cpu_s = {time.process_time() - t0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
