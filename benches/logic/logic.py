#!/usr/bin/env python3
"""logic: the logic's command bench: vepod_ctrl's self-checking cocotb bench under Verilator,
loops closed around the loop model, then its reset test in Icarus.

1. Builds vepod_ctrl (rtl/) with Verilator for cocotb (benches/logic/harness.py).
2. Runs every case of benches/logic/logic_cases.py (its header lists them) on the loop model,
   vepod.model.loop.LoopModel.from_figures on the block figures at tt
   (tests/cases/model/figures_tt.json, which the blocks bench writes), and prints
       cases = N        the cases run
       failures = N     the cases that failed (each named on standard error)
   and, from the training case, train_word_clocks (reset to done, all 8 bits).
3. Runs the reset test (benches/logic/reset_tb.sv) in Icarus and prints
       reset_unknown_bits = N   output bits x or z after the reset's release
   with reset_held_unknown_bits (in reset), before_reset_unknown_bits (before it: the count
   must see the registers' x there, or the test itself is broken) and output_bits.

Usage:
  inside signoff (command bench `logic`, no corner): python benches/logic/logic.py
      works in $SIGNOFF_DIR
  by hand: python benches/logic/logic.py [--run DIR] [--figures JSON] [--model loop|double]
      [--cases a,b]; --model double runs the test double of tests/logic_double.py (work on the
      logic without the model; never the bench's figures)
Exit status: 0 when the build, every case and the reset test ran to their end and every figure
was read (a failing case is a figure, not an exit status); 1 otherwise: a missing tool or file,
a model or figures file that does not load, a build error, a crash, a case that did not run, a
missing line.
Cores: one (the Verilator build's make runs one job; each simulation is one thread).
"""
from __future__ import annotations

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for p in (ROOT, ROOT / "tests", HERE):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import harness  # noqa: E402

FIGURES_TT = ROOT / "tests" / "cases" / "model" / "figures_tt.json"
RESET_TB = HERE / "reset_tb.sv"
RESET_KEYS = ("output_bits", "before_reset_unknown_bits", "reset_held_unknown_bits",
              "reset_unknown_bits", "reset_end")


class LogicBenchError(RuntimeError):
    """Something the bench needs could not run or be read."""


def reset_test(run_dir):
    """Icarus reset test; returns its figures. Raises when it cannot run or a line is missing."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} (Icarus Verilog) is not on PATH")
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    vvp = run_dir / "reset_tb.vvp"
    srcs = [str(p) for p in harness.sources()] + [str(RESET_TB)]
    c = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(vvp)] + srcs,
                       capture_output=True, text=True)
    (run_dir / "iverilog.log").write_text(c.stdout + c.stderr)
    if c.returncode != 0:
        raise LogicBenchError(f"iverilog failed (exit {c.returncode}); see {run_dir}/iverilog.log")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "vvp.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise LogicBenchError(f"vvp failed (exit {r.returncode}); see {run_dir}/vvp.log")
    return parse_reset(r.stdout)


def parse_reset(text):
    """The reset test's `name = N` lines; every key once, integers, reset_end = 1."""
    got = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*([a-z_]+) = (\S+)\s*", line)
        if not m or m.group(1) not in RESET_KEYS:
            continue
        if m.group(1) in got:
            raise LogicBenchError(f"reset test printed {m.group(1)} twice")
        if not re.fullmatch(r"\d+", m.group(2)):
            raise LogicBenchError(f"reset test: {m.group(1)} = {m.group(2)!r} is not a count")
        got[m.group(1)] = int(m.group(2))
    missing = [k for k in RESET_KEYS if k not in got]
    if missing:
        raise LogicBenchError(f"reset test did not print {missing}")
    if got["reset_end"] != 1:
        raise LogicBenchError("reset test did not reach its end")
    if got["output_bits"] <= 0 or got["before_reset_unknown_bits"] <= 0:
        raise LogicBenchError("the reset test saw no unknown bit before reset: its count is broken")
    if max(got["reset_unknown_bits"], got["reset_held_unknown_bits"]) > got["output_bits"]:
        raise LogicBenchError("the reset test counted more unknown bits than there are")
    return got


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"))
    ap.add_argument("--figures", default=str(FIGURES_TT))
    ap.add_argument("--model", choices=("loop", "double"), default="loop")
    ap.add_argument("--cases", default="")
    a = ap.parse_args(argv)
    run = pathlib.Path(a.run).resolve()
    try:
        if a.model == "loop":
            if not pathlib.Path(a.figures).is_file():
                raise LogicBenchError(f"no block figures at {a.figures}")
            try:                                 # the model and its figures load, before the run
                import vepod.model.loop  # noqa: F401
                from models import load_figures
                load_figures(a.figures)
            except Exception as e:
                raise LogicBenchError(f"the loop model or its figures do not load: "
                                      f"{type(e).__name__}: {e}") from e
        cases = [c for c in a.cases.split(",") if c] or None
        ran, failed, figs = harness.run_cases(run / "verilator", run / "cases", model=a.model,
                                              figures=a.figures if a.model == "loop" else None,
                                              cases=cases)
        reset = reset_test(run / "reset")
    except (harness.HarnessError, LogicBenchError, OSError, ValueError) as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1
    for name in failed:
        print(f"logic: case failed: {name} (see {run / 'cases' / 'sim.log'})", file=sys.stderr)
    print(f"cases = {len(ran)}")
    print(f"failures = {len(failed)}")
    tr = figs.get("training")
    if tr is not None:
        print(f"train_word_clocks = {tr['word_clocks_to_done']}")
    print(f"reset_unknown_bits = {reset['reset_unknown_bits']}")
    print(f"reset_held_unknown_bits = {reset['reset_held_unknown_bits']}")
    print(f"before_reset_unknown_bits = {reset['before_reset_unknown_bits']}")
    print(f"output_bits = {reset['output_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
