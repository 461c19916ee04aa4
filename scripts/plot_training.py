#!/usr/bin/env python3
"""Plot one slicer's trim search from a run of the logic's loops (a training trace) to a PNG.

Usage: python3 scripts/plot_training.py LOOPS.json [--out PNG] [--slicer even|odd]
  LOOPS.json  what benches/logic/harness.py's run_loops wrote (the blocks bench leaves it in its
              run folder as loops.json): bit 0's trials at the upper and the lower vref probe.
The plot shows, for bit 0's chosen slicer, the errors counted in each sweep trial against its trim
code at the upper probe (vref = V* + H: the region ends at its upper edge, t_up) and at the lower
probe (vref = V* - H: the region starts at its lower edge, t_dn), the two edges the logic found,
and the trim it set, (t_up + t_dn) / 2, at vref = V* (rtl/vref_train_bit.sv).
Exit status 0 when the plot was written, 1 on a missing or garbled file.
"""
import argparse
import json
import pathlib
import sys


def load(path):
    p = pathlib.Path(path)
    if not p.is_file():
        raise ValueError(f"no loops file {p}")
    try:
        res = json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise ValueError(f"{p} is not JSON: {exc}") from None
    try:
        tr, bit = res["trace"], res["bits"][res["trace"]["bit"]]
        for k in ("upper", "lower"):
            if not tr[k]:
                raise ValueError(f"{p}: the trace holds no trials at the {k} probe")
        return res, tr, bit
    except (KeyError, IndexError, TypeError) as exc:
        raise ValueError(f"{p}: missing entry {exc}") from None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("loops", type=pathlib.Path)
    ap.add_argument("--out", type=pathlib.Path, default=pathlib.Path("docs/img/training.png"))
    ap.add_argument("--slicer", choices=("even", "odd"), default="even")
    a = ap.parse_args(argv)
    res, tr, bit = load(a.loops)
    s = 0 if a.slicer == "even" else 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=110)
    for k, colour in (("upper", "tab:red"), ("lower", "tab:blue")):
        rows = sorted(tr[k], key=lambda r: r[0])
        ax.plot([r[0] for r in rows], [r[1 + s] for r in rows], "o-", ms=3, lw=0.8, color=colour,
                label=f"{k} probe, vref code {tr['probe_vref'].get(k, '?')}")
    t_up, t_dn, trim = bit["t_up"][s], bit["t_dn"][s], bit[f"trim_{'e' if s == 0 else 'o'}"]
    ax.axvline(t_up, color="tab:red", ls="--", lw=0.8, label=f"t_up = {t_up}")
    ax.axvline(t_dn, color="tab:blue", ls="--", lw=0.8, label=f"t_dn = {t_dn}")
    ax.axvline(trim, color="k", lw=1.2, label=f"trim set = {trim} (vref {bit['vref']})")
    ax.set_xlabel(f"bit 0, {a.slicer} slicer: trim code")
    ax.set_ylabel(f"errors in a trial ({tr.get('trial_words', '?')} words)")
    corner = pathlib.Path(res.get("figures") or "").parent.name
    ax.set_title(f"Training trace on the model ({corner}): trim search at the two vref probes",
                 fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, loc="upper center")
    fig.tight_layout()
    a.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as exc:
        print(f"plot_training: {exc}", file=sys.stderr)
        sys.exit(1)
