#!/usr/bin/env python3
"""Generate rtl/trim_mid.sv: the trained trim of one slicer from its two verified edges, their
midpoint taken through the slicer trim's nominal trip curve rather than in codes.

Why. The slicer's 7-bit trim does not move its trip point by equal steps: at every corner the
steps near the range's ends are larger than those near code 0 (the blocks bench's trip tables:
2.0 against 1.75 to 1.88 mV at tt, 1.69 against 1.25 to 1.75 at ss, 2.41 against 1.75 to 2.25 at
ff), an S-shaped departure from a straight line of about 0.8 codes at +-32 at tt. The edges of a
slicer's clean run lie near the range's ends, so the code midpoint of an eye centred off code 0
lies nearer 0 than the code whose trip point is the midpoint of the edges' trip points, by up to
about half a code (docs/notes/logic-offset-trim-centre.md).

The curve. trip(t), t = -64..+63, is the committed tt block figures' slicer_trip_v (the trip
point of the transistor slicer against its trim, at the CTLE's output common mode; the blocks
bench writes it: `make figures`). In units of the trim's step near mid-range,
    g(t) = (trip(t) - c) / s0,   s0, c: the least-squares line of trip over -16 <= t <= 16,
and its departure from the code, r(t) = g(t) - t, is nearly 0 with no slope there. The table held
in the logic is
    D(t) = round(16 r(t))     (1/16 of a code, signed 7 bits)
The midpoint. The trim t* whose g is the mean of the edges' g solves g(t*) = (g(lo) + g(hi)) / 2;
with r(t*) ~ 0 near mid-range (where the centre of an eye lies),
    32 t* = 16 (lo + hi) + D(lo) + D(hi)
and the trim is t* rounded to the nearest code, halves away from 0, held inside -64..+63. On a
straight trip curve (D = 0) this is the code midpoint with halves away from 0, as before.

A design constant: the logic holds the tt curve's shape for every corner. Its departure at +-56,
in each corner's own mid-range steps, is 1.5 codes at tt, 1.3 at ss and 2.3 at ff (the committed
block figures of benches/mismatch/figures), so at ff the table corrects about two thirds of what
a corner's own table would, and at ss a little more than all of it.

Usage: python3 scripts/gen_trim_mid.py [--figures JSON] [--out SV]   (`make trim-mid`)
  --figures  block figures with slicer_trip_v (default tests/cases/model/figures_tt.json)
  --out      the module written (default rtl/trim_mid.sv); --check compares instead of writing
Exit status 0 when written (or equal, with --check), 1 on a missing or garbled figures file or a
difference.
"""
from __future__ import annotations

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURES = ROOT / "tests" / "cases" / "model" / "figures_tt.json"
OUT = ROOT / "rtl" / "trim_mid.sv"
TRIM_MIN, TRIM_MAX = -64, 63
N_TRIM = TRIM_MAX - TRIM_MIN + 1
FIT_HALF = 16          # the line is fitted over -FIT_HALF..+FIT_HALF
UNIT = 16              # D in 1/UNIT of a code
D_MIN, D_MAX = -63, 63  # signed 7 bits (-64 left out: its literal is not symmetric)


def deviation_table(trip_v):
    """D(t) for t = -64..+63 (a list of 128 ints, index t + 64) from the trip table trip_v [V]
    (128 values rising strictly); raises ValueError on anything else, or a D beyond 7 bits."""
    trip = np.asarray(trip_v, dtype=float)
    if trip.shape != (N_TRIM,) or not np.all(np.isfinite(trip)):
        raise ValueError(f"slicer_trip_v must hold {N_TRIM} finite values")
    if np.any(np.diff(trip) <= 0):
        raise ValueError("slicer_trip_v does not rise strictly")
    codes = np.arange(TRIM_MIN, TRIM_MAX + 1, dtype=float)
    near = np.abs(codes) <= FIT_HALF
    s0, c = np.polyfit(codes[near], trip[near], 1)
    d = np.rint(UNIT * ((trip - c) / s0 - codes)).astype(int)
    if d.min() < D_MIN or d.max() > D_MAX:
        raise ValueError(f"the trip curve departs from its line by {d.min()}..{d.max()} / {UNIT} "
                         "codes: beyond the table's 7 bits")
    return [int(v) for v in d]


def trim_mid(lo, hi, table):
    """The trained trim from the edges lo <= hi (-64..+63) and the table D: round(t*) with
    32 t* = 16 (lo + hi) + D(lo) + D(hi), halves away from 0, held inside -64..+63."""
    for name, v in (("lo", lo), ("hi", hi)):
        if isinstance(v, bool) or int(v) != v or not TRIM_MIN <= v <= TRIM_MAX:
            raise ValueError(f"{name} {v!r}: not a trim code {TRIM_MIN}..{TRIM_MAX}")
    s = 16 * (int(lo) + int(hi)) + table[int(lo) - TRIM_MIN] + table[int(hi) - TRIM_MIN]
    q = (s + 16) // 32 if s >= 0 else -((-s + 16) // 32)
    return max(TRIM_MIN, min(TRIM_MAX, q))


def load_table(path=FIGURES):
    """deviation_table of the figures file's slicer_trip_v."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no block figures at {path}")
    try:
        figs = json.loads(path.read_text())
        trip = figs["slicer_trip_v"]
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise ValueError(f"{path}: no slicer_trip_v ({exc})") from exc
    return deviation_table(trip)


def _sv_literal(v):
    return f"7'sd{v}" if v >= 0 else f"-7'sd{-v}"


def render(table, source):
    """The module's text for the table, naming the figures file it came from."""
    rows = []
    for t in range(TRIM_MIN, TRIM_MAX + 1):
        rows.append(f"      7'd{t - TRIM_MIN:<3}: dev = {_sv_literal(table[t - TRIM_MIN]):>7};  // t {t:+d}")
    body = "\n".join(rows)
    return f"""// trim_mid: the trained trim of one slicer from its two verified edges (vref_train_bit's step 4),
// their midpoint taken through the slicer trim's nominal trip curve.
//
// GENERATED FILE: written by scripts/gen_trim_mid.py from
// {source}: its slicer_trip_v, the transistor slicer's trip point against
// its trim at tt.
// Do not edit; run `make trim-mid` after the figures change. The script's text gives the reasons;
// in short:
//   D(t)   = round(16 r(t)), r(t) the trip curve's departure from its line near mid-range, in
//            codes of the trim's step there (the steps grow toward the range's ends)
//   32 t*  = 16 (lo + hi) + D(lo) + D(hi)
//   trim_o = t* rounded to the nearest code, halves away from 0, held inside -64..+63
// With D = 0 (a straight curve) trim_o is the code midpoint, halves away from 0.
// Purely combinational; two of them in each bit's step (the even and the odd slicer).
module trim_mid (
  input  logic signed [6:0] lo_i,    // the lower edge (lowest code of the clean run)
  input  logic signed [6:0] hi_i,    // the upper edge (highest code of the clean run)
  output logic signed [6:0] trim_o
);

  // D(t) in 1/16 of a code, looked up by t + 64 (the code with its sign bit inverted)
  function automatic logic signed [6:0] dev(input logic signed [6:0] t);
    logic [6:0] idx;
    idx = {{~t[6], t[5:0]}};
    case (idx)
{body}
      default: dev = 7'sd0;
    endcase
  endfunction

  logic signed [12:0] lo13, hi13, dlo13, dhi13, s32, q13;
  logic signed [6:0]  dlo, dhi;

  assign dlo   = dev(lo_i);
  assign dhi   = dev(hi_i);
  assign lo13  = {{{{6{{lo_i[6]}}}}, lo_i}};
  assign hi13  = {{{{6{{hi_i[6]}}}}, hi_i}};
  assign dlo13 = {{{{6{{dlo[6]}}}}, dlo}};
  assign dhi13 = {{{{6{{dhi[6]}}}}, dhi}};
  // 32 t*: at most 16 x 126 + 2 x 63 = 2142 in size, inside 13 bits
  assign s32   = (lo13 <<< 4) + (hi13 <<< 4) + dlo13 + dhi13;
  // halves away from 0: +16 then floor for s32 >= 0; +15 then floor for s32 < 0
  assign q13   = (s32 + (s32[12] ? 13'sd15 : 13'sd16)) >>> 5;
  assign trim_o = (q13 > 13'sd63)  ? 7'sd63 :
                  (q13 < -13'sd64) ? 7'b1000000 : q13[6:0];

endmodule
"""


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--figures", default=str(FIGURES))
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    try:
        table = load_table(a.figures)
    except ValueError as exc:
        print(f"gen_trim_mid: {exc}", file=sys.stderr)
        return 1
    fig = pathlib.Path(a.figures).resolve()
    try:
        source = str(fig.relative_to(ROOT))
    except ValueError:
        source = fig.name
    text = render(table, source)
    out = pathlib.Path(a.out)
    if a.check:
        if not out.is_file() or out.read_text() != text:
            print(f"gen_trim_mid: {out} differs from what {source} gives", file=sys.stderr)
            return 1
        return 0
    out.write_text(text)
    print(f"gen_trim_mid: wrote {out} (D {min(table)}..{max(table)} / 16 codes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
