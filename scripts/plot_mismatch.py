#!/usr/bin/env python3
"""Plot each mismatch sample's slicer offsets before and after training to a PNG.

Usage: python3 scripts/plot_mismatch.py MISMATCH.json [--out PNG] [--limit-mv 12]
  MISMATCH.json  what benches/mismatch/mismatch.py wrote in its run folder (mismatch.json)
For every seed, both slicers (even: circles, odd: squares), both at the slicer's own input: the
offset before training (trim 0, vref code 70: mismatch.json's offset_input_v, open markers) and
the residual after it (the trip point at the trained codes less the centre of the eye the slicer
sees: residual_v, filled markers), in mV, with the row's limit as dashed lines. The title names
the corner and the largest |residual| at the slicer's input (the row's figure) and referred to the
pad.
Exit status 0 when the plot was written, 1 on a missing or garbled file.
"""
import argparse
import json
import pathlib
import sys


def load(path):
    p = pathlib.Path(path)
    if not p.is_file():
        raise ValueError(f"no mismatch file {p}")
    try:
        res = json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise ValueError(f"{p} is not JSON: {exc}") from None
    try:
        rows = [(int(s["seed"]), float(s["offset_input_v"][k]), float(s["residual_v"][k]), k)
                for s in res["samples"] for k in ("even", "odd")]
        corner = str(res["corner"])
        worst = (float(res["slicer_offset_v"]), float(res["slicer_offset_pad_v"]))
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError(f"{p}: missing or bad entry {exc}") from None
    if not rows:
        raise ValueError(f"{p}: no samples")
    return corner, worst, rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mismatch", type=pathlib.Path)
    ap.add_argument("--out", type=pathlib.Path, default=pathlib.Path("docs/img/mismatch_tt.png"))
    ap.add_argument("--limit-mv", type=float, default=12.0)
    a = ap.parse_args(argv)
    corner, worst, rows = load(a.mismatch)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    for k, mk, dx, colour in (("even", "o", -0.15, "tab:blue"), ("odd", "s", 0.15, "tab:red")):
        xs = [r[0] + dx for r in rows if r[3] == k]
        ax.scatter(xs, [r[1] * 1e3 for r in rows if r[3] == k], marker=mk, facecolors="none",
                   edgecolors=colour, s=22, label=f"{k}: before (trim 0, vref code 70)")
        ax.scatter(xs, [r[2] * 1e3 for r in rows if r[3] == k], marker=mk, color=colour, s=22,
                   label=f"{k}: after training (residual)")
    for y in (a.limit_mv, -a.limit_mv):
        ax.axhline(y, color="0.4", ls="--", lw=0.8)
    ax.axhline(0, color="0.7", lw=0.6)
    ax.set_xlabel("seed")
    ax.set_ylabel("offset at the slicer's input (mV)")
    ax.set_title(f"slicer offsets, transistors, {corner}: largest |residual| {worst[0] * 1e3:.1f} mV"
                 f" ({worst[1] * 1e3:.1f} mV at the pad)", fontsize=9)
    ax.set_xticks(sorted({r[0] for r in rows}))
    ax.tick_params(axis="x", labelsize=7)
    ax.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2, frameon=False)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    a.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as exc:
        print(f"plot_mismatch: {exc}", file=sys.stderr)
        sys.exit(1)
