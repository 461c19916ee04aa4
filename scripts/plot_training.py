#!/usr/bin/env python3
"""Plot one slicer's trim search from a run of the logic's loops (a training trace) to a PNG.

Usage: python3 scripts/plot_training.py LOOPS.json [--out PNG] [--slicer even|odd]
  LOOPS.json  what benches/logic/harness.py's run_loops wrote (the blocks bench leaves it in its
              run folder as loops.json): bit 0's trials at the upper and the lower vref probe.
The plot shows, for bit 0's chosen slicer, the errors counted in each sweep trial against its trim
code at each vref probe (both start at V*, where one sweep over the trims holds both edges; a
probe that moved has a sweep of its own: docs/notes/logic-trim7-search.md), the verification's
long trials (crosses), the two edges the logic found (t_dn, t_up) and the trim it set,
the edges' midpoint through the trim's nominal trip curve (rtl/trim_mid.sv), at the probes'
midpoint (rtl/vref_train_bit.sv). A lower probe with no sweep
of its own is one that never left the upper probe's code(s); any other empty sweep is an error.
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
        if not tr["upper"]:
            raise ValueError(f"{p}: the trace holds no trials at the upper probe")
        if not tr["lower"] and tr["probe_vrefs"]["lower"] != tr["probe_vrefs"]["upper"]:
            raise ValueError(f"{p}: the trace holds no trials at the lower probe, which moved "
                             f"(codes {tr['probe_vrefs']['lower']} against the upper's "
                             f"{tr['probe_vrefs']['upper']})")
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
        if tr[k]:
            rows = sorted(tr[k], key=lambda r: r[0])
            both = "" if tr["lower"] else " (both probes)"
            ax.plot([r[0] for r in rows], [r[1 + s] for r in rows], "o-", ms=3, lw=0.8,
                    color=colour, label=f"{k} probe's sweep{both}, vref codes {tr['probe_vrefs'][k]}")
        ver = tr.get(f"{k}_verify") or []
        if ver:
            ax.plot([r[s] for r in ver], [r[2 + s] for r in ver], "x", ms=5, color=colour,
                    label=f"{k} edge's verification ({tr.get('verify_words', '?')} words)")
    t_up, t_dn, trim = bit["t_up"][s], bit["t_dn"][s], bit[f"trim_{'e' if s == 0 else 'o'}"]
    ax.axvline(t_up, color="tab:red", ls="--", lw=0.8, label=f"t_up = {t_up}")
    ax.axvline(t_dn, color="tab:blue", ls="--", lw=0.8, label=f"t_dn = {t_dn}")
    ax.axvline(trim, color="k", lw=1.2, label=f"trim set = {trim} (vref {bit['vref']})")
    ax.set_xlabel(f"bit 0, {a.slicer} slicer: trim code")
    ax.set_ylabel(f"errors in a trial ({tr.get('trial_words', '?')} words)")
    corner = pathlib.Path(res.get("figures") or "").parent.name
    ax.set_title(f"Training trace on the model ({corner}): bit 0's trim search at its vref probes",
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
