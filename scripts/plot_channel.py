#!/usr/bin/env python3
"""Plot the bench channel's loss against frequency, 0 to 20 GHz, into docs/img/channel_loss.png.

Usage:  python3 scripts/plot_channel.py [--out PATH]
Curves: the analytic 50 mm trace (the law of vepod/channel.py), the trace's ladder and the whole
channel (pads, packages, ladder) as benches/parts/channel.sp holds them, all between 40 ohm ports,
computed by vepod/channel.py's ABCD of the netlist's elements (tests/test_channel.py holds ngspice's
AC of the file to it within 0.05 dB). 6.4 GHz is marked. Exit status 0 on success.
"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib                      # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt        # noqa: E402
import numpy as np                     # noqa: E402

from vepod import channel as ch        # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=pathlib.Path, default=ROOT / "docs" / "img" / "channel_loss.png")
    a = ap.parse_args(argv)
    tp, lp, pk = ch.TraceParams(), ch.LadderParams(), ch.PackageParams()
    k1, k2 = ch.fit_k1(tp)
    lad = ch.ladder_of(k1, k2, tp, lp)
    f = np.linspace(10e6, 20e9, 800)
    il_an = ch.loss_db(ch.s21_trace(f, k1, k2, tp))
    il_tr = ch.loss_db(ch.s21_of_abcd(ch.abcd_ladder(f, lad), tp.z0))
    il_ch = ch.loss_db(ch.s21_of_abcd(ch.abcd_channel(f, lad, pk), tp.z0))
    fr = np.array([tp.f_ref])
    at_tr = float(ch.loss_db(ch.s21_of_abcd(ch.abcd_ladder(fr, lad), tp.z0))[0])
    at_ch = float(ch.loss_db(ch.s21_of_abcd(ch.abcd_channel(fr, lad, pk), tp.z0))[0])

    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=110)
    ax.plot(f / 1e9, il_an, "k--", lw=1, label="trace, analytic law")
    ax.plot(f / 1e9, il_tr, "C0", lw=1.5, label="trace, ladder (channel_trace)")
    ax.plot(f / 1e9, il_ch, "C3", lw=1.5, label="whole channel a to b (pads, packages)")
    ax.axvline(tp.f_ref / 1e9, color="0.5", lw=0.8, ls=":")
    ax.plot([tp.f_ref / 1e9] * 2, [at_tr, at_ch], "o", color="k", ms=3)
    ax.annotate(f"6.4 GHz: trace {at_tr:.2f} dB, channel {at_ch:.2f} dB",
                (tp.f_ref / 1e9, at_tr), xytext=(7.0, 3.0), fontsize=8)
    ax.set_xlim(0, 20)
    ax.set_ylim(0, None)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("loss, -20 log10 |S21| (dB), 40 ohm ports")
    ax.set_title("Bench channel (benches/parts/channel.sp), ABCD of the netlist, schematic",
                 fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    a.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(a.out)
    print(f"wrote {a.out.relative_to(ROOT) if a.out.is_relative_to(ROOT) else a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
