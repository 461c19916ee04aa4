#!/usr/bin/env python3
"""blocks: each block of the lane alone at one corner, then the model and the logic's loops on it.

At the corner each block is simulated on its own, loaded by its next stage, by the project's block
decks, rewritten to read the corner's header and the leaf cells from signoff (vepod/bench.py):
  driver_ron.sp        six pull-down and six pull-up legs, and the ODT's four, against the ZQ code
  vref_dc.sp           vref against code
  dly_sweep.sp         the DQS_t/DQS_c crossing at dqs_rx's inputs to clk_e at the even slicer's
                       clock pin, all 32 strobe codes, and the even/odd skew
  ctle_ac.sp           the CTLE's AC response at each boost code, both slicers as its load
  ctle_dc.sp           its large-signal DC transfer at each code, and its input offset
  slicer_trim.sp       the slicer's trip point against trim, at the CTLE's output common mode
  slicer_aperture.sp   where after its clock's mid point the slicer takes its sample; clock to q
  model_tx.sp          the serialiser and driver into the channel: the pad's edges after long runs,
                       and with the pad's current the tx's Thevenin source, its edges' shapes
  model_tx_prbs.sp     the same on the lane's first PRBS7 bytes: the edges' data-dependent timing,
                       at the pad and at the source's centroids
  zq_cmp.sp            the ZQ block: the sense voltages and decisions against code, both phases,
                       and its comparator's decisions with both inputs on mid, trims -4..+3
  zq_trim_step.sp      the slicer's trim step at the ZQ comparator's common mode, VDDQ/2
  slice_pad_c.sp       the pad's small-signal capacitance at its mean level in the lane: the DRAM's
                       dq_slice in read mode (the model's far pad), rx alone with its ODT off (what
                       the controller's near pad holds beside its tx) and with it on (slice_pad_c_*)
  ctle_runs.sp         (written by this bench, once the figures above are in) the CTLE at each
                       boost code driven by the model's own far pad for a fixed pattern, against
                       the model's CTLE output for the same pad: the boost's two sides
                       (ctle_cut_fall, ctle_cut_rise; sim_ctle_runs)
The tx decks, the pads' capacitance and the ZQ sweep run at the code whose six legs are nearest
40 ohm in this run's driver sweep (the rule that the ZQ loop's result should meet within a code).
From these figures the bench builds the model of this corner (vepod.model), runs the real logic (rtl/, under cocotb and
Verilator: benches/logic/harness.py) around that model, from reset to done (ZQ calibration, then the
training of all 8 bits), and then measures the transistor legs again at the codes the logic found
(benches/driver_at_code.sp, with the driver's receive mode, odt = 1) and checks the ZQ codes on the
transistor zq block (zq_cmp.sp's check mode: the comparator decides one way at the code found and
the other way one step beyond, at the comparator's trim found, and with both inputs on mid at that
trim and the one above it), and runs the whole slice at those codes (benches/dq_slice_modes.sp:
dq_slice's pad in write, each way, in read and in idle, printed as slice_*, to set beside the legs'
own figures).

Cost (docs/notes/blocks-cost.md gives each task's share and the runs): the bench prints each task's
CPU seconds (blocks_task_<task>_cpu_s: the strobe sweep, the driver sweep, each tx deck, the ZQ
sweep, the CTLE decks, the slicer decks, vref, the boost's two sides (ctle_runs: about 23 CPU s,
after the others, since it drives the CTLE with this corner's model far pad), the logic's
Verilator build, the loops and the three checks at the codes found; each child process timed on its own, vepod/bench.py's run_child) and
their sum beside blocks_cpu_s. The strobe sweep and the tx decks run in their decks' bench mode
(readall = 0: each run ends after the last time the bench reads, with the same time points up to
there) and the slicer's trim search predicts each trip point's cell, so every figure is the same
as with the decks' full runs. The decks run side by side, at most 3 at once and no more than the
cores this process may use, each ngspice on one thread; the task with the longest chain of work
after it starts first (run_tasks: the strobe sweep, then the driver sweep that the tx decks and
the ZQ sweep wait for), and the logic's Verilator build is made among them, in this run's folder
and in a child process of its own, so that the loops start as soon as the figures are in. The three
checks at the codes found (the legs, the ZQ block, the slice) run side by side.

Usage:
  inside signoff (command bench `blocks`): python benches/blocks/blocks.py
  by hand: python benches/blocks/blocks.py [--corner tt] [--run DIR] [--figures-out JSON]
           [--figures-only]
Prints `name = value`: the specification's block rows (ron_pd_ohm, ron_pu_ohm, odt_ohm,
ctle_boost_code0_db .. code3_db, ctle_dc_gain_db once for each code, strobe_range_ps,
strobe_step_max_ps, strobe_step_min_ps, timing_margin_ui, vref_train_us), the codes found, and more
figures that no row judges. Every figure comes from this run's simulations (transistor schematic)
or from the model built from them (the names say which: model_*). The model's at bit 0's codes:
its worst-case eye (model_eye_pda_mv, _ui), that less the bounce budget (model_eye_worst_mv, _ui),
and the budget, each term (model_budget_dv1_mv, _dv0_mv, _dt_ps) the worst over the neighbours'
patterns, aligned with DQ at the pads and the last two at skews of -1 to +1 UI, with the pattern
and the skew that set it (model_budget_pattern_dv1, _dv0, _dt: 0 their own PRBS7 phases, 1 all in
phase with DQ, 2 all inverted; model_budget_skew_dv1_ui, ...) and each pattern's own terms aligned
(model_budget_PATTERN_dv1_mv, ...). The timing margin's terms [UI] (vepod/model/lane.py, "Budget"):
the narrower slicer's width at 1e-12 (model_timing_width_ui) and the terms whose sum
timing_margin_ui takes from it (model_timing_bounce_ui, _skew_ui, _strobe_step_ui, _offset_ui: the
last the cost of the slicers' sampling offsets, each counting twice), and each slicer's sampling
instant less its bathtub's middle (model_timing_offset_e_ui, _o_ui, signed) and its margin about
that instant (model_timing_margin_e_ui, _o_ui).
Exit status: 0 when every simulation ran to its end and every figure was measured; 1 otherwise.
"""
from __future__ import annotations

import argparse
import json
import os
import pathlib
import resource
import shutil
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
for p in (ROOT, ROOT / "scripts", ROOT / "benches" / "logic"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from vepod.bench import (BenchError, Env, cpu_ledger, print_figure, run_child,  # noqa: E402
                         run_deck, run_on_shunts, run_text)
from vepod.model.figures import TRIM_MAX, TRIM_MIN                          # noqa: E402

NCODES = 32
NVREF = 128      # vref_dac's codes: 7 bits, VDDQ (70 + code)/200
SKEW_CODE = 16   # the strobe code whose even/odd skew the model takes
DQS_PP_V = 0.4   # dly_sweep.sp's DQS: 200 mV peak-to-peak on each of DQS_t and DQS_c, in antiphase
TRIM_CODES = [-64, -48, -32, -24, -16, -8, -4, -2, -1, 0, 1, 3, 7, 15, 23, 31, 47, 63]   # slicer_trim.sp's


class BlocksError(RuntimeError):
    """A block could not be simulated or measured."""


def fail(msg):
    raise BlocksError(msg)


def table(figs, prefix, n, fmt="{:02d}"):
    """[figs[prefix + code]] for code 0..n-1, each printed once; raises when one is missing."""
    out = []
    for c in range(n):
        vals = figs.get(prefix + fmt.format(c))
        if not vals or len(vals) != 1:
            fail(f"{prefix}{fmt.format(c)}: expected one value, got {vals!r}")
        out.append(vals[0])
    return out


def columns(path, ncol):
    """The numeric rows of a wrdata file with ncol columns (its name line is skipped)."""
    path = pathlib.Path(path)
    if not path.is_file():
        fail(f"missing {path}")
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        try:
            vals = [float(x) for x in parts]
        except ValueError:
            continue
        if len(vals) == ncol:
            rows.append(vals)
    if len(rows) < 2:
        fail(f"{path}: fewer than 2 rows of {ncol} numbers")
    return np.array(rows)


def nearest_40(ohms):
    """The code whose value is nearest 40 ohm; a tie goes to the lower code."""
    return min(range(len(ohms)), key=lambda c: (abs(ohms[c] - 40.0), c))


# --- the blocks ------------------------------------------------------------------------------------

def sim_driver(env, src):
    """Six-leg pull-down and pull-up resistance, the ODT's four legs, against code (pad VDDQ/2)."""
    import zq_sweep  # scripts/zq_sweep.py: the parser of driver_ron.sp's lines
    r = run_deck(env, "benches/driver_ron.sp", "driver_ron")
    t = zq_sweep.parse(r.log)
    src["ron_pu_ohm, ron_pd_ohm, odt_ohm"] = f"benches/driver_ron.sp, {env.corner}"
    return {"ron_pd_ohm": t["ron_pd"], "ron_pu_ohm": t["ron_pu"], "odt_ohm": t["odt"]}


def vref_table(path, solved):
    """vref / VDDQ for code 0..NVREF-1 from vref_dc.sp's wrdata file (columns: code, vref, code,
    ratio, code, current), checked: every code solved, NVREF rows, each ratio between 0 and 1 and
    above the one before it (the DAC is monotonic by construction)."""
    if solved != NVREF:
        fail(f"vref_dc: {solved:g} codes solved, expected {NVREF}")
    rows = columns(path, 6)
    if rows.shape[0] != NVREF:
        fail(f"vref_dc: {rows.shape[0]} rows, expected {NVREF}")
    if not np.array_equal(rows[:, 0], np.arange(NVREF)):
        fail(f"vref_dc: the rows are not codes 0 .. {NVREF - 1} in order")
    ratio = rows[:, 3]
    if np.any(ratio <= 0) or np.any(ratio >= 1):
        fail("vref_dc: a ratio vref/VDDQ outside 0 .. 1")
    if np.any(np.diff(ratio) <= 0):
        fail("vref_dc: vref is not monotonic in code")
    return ratio


def sim_vref(env, src):
    """vref / VDDQ against code 0..NVREF-1 (vref_dc.sp's table)."""
    r = run_deck(env, "benches/vref_dc.sp", "vref_dc")
    ratio = vref_table(r.folder / "vref_dc.txt", r.one("codes_solved"))
    src["vref_frac"] = f"benches/vref_dc.sp, {env.corner}"
    return {"vref_frac": ratio.tolist()}


def sim_strobe(env, src):
    """Strobe delay against code, the rows, the even/odd skew at SKEW_CODE.

    The deck runs in its bench mode (readall = 0): the delays at every code, the skew at
    SKEW_CODE and the count of lost strobe edges only, each code's run ended after the edge it
    times (benches/dly_sweep.sp's header)."""
    r = run_deck(env, "benches/dly_sweep.sp", "dly_sweep",
                 params={"readall": 0, "skewcode": SKEW_CODE})
    d = [x * 1e-12 for x in table(r.figures, "strobe_delay_code_", NCODES, "{}")]
    if r.one("strobe_edges_lost_count") != 0:
        fail(f"dly_sweep: {r.one('strobe_edges_lost_count'):g} codes lost a strobe edge on the "
             f"way (their 3rd clk_e edge is not the 3rd DQS edge's)")
    src["strobe_*"] = f"benches/dly_sweep.sp, {env.corner}"
    return {"strobe_delay_s": d,
            "strobe_skew_s": r.one(f"strobe_skew_eo_code_{SKEW_CODE}") * 1e-12,
            "strobe_dqs_pp_v": DQS_PP_V,
            "strobe_input": "pair"}, {
            "strobe_range_ps": r.one("strobe_range_ps"),
            "strobe_step_max_ps": r.one("strobe_step_max_ps"),
            "strobe_step_min_ps": r.one("strobe_step_min_ps")}


def sim_ctle(env, src):
    """AC response at each boost code, the rows, and the DC transfer (slicers as the load)."""
    a = run_deck(env, "benches/ctle_ac.sp", "ctle_ac", params={"write_ac": 1})
    f, hre, him = None, [], []
    for c in range(4):
        rows = columns(a.folder / f"ctle_ac_code{c}.txt", 3)
        if f is None:
            f = rows[:, 0]
        elif rows.shape[0] != f.size or np.any(rows[:, 0] != f):
            fail(f"ctle_ac: code {c}'s frequency grid differs from code 0's")
        hre.append(rows[:, 1].tolist())
        him.append(rows[:, 2].tolist())
    d = run_deck(env, "benches/ctle_dc.sp", "ctle_dc", params={"write_dc": 1})
    vin, vout = None, []
    for c in range(4):
        rows = columns(d.folder / f"ctle_dc_code{c}.txt", 4)
        if vin is None:
            vin = rows[:, 0]
        vout.append(np.interp(vin, rows[:, 0], rows[:, 1]).tolist())
    cm = [a.one(f"ctle_out_cm_code{c}_v") for c in range(4)]
    src["ctle_*"] = f"benches/ctle_ac.sp and ctle_dc.sp, {env.corner}, slicers as load"
    figs = {"ctle_f_hz": f.tolist(), "ctle_h_re": hre, "ctle_h_im": him,
            "ctle_dc_gain_db": [a.one(f"ctle_dc_gain_code{c}_db") for c in range(4)],
            "ctle_boost_db": [a.one(f"ctle_boost_code{c}_db") for c in range(4)],
            "ctle_out_cm_v": float(np.mean(cm)),
            "ctle_in_offset_v": [d.one(f"ctle_dc_offset_code{c}_mv") * 1e-3 for c in range(4)],
            "ctle_cin_f": a.one("ctle_cin_inp_code3_ff") * 1e-15,
            "ctle_dc_vin_v": vin.tolist(), "ctle_dc_vout_v": vout}
    rows = {f"ctle_boost_code{c}_db": figs["ctle_boost_db"][c] for c in range(4)}
    rows["ctle_dc_gain_db"] = figs["ctle_dc_gain_db"]          # printed once for each code
    rows["ctle_dc_compress_db"] = [d.one(f"ctle_dc_compress_db_code{c}") for c in range(4)]
    return figs, rows


def trim_name(code):
    return "slicer_trip_mv_" + ("0" if code == 0 else (f"m{-code}" if code < 0 else f"p{code}"))


def sim_slicer(env, cm, src):
    """Trip point against trim (measured at TRIM_CODES, linear between them in code), aperture and
    clock to q, at common mode cm."""
    r = run_deck(env, "benches/slicer_trim.sp", "slicer_trim", params={"cm": f"{cm:.4f}"})
    trips = [r.one(trim_name(c)) * 1e-3 for c in TRIM_CODES]
    if np.any(np.diff(trips) <= 0):
        fail(f"slicer_trim: the trip point is not monotonic in the trim code: {trips}")
    full = np.interp(np.arange(TRIM_MIN, TRIM_MAX + 1), TRIM_CODES, trips)
    a = run_deck(env, "benches/slicer_aperture.sp", "slicer_aperture",
                 params={"cm": f"{cm:.4f}"})
    src["slicer_trip_v"] = (f"benches/slicer_trim.sp, {env.corner}, cm {cm:.3f} V, codes "
                            f"{TRIM_CODES}, linear in code between them")
    src["slicer_aperture_s, slicer_clk_q_s"] = f"benches/slicer_aperture.sp, {env.corner}"
    return {"slicer_trip_v": full.tolist(),
            "slicer_aperture_s": a.one("slicer_aperture_ps") * 1e-12,
            "slicer_clk_q_s": a.one("slicer_clk_q_ps") * 1e-12}


TX_PRBS_BITS = 168          # model_tx_prbs.sp's bits: sent bits 0..167 of the lane's stream
TX_PRBS_WINDOW_S = (4e-9, 12.5e-9)   # the PRBS edges read
# the tx's Thevenin source (tx_vs_*): an edge's centroid is the mean of its crossing times of these
# fractions of VDDQ (the midpoint rule, in 20 steps, for the integral over the level of the time
# it is crossed: the edge's time weighted by dv_s/dt); its table runs from 60 ps before the
# centroid to 100 ps after it (the falling edge's foot ends some 45 ps after it at ss), every ps
TX_VS_LEVELS = 0.025 + 0.05 * np.arange(20)
TX_VS_TAU_S = np.arange(-60, 101) * 1e-12


def run_class_delays(t, v, level, rising, bits, t_grid0, ui, d0, window):
    """Mean delay [s] from the grid time of each edge to the crossing of `level` by v(t), by the
    run before the edge (classes 1 .. vepod.model.driver.RUN_CLASSES, the last one "or more"),
    for the rising (or falling) crossings inside window = (t_a, t_b).

    t, v     the waveform (s, V), t increasing
    bits     the sent bits; bit n's grid time is t_grid0 + n ui, its edge's middle near that + d0
    A class with no edge in the window takes the next shorter class's value; no edge after a
    one-bit run, or no waveform, fails."""
    from vepod.model import driver as md
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        fail(f"run_class_delays: need two equal 1-d arrays of 2 or more samples, got "
             f"{t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        fail("run_class_delays: the waveform is not finite with increasing time")
    sg = v - level
    neg = sg < 0
    k = np.nonzero(neg[:-1] != neg[1:])[0]
    k = k[neg[k] == rising]
    tc = t[k] - sg[k] / (sg[k + 1] - sg[k]) * (t[k + 1] - t[k])
    tc = tc[(tc > window[0]) & (tc < window[1])]
    n, cls, tc = md.edge_classes(tc, bits, t_grid0, ui, d0, 1)
    out = []
    for c in range(1, md.RUN_CLASSES + 1):
        sel = cls == c
        if sel.any():
            out.append(float(np.mean(tc[sel] - t_grid0 - n[sel] * ui)))
        elif out:
            out.append(out[-1])
        else:
            fail(f"model_tx_prbs: no {'rising' if rising else 'falling'} edge after a "
                 f"one-bit run")
    return out


def edge_crossings(t, v, vdd, rising, t_near, ui):
    """The times [s] at which v's rising (falling) edge nearest t_near crosses each level of
    TX_VS_LEVELS x vdd: for each level, the crossing in that direction nearest t_near. An edge that
    does not cross a level within half a UI of t_near fails."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    out = []
    for q in TX_VS_LEVELS:
        sg = v - q * vdd
        neg = sg < 0
        k = np.nonzero(neg[:-1] != neg[1:])[0]
        k = k[neg[k] == rising]
        tc = t[k] - sg[k] / (sg[k + 1] - sg[k]) * (t[k + 1] - t[k])
        if tc.size == 0 or np.min(np.abs(tc - t_near)) > ui / 2:
            fail(f"the tx's source has no {'rising' if rising else 'falling'} crossing of "
                 f"{q:.3f} VDDQ within half a UI of {t_near:.4g} s")
        out.append(float(tc[np.argmin(np.abs(tc - t_near))]))
    return np.array(out)


def source_edge(t, vs, vdd, rising, t_near, ui):
    """(crossings [s], table): the source's edge nearest t_near, its crossing of each level
    (edge_crossings), and its shape on TX_VS_TAU_S from its centroid (their mean), from 0 (its
    level at the table's start) to 1 (at its end)."""
    tq = edge_crossings(t, vs, vdd, rising, t_near, ui)
    tc = float(np.mean(tq))
    if not t[0] <= tc + TX_VS_TAU_S[0] < tc + TX_VS_TAU_S[-1] <= t[-1]:
        fail(f"the tx's source waveform ({t[0]:.4g} to {t[-1]:.4g} s) does not hold its edge's "
             f"table about {tc:.4g} s")
    w = np.interp(tc + TX_VS_TAU_S, t, vs)
    if abs(w[-1] - w[0]) < 0.5 * vdd:
        fail(f"the tx's source moves {w[-1] - w[0]:.3g} V over its edge's table, not a swing")
    return tq, (w - w[0]) / (w[-1] - w[0])


def centroid_delays(t, vs, vdd, rising, bits, t_grid0, ui, d0, window):
    """The mean delay [s] from each edge's grid time to its centroid, by the run before it
    (classes 1 .. RUN_CLASSES): the mean over TX_VS_LEVELS of run_class_delays at each level,
    d0[k] the long-run edge's delay to its crossing of level k (each crossing is then taken for
    the edge whose own crossing of that level it lies nearest, however late the falling edge's
    foot crosses the lowest levels)."""
    return np.mean([run_class_delays(t, vs, q * vdd, rising, bits, t_grid0, ui, d, window)
                    for q, d in zip(TX_VS_LEVELS, d0)], axis=0).tolist()


def sim_tx(env, u, w, t, q, src, r_s):
    """The tx pad's edges into the channel at codes u, w, from the DeckRuns t (model_tx.sp) and q
    (model_tx_prbs.sp): delays from the lane's data grid, 20-80 % times, the rising step's shape,
    the delays after runs of 1 .. 5+ bits (PRBS7), and the tx's own Thevenin source behind r_s
    [ohm] (Ron_pd at w), v_s = v_pad + r_s i_pad: its long-run edges' shapes and its edges'
    centroids by run class."""
    from vepod.model.settings import LaneSettings
    st = LaneSettings.from_files()
    pad = columns(t.folder / "tx_pad.txt", 4)
    tt, vp = pad[:, 0], pad[:, 1]
    ui = st.ui_s
    vdd = env.vdd
    # the long-run rising edge is bit 24's (the deck's data: bytes 0 to 2 zero, then ones)
    d_r, d_f = t.one("tx_delay_rise_ps") * 1e-12, t.one("tx_delay_fall_ps") * 1e-12
    lo, inc = t.one("tx_lo_before_rise_v"), t.one("tx_inc_rise_v")
    tg24, tg56 = st.t_grid0 + 24 * ui, st.t_grid0 + 56 * ui
    t50 = tg24 + d_r
    ts = np.arange(-60e-12, 2 * ui + 1e-15, 2e-12)
    # (np.interp would hold the end values past the waveform's ends: the step must lie inside it)
    if not tt[0] <= t50 + ts[0] < t50 + ts[-1] <= tt[-1]:
        fail(f"model_tx: tx_pad.txt ({tt[0]:.4g} to {tt[-1]:.4g} s) does not hold the rising "
             f"step ({t50 + ts[0]:.4g} to {t50 + ts[-1]:.4g} s)")
    step = (np.interp(t50 + ts, tt, vp) - lo) / (inc - lo)
    prbs = columns(q.folder / "tx_prbs.txt", 4)
    tp, vpp = prbs[:, 0], prbs[:, 1]
    # every edge of the window must be in the waveform (a run that ended early would drop some)
    if not tp[0] <= TX_PRBS_WINDOW_S[0] < TX_PRBS_WINDOW_S[1] < tp[-1]:
        fail(f"model_tx_prbs: tx_prbs.txt ({tp[0]:.4g} to {tp[-1]:.4g} s) does not hold the "
             f"window {TX_PRBS_WINDOW_S} s")
    bits = st.sent_stream()[:TX_PRBS_BITS]
    hi, inc_f = t.one("tx_hi_before_fall_v"), t.one("tx_inc_fall_v")
    runs = {"rise": run_class_delays(tp, vpp, 0.5 * (lo + inc), True, bits, st.t_grid0, ui, d_r,
                                     TX_PRBS_WINDOW_S),
            "fall": run_class_delays(tp, vpp, 0.5 * (hi + inc_f), False, bits, st.t_grid0, ui,
                                     d_f, TX_PRBS_WINDOW_S)}
    # the tx's Thevenin source: its long-run edges (model_tx.sp), its edges' centroids (the PRBS)
    vs = vp + r_s * pad[:, 3]
    x_r, e_r = source_edge(tt, vs, vdd, True, t50, ui)
    x_f, e_f = source_edge(tt, vs, vdd, False, tg56 + d_f, ui)
    vsq = vpp + r_s * prbs[:, 3]
    cents = {"rise": centroid_delays(tp, vsq, vdd, True, bits, st.t_grid0, ui, x_r - tg24,
                                     TX_PRBS_WINDOW_S),
             "fall": centroid_delays(tp, vsq, vdd, False, bits, st.t_grid0, ui, x_f - tg56,
                                     TX_PRBS_WINDOW_S)}
    src["tx_*"] = f"benches/model_tx.sp and model_tx_prbs.sp, {env.corner}, ZQ u {u} w {w}"
    return {"tx_delay_s": d_r, "tx_delay_fall_s": d_f,
            "tx_rise_2080_s": t.one("tx_rise_2080_ps") * 1e-12,
            "tx_fall_2080_s": t.one("tx_fall_2080_ps") * 1e-12,
            "tx_load": "benches/parts/channel.sp ended in 60 ohm to VDDQ, ideal supplies, "
                       "the lane's clocks",
            "tx_step_t_s": ts.tolist(), "tx_step_v": step.tolist(),
            "tx_delay_run_rise_s": runs["rise"], "tx_delay_run_fall_s": runs["fall"],
            "tx_vs_t_s": TX_VS_TAU_S.tolist(), "tx_vs_rise": e_r.tolist(),
            "tx_vs_fall": e_f.tolist(), "tx_vs_delay_run_rise_s": cents["rise"],
            "tx_vs_delay_run_fall_s": cents["fall"]}


# --- the pads' capacitance (benches/slice_pad_c.sp) -------------------------------------------
# The model's far pad is the DRAM's dq_slice in read mode and its near pad the controller's slice in
# write mode, whose tx the Thevenin source holds: the deck measures the pad's admittance of the
# slice in read mode, of rx alone with its ODT off (what the near pad adds beside the tx) and of rx
# alone with its ODT on (to set beside the CTLE's input alone, ctle_cin_f), each at the pad's mean
# level in the lane, at the tx decks' codes (the driver sweep's nearest 40 ohm, since these figures
# go into the model that the loops then run on: the ZQ loop's codes are not known yet, and it meets
# these within a code).
PAD_C_DUTS = (("read", 0), ("idle_rx", 1), ("rx_read", 2))   # (name, the deck's dut)
PAD_C_AT_HZ = 6.4e9          # the figure's frequency (Nyquist of 12.8 Gb/s)
PAD_C_BAND_HZ = (1e9, 6.4e9)  # the band over which its spread is given
PAD_C_VREF = 64              # the deck's vref code: 0.67 VDDQ, some 20 mV below the pads' mean
                             # level, so that the CTLE's output and the evaluating slicer are decided
                             # (at code 70, 1 mV from the pad, C moved by 0.02 fF and the operating
                             # point took a third more Newton iterations)
PAD_C_DECK = "benches/slice_pad_c.sp"
# the shunts from every node to ground tried in turn (none first, then the lane's op_shunts_ohm,
# benches/lane/lane.toml) until the operating point is clean: at ss, rx idle at u = w = 24, gmin
# stepping failed with none and source stepping printed "singular matrix" at a delay cell's MOS
# capacitor (docs/notes/slice-pad-c-op.md); 1 nS at most beside the pad's 4 mS of jwC at 6.4 GHz
PAD_C_SHUNTS_OHM = (None, 1e10, 3e9, 1e9, 3e10, 1e11, 3e8)


def with_shunt(text, shunt_ohm):
    """The deck's text with `.option rshunt=shunt_ohm` after its `.option noopiter` line (None:
    the text as it is); a deck without that line fails."""
    if shunt_ohm is None:
        return text
    lines = text.splitlines()
    k = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".option noopiter"]
    if len(k) != 1:
        fail(f"{PAD_C_DECK}: expected one '.option noopiter' line, found {len(k)}")
    lines.insert(k[0] + 1, f".option rshunt={float(shunt_ohm):.3g}")
    return "\n".join(lines) + "\n"


def pad_c_run(env, name, params):
    """(DeckRun, shunt [ohm] or None): benches/slice_pad_c.sp run as name with params, on the
    first of PAD_C_SHUNTS_OHM whose operating point is clean (vepod/bench.py, run_on_shunts); a
    run that fails for another reason fails at once, and so does the last shunt's."""
    text = (ROOT / PAD_C_DECK).read_text()
    r, shunt, tries = run_on_shunts(env, text, "slice_pad_c.sp", name, PAD_C_SHUNTS_OHM,
                                    with_shunt, params, run=run_text)
    if r is None:
        fail(f"{name}: no clean operating point with any shunt of {PAD_C_SHUNTS_OHM}: "
             + " | ".join(f"rshunt {sh!r}: {msg}" for sh, msg, _c in tries))
    return r, shunt


def pad_levels(ron_pd_ohm, odt_ohm, r_dc_ohm):
    """(far, near): the far and near pads' mean levels in the lane as fractions of VDDQ, the middle
    of the POD swing: the high level VDDQ (the driver's pull-up and the ODT on one rail), the low
    level the divider of the pull-down ron_pd_ohm, the channel's DC resistance r_dc_ohm and the ODT
    odt_ohm to VDDQ, (ron_pd + r_dc) / (ron_pd + r_dc + odt) at the far pad, ron_pd / (...) at
    the near one."""
    for n, v in (("ron_pd_ohm", ron_pd_ohm), ("odt_ohm", odt_ohm), ("r_dc_ohm", r_dc_ohm)):
        if not (isinstance(v, (int, float, np.floating)) and np.isfinite(v) and v >= 0):
            fail(f"pad_levels: {n} must be a finite resistance, got {v!r}")
    if not (ron_pd_ohm > 0 and odt_ohm > 0):
        fail("pad_levels: the pull-down and the ODT must be positive resistances")
    tot = ron_pd_ohm + r_dc_ohm + odt_ohm
    return 0.5 * (1 + (ron_pd_ohm + r_dc_ohm) / tot), 0.5 * (1 + ron_pd_ohm / tot)


def pad_capacitance(rows, at_hz=PAD_C_AT_HZ, band=PAD_C_BAND_HZ):
    """The pad's capacitance from its admittance: rows (n, 3) of frequency [Hz], G = Re(Y) and
    B = Im(Y) [S] (benches/slice_pad_c.sp's file, Y the current into the DUT over the pad's
    voltage). C = B / (2 pi f). Returns {c_f: C at at_hz [F], c_min_f, c_max_f over band,
    spread: (c_max - c_min) / c_f, g_s: G at at_hz [S]}. Fails when the rows are not finite, not
    rising in frequency, do not cover band, hold no point at at_hz, or give C <= 0 anywhere in
    band (the current's sign the other way, or no capacitance)."""
    a = np.asarray(rows, dtype=float)
    if a.ndim != 2 or a.shape[1] != 3 or a.shape[0] < 4:
        fail(f"slice_pad_c: expected 4 or more rows of (f, G, B), got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        fail("slice_pad_c: the admittance is not finite")
    f, g, b = a[:, 0], a[:, 1], a[:, 2]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        fail("slice_pad_c: the frequencies must be positive and rise")
    tol = 1e-6
    if f[0] > band[0] * (1 + tol) or f[-1] < band[1] * (1 - tol):
        fail(f"slice_pad_c: the sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not cover "
             f"{band[0]:.4g} to {band[1]:.4g} Hz")
    k = int(np.argmin(np.abs(f - at_hz)))
    if abs(f[k] - at_hz) > tol * at_hz:
        fail(f"slice_pad_c: no point at {at_hz:.4g} Hz (nearest {f[k]:.6g} Hz)")
    c = b / (2 * np.pi * f)
    inb = (f >= band[0] * (1 - tol)) & (f <= band[1] * (1 + tol))
    if np.any(c[inb] <= 0):
        fail(f"slice_pad_c: C <= 0 in the band (lowest {np.min(c[inb]):.4g} F): not a "
             f"capacitance, or the current's sign taken the other way")
    cmin, cmax = float(np.min(c[inb])), float(np.max(c[inb]))
    return {"c_f": float(c[k]), "c_min_f": cmin, "c_max_f": cmax,
            "spread": (cmax - cmin) / float(c[k]), "g_s": float(g[k])}


PAD_FIT_TOL = 0.01   # the largest |Y_fit - Y| over the band, as a share of the largest |Im Y|


def pad_branch_fit(rows, band=PAD_C_BAND_HZ, tol=PAD_FIT_TOL):
    """The pad's admittance over band fitted as a capacitance beside a branch:

        Y(w) = G0 + jw c_a + jw c_b / (1 + jw r_b c_b)

    (least squares on the real and imaginary parts, each point weighted alike): the legs that a
    slice holds off on its pad put their drains behind their fingers' series resistors, so their
    capacitance loses effect and gains a conductance as f rises (at tt in read mode C fell from
    311.6 to 303.5 fF over 1 to 6.4 GHz while 1/G fell from 60.0 to 53.9 ohm; a capacitance
    alone has neither). rows as pad_capacitance's. Returns {ca_f, cb_f, rb_ohm, g0_s, err: the
    largest |Y_fit - Y| over the band as a share of the largest |Im Y|}. Fails on rows that
    pad_capacitance refuses, a fit that does not converge, a parameter at its bound, or err above
    tol."""
    from scipy.optimize import least_squares
    pad_capacitance(rows, at_hz=band[1], band=band)       # the same checks of the rows
    a = np.asarray(rows, dtype=float)
    tol_f = 1e-6
    inb = (a[:, 0] >= band[0] * (1 - tol_f)) & (a[:, 0] <= band[1] * (1 + tol_f))
    f, y = a[inb, 0], a[inb, 1] + 1j * a[inb, 2]
    if f.size < 4:
        fail(f"pad_branch_fit: {f.size} points in the band, 4 or more needed")
    wv = 2 * np.pi * f
    scale = float(np.max(np.abs(y.imag)))
    c0 = float(np.mean(y.imag / wv))
    # parameters in units that keep them near 1: g0 [S / scale], c_a and c_b [share of c0],
    # r_b [ohm]
    hi = (10.0, 4.0, 4.0, 1e3)

    def model(p):
        g0, ca, cb, rb = p[0] * scale, p[1] * c0, p[2] * c0, p[3]
        return g0 + 1j * wv * ca + 1j * wv * cb / (1 + 1j * wv * rb * cb)

    def res(p):
        d = (model(p) - y) / scale
        return np.concatenate([d.real, d.imag])

    g_lo = float(max(y.real[0], 0.0)) / scale
    sol = least_squares(res, [g_lo, 0.1, 0.9, 15.0], bounds=((0, 0, 0, 0), hi), x_scale="jac",
                        xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not sol.success:
        fail(f"pad_branch_fit: the fit did not converge ({sol.message})")
    # r_b tells only where the branch holds capacitance (a pad of capacitance alone leaves it
    # free)
    if any(sol.x[i] >= 0.999 * hi[i] for i in range(3)) or \
            (sol.x[2] > 0.01 and sol.x[3] >= 0.999 * hi[3]):
        fail(f"pad_branch_fit: a parameter sits at its bound ({list(sol.x)})")
    err = float(np.max(np.abs(model(sol.x) - y))) / scale
    if err > tol:
        fail(f"pad_branch_fit: the fit is off by {err:.3%} of the admittance, more than "
             f"{tol:.1%}")
    return {"g0_s": float(sol.x[0] * scale), "ca_f": float(sol.x[1] * c0),
            "cb_f": float(sol.x[2] * c0), "rb_ohm": float(sol.x[3]), "err": err}


def sim_pad_c(env, u, w, ron_pd_ohm, odt_ohm, src):
    """The pads' capacitance at codes u, w (benches/slice_pad_c.sp, one run a DUT): each DUT's
    pad_capacitance, at the pad levels of pad_levels (ron_pd_ohm, odt_ohm: the driver sweep's at
    w and u; the model's channel's DC resistance). Returns ({name: pad_capacitance}, (far, near))
    for the names of PAD_C_DUTS."""
    from vepod.model import channel as mc
    far, near = pad_levels(float(ron_pd_ohm), float(odt_ohm), mc.r_dc())
    out, shunts = {}, []
    for name, dut in PAD_C_DUTS:
        lvl = near if name == "idle_rx" else far
        r, shunt = pad_c_run(env, f"slice_pad_c_{name}",
                             {"dut": dut, "u": u, "w": w, "vpad": f"{lvl:.6f}", "vref": PAD_C_VREF})
        rows_y = columns(r.folder / "slice_pad_c.txt", 3)
        out[name] = pad_capacitance(rows_y)
        if name in ("read", "idle_rx"):
            out[name]["fit"] = pad_branch_fit(rows_y)
        out[name]["rshunt_ohm"] = 0.0 if shunt is None else float(shunt)
        shunts.append(f"{name} {'none' if shunt is None else f'{shunt:.3g} ohm'}")
    src["slice_pad_c_*"] = (f"{PAD_C_DECK}, {env.corner}, ZQ u {u} w {w}, vref code "
                            f"{PAD_C_VREF}, boost 3, pad at {far:.4f} VDDQ (read, rx alone with "
                            f"its ODT on) and {near:.4f} VDDQ (rx idle), C = Im(Y)/w at "
                            f"{PAD_C_AT_HZ / 1e9:g} GHz, and read's and rx idle's admittance over "
                            f"{PAD_C_BAND_HZ[0] / 1e9:g} to {PAD_C_BAND_HZ[1] / 1e9:g} GHz fitted "
                            f"as a capacitance beside a branch (pad_branch_fit); shunts "
                            f"{', '.join(shunts)}")
    return out, (far, near)


def pad_c_rows(pc, levels, ctle_cin_f):
    """The printed figures of sim_pad_c's result pc at levels (far, near): each DUT's C at
    PAD_C_AT_HZ (fF) and its spread over PAD_C_BAND_HZ (percent of it), the read mode's
    resistance 1/G there; the DRAM pad's tx legs off (read less rx alone with its ODT on) and the
    ODT on's own (rx alone with its ODT on less the CTLE's input, ctle_cin_f [F]: what the model
    left out for rx alone); the levels."""
    rows = {}
    for name, _dut in PAD_C_DUTS:
        rows[f"slice_pad_c_{name}_ff"] = pc[name]["c_f"] * 1e15
    for name, _dut in PAD_C_DUTS:
        rows[f"slice_pad_c_{name}_spread_pct"] = pc[name]["spread"] * 100
    rows["slice_pad_c_tx_off_ff"] = (pc["read"]["c_f"] - pc["rx_read"]["c_f"]) * 1e15
    rows["slice_pad_c_odt_on_ff"] = (pc["rx_read"]["c_f"] - ctle_cin_f) * 1e15
    rows["slice_pad_c_lacked_ff"] = (pc["read"]["c_f"] - ctle_cin_f) * 1e15
    if not pc["read"]["g_s"] > 0:
        fail(f"slice_pad_c: the read mode's conductance {pc['read']['g_s']:.4g} S is not that "
             f"of a termination")
    rows["slice_pad_r_read_ohm"] = 1.0 / pc["read"]["g_s"]
    for name, short in (("read", "read"), ("idle_rx", "idle")):
        ft = pc[name].get("fit")
        if ft is None:
            fail(f"slice_pad_c: no fit of the {name} pad's admittance")
        rows[f"slice_pad_{short}_ca_ff"] = ft["ca_f"] * 1e15
        rows[f"slice_pad_{short}_cb_ff"] = ft["cb_f"] * 1e15
        rows[f"slice_pad_{short}_rb_ohm"] = ft["rb_ohm"]
        rows[f"slice_pad_{short}_fit_err_pct"] = ft["err"] * 100
    rows["slice_pad_read_fit_r0_ohm"] = 1.0 / pc["read"]["fit"]["g0_s"]
    rows["slice_pad_level_far_frac"] = levels[0]
    rows["slice_pad_level_near_frac"] = levels[1]
    for name, _dut in PAD_C_DUTS:
        rows[f"slice_pad_c_{name}_rshunt_ohm"] = pc[name].get("rshunt_ohm", 0.0)
    return rows


def zq_az_name(trim):
    """zq_cmp.sp's name of the auto-zero phase's decision at a trim (m4 .. m1, p0 .. p3)."""
    return "zq_cmp_az_" + (f"m{-trim}" if trim < 0 else f"p{trim}")


def sim_zq(env, u_ref, src):
    """The ZQ block's sense voltages against code in both phases (the pull-down phase at u_ref),
    and its comparator's decisions with both inputs on mid at trims ZQ_AZ_TRIMS."""
    from vepod.model.figures import ZQ_AZ_TRIMS
    r = run_deck(env, "benches/zq_cmp.sp", "zq_sweep", params={"mode": 0, "ucode": u_ref})
    src["zq_*"] = (f"benches/zq_cmp.sp (sweep), {env.corner}, pull-down phase at u = {u_ref}, "
                   f"the auto-zero phase at trims {ZQ_AZ_TRIMS[0]}..{ZQ_AZ_TRIMS[-1]}")
    az = []
    for t in ZQ_AZ_TRIMS:
        v = r.one(zq_az_name(t))
        if v not in (0.0, 1.0):
            fail(f"zq_cmp: {zq_az_name(t)} = {v!r}, not a decision 0 or 1")
        az.append(int(v))
    # the trim's step at the comparator's common mode, the slicer alone (the model's trim law)
    cm = env.vdd / 2
    st = run_deck(env, "benches/zq_trim_step.sp", "zq_trim_step", params={"cm": f"{cm:.4f}"})
    step_v = st.one("zq_trim_step_mv") * 1e-3
    if not step_v > 0:
        fail(f"zq_trim_step: the trim's step at {cm:.4f} V is {step_v!r} V, not positive")
    src["zq_trim_step_v"] = (f"benches/zq_trim_step.sp, {env.corner}, cm {cm:.4f} V (VDDQ/2), "
                             f"codes -16 and +15")
    return {"zq_vmid_v": r.one("zq_vmid"),
            "zq_vsense_pu_v": table(r.figures, "zq_vsense_pu_c", NCODES),
            "zq_u_ref": int(u_ref),
            "zq_vsense_pd_v": table(r.figures, "zq_vsense_pd_c", NCODES),
            "zq_cmp_az": az,
            "zq_trim_step_v": step_v}, {
            "zq_cmp_pu": table(r.figures, "zq_cmp_pu_c", NCODES),
            "zq_cmp_pd": table(r.figures, "zq_cmp_pd_c", NCODES)}


# --- the boost's two sides (sim_ctle_runs) ------------------------------------------------------
# The transistor CTLE (circuits/rx/ctle.sp, every boost code) driven by the model's own far pad
# for a fixed pattern, against the model's own CTLE output for the same far pad
# (vepod/model/ctle.py, "The boost's two sides"): the share of the boost's excursion over code 0's
# response that the stage does not give, below and above it (ctle_cut_fall, ctle_cut_rise). The
# pattern: 8 zeros (the line held low since long before), the 127 bits of PRBS7, 64 ones, a single
# 0, 8 ones, 64 zeros, a single 1, 4 zeros: every run of PRBS7 each way and an edge after a long
# run each way. The run lasts CTLE_RUN_TAIL_UI past the last bit: the CTLE's output lags the
# sent bits by some 10 UI.
CTLE_RUN_LONG = 64           # bits of the long runs
CTLE_RUN_T0_S = 0.2e-9       # s: bit 0's grid time in the deck
CTLE_RUN_TAIL_UI = 12        # UI the run lasts past the last bit
CTLE_RUN_R_S = 25.0          # ohm: the far pad's Thevenin resistance (60 ohm ODT beside the 40 ohm
                             # trace, as benches/ctle_ac.sp takes it)
CTLE_RUN_STEP = "3p"         # the deck's time step (the lane's; 2 ps and 1 ps moved no edge of it
                             # by more than 0.02 ps at tt, code 3: docs/notes/model-ctle-run-edges.md)
CTLE_RUN_PWL_TOL_V = 0.2e-3  # V: the PWL's points, on a 1 ps grid, kept where a chord would err more
CTLE_CUT_FIRST_BIT = 8       # the fit's window: from this bit's eye (the line held low before it)
CTLE_CUT_HALF_UI = 0.25      # the fit takes the waveform within this of each eye's centre
CTLE_CUT_MAX = 0.9           # a cut beyond +-this is not a fit of this form: the bench fails
CTLE_CUT_MIN_BOOST_DB = 1.0  # the form's premise: a code boosts at least this much more than code 0
                             # at 6.4 GHz (ctle_boost_db), else its excursion over code 0's response
                             # is no boost and its cuts are 0 (ctle_cut_premise_codeC = 0): at the
                             # design's codes 1.85, 4.34 and 6.67 dB at tt


def cut_premise(boost_db, code):
    """Whether the boost's two sides can be fitted at a code: it boosts at least
    CTLE_CUT_MIN_BOOST_DB more than code 0 (the form's reference: vepod/model/ctle.py)."""
    return float(boost_db[code]) - float(boost_db[0]) >= CTLE_CUT_MIN_BOOST_DB


def ctle_run_bits():
    """The deck's fixed pattern (the block's text above), a 0/1 array, after 0 held long."""
    from vepod.prbs import prbs7
    long = CTLE_RUN_LONG
    return np.concatenate([[0] * 8, prbs7(127), [1] * long, [0], [1] * 8, [0] * long, [1],
                           [0] * 4]).astype(int)


def pwl_points(t, v, tol=CTLE_RUN_PWL_TOL_V, step=1e-12):
    """(tp, vp): v(t) on a grid of `step` from t[0] (integer multiples of it: the source's
    breakpoints then fall on the deck's steps), thinned to the points where the chord from the
    last kept point to the next would miss a sample by more than tol [V]."""
    t1 = np.arange(0.0, t[-1], step)
    v1 = np.interp(t1, t, v)
    keep, i, n = [0], 0, t1.size
    while i < n - 1:
        j = i + 1
        while j + 1 < n and j - i < 500:
            k = np.arange(i, j + 2)
            chord = v1[i] + (v1[j + 1] - v1[i]) * (k - i) / (j + 1 - i)
            if np.max(np.abs(chord - v1[k])) > tol:
                break
            j += 1
        keep.append(j)
        i = j
    return t1[keep], v1[keep]



def eye_phase(t, y, bits, t0, ui, first, last, lags=24, per_ui=64):
    """The phase [s] after each bit's grid time t0 + n ui at which y's eye over bits first ..
    last - 1 is the most open (the least 1 less the largest 0), searched over 0 .. lags UI in
    steps of ui / per_ui; raises when no phase opens it."""
    b = np.asarray(bits[first:last], dtype=int)
    if not (b == 1).any() or not (b == 0).any():
        fail("ctle_runs: the eye's bits need 1s and 0s")
    n = np.arange(first, last)
    best, tau = -np.inf, None
    for d in np.arange(0.0, lags * ui, ui / per_ui):
        v = np.interp(t0 + n * ui + d, t, y)
        o = float(np.min(v[b == 1]) - np.max(v[b == 0]))
        if o > best:
            best, tau = o, float(d)
    if not best > 0:
        fail("ctle_runs: the model's own eye is closed at every phase")
    return tau


def ctle_cut_fit(t_tr, y_tr, t, y_m, y_0, bits, t0, ui, t_end):
    """(cut_fall, cut_rise, rms_before_v, rms_after_v): the least-squares fit of the transistor
    CTLE's output y_tr (on t_tr) by the model's form y_0 + c(y_m - y_0) (vepod/model/ctle.py; y_m
    the plain Hammerstein output, y_0 code 0's filter on the same curve, both on t), over the
    points within CTLE_CUT_HALF_UI of each eye's centre (eye_phase on y_m) from bit
    CTLE_CUT_FIRST_BIT to a UI before t_end. y_tr - y_m = -cut_fall min(x, 0) - cut_rise
    max(x, 0), x = y_m - y_0, is linear in the two cuts. Raises on a waveform that does not
    reach t_end, a window without both signs of x, or a cut beyond CTLE_CUT_MAX."""
    t_tr, y_tr = np.asarray(t_tr, dtype=float), np.asarray(y_tr, dtype=float)
    if t_tr.ndim != 1 or t_tr.shape != y_tr.shape or t_tr.size < 16 \
            or not np.all(np.isfinite(y_tr)) or np.any(np.diff(t_tr) <= 0):
        fail("ctle_runs: the transistor waveform is not a finite series of rising times")
    if t_tr[-1] < t_end - 5e-12:
        fail(f"ctle_runs: the transistor waveform ends at {t_tr[-1] * 1e9:.4f} ns, before "
             f"{t_end * 1e9:.4f} ns")
    tau = eye_phase(t, y_m, bits, t0, ui, CTLE_CUT_FIRST_BIT, len(bits) - 1)
    ph = (t - t0 - tau) / ui
    ph = ph - np.round(ph)
    k = (t >= t0 + CTLE_CUT_FIRST_BIT * ui + tau - ui / 2) & (t <= t_end - ui) \
        & (np.abs(ph) <= CTLE_CUT_HALF_UI)
    x = (y_m - y_0)[k]
    if not ((x < 0).any() and (x > 0).any()):
        fail("ctle_runs: the boost's excursion has one sign only in the fit's window")
    e = np.interp(t[k], t_tr, y_tr) - y_m[k]
    a = np.stack([-np.minimum(x, 0.0), -np.maximum(x, 0.0)], axis=1)
    sol, *_ = np.linalg.lstsq(a, e, rcond=None)
    fall, rise = float(sol[0]), float(sol[1])
    if not (abs(fall) <= CTLE_CUT_MAX and abs(rise) <= CTLE_CUT_MAX):
        fail(f"ctle_runs: cuts {fall:.3f} / {rise:.3f} beyond +-{CTLE_CUT_MAX}: not this form")
    res = e - a @ sol
    return fall, rise, float(np.sqrt(np.mean(e ** 2))), float(np.sqrt(np.mean(res ** 2)))


def ctle_runs_deck(pwl_text, vinn, t_stop, step=CTLE_RUN_STEP):
    """The deck (text): the pad source (pwl_text, the far pad's open-circuit voltage) through
    CTLE_RUN_R_S into the CTLE's inp, vref at vinn [V] through 5 kohm with 1 pF to vss (as
    benches/ctle_ac.sp and ctle_dc.sp take it), the slicers' stand-in load of benches/ctle_ac.sp
    (use_slicer = 0: each output drives two nmos_lvt nfin=6 gates, cwire each), a transient at
    each boost code 0..3, outp - outn written to ctle_runs_code<c>.txt."""
    return f"""ctle_runs: the CTLE at each boost code driven by the model's far pad
* written by benches/blocks/blocks.py (sim_ctle_runs); bench parts (behavioural, not IP): the pad
* source and its Thevenin resistance, vref's DC source and its RC, the stand-in slicer load
.include header.spice
.include circuits/rx/bias.sp
.include circuits/rx/ctle.sp
.param cb0=0 cb1=0
.param aj=7.29e-16 pj=27e-9
Vdd vdd 0 {{vdd}}
Vdd_ctle vddc 0 {{vdd}}
Vb0 b0 0 {{cb0*vdd}}
Vb1 b1 0 {{cb1*vdd}}
Xbias vbn vdd 0 bias
Vpad pads 0 {pwl_text}
Rpad pads inp {CTLE_RUN_R_S:g}
Vref refs 0 dc {vinn:.6f}
Rref refs inn 5k
Cref inn 0 1p
Xctle inp inn outp outn b0 b1 vbn vddc 0 ctle
Nld_pe xl_pe outp 0 0 nmos_lvt l=20n nfin=6 asej={{6*aj}} adej={{6*aj}} psej={{14*pj}} pdej={{14*pj}}
Nld_po xl_po outp 0 0 nmos_lvt l=20n nfin=6 asej={{6*aj}} adej={{6*aj}} psej={{14*pj}} pdej={{14*pj}}
Nld_ne xl_ne outn 0 0 nmos_lvt l=20n nfin=6 asej={{6*aj}} adej={{6*aj}} psej={{14*pj}} pdej={{14*pj}}
Nld_no xl_no outn 0 0 nmos_lvt l=20n nfin=6 asej={{6*aj}} adej={{6*aj}} psej={{14*pj}} pdej={{14*pj}}
Cw_lpe outp 0 {{cwire}}
Cw_lpo outp 0 {{cwire}}
Cw_lne outn 0 {{cwire}}
Cw_lno outn 0 {{cwire}}
.control
set num_threads=1
set wr_singlescale
foreach c 0 1 2 3
  let b0 = $c - 2*floor($c/2)
  let b1 = floor($c/2)
  alterparam cb0 = $&b0
  alterparam cb1 = $&b1
  reset
  tran {step} {t_stop:.6e}
  linearize v(outp) v(outn)
  let d = v(outp) - v(outn)
  let tend = time[length(time) - 1]*1e9
  echo ctle_runs_tend_code{{$c}}_ns = $&tend
  wrdata ctle_runs_code{{$c}}.txt d
end
echo bench_end = 1
.endc
"""



def sim_ctle_runs(env, fg, u, w, src):
    """The boost's two sides at every boost code (the block's text above), from the figures fg of
    this run (the far pad at the tx decks' codes u, w; the CTLE's AC and DC figures for the
    model's own output; fg's own cuts, if any, are not used). Returns (figures, rows):
    ctle_cut_fall[4], ctle_cut_rise[4] (code 0's 0, and 0 at a code whose premise fails:
    cut_premise); the rows: each code's premise, its cuts and the fit's rms error before and
    after them (mV), and the vref code."""
    import textwrap
    from vepod.model import ctle as mct
    from vepod.model import grid as gr
    from vepod.model.link import LinkModel
    from vepod.model.settings import Codes, LaneSettings
    st = LaneSettings.from_files()
    ui = st.ui_s
    link = LinkModel(fg, st)
    bits = ctle_run_bits()
    t0 = CTLE_RUN_T0_S
    t_stop = t0 + (bits.size + CTLE_RUN_TAIL_UI) * ui
    # vref: the code nearest the far pad's DC mid level (where the training centres it)
    low, high = link.dq_far_dc(Codes(u, w, 0, 0, 0, 0, 0))
    frac = np.array(fg.vref_frac)
    code = int(np.argmin(np.abs(frac * fg.vdd - 0.5 * (low + high))))
    vinn = float(frac[code] * fg.vdd)
    g, v = link.dq_far(Codes(u, w, 0, code, 0, 0, 0), bits, t0, t_stop, initial=0)
    t = g.t
    # the open-circuit source whose pad, behind CTLE_RUN_R_S into the model's linear input
    # capacitance ctle_cin_f, is the model's far pad: v_oc = v + R C dv/dt
    voc = v + CTLE_RUN_R_S * fg.ctle_cin_f * np.gradient(v, t)
    tp, vp = pwl_points(t, voc)
    pts = " ".join(f"{round(a * 1e12)}p {b:.6f}" for a, b in zip(tp, vp))
    pwl = "pwl(\n" + "\n".join("+ " + ln for ln in textwrap.wrap(pts, 96)) + "\n+ )"
    r = run_text(env, ctle_runs_deck(pwl, vinn, t_stop), "ctle_runs.sp", "ctle_runs")
    fall, rise = [0.0], [0.0]
    rows = {"ctle_runs_vref_code": code}
    h0 = link.ctle_response(g, 0)
    for c in range(4):
        if abs(r.one(f"ctle_runs_tend_code{c}_ns") * 1e-9 - t_stop) > 5e-12:
            fail(f"ctle_runs: code {c}'s transient ended at "
                 f"{r.one(f'ctle_runs_tend_code{c}_ns'):.4f} ns, not at its stop time")
        if c == 0:
            continue
        rows[f"ctle_cut_premise_code{c}"] = int(cut_premise(fg.ctle_boost_db, c))
        if not cut_premise(fg.ctle_boost_db, c):
            # code 0's response is no reference here: its excursion is not a boost
            print(f"blocks: ctle_runs: code {c} boosts {fg.ctle_boost_db[c]:.2f} dB against code "
                  f"0's {fg.ctle_boost_db[0]:.2f} dB, less than {CTLE_CUT_MIN_BOOST_DB:g} dB more: "
                  f"its cuts are 0 (the plain form)", file=sys.stderr, flush=True)
            fall.append(0.0)
            rise.append(0.0)
            rows[f"ctle_cut_fall_code{c}"] = 0.0
            rows[f"ctle_cut_rise_code{c}"] = 0.0
            continue
        rw = columns(r.folder / f"ctle_runs_code{c}.txt", 2)
        x = mct.curve(fg, c)(v - vinn)
        y_m = gr.apply(link.ctle_response(g, c), x)
        y_0 = gr.apply(h0, x)
        cf, cr, before, after = ctle_cut_fit(rw[:, 0], rw[:, 1], t, y_m, y_0, bits, t0, ui,
                                             t_stop)
        fall.append(cf)
        rise.append(cr)
        rows[f"ctle_cut_fall_code{c}"] = cf
        rows[f"ctle_cut_rise_code{c}"] = cr
        rows[f"ctle_cut_fit_rms_before_code{c}_mv"] = before * 1e3
        rows[f"ctle_cut_fit_rms_after_code{c}_mv"] = after * 1e3
    src["ctle_cut_*"] = (
        f"sim_ctle_runs (benches/blocks/blocks.py: circuits/rx/ctle.sp driven by the model's far "
        f"pad at ZQ u {u} w {w} through {CTLE_RUN_R_S:g} ohm, vref code {code}, the slicers' "
        f"stand-in load), {env.corner}, fitted against the model's own CTLE output")
    return {"ctle_cut_fall": fall, "ctle_cut_rise": rise}, rows


# CPU seconds of each task at tt (blocks_task_*_cpu_s of benches/blocks/blocks.py --corner tt,
# 2026-12-20, one ngspice thread each; docs/notes/blocks-cost.md): only their order matters, for
# the schedule below; vref's from benches/vref_dc.sp alone by hand at tt (scripts/runspice.py,
# 2026-12-21) on the 7-bit DAC, 128 codes (8 s on the 6-bit one)
# pad_c's from benches/slice_pad_c.sp's three runs by hand at tt (2026-12-22), 14 s
TASK_ORDER = ["strobe", "driver", "tx", "tx_prbs", "zq", "ctle", "slicer", "vref", "pad_c",
              "ctle_runs", "logic_build", "loops", "check_legs", "check_zq", "check_slice"]
TASK_COST_S = {"strobe": 136, "tx_prbs": 89, "zq": 70, "logic_build": 44, "slicer": 34,
               "tx": 45, "driver": 15, "ctle": 12, "vref": 35, "pad_c": 14}


def run_tasks(tasks, n):
    """Run tasks = {name: (cost, deps, fn)} on at most n threads; fn(done) gets the dict of the
    values of the tasks done so far (those it depends on among them). A task starts once its
    dependencies are done; among the ready tasks the one with the longest chain of costs to the
    end (its cost plus its heaviest dependant's chain) starts first, so that the longest path
    starts early. Returns {name: value}. When a task raises, no further task starts, the running
    ones end, and the first exception is raised."""
    for name, (_c, deps, _f) in tasks.items():
        for d in deps:
            if d not in tasks:
                raise ValueError(f"task {name} depends on an unknown task {d}")
    chain = {}

    def weight(name, seen=()):
        if name in seen:
            raise ValueError(f"tasks depend on each other in a loop through {name}")
        if name not in chain:
            after = [m for m, (_c, deps, _f) in tasks.items() if name in deps]
            chain[name] = tasks[name][0] + max((weight(m, seen + (name,)) for m in after),
                                               default=0)
        return chain[name]

    for name in tasks:
        weight(name)
    done, running, error = {}, {}, None
    with ThreadPoolExecutor(max(1, n)) as pool:
        while len(done) < len(tasks):
            if error is None:
                ready = [m for m, (_c, deps, _f) in tasks.items()
                         if m not in done and m not in running.values()
                         and all(d in done for d in deps)]
                ready.sort(key=lambda m: (-chain[m], m))
                while ready and len(running) < max(1, n):
                    m = ready.pop(0)
                    running[pool.submit(tasks[m][2], dict(done))] = m
            if not running:
                break
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for f in finished:
                m = running.pop(f)
                try:
                    done[m] = f.result()
                except Exception as exc:         # noqa: BLE001 (raised below, after the rest)
                    if error is None:
                        error = exc
    if error is not None:
        raise error
    return done


def block_figures(env, workers=None, logic_build=None):
    """Every block figure of this corner: (BlockFigures, the block rows, extra figures).

    The decks run side by side, at most `workers` at once (default: 3, or fewer cores), each
    ngspice on one thread; a deck that needs another's figure waits for it (the tx decks and the
    ZQ sweep for the driver's code nearest 40 ohm, the slicer for the CTLE's output common mode),
    and the longest chain of work starts first (run_tasks). With logic_build (a folder), the
    Verilator build of the logic is made there among the decks, for run_logic to use in this run.
    """
    from vepod.model.figures import BlockFigures
    n = workers or max(1, min(3, len(os.sched_getaffinity(0))))  # the cores this process may use
    src = {}
    raw = {"corner": env.corner, "vdd": env.vdd, "temp": env.temp,
           "rscale": env.params["rscale"], "cscale": env.params["cscale"]}

    def codes40(done):
        d = done["driver"]
        return nearest_40(d["ron_pu_ohm"]), nearest_40(d["ron_pd_ohm"])

    def tx_deck(deck, name):
        # (readall = 0: each deck's run ends after the last time that this bench reads)
        def fn(done):
            u, w = codes40(done)
            return run_deck(env, deck, name, params={"codeu": u, "codew": w, "readall": 0})
        return fn

    def pad_c_task(done):
        # at the tx decks' codes, the pads at the levels of the driver sweep's legs there
        u, w = codes40(done)
        d = done["driver"]
        return sim_pad_c(env, u, w, d["ron_pd_ohm"][w], d["odt_ohm"][u], src)

    tasks = {
        "strobe": (TASK_COST_S["strobe"], [], lambda done: sim_strobe(env, src)),
        "driver": (TASK_COST_S["driver"], [], lambda done: sim_driver(env, src)),
        "ctle": (TASK_COST_S["ctle"], [], lambda done: sim_ctle(env, src)),
        "tx": (TASK_COST_S["tx"], ["driver"], tx_deck("benches/model_tx.sp", "model_tx")),
        "tx_prbs": (TASK_COST_S["tx_prbs"], ["driver"],
                    tx_deck("benches/model_tx_prbs.sp", "model_tx_prbs")),
        "zq": (TASK_COST_S["zq"], ["driver"],
               lambda done: sim_zq(env, codes40(done)[0], src)),
        "slicer": (TASK_COST_S["slicer"], ["ctle"],
                   lambda done: sim_slicer(env, done["ctle"][0]["ctle_out_cm_v"], src)),
        "vref": (TASK_COST_S["vref"], [], lambda done: sim_vref(env, src)),
        "pad_c": (TASK_COST_S["pad_c"], ["driver"], pad_c_task),
    }
    if logic_build is not None:
        tasks["logic_build"] = (TASK_COST_S["logic_build"], [],
                                lambda done: build_logic(env, logic_build))
    cpu = {}
    res = run_tasks({m: (c, deps, timed(m, fn, cpu)) for m, (c, deps, fn) in tasks.items()}, n)
    u0, w0 = codes40(res)
    raw.update(res["driver"])
    figs, ctle_rows = res["ctle"]
    raw.update(figs)
    figs, rows = res["strobe"]
    raw.update(figs)
    rows.update(ctle_rows)
    raw.update(sim_tx(env, u0, w0, res["tx"], res["tx_prbs"], src,
                      res["driver"]["ron_pd_ohm"][w0]))
    figs, zq_extra = res["zq"]
    raw.update(figs)
    raw.update(res["slicer"])
    raw.update(res["vref"])
    pc, levels = res["pad_c"]
    raw["slice_pad_c_read_f"] = pc["read"]["c_f"]
    raw["slice_pad_c_idle_rx_f"] = pc["idle_rx"]["c_f"]
    for name, short in (("read", "read"), ("idle_rx", "idle")):
        ft = pc[name]["fit"]
        raw[f"slice_pad_{short}_ca_f"] = ft["ca_f"]
        raw[f"slice_pad_{short}_cb_f"] = ft["cb_f"]
        raw[f"slice_pad_{short}_rb_ohm"] = ft["rb_ohm"]
    pad_rows = pad_c_rows(pc, levels, raw["ctle_cin_f"])
    raw["sources"] = src
    raw["estimated"] = {}
    fg = BlockFigures.from_dict(json.loads(json.dumps(raw)), where=f"blocks at {env.corner}")
    # the boost's two sides need the model's far pad, so every other figure first
    cut_figs, cut_rows = timed("ctle_runs", lambda done: sim_ctle_runs(env, fg, u0, w0, src),
                               cpu)(None)
    raw.update(cut_figs)
    raw["sources"] = src
    fg = BlockFigures.from_dict(json.loads(json.dumps(raw)), where=f"blocks at {env.corner}")
    extra = {"zq_nearest40_u": u0, "zq_nearest40_w": w0, **zq_extra,
             "task_cpu_s": {m: cpu[m] for m in [*tasks, "ctle_runs"]}, "ctle_runs": cut_rows,
             "pad_c": pad_rows}
    return fg, rows, extra


def timed(name, fn, cpu):
    """fn, booking into cpu[name] the CPU seconds of the child processes it runs (each timed on
    its own: vepod.bench.cpu_ledger), also when it fails."""
    def run(done):
        with cpu_ledger() as led:
            try:
                return fn(done)
            finally:
                cpu[name] = sum(c for _n, c in led)
    return run


def build_logic(env, build_dir):
    """The Verilator build of the logic (benches/logic/harness.py's build) into build_dir, in a
    child process of its own, so that its CPU time (Verilator, make and the compiler under it)
    is timed apart from the decks that run beside it; its output goes to logic_build.log."""
    code = ("import sys; sys.path.insert(0, sys.argv[1]); import harness; "
            "harness.build(sys.argv[2])")
    log = env.run / "logic_build.log"
    with open(log, "w") as f:
        rc, _cpu = run_child([sys.executable, "-c", code, str(ROOT / "benches" / "logic"),
                              str(build_dir)], "logic_build", cwd=ROOT, stdout=f)
    if rc != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-1:] or ["(no output)"]
        fail(f"the logic's Verilator build failed (exit {rc}): {tail[0]} (log: {log})")


# --- the logic on the model, and the transistors at its codes ----------------------------------

def logic_build_dir(env):
    """The folder of this run's Verilator build of the logic."""
    return env.run / "logic_build"


def run_logic(env, figures_path):
    """vepod_ctrl from reset to done on this corner's model (benches/logic/harness.py), on the
    Verilator build in logic_build_dir(env) (made there by this run's block_figures, or here)."""
    import harness
    out = env.run / "loops.json"
    build = logic_build_dir(env)
    res = harness.run_loops(figures_path, out, build)
    # the Verilator build (about 150 MB) served this run alone: leave its results, not its objects
    shutil.rmtree(build, ignore_errors=True)
    return res


def check_legs(env, u, w):
    """The driver's six legs each way, the ODT's four and the driver's receive mode (odt = 1, four
    pull-up legs) at the codes found, pad at 0.2, 0.5 and 0.8 of VDDQ (benches/driver_at_code.sp)."""
    r = run_deck(env, "benches/driver_at_code.sp", "driver_at_code", params={"u": u, "w": w})
    return {k: r.one(k) for k in ("ron_pd_v20", "ron_pd_v50", "ron_pd_v80", "ron_pu_v20",
                                  "ron_pu_v50", "ron_pu_v80", "odt_v20", "odt_v50", "odt_v80",
                                  "odt_drv_v20", "odt_drv_v50", "odt_drv_v80")}


SLICE_FIGURES = ("slice_ron_pd_ohm", "slice_ron_pu_ohm", "slice_odt_ohm", "slice_idle_ua",
                 "slice_settle_ohm")


def check_slice(env, u, w):
    """The whole slice (dq_slice: tx and rx on one pad) at the codes found, pad at VDDQ/2: write
    with d all 0 (pull-down) and all 1 (pull-up), read (the ODT) and idle (the pad's leakage)
    (benches/dq_slice_modes.sp). Returns {figure: value} of SLICE_FIGURES."""
    r = run_deck(env, "benches/dq_slice_modes.sp", "dq_slice_modes", params={"u": u, "w": w})
    return {k: r.one(k) for k in SLICE_FIGURES}


def check_zq(env, u, w, trim):
    """zq_cmp.sp's check mode at the codes found and one step beyond each: u - 1 and w - 1, the
    codes on the other side of each phase's crossing (the logic keeps, in the pull-up phase, the
    code at which the leg is at or below 240 ohm, cmp = 1, next to a weaker one, cmp = 0; in the
    pull-down phase the code at which the pull-down is at or below the pull-up, cmp = 0, next to
    a weaker one, cmp = 1), both at the comparator's trim found; and with both inputs on mid at
    that trim and the one above it (the logic's search keeps the highest trim at which cmp = 1,
    next to one at which it is 0; below the top of the range)."""
    unbr = u - 1 if u > 0 else u + 1
    wnbr = w - 1 if w > 0 else w + 1
    tnbr = trim + 1 if trim < 63 else trim - 1
    r = run_deck(env, "benches/zq_cmp.sp", "zq_check",
                 params={"mode": 1, "ucode": u, "wcode": w, "unbr": unbr, "wnbr": wnbr,
                         "trim": trim, "trimnbr": tnbr})
    return r, unbr, wnbr, tnbr


def run_blocks(env, printer, budget=True):
    """The whole blocks bench at env's corner; printer(name, value) prints a figure.

    Returns (figures, loops, codes) for the lane: codes = {u, w, boost, vref, trim_e, trim_o,
    strobe} of bit 0, the lane's bit. budget=False (the lane bench's own blocks run, whose
    figures no row judges) leaves out the figures that rest on the model's bounce budget over the
    neighbours' skews (timing_margin_ui, model_timing_*, model_eye_worst_*, model_budget_*: 19
    runs of the model's lane; the model's figures took 29 to 32 CPU s in all in a CI run), which
    the blocks bench at the same corner prints."""
    from vepod.model.lane import LaneModel
    from vepod.model.settings import NEIGHBOUR_PATTERNS, Codes
    t0 = time.time()
    # the logic's Verilator build is made among the decks, in this run: a folder left by an
    # earlier run in the same place is removed first, so that nothing of it is used
    shutil.rmtree(logic_build_dir(env), ignore_errors=True)
    if logic_build_dir(env).exists():
        fail(f"could not remove {logic_build_dir(env)}, left by an earlier run")
    fg, rows, extra = block_figures(env, logic_build=logic_build_dir(env))
    fpath = env.run / "figures.json"
    fg.to_json(fpath)
    task_cpu = dict(extra["task_cpu_s"])
    # the loops run alone (no deck runs beside them), so the change of the children's CPU time
    # over run_logic is theirs
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    loops = run_logic(env, fpath)
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    task_cpu["loops"] = (ru1.ru_utime + ru1.ru_stime) - (ru0.ru_utime + ru0.ru_stime)
    st = loops["status"]
    if not st.get("done"):
        fail(f"the logic did not finish: status {st}")
    zq = loops["zq"]
    b0 = loops["bits"][0]
    codes = {"u": zq["u"], "w": zq["w"], "boost": loops["boost"], "vref": b0["vref"],
             "trim_e": b0["trim_e"], "trim_o": b0["trim_o"], "strobe": b0["strobe"]}
    # the three checks at the codes found are independent: side by side
    n = max(1, min(3, len(os.sched_getaffinity(0))))
    chk_cpu = {}
    chk = run_tasks({"legs": (1, [], timed("legs", lambda done: check_legs(env, zq["u"], zq["w"]),
                                           chk_cpu)),
                     "zq": (1, [], timed("zq", lambda done: check_zq(env, zq["u"], zq["w"],
                                                                     zq["trim"]), chk_cpu)),
                     "slice": (1, [], timed("slice",
                                            lambda done: check_slice(env, zq["u"], zq["w"]),
                                            chk_cpu))}, n)
    task_cpu["check_legs"] = chk_cpu["legs"]
    task_cpu["check_zq"] = chk_cpu["zq"]
    task_cpu["check_slice"] = chk_cpu["slice"]
    legs = chk["legs"]
    sl = chk["slice"]
    zr, unbr, wnbr, tnbr = chk["zq"]

    # the specification's rows
    printer("ron_pd_ohm", legs["ron_pd_v50"])
    printer("ron_pu_ohm", legs["ron_pu_v50"])
    printer("odt_ohm", legs["odt_v50"])
    # the driver's receive mode at the pull-up code found, pad at VDDQ/2 (no row judges it)
    printer("odt_drv_ohm", legs["odt_drv_v50"])
    for c in range(4):
        printer(f"ctle_boost_code{c}_db", rows[f"ctle_boost_code{c}_db"])
    for v in rows["ctle_dc_gain_db"]:
        printer("ctle_dc_gain_db", v)
    for k in ("strobe_range_ps", "strobe_step_max_ps", "strobe_step_min_ps"):
        printer(k, rows[k])
    lm = LaneModel(fg)
    c0 = Codes(**codes)
    model_cpu0 = time.process_time()
    if budget:
        printer("timing_margin_ui", lm.timing_margin_ui(c0))
        # its terms [UI]: the margin is the narrower slicer's width at 1e-12 less their sum
        # (offset_ui: the width the slicers' sampling offsets cost, each counting twice); each
        # slicer's instant less its bathtub's middle (signed) and its margin about that instant
        bt = lm.bathtub(c0)
        printer("model_timing_width_ui", min(bt.width_e_ui, bt.width_o_ui))
        for k, v in lm.timing_budget(c0).items():
            printer(f"model_timing_{k}", v)
        for side, slt in lm.slicer_timing(c0).items():
            printer(f"model_timing_offset_{side}_ui", slt.offset_ui)
            printer(f"model_timing_margin_{side}_ui", slt.margin_ui)
    printer("vref_train_us", loops["vref_train_us"])
    # the codes the logic found, and its status
    printer("status_error", int(bool(st.get("error"))))
    printer("status_code", st.get("code"))
    for k, v in codes.items():
        printer(f"code_{k}", v)
    # the ZQ comparator's trim that the logic's search found (the block's own, not the lane's)
    printer("code_zq_trim", zq["trim"])
    for b, bit in enumerate(loops["bits"]):
        for k in ("vref", "trim_e", "trim_o", "strobe"):
            printer(f"bit{b}_{k}", bit[k])
    # the legs at the codes found over the pad's swing (datasheet), and the ZQ check on transistors
    for k, v in legs.items():
        printer(k, v)
    # the whole slice at the same codes: its pad in each mode, beside the legs' own
    for k, v in sl.items():
        printer(k, v)
    # the pads' capacitance (at the tx decks' codes, zq_nearest40_*: the model's figures)
    for k, v in extra["pad_c"].items():
        printer(k, v)
    for name, val in (("zq_cmp_pu_at_u", "zq_chk_pu_cmp_s0"),
                      ("zq_cmp_pu_at_u_beyond", "zq_chk_pu_cmp_s1"),
                      ("zq_cmp_pd_at_w", "zq_chk_pd_cmp_s0"),
                      ("zq_cmp_pd_at_w_beyond", "zq_chk_pd_cmp_s1"),
                      ("zq_cmp_az_at_trim", "zq_chk_az_cmp_s0"),
                      ("zq_cmp_az_at_trim_beyond", "zq_chk_az_cmp_s1")):
        printer(name, int(zr.one(val)))
    # the model's comparator at the same codes, to set beside the transistors' decisions
    from vepod.model.loop import LoopModel
    lpm = LoopModel.from_figures(fg, zq=(zq["u"], zq["w"]))
    t = zq["trim"]
    printer("model_zq_cmp_pu_at_u", lpm.zq_compare(0, zq["u"], zq["w"], az=0, trim=t))
    printer("model_zq_cmp_pu_at_u_beyond", lpm.zq_compare(0, unbr, zq["w"], az=0, trim=t))
    printer("model_zq_cmp_pd_at_w", lpm.zq_compare(1, zq["u"], zq["w"], az=0, trim=t))
    printer("model_zq_cmp_pd_at_w_beyond", lpm.zq_compare(1, zq["u"], wnbr, az=0, trim=t))
    printer("model_zq_cmp_az_at_trim", lpm.zq_compare(0, zq["u"], zq["w"], az=1, trim=t))
    printer("model_zq_cmp_az_at_trim_beyond", lpm.zq_compare(0, zq["u"], zq["w"], az=1,
                                                             trim=tnbr))
    printer("zq_u_beyond", unbr)
    printer("zq_w_beyond", wnbr)
    printer("zq_trim_beyond", tnbr)
    printer("zq_nearest40_u", extra["zq_nearest40_u"])
    printer("zq_nearest40_w", extra["zq_nearest40_w"])
    for k in ("ctle_dc_compress_db",):
        for v in rows[k]:
            printer(k, v)
    # the boost's two sides (sim_ctle_runs)
    for k, v in extra["ctle_runs"].items():
        printer(k, v)
    # the model at the codes found (bit 0)
    ep = lm.eye_pda(c0)
    printer("model_eye_pda_mv", ep.height * 1e3)
    printer("model_eye_pda_ui", ep.width_ui)
    if budget:
        h, wd = lm.eye_worst(c0)
        printer("model_eye_worst_mv", h * 1e3)
        printer("model_eye_worst_ui", wd)
        # the bounce budget: each term the worst over the neighbours' patterns and skews, and the
        # pattern that set it (its index in NEIGHBOUR_PATTERNS: 0 their own phases, 1 in phase,
        # 2 inverted) and its skew
        bb = lm.bounce_budget(c0)
        for nb, v in bb["each"].items():
            printer(f"model_budget_{nb}_dv1_mv", v["dv1"] * 1e3)
            printer(f"model_budget_{nb}_dv0_mv", v["dv0"] * 1e3)
            printer(f"model_budget_{nb}_dt_ps", v["dt"] * 1e12)
        for term, unit, scale in (("dv1", "mv", 1e3), ("dv0", "mv", 1e3), ("dt", "ps", 1e12)):
            printer(f"model_budget_{term}_{unit}", bb[term] * scale)
            printer(f"model_budget_pattern_{term}",
                    NEIGHBOUR_PATTERNS.index(bb[f"pattern_{term}"]))
            printer(f"model_budget_skew_{term}_ui", bb[f"skew_{term}_ui"])
    else:
        print("blocks: the lane's own blocks run: no timing margin, budget or worst eye less the "
              "budget (the blocks bench prints them)", file=sys.stderr, flush=True)
    printer("model_best_strobe", lm.best_strobe(c0))
    for k, v in lm.bounce(c0).items():
        printer(f"model_{k}", v)
    printer("model_cpu_s", round(time.process_time() - model_cpu0, 1))
    printer("blocks_wall_s", round(time.time() - t0, 1))
    print_task_cpu(printer, task_cpu)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    printer("blocks_cpu_s", round(ru.ru_utime + ru.ru_stime, 1))
    return fg, loops, codes


def print_task_cpu(printer, task_cpu):
    """blocks_task_<task>_cpu_s for each task (its child processes' CPU seconds, each timed on its
    own), in TASK_ORDER, then blocks_tasks_cpu_s, their sum."""
    for m in sorted(task_cpu, key=lambda m: (TASK_ORDER.index(m) if m in TASK_ORDER
                                             else len(TASK_ORDER), m)):
        printer(f"blocks_task_{m}_cpu_s", round(task_cpu[m], 1))
    printer("blocks_tasks_cpu_s", round(sum(task_cpu.values()), 1))


printer = print_figure


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--run", default=None)
    ap.add_argument("--figures-out", default=None,
                    help="write the block figures here too (JSON)")
    ap.add_argument("--figures-only", action="store_true",
                    help="simulate the blocks and write their figures; no logic, no checks")
    ap.add_argument("--cwire", type=float, default=None,
                    help="by hand: the wire load a local net, F (the corner's is 0.15 fF)")
    a = ap.parse_args(argv)
    run = pathlib.Path(a.run) if a.run else ROOT / "build" / "runs" / f"blocks-{a.corner}"
    env = Env.from_environment(run, a.corner,
                               hand_params={"cwire": a.cwire} if a.cwire is not None else None)
    env.run.mkdir(parents=True, exist_ok=True)
    if a.figures_only:
        fg, rows, extra = block_figures(env)
        fg.to_json(a.figures_out or env.run / "figures.json")
        for k, v in rows.items():
            for x in (v if isinstance(v, list) else [v]):
                printer(k, x)
        for k, v in extra["ctle_runs"].items():
            printer(k, v)
        for k, v in extra["pad_c"].items():
            printer(k, v)
        print_task_cpu(printer, extra["task_cpu_s"])
        return 0
    fg, loops, codes = run_blocks(env, printer)
    if a.figures_out:
        fg.to_json(a.figures_out)
    return 0


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    try:
        sys.exit(main())
    except (BlocksError, BenchError, ValueError, OSError, RuntimeError) as exc:
        print(f"blocks: {exc}", file=sys.stderr)
        sys.exit(1)
