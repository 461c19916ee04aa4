#!/usr/bin/env python3
"""groups: what each group of devices adds to the trim-0 offset referred to the pad, at one corner
(a by-hand analysis beside the mismatch bench; not a bench of the sign-off, not run by CI).

The mismatch bench (benches/mismatch/mismatch.py, its module text) draws a threshold shift on every
transistor of the CTLE, both slicers and the vref DAC at once. This script takes the same seeded
draws (vepod/mismatch.py's sample_cells: a hash of seed, instance and device name, so a seed gives
the same shift to a device here as in the bench) and keeps them on one group of devices at a time,
the shifts of every other device removed (their lines as the cells give them). Groups:
  pair     the CTLE's input devices (Nin_p, Nin2_p, Nin_n, Nin2_n)
  tails    the CTLE's two tail current sources (Ntail_p, Ntail_n)
  ctle_rest every other CTLE device: the tail reference (Nv, Ndt), the degeneration switches
           (Ndeg_a, b, c) and the code decode (the loads and Rs are resistors: no draw)
  slicers  every device of both slicers (even and odd)
  vref     every device of the vref DAC
  all      every device (the mismatch bench's own sample: a check of this script against it)
For each group it runs the mismatch bench's steps 1 to 4 with the bench's own functions: each
sample's DAC at the logic's reset code (dac_run; code 30 of the 6-bit DAC in the runs of
docs/notes/mismatch-groups.md), the CTLE's DC transfer at the trained boost code over the
figures' DC grid (ctle_run, model_sweep), both slicers' trim-0 trip points at the sample's CTLE
output common mode (slicer_deck, 9 halvings of +-128 mV), and the pad voltage at which each slicer
trips (pad_threshold). A sample's offset is its pad-referred trip minus the mismatch-free
circuit's (same slicer), as the bench's offset_pad_*; printed for each group: sigma (sample
standard deviation over both slicers and all samples) and the largest magnitude, also at the
slicers' inputs, the CTLE's own input offset (mm.ctle_balance: where its transfer crosses the
mismatch-free one's output at u = 0) and its output common mode at u = 0 against the mismatch-free
one's (group_<g>_cm_sigma_mv).

Usage (from the project's root; by hand, ngspice one thread a run):
  .venv/bin/python benches/mismatch/groups.py [--corner tt] [--groups pair,tails,...]
        [--samples 20] [--workers 2] [--run DIR]
  make mismatch-groups CORNER=tt
Prints `name = value` (group_<g>_pad_sigma_mv, group_<g>_pad_max_mv, ...) and writes groups.json in
the run folder (default build/runs/groups-<corner>). The committed block figures are read only for
the DC grid and the boost code, not checked against the circuit (a change to the CTLE is measured
here before its figures are made again).
"""
from __future__ import annotations

import argparse
import json
import os
import pathlib
import re
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
for p in (ROOT, HERE):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from vepod import mismatch as mm                      # noqa: E402
from vepod.bench import BenchError, Env               # noqa: E402

GROUPS = {
    "pair": {"ctle": {"nin_p", "nin2_p", "nin_n", "nin2_n"}},
    "tails": {"ctle": {"ntail_p", "ntail_n"}},
    "ctle_rest": {"ctle": "rest"},
    "slicers": {"even": "all", "odd": "all"},
    "vref": {"vref": "all"},
    "all": {"ctle": "all", "even": "all", "odd": "all", "vref": "all"},
}
ORDER = ["pair", "tails", "ctle_rest", "slicers", "vref", "all"]
DELVT = re.compile(r"\s+delvtrand=\S+\s*$", re.IGNORECASE)


class GroupError(ValueError):
    """A group that does not match the cells, or a sample that cannot be kept to it."""


def members(group, instance, names):
    """The devices (lower case) of one instance that keep their draws in a group; names: every
    transistor of the instance (lower case)."""
    if group not in GROUPS:
        raise GroupError(f"no group named {group!r}")
    sel = GROUPS[group].get(instance)
    if sel is None:
        return set()
    if sel == "all":
        return set(names)
    named = set().union(*(v for g in GROUPS.values() for i, v in g.items()
                          if i == instance and isinstance(v, set)))
    if sel == "rest":
        return set(names) - named
    missing = sel - set(names)
    if missing:
        raise GroupError(f"group {group}: {instance} has no device {', '.join(sorted(missing))}")
    return set(sel)


def keep_group(body, draws, group):
    """(text, draws) of sample_cells's copies with every draw outside the group removed: a device
    line outside it loses its delvtrand (the cell's own line again); the group's lines are left
    exactly as sample_cells wrote them. draws: sample_cells's [Draw]."""
    by_inst = {}
    for d in draws:
        by_inst.setdefault(d.instance, set()).add(d.device)
    keep = {(i, n) for i, names in by_inst.items() for n in members(group, i, names)}
    # the copies are written one instance after the other, each opened by a `* <cell> as <inst>`
    # comment line (sample_cells)
    out, inst, seen, removed = [], None, set(), 0
    for line in body.splitlines():
        m = re.match(r"^\*\s+\S+\s+as\s+(\S+),\s+seed", line)
        if m:
            inst = m.group(1)
        words = line.split()
        if words and DELVT.search(line) and words[0][0] in "Nn":
            if inst is None:
                raise GroupError("a device line before any cell's copy")
            dev = words[0].lower()
            if (inst, dev) in keep:
                seen.add((inst, dev))
            else:
                line = DELVT.sub("", line)
                removed += 1
        out.append(line)
    if seen != keep:
        raise GroupError(f"group {group}: devices not found in the copies: "
                         f"{sorted(keep - seen)}")
    if removed + len(seen) != len(draws):
        raise GroupError(f"{removed + len(seen)} device lines with a draw, {len(draws)} draws")
    return "\n".join(out) + "\n", [d for d in draws if (d.instance, d.device) in keep]


def run_group(env, group, n, sigma, workers, fg, boost):
    import mismatch as mb
    text = env.netlist.read_text()
    samples = [mb.Sample(0, {inst: cell for inst, cell in mb.INSTANCES})]
    folder = env.run / "samples"
    folder.mkdir(parents=True, exist_ok=True)
    for seed in range(1, n + 1):
        tag = f"s{seed:02d}"
        body, draws = mm.sample_cells(text, mb.INSTANCES, seed, sigma, tag)
        body, draws = keep_group(body, draws, group)
        path = folder / f"cells_{tag}.spice"
        path.write_text(body)
        samples.append(mb.Sample(seed, {inst: mm.copy_name(cell, inst, tag)
                                        for inst, cell in mb.INSTANCES}, path, draws))
    nom = samples[0]
    vref0 = mb.dac_run(env, samples, {s.tag: mb.VREF_CODE0 for s in samples}, "dac_pre", workers)
    ct0 = mb.ctle_run(env, samples, vref0, boost, "ctle_pre", mb.model_sweep(fg))
    import numpy as np
    cm0 = {t: float(np.interp(0.0, c[0], c[2])) for t, c in ct0.items()}
    fell = []
    specs = lambda s: [(k, k, 0, mb.PRE["lo"], mb.PRE["hi"], mb.PRE["n"], cm0[s.tag])
                       for k in ("even", "odd")]
    trips = mb.run_all([(lambda s=s: mb.slicer_deck(env, s, specs(s), f"trip_pre_{s.tag}", fell))
                        for s in samples], workers)
    trips = {s.tag: t for s, t in zip(samples, trips)}
    tpad = {s.tag: {k: mb.pad_threshold(vref0[s.tag], ct0[s.tag], trips[s.tag][k])
                    for k in ("even", "odd")} for s in samples}
    y_bal = float(np.interp(0.0, ct0[nom.tag][0], ct0[nom.tag][1]))
    sam = samples[1:]
    pad = [tpad[s.tag][k] - tpad[nom.tag][k] for k in ("even", "odd") for s in sam]
    inp = [trips[s.tag][k] - trips[nom.tag][k] for k in ("even", "odd") for s in sam]
    ctle_in = [mm.ctle_balance(ct0[s.tag][0], ct0[s.tag][1], y_bal)[0] for s in sam]
    vref = [vref0[s.tag] - vref0[nom.tag] for s in sam]
    cm = [cm0[s.tag] - cm0[nom.tag] for s in sam]
    return {"pad": mm.spread(pad), "input": mm.spread(inp), "ctle_in": mm.spread(ctle_in),
            "cm": mm.spread(cm),
            "vref": mm.spread(vref), "fell_back": len(fell),
            "nominal": {"pad_v": tpad[nom.tag], "trip_v": trips[nom.tag], "cm_v": cm0[nom.tag],
                        "vref_v": vref0[nom.tag]},
            "samples": [{"seed": s.seed, "pad_v": {k: tpad[s.tag][k] - tpad[nom.tag][k]
                                                   for k in ("even", "odd")},
                         "input_v": {k: trips[s.tag][k] - trips[nom.tag][k]
                                     for k in ("even", "odd")},
                         "ctle_in_v": ctle_in[i], "cm_v": cm0[s.tag]}
                        for i, s in enumerate(sam)]}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--groups", default=",".join(ORDER[:-1]),
                    help=f"comma-separated, of {', '.join(ORDER)}")
    ap.add_argument("--samples", type=int, default=20)
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--run", default=None)
    a = ap.parse_args(argv)
    groups = [g.strip() for g in a.groups.split(",") if g.strip()]
    bad = [g for g in groups if g not in GROUPS]
    if bad or not groups:
        print(f"groups: unknown group {bad}", file=sys.stderr)
        return 2
    if not 2 <= a.samples <= 99:
        print("groups: --samples must be 2..99", file=sys.stderr)
        return 2
    if "SIGNOFF_HEADER" in os.environ:
        print("groups: a run by hand only", file=sys.stderr)
        return 2
    import mismatch as mb
    from vepod.model.settings import LaneSettings
    base = pathlib.Path(a.run) if a.run else ROOT / "build" / "runs" / f"groups-{a.corner}"
    t0 = time.time()
    out = {"corner": a.corner, "samples": a.samples, "groups": {}}
    for g in groups:
        env = Env.from_environment(base / g, a.corner)
        sigma = float(env.params["vt_sigma"])
        fg, _ = mb.load_figures(env)
        boost = LaneSettings.from_files().boost
        r = run_group(env, g, a.samples, sigma, a.workers, fg, boost)
        out["groups"][g] = r
        for k in ("pad", "input", "ctle_in", "cm"):
            print(f"group_{g}_{k}_sigma_mv = {r[k]['sigma'] * 1e3:.3f}", flush=True)
            print(f"group_{g}_{k}_max_mv = {r[k]['max_abs'] * 1e3:.3f}", flush=True)
        print(f"group_{g}_vref_max_mv = {r['vref']['max_abs'] * 1e3:.4f}", flush=True)
        print(f"group_{g}_nominal_cm_v = {r['nominal']['cm_v']:.4f}", flush=True)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["wall_s"] = time.time() - t0
    out["cpu_s"] = ru.ru_utime + ru.ru_stime
    print(f"groups_wall_s = {out['wall_s']:.1f}")
    print(f"groups_cpu_s = {out['cpu_s']:.1f}")
    base.mkdir(parents=True, exist_ok=True)
    (base / "groups.json").write_text(json.dumps(out, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    try:
        sys.exit(main())
    except (GroupError, BenchError, mm.MismatchError, ValueError, OSError, RuntimeError) as exc:
        print(f"groups: {exc}", file=sys.stderr)
        sys.exit(1)
