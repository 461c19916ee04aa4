#!/usr/bin/env python3
"""Writes a development set of block figures for the logic bench: not a simulation.

The logic bench's own figures are the blocks bench's at tt (tests/cases/model/figures_tt.json).
This set lets the logic run on the loop model where those are not at hand, with the scales that
matter to the loops closer to the design's than the idealised known-answer set of
tests/cases/model/figures_ideal.json (whose trim is 10 mV a code and whose ZQ tables never cross):
it takes that set and changes
  slicer_trip_v    (2 s + 1) x 1.0 mV at trim s = -64..+63 (-127 .. +127 mV, 128 codes): the
                   7-bit slicer's law at tt (circuits/rx/slicer.sp), reaching past the eye's
                   edges as in the design
  strobe_delay_s   100 ps + 2.5 ps a code
  ron_pu_ohm       40 ohm (1 + 0.04 (14.6 - u)): six legs cross 40 ohm between u = 14 and 15
  ron_pd_ohm       40 ohm (1 + 0.04 (12.4 - w))
  odt_ohm          1.5 ron_pu_ohm
  zq_vsense_pu_v   VDDQ 240 / (6 ron_pu + 240): the ZQ pad, one leg against 240 ohm
  zq_vsense_pd_v   VDDQ Rpd / (Rpu(15) + Rpd), one leg each, zq_u_ref = 15
so that the loop model's comparator crosses at u = 15 and, at u = 15, w = 13. The rest is the
idealised set's, its vref table the 7-bit DAC's law (70 + code)/200 at codes 0..127 among them.
Usage: python benches/logic/dev_figures.py OUT.json
"""
from __future__ import annotations

import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from vepod.model.figures import TRIM_MAX, TRIM_MIN  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model" / "figures_ideal.json"


def dev_figures(ideal_path=IDEAL):
    f = json.loads(pathlib.Path(ideal_path).read_text())
    vdd = float(f["vdd"])
    ron_pu = [40.0 * (1 + 0.04 * (14.6 - u)) for u in range(32)]
    ron_pd = [40.0 * (1 + 0.04 * (12.4 - w)) for w in range(32)]
    f.update(
        ron_pu_ohm=ron_pu, ron_pd_ohm=ron_pd, odt_ohm=[1.5 * r for r in ron_pu],
        slicer_trip_v=[0.001 * (2 * s + 1) for s in range(TRIM_MIN, TRIM_MAX + 1)],
        strobe_delay_s=[100e-12 + 2.5e-12 * k for k in range(32)],
        zq_vsense_pu_v=[vdd * 240.0 / (6 * r + 240.0) for r in ron_pu],
        zq_u_ref=15,
        zq_vsense_pd_v=[vdd * 6 * r / (6 * ron_pu[15] + 6 * r) for r in ron_pd],
        estimated={"all": "a development variant of the idealised set for the logic bench "
                          "(benches/logic/dev_figures.py), not a simulation"},
        sources={"all": "benches/logic/dev_figures.py from tests/cases/model/figures_ideal.json"})
    return f


def main(argv):
    if len(argv) != 1:
        print(__doc__.splitlines()[-1], file=sys.stderr)
        return 2
    out = pathlib.Path(argv[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(dev_figures(), indent=1) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
