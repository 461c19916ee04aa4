"""Running a deck that a test writes: ngspice in batch, one thread, in the test's own folder (a
helper module of the tests, not a test)."""
import os
import re
import subprocess

from vepod.bench import FATAL, parse_figures


def run_deck_text(folder, text, timeout=300):
    """(ok, figures, log) of the deck text run by ngspice in folder: ok when ngspice exits 0,
    prints no line that vepod.bench's FATAL matches, and prints `bench_end = 1`."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                       text=True, timeout=timeout)
    log = p.stdout + p.stderr
    ok = (p.returncode == 0 and not any(FATAL.search(l) for l in log.splitlines())
          and re.search(r"^bench_end\s*=\s*1", log, re.MULTILINE))
    return bool(ok), parse_figures(log), log


def joined(text):
    """A netlist's lines with its continuation lines (+) joined to the line before."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out
