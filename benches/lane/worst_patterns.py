#!/usr/bin/env python3
"""worst_patterns: the model's worst-case patterns through the transistor lane, set beside the
model's worst-case eye, for a fixed set of cases; writes docs/worst-patterns.md (generated).

For each case (CASES: bit 0's trained codes, the known answers of the logic on the committed
block figures (tests/cases/logic/known_answers.json, the model oracle), at tt at boost 0, 1 and 3
on the committed tt block figures, and at ss and ff on the mismatch bench's), the model
(vepod.model.lane.LaneModel on those figures and lane.toml's settings) gives its worst-case eye
(eye_pda: height and width, ideal rails) and the two patterns that set it at its best phase
(worst_patterns: the 1 that sits lowest, the 0 that sits highest); they are written to a pattern
file (vepod/patterns.py), and benches/lane/lane.py runs them through the transistor lane
(--patterns: each pattern in a run of its own from its initial bit held since forever, the state
that the model's worst case assumes; the neighbours held high, DQS running; no bit errors are
counted), in build/runs/worst-CASE (its runs in one/ and zero/), up to --jobs lane.py processes
at once (default: the machine's cores less 2, at least 1), each running its two ngspice runs one
after the other, single-threaded. Each case's figures and CPU seconds (ngspice's, and the whole
lane.py process's with its children) go into the report, with the date, the start and end times
(UTC) and the commit of the run. The check is one-sided: a case whose transistors open the
model's patterns no less than the model's worst case is "not refuted" (other patterns are not
tried), one whose transistors open less is listed as a miss. A run that fails (or prints a
garbled or missing figure) fails this script (exit 1); the report is still written, the case
listed among the failed runs with the run's own message.

Usage: python benches/lane/worst_patterns.py [--jobs N] [--cases NAME,...] [--report FILE]
(`make worst-patterns`; not part of CI: five lane.py processes, each two runs of 280 bits, 560
bits a case, an estimated 650 to 700 ngspice CPU seconds a case (not yet run; docs/notes/
lane-patterns-dc-start.md); before each pattern had its own run, a case was one run of 1,128 bits,
31 to 35 CPU minutes in the run of 2026-12-21 and 1,186 to 1,294 ngspice CPU seconds in the run
of 2026-12-22 02:49 to 03:32 UTC); the runs' results are kept in
build/runs/worst-patterns/results.json, and --report-only writes the report again from them (no
simulation; exit 1 if a run had failed), describing the runs as they were made (results of the
layout before, both patterns of a case in one stream, carry no `design` and are described as
such)
"""
from __future__ import annotations

import argparse
import datetime
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from vepod import patterns as PT     # noqa: E402

LANE = ROOT / "benches" / "lane" / "lane.py"
REPORT = ROOT / "docs" / "worst-patterns.md"
RUNS = ROOT / "build" / "runs"
RESULTS = RUNS / "worst-patterns" / "results.json"
TT_FIGURES = "tests/cases/model/figures_tt.json"
KNOWN = ROOT / "tests" / "cases" / "logic" / "known_answers.json"


def known_codes(corner, boost=None):
    """Bit 0's codes (u, w, boost, vref, trim_e, trim_o, strobe) that the logic finds on the
    committed block figures at `corner` (the known answers, the model oracle:
    benches/logic/known_answers.py), with the boost code replaced by `boost` when given."""
    a = json.loads(KNOWN.read_text())["answers"][corner]["model"]
    b0 = a["bits"][0]
    return (int(a["zq"]["u"]), int(a["zq"]["w"]), int(a["boost"] if boost is None else boost),
            int(b0["vref"]), int(b0["trim_e"]), int(b0["trim_o"]), int(b0["strobe"]))


# name, corner, codes (u, w, boost, vref, trim_e, trim_o, strobe), block figures: bit 0's trained
# codes at each corner, and at tt also at boost 0 and 1
CASES = [
    ("tt-boost0", "tt", known_codes("tt", 0), TT_FIGURES),
    ("tt-boost1", "tt", known_codes("tt", 1), TT_FIGURES),
    ("tt-boost3", "tt", known_codes("tt", 3), TT_FIGURES),
    ("ss", "ss", known_codes("ss"), "benches/mismatch/figures/ss.json"),
    ("ff", "ff", known_codes("ff"), "benches/mismatch/figures/ff.json"),
]
KEYS = ("u", "w", "boost", "vref", "trim_e", "trim_o", "strobe")
# the lane's figures that the report reads; each must be printed once as a number
NEEDED = ("pattern_open_mv", "pattern_open_at_model_tau_mv", "pattern_open_ui",
          "pattern_open_ui_clipped",
          "pattern_best_tau_ui", "model_tau_ps", "model_worst_mv", "model_worst_ui",
          "model_pattern_open_mv", "model_stream_open_mv", "pattern_not_refuted", "aggressors",
          "rate_gbps", "lane_cpu_s", "lane_bits_simulated", "lane_step_fell_back",
          "lane_decks", "lane_bits_simulated_one", "lane_bits_simulated_zero",
          "pattern_start_pad_v_one", "pattern_start_pad_v_zero")
# the runs' layout that the results come from: EACH_FROM_DC, each pattern in a run of its own from
# its held initial bit (lane.py --patterns now); ONE_STREAM, both patterns of a case in one run,
# the second after the first's tail (results without a `design`, before)
EACH_FROM_DC = "each-from-dc"
ONE_STREAM = "one-stream"


class WorstError(RuntimeError):
    pass


def parse_figures(text, needed=NEEDED):
    """The `name = number` lines of a lane run's output; each needed name exactly once."""
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)", line.strip())
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise WorstError(f"figure {m.group(1)}: {m.group(2)!r} is not a number") from None
        if m.group(1) in out:
            raise WorstError(f"figure {m.group(1)} printed twice")
        out[m.group(1)] = v
    missing = [k for k in needed if k not in out]
    if missing:
        raise WorstError(f"figures missing: {', '.join(missing)}")
    return out


def model_case(name, corner, codes, figures):
    """(case dict for the pattern file, the model's worst-case eye) of one case."""
    from vepod.model.figures import BlockFigures
    from vepod.model.lane import LaneModel
    from vepod.model.settings import Codes, LaneSettings
    fg = BlockFigures.from_json(ROOT / figures)
    if fg.corner != corner:
        raise WorstError(f"case {name}: {figures} holds corner {fg.corner}, not {corner}")
    c = Codes(*codes)
    lm = LaneModel(fg, LaneSettings.from_files())
    one, zero = lm.worst_patterns(c)
    return PT.case_dict(name, corner, dict(zip(KEYS, codes)), one, zero), lm.eye_pda(c)


def run_cases(cases, jobs, python):
    """Run lane.py --patterns for each prepared case, up to `jobs` at once. Returns
    {name: (exit status, CPU seconds of the whole process, its children included)}."""
    pending = list(cases)
    running = {}
    done = {}
    while pending or running:
        while pending and len(running) < jobs:
            cs = pending.pop(0)
            run = RUNS / f"worst-{cs['name']}"
            cmd = [python, str(LANE), "--corner", cs["corner"],
                   "--codes", ",".join(str(x) for x in cs["codes"]),
                   "--figures", cs["figures"], "--patterns", str(cs["file"]), "--run", str(run)]
            out = open(RUNS / f"worst-{cs['name']}.out", "w")
            err = open(RUNS / f"worst-{cs['name']}.err", "w")
            print(f"worst_patterns: {' '.join(cmd[1:])}", file=sys.stderr, flush=True)
            p = subprocess.Popen(cmd, cwd=ROOT, stdout=out, stderr=err, stdin=subprocess.DEVNULL)
            running[p.pid] = (cs["name"], p, out, err)
        pid, status, ru = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, p, out, err = running.pop(pid)
        p.returncode = os.waitstatus_to_exitcode(status)
        out.close()
        err.close()
        done[name] = (p.returncode, ru.ru_utime + ru.ru_stime)
        print(f"worst_patterns: {name} ended (exit {p.returncode}, "
              f"{ru.ru_utime + ru.ru_stime:.0f} CPU s)", file=sys.stderr, flush=True)
    return done


def last_error(name):
    """The last `lane: ` line of a case's stderr (its failure), the run folder's path taken out."""
    err = (RUNS / f"worst-{name}.err").read_text(errors="replace").replace("\r", "\n")
    lines = [l for l in err.splitlines() if l.startswith("lane: ") and "ngspice at" not in l]
    text = lines[-1][len("lane: "):] if lines else "no message"
    return text.replace(str(ROOT) + "/", "")


RUN_KEYS = ("date", "commit", "dirty", "design", "started", "ended")


def save_results(path, rows, failed, run):
    """The runs' results (the report's input) as JSON, so that --report-only renders it again;
    run: the run's record (RUN_KEYS: date, commit, dirty, design, started and ended, UTC)."""
    keep = [{k: (list(v) if isinstance(v, tuple) else str(v) if isinstance(v, pathlib.Path)
                 else v) for k, v in r.items()} for r in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({**{k: run.get(k) for k in RUN_KEYS}, "rows": keep,
                                "failed": [list(f) for f in failed]}, indent=1) + "\n")


def load_results(path):
    """(rows, failed, run) of a results file; a file without a design is ONE_STREAM's (the layout
    before), its start and end times None unless recorded. A missing or garbled file fails."""
    try:
        d = json.loads(pathlib.Path(path).read_text())
        run = {"date": d["date"], "commit": d["commit"], "dirty": d["dirty"],
               "design": d.get("design") or ONE_STREAM, "started": d.get("started"),
               "ended": d.get("ended")}
        rows, failed = d["rows"], [tuple(f) for f in d["failed"]]
        if not isinstance(rows, list) or run["design"] not in (EACH_FROM_DC, ONE_STREAM):
            raise ValueError("rows must be a list and design one of the layouts")
        return rows, failed, run
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise WorstError(f"results {path}: {exc}") from None


def git_state():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head, bool(dirty)


def bits_text(p):
    """A pattern's bits as text, its sampled bit in brackets, after its initial bit's run."""
    b = "".join(str(x) for x in p["bits"])
    return f"({p['initial']}...) {b[:p['at']]}[{b[p['at']]}]{b[p['at'] + 1:]}"


def not_refuted(f):
    """The lane's verdict of a case's figures: pattern_not_refuted (ONE_STREAM's results call it
    pattern_bound_ok), 1 when the transistors open the model's patterns no less than the model's
    worst case at their best phase."""
    for k in ("pattern_not_refuted", "pattern_bound_ok"):
        if k in f:
            return int(f[k]) == 1
    raise WorstError("a case's figures hold no pattern_not_refuted")


LAYOUT = {
    EACH_FROM_DC:
        "sends each of the two patterns in a run of its own, from the state that the model's "
        "worst case assumes: its initial bit held since forever (the run's operating point with "
        "the serialiser's inputs and latches at that bit, lane.py's hold_serialiser, and the "
        "tx pad checked to sit at that bit's level until the stream's first other bit, "
        "held_start), then a lead of a byte or more of that bit, the pattern and a byte or more "
        "of its last bit (vepod/patterns.py streams; the two runs of a case put their sampled "
        "bits at one index and are of one length), the neighbours held high and "
        "DQS running from both lines high",
    ONE_STREAM:
        "sends the two patterns on DQ in one run, the one whose initial bit is a 1 first, each "
        "after a lead of at least 264 bits of its initial bit (the worst case's memory of 256 UI "
        "and a byte), the neighbours held high and DQS running",
}
LAYOUT_NOTE = {
    EACH_FROM_DC: "",
    ONE_STREAM:
        " These figures are from the layout before: each case's second pattern followed the "
        "first's tail, which had not faded (the model's CTLE output after a step is still "
        "2.5 mV short of its DC level 264 UI on, 1.6 mV at 513 UI, tt: "
        "docs/notes/lane-patterns-dc-start.md), so the transistors' "
        "opening and the model's own waveform of that stream (the levels / stream column) are "
        "not of the state that the model's worst case assumes. The bench now runs each "
        "pattern from its DC state; `make worst-patterns` replaces these figures.",
}


def bits_line(r, design):
    """The simulated bits (and for EACH_FROM_DC each run's, and its tx pad at time 0)."""
    f = r["figures"]
    if design == ONE_STREAM:
        return f"{int(f['lane_bits_simulated'])} bits simulated in one run"
    return (f"{int(f['lane_bits_simulated'])} bits simulated in {int(f['lane_decks'])} runs "
            f"(one {int(f['lane_bits_simulated_one'])}, zero "
            f"{int(f['lane_bits_simulated_zero'])}), the tx pad at time 0 at "
            f"{f['pattern_start_pad_v_one']:.3f} V (one) and {f['pattern_start_pad_v_zero']:.3f} "
            f"V (zero)")


def report(rows, run, failed=()):
    """The report's text (module's text) from the cases' rows: each a dict with name, corner,
    codes, figures (the lane's), cpu_s (the process's), case (the pattern file's case); run, the
    run's record (RUN_KEYS; design EACH_FROM_DC or ONE_STREAM, started and ended UTC or None);
    failed, (name, corner, codes, reason, cpu_s) of each case whose run failed."""
    design = run.get("design") or ONE_STREAM
    if design not in LAYOUT:
        raise WorstError(f"unknown layout {design!r} of the runs")
    when = run["date"]
    if run.get("started") and run.get("ended"):
        when += f" from {run['started']} to {run['ended']} UTC"
    L = ["# Worst-case patterns through the transistor lane",
         "",
         "Generated file: written by benches/lane/worst_patterns.py (`make worst-patterns`); do "
         "not edit by hand, run it again.",
         "",
         f"Run on {when} at commit {run['commit']}"
         + (" (with uncommitted changes)" if run["dirty"] else "")
         + ". Each case's run folder is build/runs/worst-CASE.",
         "",
         "For each case the model (vepod/model, LaneModel on the case's block figures) gives its "
         "worst-case eye at the CTLE output with ideal rails (eye_pda: height and width) and the "
         "two patterns that set it at its best phase tau_s (worst_patterns: the 1 that sits "
         "lowest and the 0 that sits highest), each after its initial bit held since forever. "
         "The transistor schematic (benches/lane/lane.py "
         "--patterns: ngspice, the lane's whole transistor deck at the case's corner, no layout) "
         + LAYOUT[design] + ", and measures y1 - y0 at the CTLE output "
         "(v(xdram.xrx.op) - v(xdram.xrx.on)) at phases in ui/64 steps over 1 UI around tau_s (the sampled "
         "bit's own UI) after each sampled bit's grid time. No bit errors are counted in this "
         "mode." + LAYOUT_NOTE[design],
         "",
         "The check is one-sided: it runs the model's own two patterns, not every pattern, so "
         "where the transistors open them no less than the model's worst case, the worst case "
         "is not refuted (it is not shown that no pattern opens the transistors less); where they "
         "open them less, the case is a miss.",
         "",
         "Columns: the model's worst-case height and width; the transistors' opening of the "
         "model's patterns at its best phase and at the model's phase, the best phase against the "
         "model's (within the sampled bit's UI), and the width over which it stays open (>= where "
         "it is still open at an end of the UI searched: the patterns' bits before or after "
         "the sampled one differ the same way, so the span is cut there); the model's own "
         "y1 - y0 of these patterns at tau_s (its worst-case levels, and its waveform of the "
         "streams sent, ideal rails); the verdict at the transistors' best phase (lane.py's "
         "pattern_not_refuted: not refuted, or MISS where they open less than the model's worst "
         "case), whether they open no less than it at the model's phase too; and the CPU "
         "seconds of the case (ngspice's over its runs, and the whole lane.py process's).",
         "",
         "| case | corner | codes u,w,boost,vref,trim_e,trim_o,strobe | model worst (mV) | model "
         "worst (UI) | transistors at best phase (mV) | at model phase (mV) | best phase - model's "
         "(UI) | transistors open (UI) | model's y1 - y0 (mV): levels / stream | model's worst "
         "case at best phase | at model phase >= model | ngspice CPU s | process CPU s |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    misses, misses_at_model = [], []
    for r in rows:
        f = r["figures"]
        ok = not_refuted(f)
        ok_at_model = f["pattern_open_at_model_tau_mv"] >= f["model_worst_mv"]
        L.append(f"| {r['name']} | {r['corner']} | {','.join(str(x) for x in r['codes'])} | "
                 f"{f['model_worst_mv']:.1f} | {f['model_worst_ui']:.3f} | "
                 f"{f['pattern_open_mv']:.1f} | {f['pattern_open_at_model_tau_mv']:.1f} | "
                 f"{f['pattern_best_tau_ui']:+.3f} | "
                 f"{'>= ' if int(f['pattern_open_ui_clipped']) else ''}"
                 f"{f['pattern_open_ui']:.3f} | "
                 f"{f['model_pattern_open_mv']:.1f} / {f['model_stream_open_mv']:.1f} | "
                 f"{'not refuted' if ok else 'MISS'} | {'yes' if ok_at_model else 'no'} | "
                 f"{f['lane_cpu_s']:.0f} | {r['cpu_s']:.0f} |")
        if not ok:
            misses.append(r)
        elif not ok_at_model:
            misses_at_model.append(r)
    if failed:
        L += ["", "## Failed runs", "",
              "These cases' lane runs failed, so they have no transistor figures (this script "
              "exits 1):", ""]
        for name, corner, codes, why, cpu in failed:
            L.append(f"- {name} ({corner}, codes {','.join(str(x) for x in codes)}; {cpu:.0f} "
                     f"process CPU s): {why}")
    L += ["", "## Misses", ""]
    if not misses and failed:
        L.append("None among the runs that ended: in each the transistors open the model's "
                 "patterns no less than the model's worst case at their best phase, so the "
                 "worst case is not refuted there.")
    elif not misses:
        L.append("None: in every case the transistors open the model's patterns no less than "
                 "the model's worst case at their best phase, so the worst case is not refuted "
                 "on its own patterns.")
    for r in misses:
        f = r["figures"]
        L.append(f"- {r['name']} ({r['corner']}): the transistors open "
                 f"{f['pattern_open_mv']:.1f} mV at their best phase "
                 f"({f['pattern_open_at_model_tau_mv']:.1f} mV at the "
                 f"model's), {f['model_worst_mv'] - f['pattern_open_mv']:.1f} mV less than the "
                 f"model's worst case of {f['model_worst_mv']:.1f} mV.")
    if misses_at_model:
        L += ["", "Below the model's worst case at the model's own phase only (the transistors' "
              "best phase lies elsewhere):", ""]
    for r in misses_at_model:
        f = r["figures"]
        L.append(f"- {r['name']} ({r['corner']}): {f['pattern_open_at_model_tau_mv']:.1f} mV at "
                 f"the model's phase against its {f['model_worst_mv']:.1f} mV; "
                 f"{f['pattern_open_mv']:.1f} mV at the best phase, "
                 f"{f['pattern_best_tau_ui']:+.3f} UI from the model's.")
    L += ["", "## The patterns", "",
          "Each pattern as the model gives it: the initial bit held before it, then its bits, the "
          "sampled bit in brackets; tau_s the model's phase after the sampled bit's grid time.",
          ""]
    for r in rows:
        c = r["case"]
        L.append(f"- {r['name']}: tau_s = {c['one']['tau_s'] * 1e12:.2f} ps; one "
                 f"`{bits_text(c['one'])}`; zero `{bits_text(c['zero'])}`; "
                 f"{bits_line(r, design)}, aggressors "
                 f"{int(r['figures']['aggressors'])}, step fell back "
                 f"{int(r['figures']['lane_step_fell_back'])}")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 1) - 2))
    ap.add_argument("--cases", default=",".join(c[0] for c in CASES))
    ap.add_argument("--report", default=str(REPORT))
    ap.add_argument("--report-only", action="store_true",
                    help="write the report again from the last run's results (no simulation)")
    a = ap.parse_args(argv)
    if a.report_only:
        rows, failed, run = load_results(RESULTS)
        pathlib.Path(a.report).write_text(report(rows, run, failed))
        print(f"worst_patterns: wrote {a.report} from {RESULTS}", file=sys.stderr)
        return 1 if failed else 0
    if a.jobs < 1:
        raise WorstError("--jobs must be at least 1")
    names = [n for n in a.cases.split(",") if n]
    known = {c[0]: c for c in CASES}
    bad = [n for n in names if n not in known]
    if bad or not names:
        raise WorstError(f"unknown case(s) {', '.join(bad) or '(none given)'}; known: "
                         f"{', '.join(known)}")
    head, dirty = git_state()
    start = datetime.datetime.now(datetime.timezone.utc)
    RUNS.mkdir(parents=True, exist_ok=True)
    prepared = []
    for n in names:
        name, corner, codes, figures = known[n]
        case, eye = model_case(name, corner, codes, figures)
        path = RUNS / "worst-patterns" / f"{name}.json"
        PT.write_file(path, [case], "benches/lane/worst_patterns.py (generated)")
        print(f"worst_patterns: {name}: the model's worst case {eye.height * 1e3:.1f} mV, "
              f"{eye.width_ui:.3f} UI; patterns in {path}", file=sys.stderr, flush=True)
        prepared.append({"name": name, "corner": corner, "codes": codes, "figures": figures,
                         "file": path, "case": case})
    done = run_cases(prepared, a.jobs, sys.executable)
    rows, failed = [], []
    for cs in prepared:
        rc, cpu = done[cs["name"]]
        text = (RUNS / f"worst-{cs['name']}.out").read_text()
        try:
            if rc != 0:
                raise WorstError(f"lane.py exited {rc}: {last_error(cs['name'])}")
            figs = parse_figures(text)
        except WorstError as exc:
            failed.append((cs["name"], cs["corner"], cs["codes"], str(exc), cpu))
            continue
        rows.append({**cs, "figures": figs, "cpu_s": cpu})
    end = datetime.datetime.now(datetime.timezone.utc)
    run = {"date": start.strftime("%Y-%m-%d"), "commit": head, "dirty": dirty,
           "design": EACH_FROM_DC, "started": start.strftime("%H:%M"),
           "ended": end.strftime("%H:%M") if end.date() == start.date()
           else end.strftime("%Y-%m-%d %H:%M")}
    save_results(RESULTS, rows, failed, run)
    pathlib.Path(a.report).write_text(report(rows, run, failed))
    for r in rows:
        f = r["figures"]
        print(f"{r['name']}: model {f['model_worst_mv']:.1f} mV {f['model_worst_ui']:.3f} UI; "
              f"transistors {f['pattern_open_mv']:.1f} mV ({f['pattern_open_at_model_tau_mv']:.1f} "
              f"at the model's phase) {f['pattern_open_ui']:.3f} UI; the model's worst case "
              f"{'not refuted' if not_refuted(f) else 'MISSED'}; {f['lane_cpu_s']:.0f} "
              f"ngspice CPU s over {int(f['lane_decks'])} runs")
    print(f"worst_patterns: wrote {a.report}", file=sys.stderr)
    if failed:
        raise WorstError("runs failed (listed in the report): "
                         + "; ".join(f"{f[0]}: {f[3]}" for f in failed))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WorstError, ValueError, OSError, subprocess.CalledProcessError) as exc:
        print(f"worst_patterns: {exc}", file=sys.stderr)
        sys.exit(1)
