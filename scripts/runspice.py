#!/usr/bin/env python3
"""Run one ngspice bench by hand at one corner of the specification, in its own run folder.

Usage:  python3 scripts/runspice.py BENCH.sp [--corner tt|ss|ff] [--temp T] [--out DIR]
                                   [-D name=value ...]

The run folder (default build/runs/<bench>-<corner>, with --temp <bench>-<corner>-<T>c) receives:
  .spiceinit   one thread, ng_nomodcheck, the kit's BSIM-CMG OSDI model, the project root on sourcepath
  header.spice the corner: model card, .temp, and .param vdd rscale cscale cwire vt_sigma, taken from
               signoff/vepod.limits.toml, so that a deck run here sees what a signoff run gives it;
               --temp T (degrees C) replaces the corner's temperature and nothing else (a by-hand
               run at a temperature end of the part's range, 0 to 95 C, which is not a sign-off
               corner: the header's first line then names the corner and the temperature)
  the deck     copied unchanged; it includes header.spice and the circuit files it needs
A deck ends its .control block with `echo bench_end = 1`. The run fails (exit 1) when ngspice
exits non-zero, prints an error, aborts a transient, or never reaches that line, because ngspice
can stop early with exit code 0. Figures printed as `name = number` are echoed to stdout.
Exit status: 0 when the bench ran to its end, 1 otherwise, 2 for bad arguments.
"""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vepod.limits.toml"
MODEL_CARD = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
FATAL = re.compile(r"(^|\s)(error|aborted|timestep too small|singular matrix|"
                   r"no such (vector|node)|could not find|cannot find|unknown subckt)",
                   re.IGNORECASE)


def corner_of(name):
    """The [[corner]] table of that name from the specification's limits file."""
    with open(LIMITS, "rb") as f:
        spec = tomllib.load(f)
    for c in spec.get("corner", []):
        if c["name"] == name:
            return c
    raise SystemExit(f"runspice: no corner named {name!r} in {LIMITS}")


def write_run_folder(out, corner, extra, temp=None):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("runspice: PDK_ROOT is not set")
    osdi = pathlib.Path(pdk, "asap7/models/osdi/bsimcmg.osdi")
    card = pathlib.Path(pdk, "asap7/models/ngspice", MODEL_CARD[corner["process"]])
    for p in (osdi, card):
        if not p.is_file():
            raise SystemExit(f"runspice: missing kit file {p}")
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    params.update(extra)
    if temp is None:
        title = f"* {corner['name']} (written by scripts/runspice.py)"
        temp = corner["temp"]
    else:
        title = (f"* {corner['name']} at {temp:g} C in place of its {corner['temp']} C, by hand, "
                 "not a sign-off corner (written by scripts/runspice.py --temp)")
    lines = [title, f".include {card}", ".option seed=1", f".temp {temp:g}"]
    lines += [f".param {k}={v}" for k, v in params.items()]
    (out / "header.spice").write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck", type=pathlib.Path)
    ap.add_argument("--corner", default="tt", choices=sorted(MODEL_CARD))
    ap.add_argument("--temp", type=float,
                    help="temperature in C in place of the corner's (a by-hand run, not sign-off)")
    ap.add_argument("--out", type=pathlib.Path)
    ap.add_argument("-D", dest="defs", action="append", default=[],
                    help="extra .param name=value for header.spice")
    a = ap.parse_args(argv)
    if not a.deck.is_file():
        print(f"runspice: no deck {a.deck}", file=sys.stderr)
        return 2
    extra = {}
    for d in a.defs:
        if "=" not in d:
            print(f"runspice: -D wants name=value, got {d!r}", file=sys.stderr)
            return 2
        k, v = d.split("=", 1)
        extra[k] = v
    if a.temp is not None and not -55.0 <= a.temp <= 150.0:
        print(f"runspice: --temp {a.temp:g} is outside -55 to 150 C", file=sys.stderr)
        return 2
    corner = corner_of(a.corner)
    tag = a.corner if a.temp is None else f"{a.corner}-{a.temp:g}c"
    out = a.out or ROOT / "build" / "runs" / f"{a.deck.stem}-{tag}"
    write_run_folder(out, corner, extra, a.temp)
    deck = out / a.deck.name
    shutil.copyfile(a.deck, deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out))
    log = out / "run.log"
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=out, env=env,
                            stdout=f, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = [l for l in text.splitlines() if FATAL.search(l)]
    ended = re.search(r"^bench_end\s*=\s*1", text, re.MULTILINE)
    for l in text.splitlines():
        if re.match(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+", l):
            print(l.strip())
    if rc != 0 or bad or not ended:
        print(f"runspice: {a.deck} at {tag} did not run to its end (exit {rc}); "
              f"see {log}", file=sys.stderr)
        for l in bad[:10]:
            print("  " + l, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
