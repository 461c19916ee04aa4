#!/usr/bin/env python3
"""retrain: the mismatch bench's training step alone (benches/mismatch/mismatch.py, its step 5),
on the sample models that a run of the bench saved, with the logic (rtl/) as it is now.

A run of the mismatch bench writes RUN/training/groups.json (the corner's block figures, the boost
code, and for each training run the 8 bits' samples: seed and model, vepod.mismatch.SampleRx,
measured on that run's transistors: its CTLE's DC transfers at several vref codes among them) and
RUN/training/group_G.json (what the logic found then). This script builds the logic
(benches/logic/harness.py) and runs benches/mismatch/train_case.py on those same models again: no
transistor is simulated, so a change of the search can be tried on the samples that the bench
measured. The figures file is the one that groups.json names, unless --figures gives another (it
must hold the same corner; the saved path may have been regenerated since the run, so a replay names
the file it took).

Prints `name = value`:
    runs, bits                       training runs, and the bits they trained (samples and the
                                     mismatch-free circuit's bits alike)
    train_failed_bits                of them, bits whose training ended in failure (each named on
                                     standard error with its reason and its probes' moves)
    train_probe_moves                moves of both probes over the bits (a failed bit's too)
    train_moves_up_max, train_moves_dn_max   the most moves of one probe
    train_reset_to_done_max          the longest training run, reset to done (word clocks)
    train_trim_off_centre_max_codes  |trim - the sample model's centre| (train_case's
                                     model_centre_*), the largest over the trained slicers
    saved_differ_bits                bits whose codes, status or windows differ from the saved
                                     run's group_G.json (with --compare)
and writes DIR/summary.json (every bit's results, by run).

Usage: python benches/mismatch/retrain.py GROUPS [--run DIR] [--figures JSON] [--runs 1,3]
       [--compare]
       GROUPS: a groups.json, or the training folder or run folder that holds it;
       --runs: only these training runs (their numbers in groups.json); --compare: against the
       saved group_G.json beside groups.json
Exit status: 0 when every run reached done and every figure was read (a bit that failed to train
is a figure); 1 when a file is missing or garbled, the build fails or a run did not finish.
Cores: one for the Verilator build (its make runs one job), one for the simulation.
"""
from __future__ import annotations

import argparse
import json
import pathlib
import shutil
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for p in (ROOT, ROOT / "benches" / "logic", HERE):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

N_BITS = 8
# what a bit's training found, as train_case writes it, compared with a saved run (--compare)
COMPARED = ("vref", "trim_e", "trim_o", "strobe", "status_word", "win_vref_word",
            "win_trim_word", "win_strobe_word", "win_probe_word")


class RetrainError(RuntimeError):
    """A saved training that cannot be read, or a run that did not finish."""


def groups_path(arg):
    """groups.json from a path to it, to the training folder or to the run folder."""
    p = pathlib.Path(arg)
    for cand in (p, p / "groups.json", p / "training" / "groups.json"):
        if cand.is_file():
            return cand.resolve()
    raise RetrainError(f"no groups.json at {p}, {p / 'groups.json'} or "
                       f"{p / 'training' / 'groups.json'}")


def load_groups(path):
    """The saved configuration {figures, boost, out, groups}; raises on a garbled one, and on a
    sample model that vepod.mismatch.SampleRx does not read (one saved before the models held
    their CTLE's transfer at several vref codes among them)."""
    from vepod import mismatch as mm
    try:
        cfg = json.loads(pathlib.Path(path).read_text())
        groups = cfg["groups"]
        int(cfg["boost"])
        str(cfg["figures"])
        if not isinstance(groups, list) or not groups:
            raise ValueError("no training runs")
        for g, bits in enumerate(groups):
            if len(bits) != N_BITS:
                raise ValueError(f"run {g} has {len(bits)} bits, not {N_BITS}")
            for b in bits:
                if isinstance(b["seed"], bool) or not isinstance(b["seed"], int):
                    raise ValueError(f"run {g}: a seed that is not an integer: {b['seed']!r}")
                if not isinstance(b["rx"], dict):
                    raise ValueError(f"run {g}, seed {b['seed']}: no sample model")
                try:
                    mm.SampleRx.from_json(b["rx"])
                except mm.MismatchError as exc:
                    raise ValueError(f"run {g}, seed {b['seed']}: {exc}") from None
    except (ValueError, KeyError, TypeError) as e:
        raise RetrainError(f"{path}: not a saved training ({e})") from e
    return cfg


def config(cfg, out, figures=None, runs=None):
    """The configuration that train_case reads for this replay: the saved one with its output
    folder out, its figures (or the figures given) and only the runs asked for (all when None).
    Returns (configuration, the run numbers it holds, in its order)."""
    n = len(cfg["groups"])
    runs = list(range(n)) if runs is None else list(runs)
    if not runs or any(isinstance(g, bool) or not isinstance(g, int) or not 0 <= g < n
                       for g in runs) or len(set(runs)) != len(runs):
        raise RetrainError(f"runs {runs}: not distinct run numbers of 0..{n - 1}")
    fig = pathlib.Path(figures if figures is not None else cfg["figures"])
    if not fig.is_file():
        raise RetrainError(f"no block figures at {fig} (give --figures)")
    if figures is not None:
        # the corner of the saved figures, or of their file's name when they are gone or no
        # longer read (a file regenerated since the run)
        from vepod.model.figures import BlockFigures
        saved = pathlib.Path(cfg["figures"])
        try:
            want = BlockFigures.from_json(saved).corner
        except (OSError, ValueError):
            want = saved.stem
        got = BlockFigures.from_json(fig).corner
        if got != want:
            raise RetrainError(f"{fig} holds corner {got}, the saved training {want}")
    return ({"figures": str(fig.resolve()), "boost": int(cfg["boost"]), "out": str(out),
             "groups": [cfg["groups"][g] for g in runs]}, runs)


def run_groups(cfg_path, build, out, n_runs):
    """train_case on the configuration at cfg_path (its runs numbered 0..n_runs-1 there), on a
    Verilator build in build; what each run found (out/group_G.json), in order."""
    import harness
    try:
        runner = harness.build(build)
        ran, failed = harness._test(runner, build, "train_case", out / "sim",
                                    {"VEPOD_MISMATCH_GROUPS": cfg_path})
    except harness.HarnessError as exc:
        raise RetrainError(f"training: {exc}") from exc
    if failed:
        raise RetrainError(f"training: cases failed: {failed}; see {out / 'sim' / 'sim.log'}")
    if len(ran) != n_runs:
        raise RetrainError(f"training: {len(ran)} runs reported, {n_runs} planned")
    res = []
    for g in range(n_runs):
        p = out / f"group_{g}.json"
        if not p.is_file():
            raise RetrainError(f"training: run {g} wrote no {p}")
        res.append(json.loads(p.read_text()))
    return res


def summary(found, runs, groups, saved=None):
    """The figures of the replay: found[i] what run runs[i] found (train_case's file), groups the
    saved configuration's runs (their seeds), saved[i] the saved run's file or None. Returns
    (figures, failures: (run, bit, seed, reason, moves up, moves down), differing bits: (run,
    bit))."""
    figs = {"runs": len(found), "bits": 0, "train_failed_bits": 0, "train_probe_moves": 0,
            "train_moves_up_max": 0, "train_moves_dn_max": 0, "train_reset_to_done_max": 0}
    fails, differ, cen = [], [], []
    for i, (g, res) in enumerate(zip(runs, found)):
        if not res["status"].get("done"):
            raise RetrainError(f"training run {g}: the logic did not finish: {res['status']}")
        if len(res["bits"]) != N_BITS:
            raise RetrainError(f"training run {g}: {len(res['bits'])} bits reported")
        figs["train_reset_to_done_max"] = max(figs["train_reset_to_done_max"],
                                              int(res["reset_to_done"]))
        for k, b in enumerate(res["bits"]):
            seed = groups[g][k]["seed"]
            if int(b["seed"]) != seed:
                raise RetrainError(f"training run {g}, bit {k}: seed {b['seed']}, saved {seed}")
            figs["bits"] += 1
            mu, md = int(b["moves_up"]), int(b["moves_dn"])
            figs["train_probe_moves"] += mu + md
            figs["train_moves_up_max"] = max(figs["train_moves_up_max"], mu)
            figs["train_moves_dn_max"] = max(figs["train_moves_dn_max"], md)
            if int(b["result"]) != 2:
                figs["train_failed_bits"] += 1
                fails.append((g, k, seed, int(b["reason"]), mu, md))
                continue
            for key, ck in (("trim_e", "model_centre_e"), ("trim_o", "model_centre_o")):
                if b.get(ck) is not None:
                    cen.append(abs(int(b[key]) - float(b[ck])))
        if saved is not None and saved[i] is not None:
            for k in range(N_BITS):
                old = saved[i]["bits"][k]
                if any(old[key] != res["bits"][k][key] for key in COMPARED):
                    differ.append((g, k))
    if cen:
        figs["train_trim_off_centre_max_codes"] = max(cen)
    if saved is not None:
        figs["saved_differ_bits"] = len(differ)
    return figs, fails, differ


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("groups")
    ap.add_argument("--run", default=None)
    ap.add_argument("--figures", default=None)
    ap.add_argument("--runs", default="")
    ap.add_argument("--compare", action="store_true")
    a = ap.parse_args(argv)
    try:
        src = groups_path(a.groups)
        cfg = load_groups(src)
        runs = [int(x) for x in a.runs.split(",") if x] or None
        run = pathlib.Path(a.run) if a.run else ROOT / "build" / "runs" / "retrain"
        run = run.resolve()
        out = run / "training"
        if out.exists():
            shutil.rmtree(out)
        out.mkdir(parents=True)
        doc, runs = config(cfg, out, a.figures, runs)
        cfg_path = out / "groups.json"
        cfg_path.write_text(json.dumps(doc, indent=1))
        found = run_groups(cfg_path, run / "logic_build", out, len(runs))
        saved = None
        if a.compare:
            saved = []
            for g in runs:
                p = src.parent / f"group_{g}.json"
                saved.append(json.loads(p.read_text()) if p.is_file() else None)
            if any(s is None for s in saved):
                raise RetrainError(f"--compare: a saved group_G.json missing in {src.parent}")
        figs, fails, differ = summary(found, runs, cfg["groups"], saved)
    except (RetrainError, OSError, ValueError, KeyError) as e:
        print(f"retrain: {e}", file=sys.stderr)
        return 1
    for g, k, seed, reason, mu, md in fails:
        print(f"retrain: run {g} bit {k} (seed {seed}) failed: reason {reason}, moves "
              f"{mu} up, {md} down", file=sys.stderr)
    for g, k in differ:
        print(f"retrain: run {g} bit {k}: not as the saved run found", file=sys.stderr)
    for name, v in figs.items():
        print(f"{name} = {v:.6g}" if isinstance(v, float) else f"{name} = {v}")
    (run / "summary.json").write_text(json.dumps(
        {"source": str(src), "runs": runs, "figures": figs,
         "found": [{"run": g, "reset_to_done": r["reset_to_done"], "bits": r["bits"]}
                   for g, r in zip(runs, found)]}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
