#!/usr/bin/env python3
"""A one-off bridge: block figures whose vref table holds the 6-bit DAC's 64 codes, given the
7-bit DAC's 128 by its law, vref / VDDQ = (70 + code) / 200 (codes 0..127, 35 % to 98.5 %).

Not a simulation. The model (vepod/model/figures.py) takes a 128-entry table only; until the
blocks bench simulates the 7-bit DAC (`make figures`, `make mismatch-figures`), a figures file of
the old DAC is made usable by this: every other figure is left as it is, vref_frac is replaced by
the law (the old table is dropped, since it describes another circuit), and the file's `estimated`
and `sources` say so (key vref_frac). A file whose vref table already holds 128 codes is refused,
so a simulated table is never overwritten. The blocks bench's figures (tests/cases/model/
figures_tt.json, benches/mismatch/figures) are simulated on the 7-bit DAC again; this script stays
as the generator of the vref table of tests/cases/model/figures_tt_dev.json, a development file of
hand runs on the 6-bit DAC.

Usage: python scripts/vref_law_extend.py FILE.json [...]            (in place)
       python scripts/vref_law_extend.py --out-dir DIR FILE.json [...]   (copies in DIR)
"""
from __future__ import annotations

import argparse
import json
import pathlib
import sys

N_VREF = 128
NOTE = ("the 7-bit DAC's law (70 + code)/200, written by scripts/vref_law_extend.py over the "
        "6-bit DAC's simulated table: not a simulation; regenerate the figures with the blocks "
        "bench")


def extend(doc):
    """The figures (a dict) with the law's table; raises ValueError unless the table held 64."""
    v = doc.get("vref_frac")
    if not isinstance(v, list) or len(v) != 64:
        raise ValueError(f"vref_frac holds {len(v) if isinstance(v, list) else v!r} codes, "
                         f"not the 6-bit DAC's 64: nothing to bridge")
    out = dict(doc)
    out["vref_frac"] = [(70 + k) / 200 for k in range(N_VREF)]
    out["estimated"] = {**doc.get("estimated", {}), "vref_frac": NOTE}
    out["sources"] = {**doc.get("sources", {}), "vref_frac": "scripts/vref_law_extend.py"}
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("files", nargs="+")
    ap.add_argument("--out-dir")
    a = ap.parse_args(argv)
    for f in a.files:
        p = pathlib.Path(f)
        try:
            text = p.read_text()
            doc = extend(json.loads(text))
        except (OSError, ValueError) as e:
            print(f"vref_law_extend: {p}: {e}", file=sys.stderr)
            return 1
        indent = 1 if text.startswith('{\n "') else 0      # the file's own layout
        out = pathlib.Path(a.out_dir) / p.name if a.out_dir else p
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(doc, indent=indent) + "\n")
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
