#!/usr/bin/env python3
"""The model's far pad against the transistors': the mismatch bench's eye stream at one corner.

Usage:  python3 scripts/far_pad_check.py --corner tt --strobe 19 [--run DIR | --far FAR_TXT]
                                         [--figures JSON]

The transistors' far pad is the mismatch bench's own deck (benches/mismatch/mismatch.py far_pad:
ser8 and the driver at the loop model's ZQ codes into benches/parts/channel.sp, ended in the ODT
beside the CTLE's input capacitance, ideal supplies, the eye's cyclic PRBS7 stream of 184 bits,
1 ps steps; about 190 CPU s at tt), run in DIR/far_pad (default build/runs/farcheck-CORNER), or
read from FAR_TXT, a wrdata file of that deck (time, v(far)[, more columns]). The model's is
LinkModel.dq_far for the same bits, the pad high before the first bit as the deck starts it
(vepod/model/link.py DQ_INITIAL), on the corner's block figures (default
benches/mismatch/figures/CORNER.json, the mismatch bench's). The even slicer's sampling instants
are the loop model's at the strobe code (LoopModel.tau: the mismatch bench reads its eyes there;
its mismatch-free circuit trained to 19 at tt and ss and to 10 at ff in its runs by hand of
2026-12-21).
Prints `name = value` (mV; model minus transistors where it says err):
  far_mean_err_mv, far_rms_err_mv      over the eye's window (the bench's EyeTiming t0 .. t1)
  far_low1_mv, far_high0_mv, far_max1_mv, far_min0_mv and the same with model_ in front: the
                                       lowest 1, highest 0, largest 1 and lowest 0 at the instants
  far_instant_rms_err_mv, far_instant_max_err_mv   over the 127 instants
Exit status: 0 when every figure was measured, 1 when the deck did not run to its end or a file is
missing or garbled, 2 for bad arguments.
"""
from __future__ import annotations

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
for p in (ROOT, ROOT / "benches" / "mismatch"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))


def compare(t, v, t_m, v_m, window, instants, bits) -> dict:
    """The figures of the module's text [V] for the transistors' far pad v on t and the model's
    v_m on t_m [s, V], over window = (t0, t1) [s] and at instants [s] of bits (0/1, one an
    instant). The model is read at the transistors' time points (linear between its own)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    t_m, v_m = np.asarray(t_m, dtype=float), np.asarray(v_m, dtype=float)
    ins, b = np.asarray(instants, dtype=float), np.asarray(bits)
    for name, a, y in (("transistor", t, v), ("model", t_m, v_m)):
        if a.ndim != 1 or a.shape != y.shape or a.size < 2 or not np.all(np.isfinite(y)) \
                or np.any(np.diff(a) <= 0):
            raise ValueError(f"the {name} far pad must be finite samples on rising times")
        if not a[0] <= window[0] < window[1] <= a[-1]:
            raise ValueError(f"the {name} far pad ({a[0]:.4g} to {a[-1]:.4g} s) does not hold "
                             f"the window {window}")
    if ins.shape != b.shape or not np.all((b == 0) | (b == 1)) or not (b == 0).any() \
            or not (b == 1).any():
        raise ValueError("one bit (0 or 1, both present) an instant")
    if ins.min() < window[0] or ins.max() > window[1]:
        raise ValueError("an instant lies outside the window")
    sel = (t >= window[0]) & (t <= window[1])
    e = np.interp(t[sel], t_m, v_m) - v[sel]
    pt, pm = np.interp(ins, t, v), np.interp(ins, t_m, v_m)
    out = {"far_mean_err": float(np.mean(e)), "far_rms_err": float(np.sqrt(np.mean(e ** 2)))}
    for tag, p in (("far", pt), ("model_far", pm)):
        out[f"{tag}_low1"] = float(np.min(p[b == 1]))
        out[f"{tag}_high0"] = float(np.max(p[b == 0]))
        out[f"{tag}_max1"] = float(np.max(p[b == 1]))
        out[f"{tag}_min0"] = float(np.min(p[b == 0]))
    d = pm - pt
    out["far_instant_rms_err"] = float(np.sqrt(np.mean(d ** 2)))
    out["far_instant_max_err"] = float(np.max(np.abs(d)))
    return out


def read_far(path):
    """(t, v(far)) of a wrdata file (a name line, then rows of 2 or more numbers)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no far pad file {path}")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        parts = line.split()
        try:
            rows.append([float(x) for x in parts[:2]])
        except ValueError:
            raise ValueError(f"{path}: a row that is not numbers: {line[:60]!r}") from None
    if len(rows) < 2 or any(len(r) != 2 for r in rows):
        raise ValueError(f"{path}: fewer than 2 rows of time and v(far)")
    a = np.array(rows)
    return a[:, 0], a[:, 1]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=("tt", "ss", "ff"), required=True)
    ap.add_argument("--strobe", type=int, required=True)
    ap.add_argument("--run", type=pathlib.Path)
    ap.add_argument("--far", type=pathlib.Path)
    ap.add_argument("--figures", type=pathlib.Path)
    a = ap.parse_args(argv)
    if not 0 <= a.strobe <= 31 or (a.run and a.far):
        ap.error("--strobe is a code 0..31; give --run or --far, not both")
    import mismatch as mb
    from vepod.bench import BenchError, Env
    from vepod.model.figures import BlockFigures
    from vepod.model.link import DQ_INITIAL
    from vepod.model.loop import LoopModel
    from vepod.model.settings import LaneSettings
    try:
        fg = BlockFigures.from_json(a.figures or ROOT / "benches" / "mismatch" / "figures"
                                    / f"{a.corner}.json")
        if fg.corner != a.corner:
            raise ValueError(f"the figures are of {fg.corner}, not {a.corner}")
        st = LaneSettings.from_files()
        base = LoopModel.from_figures(fg)
        tm = mb.EyeTiming(base.tau, st.t_grid0, st.ui_s)
        if a.far:
            t, v = read_far(a.far)
        else:
            env = Env.from_environment(a.run or ROOT / "build" / "runs" / f"farcheck-{a.corner}",
                                       a.corner)
            env.run.mkdir(parents=True, exist_ok=True)
            t, v, cpu = mb.far_pad(env, fg, st, base.u, base.w, tm)
            print(f"far_pad_cpu_s = {cpu:.1f}")
        g, vm = base.lane.link.dq_far((base.u, base.w, base.boost, 0, 0, 0, a.strobe), tm.bits,
                                      st.t_grid0, tm.t_stop, initial=DQ_INITIAL)
        out = compare(t, v, g.t, vm, (tm.t0, tm.t1), tm.instants(0, a.strobe), tm.read_bits)
    except (BenchError, mb.MismatchBenchError, ValueError, OSError) as exc:
        print(f"far_pad_check: {exc}", file=sys.stderr)
        return 1
    print(f"codes_u = {base.u}\ncodes_w = {base.w}\nstrobe = {a.strobe}")
    for k, x in out.items():
        print(f"{k}_mv = {x * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
