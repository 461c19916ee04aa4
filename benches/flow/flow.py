#!/usr/bin/env python3
"""flow: the logic's command bench: vepod_ctrl through the kit's stock OpenROAD flow scripts
(ORFS) for asap7, then its final layout timed at the slow and at the fast Liberty corner.

1. Runs `make -C $FLOW_HOME` with DESIGN_CONFIG = flow/config.mk (synthesis at the slow
   Liberty, placement, clock tree, routing and repair at both corners; flow/vepod_ctrl.sdc and
   flow/post_cts.tcl); WORK_HOME is this bench's run folder. The flow's `make lvs` is not run:
   it fails as installed on this machine.
2. Reads the detailed router's violation count from the route step's metrics
   (detailedroute__route__drc_errors in logs/.../5_2_route.json).
3. Times the final database (6_final.odb with the flow's OpenRCX parasitics, 6_final.spef)
   in one openroad session for each corner, with that corner's Liberty alone loaded and the
   project's SDC read with the tree built (benches/flow/timing.tcl), and prints
       period_ns               the period of the clock on port clk_i as the timer holds it (the
                               same at both corners)
       route_violations        the detailed router's violations left
       setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
   with, as figures that no row judges: period2x_ns, unclocked_slow and _fast (register clock
   pins that no clock reaches), unconstrained_slow and _fast (endpoints that no constraint
   reaches), cells (with a signal pin), cell_area_um2 and core_area_um2 (from the final
   database).

Usage:
  inside signoff (command bench `flow`, no corner): python benches/flow/flow.py
      works in $SIGNOFF_DIR
  by hand: python benches/flow/flow.py [--run DIR] [--cores N] [--reuse]
      --reuse times an existing run folder's final layout again without running the flow
Exit status: 0 when the flow reached its final database and every figure was read (a negative
slack or a violation is a figure, not an exit status); 1 otherwise: a missing tool or file, a
flow step that stopped, a timing session that crashed, a missing or garbled line.
Cores: --cores (default: the machine's count) for the flow's placement and routing; the
detailed router is most of the flow's time and uses them all.
"""
from __future__ import annotations

import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import time
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "vepod_ctrl.sdc"
TIMING_TCL = HERE / "timing.tcl"
DESIGN = "vepod_ctrl"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
TIMING_KEYS = ("period_ps", "period2x_ps", "setup_ps", "hold_ps", "unclocked", "unconstrained",
               "time_unit", "cells", "cell_area_um2", "core_area_um2")
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowBenchError(RuntimeError):
    """Something the bench needs could not run or be read."""


def flow_home():
    """$FLOW_HOME, the machine's OpenROAD flow scripts; unset or without asap7, the bench fails."""
    if not os.environ.get("FLOW_HOME"):
        raise FlowBenchError("FLOW_HOME is not set (the OpenROAD flow scripts' flow folder)")
    home = pathlib.Path(os.environ["FLOW_HOME"])
    if not (home / "Makefile").is_file() or not (home / "platforms" / "asap7").is_dir():
        raise FlowBenchError(f"no ORFS flow with the asap7 platform at {home} (FLOW_HOME)")
    return home


def signoff_sdc():
    """The sign-off command's Tcl helpers for SDC files (at_mean_arrival, mean_clock_arrival):
    sdc.tcl in the folder that holds the command's bin/, found from `signoff` on PATH, so that no
    machine path is written in the project; flow/vepod_ctrl.sdc and flow/post_cts.tcl source it
    as $VEPOD_SIGNOFF_SDC. No command or no file: the bench fails."""
    cmd = shutil.which("signoff")
    if cmd is None:
        raise FlowBenchError("signoff is not on PATH (its sdc.tcl gives the SDC's at_mean_arrival)")
    path = pathlib.Path(cmd).resolve().parents[1] / "sdc.tcl"
    if not path.is_file():
        raise FlowBenchError(f"no sdc.tcl beside the signoff command at {path}")
    return path


def tool_env():
    """The environment of the flow and of the timing sessions: the caller's, with VEPOD_SIGNOFF_SDC."""
    return dict(os.environ, VEPOD_SIGNOFF_SDC=str(signoff_sdc()))


def make_args(home, work):
    return ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"FLOW_ROOT={ROOT}",
            f"WORK_HOME={work}"]


def flow_dirs(work):
    tail = pathlib.Path("asap7") / DESIGN / "base"
    return {k: pathlib.Path(work) / k / tail for k in ("results", "logs")}


def liberty_lists(home, work):
    """The corners' Liberty files as the flow's own make resolves them."""
    out = subprocess.run(make_args(home, work) + [f"print-{v}" for v in CORNERS.values()],
                         capture_output=True, text=True)
    if out.returncode != 0:
        raise FlowBenchError(f"make print-... failed (exit {out.returncode}): {out.stderr[-400:]}")
    return parse_liberty_lists(out.stdout)


def parse_liberty_lists(text):
    """{corner: [files]} from the flow's `print-NAME` lines (`NAME: files`); each list present
    and non-empty."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r"([A-Z_]+):\s*(.*?)\s*", line)
        if m and m.group(1) in CORNERS.values():
            found[m.group(1)] = m.group(2).split()
    lists = {}
    for corner, var in CORNERS.items():
        if not found.get(var):
            raise FlowBenchError(f"the flow did not give {var}")
        lists[corner] = found[var]
    return lists


def run_flow(home, work, cores):
    """The stock flow; returns its wall and CPU seconds (make and every process under it)."""
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    t0, u0 = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as f:
        r = subprocess.run(make_args(home, work) + [f"NUM_CORES={cores}"],
                           stdout=f, stderr=subprocess.STDOUT, env=tool_env())
    u1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    if r.returncode != 0:
        raise FlowBenchError(f"the flow stopped (make exit {r.returncode}); see {log}")
    return {"flow_wall_s": time.monotonic() - t0,
            "flow_cpu_s": (u1.ru_utime - u0.ru_utime) + (u1.ru_stime - u0.ru_stime)}


def synth_stat(path):
    """The flow's synthesis report (synth_stat.txt): its cell count and area (the `N A cells`
    line) and its flip-flops (the cells whose name starts with DFF, each `N A NAME` line)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowBenchError(f"no synthesis report at {path}")
    cells = area = None
    flops = 0
    for line in path.read_text().splitlines():
        m = re.fullmatch(r"\s*(\d+)\s+([0-9.eE+-]+)\s+(\S+)\s*", line)
        if not m:
            continue
        n, a, name = m.groups()
        if name == "cells":
            if cells is not None:
                raise FlowBenchError(f"{path}: two cell totals")
            try:
                cells, area = int(n), float(a)
            except ValueError:
                raise FlowBenchError(f"{path}: garbled total {line.strip()!r}") from None
        elif name.startswith("DFF"):
            flops += int(n)
    if cells is None:
        raise FlowBenchError(f"{path}: no cell total")
    if not 0 < flops < cells or not area > 0:
        raise FlowBenchError(f"{path}: {flops} flip-flops of {cells} cells, {area} um^2")
    return {"synth_cells": cells, "synth_flops": flops, "synth_area_um2": area}


def route_violations(metrics_json):
    """The detailed router's violation count from its step's metrics file."""
    path = pathlib.Path(metrics_json)
    if not path.is_file():
        raise FlowBenchError(f"no route metrics at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise FlowBenchError(f"{path} is not JSON: {e}") from e
    if DRC_METRIC not in data:
        raise FlowBenchError(f"{path} has no {DRC_METRIC}")
    value = data[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowBenchError(f"{DRC_METRIC} = {value!r} is not a count")
    return value


def parse_timing(text):
    """The `VEPOD name value` lines of timing.tcl: every key once, each a finite number."""
    got = {}
    for line in text.splitlines():
        m = re.fullmatch(r"VEPOD (\w+) (\S+)\s*", line)
        if not m:
            continue
        key, raw = m.groups()
        if key not in TIMING_KEYS:
            raise FlowBenchError(f"timing printed an unknown figure {key}")
        if key in got:
            raise FlowBenchError(f"timing printed {key} twice")
        try:
            value = float(raw)
        except ValueError:
            raise FlowBenchError(f"timing: {key} = {raw!r} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise FlowBenchError(f"timing: {key} = {raw} is not finite")
        got[key] = value
    missing = [k for k in TIMING_KEYS if k not in got]
    if missing:
        raise FlowBenchError(f"timing did not print {missing}")
    if not 1e-15 <= got["time_unit"] <= 1e-9:
        raise FlowBenchError(f"timing: time unit {got['time_unit']} s is not a Liberty's")
    if got["period_ps"] <= 0 or got["period2x_ps"] <= 0:
        raise FlowBenchError("timing: a clock's period is not positive")
    return got


def to_ns(value, time_unit):
    return value * time_unit / 1e-9


def time_corner(corner, libs, dirs, run):
    env = dict(tool_env(), VEPOD_ODB=str(dirs["results"] / "6_final.odb"),
               VEPOD_SPEF=str(dirs["results"] / "6_final.spef"), VEPOD_SDC=str(SDC),
               VEPOD_LIBS=" ".join(libs), VEPOD_REPORT=str(run / f"timing_{corner}"))
    for key in ("VEPOD_ODB", "VEPOD_SPEF"):
        if not pathlib.Path(env[key]).is_file():
            raise FlowBenchError(f"the flow left no {env[key]}")
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING_TCL)],
                       capture_output=True, text=True, env=env, cwd=run)
    (run / f"timing_{corner}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise FlowBenchError(f"timing at {corner} failed (exit {r.returncode}); "
                             f"see {run / f'timing_{corner}.log'}")
    return parse_timing(r.stdout)


def figures(timing, violations):
    """The bench's figures in ns from the two corners' timing; the period must agree."""
    slow, fast = timing["slow"], timing["fast"]
    period = {c: to_ns(t["period_ps"], t["time_unit"]) for c, t in timing.items()}
    if abs(period["slow"] - period["fast"]) > 1e-6:
        raise FlowBenchError(f"the two corners time different periods: {period}")
    return {
        "period_ns": period["slow"],
        "period2x_ns": to_ns(slow["period2x_ps"], slow["time_unit"]),
        "route_violations": violations,
        "setup_slack_slow_ns": to_ns(slow["setup_ps"], slow["time_unit"]),
        "hold_slack_slow_ns": to_ns(slow["hold_ps"], slow["time_unit"]),
        "setup_slack_fast_ns": to_ns(fast["setup_ps"], fast["time_unit"]),
        "hold_slack_fast_ns": to_ns(fast["hold_ps"], fast["time_unit"]),
        "unclocked_slow": int(slow["unclocked"]),
        "unclocked_fast": int(fast["unclocked"]),
        "unconstrained_slow": int(slow["unconstrained"]),
        "unconstrained_fast": int(fast["unconstrained"]),
        "cells": int(slow["cells"]),
        "cell_area_um2": slow["cell_area_um2"],
        "core_area_um2": slow["core_area_um2"],
    }


def lines(figs):
    """The figures as `name = value` lines: counts as integers, the rest with nine significant
    digits, so that a slack of a few fs keeps its sign (a rounded -0.0000 would meet a min of 0)."""
    return [f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.9g}" for k, v in figs.items()]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow"))
    ap.add_argument("--cores", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--reuse", action="store_true")
    a = ap.parse_args(argv)
    run = pathlib.Path(a.run).resolve()
    work = run / "orfs"
    try:
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise FlowBenchError(f"{tool} is not on PATH")
        home = flow_home()
        cost = {}
        if not a.reuse:
            if work.exists():
                shutil.rmtree(work)
            cost = run_flow(home, work, max(1, a.cores))
        dirs = flow_dirs(work)
        synth = synth_stat(work / "reports" / "asap7" / DESIGN / "base" / "synth_stat.txt")
        libs = liberty_lists(home, work)
        violations = route_violations(dirs["logs"] / "5_2_route.json")
        timing = {c: time_corner(c, libs[c], dirs, run) for c in CORNERS}
        figs = {**figures(timing, violations), **synth, **cost}
    except (FlowBenchError, OSError, ValueError) as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines(figs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
