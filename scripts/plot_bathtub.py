#!/usr/bin/env python3
"""Plot the model's bathtub (BER against sampling phase) at one corner to docs/img/bathtub_<corner>.png.

Usage: python3 scripts/plot_bathtub.py FIGURES.json LOOPS.json [--out PNG] [--strobe N]
  FIGURES.json  a BlockFigures file of the corner (the blocks bench writes it in its run folder)
  LOOPS.json    what the logic found on that corner's model in the same run (the blocks bench's
                loops.json): bit 0's codes, the lane's; --strobe replaces the strobe code.
The curves are the model's estimate (vepod/model/pda.py): peak distortion of the CTLE-output pulse,
the worst pattern at every bit, Gaussian noise of 1 mV rms at the slicer's input and Gaussian
jitter of 0.01 UI rms; the title gives the width at 1e-12 and the timing margin (the width less
the timing budget: the bounce's timing term, the even/odd skew and half a strobe step).
Exit status 0 when the plot was written, 1 on bad input.
"""
import argparse
import dataclasses
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def codes_of(path):
    """Bit 0's codes from a loops file (benches/logic/harness.py's run_loops)."""
    import json

    from vepod.model.settings import Codes
    p = pathlib.Path(path)
    if not p.is_file():
        raise ValueError(f"no loops file {p}")
    try:
        res = json.loads(p.read_text())
        b0 = res["bits"][0]
        return Codes(res["zq"]["u"], res["zq"]["w"], res["boost"], b0["vref"], b0["trim_e"],
                     b0["trim_o"], b0["strobe"])
    except (json.JSONDecodeError, KeyError, IndexError, TypeError) as exc:
        raise ValueError(f"{p}: not a loops file ({exc})") from None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("figures", type=pathlib.Path)
    ap.add_argument("loops", type=pathlib.Path)
    ap.add_argument("--out", type=pathlib.Path, default=None)
    ap.add_argument("--strobe", type=int, default=None)
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    from vepod.model.figures import BlockFigures
    from vepod.model.lane import BER_TARGET, LaneModel

    fg = BlockFigures.from_json(a.figures)
    m = LaneModel(fg)
    codes = codes_of(a.loops)
    if a.strobe is not None:
        codes = dataclasses.replace(codes, strobe=a.strobe)
    bt = m.bathtub(codes)
    budget = m.timing_budget(codes)
    margin = min(bt.width_e_ui, bt.width_o_ui) - sum(budget.values())
    out = a.out or ROOT / "docs" / "img" / f"bathtub_{fg.corner}.png"
    fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=110)
    floor = 1e-18
    for ber, name in ((bt.ber_e, "even slicer"), (bt.ber_o, "odd slicer")):
        ax.semilogy(bt.tau_ui, np.maximum(ber, floor), lw=1.2, label=name)
    ax.axhline(BER_TARGET, color="k", lw=0.6, ls="--")
    ax.set_ylim(floor, 1)
    ax.set_xlim(-0.75, 0.75)
    ax.set_xlabel("sampling phase from the eye's centre (UI)")
    ax.set_ylabel("BER (model, worst pattern)")
    ax.set_title(f"bathtub, model estimate, {fg.corner}, codes the logic found: width at 1e-12 "
                 f"{min(bt.width_e_ui, bt.width_o_ui):.2f} UI, margin {margin:.2f} UI\n"
                 f"jitter 0.01 UI rms, noise 1 mV rms; codes u={codes.u} w={codes.w} "
                 f"boost={codes.boost} vref={codes.vref} strobe={codes.strobe}", fontsize=7)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8, loc="lower center")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"timing_margin_ui = {margin:.4f}")
    for k, v in budget.items():
        print(f"budget_{k} = {v:.4f}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, FileNotFoundError) as exc:
        print(f"plot_bathtub: {exc}", file=sys.stderr)
        sys.exit(1)
