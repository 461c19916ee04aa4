#!/usr/bin/env python3
"""ZQ code sweep of the driver: run benches/driver_ron.sp at one corner, tabulate R against code, and
pick the first-cut codes.

Usage:  python3 scripts/zq_sweep.py [--corner tt|ss|ff] [--out CSV]

The bench prints, for each ZQ code c = 0..31, ron_pd_cNN (six pull-down legs), ron_pu_cNN (six
pull-up legs) and odt_cNN (four pull-up legs held on), in ohm, with the pad at VDDQ/2. c is the
active-high value of both codes: the pull-down legs take w = c, and the pull-up legs, whose code
enters active-low (the driver's un0..un4, the ODT legs' zn0..zn4), take un = 31 - c, so that
their column is read against u = c, the value the ZQ loop calibrates. This script
writes them to CSV (default docs/sweeps/zq_<corner>.csv), whose first line says what wrote it, and
picks the codes by the rule "the code whose six legs are nearest 40 ohm" (ties go to the lower
code): w from ron_pd, u from ron_pu; the ODT is read at the pull-up code u. It prints
    code_w = N  ron_pd_ohm = R  code_u = N  code_un = 31 - N  ron_pu_ohm = R  odt_ohm = R
and, for each side, whether 40 ohm lies inside the range that codes 0..31 span.
Exit status: 0 on success, 1 when the bench did not run to its end or its output is incomplete or
garbled, 2 for bad arguments.
"""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = "benches/driver_ron.sp"
TARGET_OHM = 40.0
NCODES = 32
LINE = re.compile(r"^(ron_pd|ron_pu|odt)_c(\d\d)\s*=\s*(\S+)\s*$")


def parse(text):
    """Tables {name: [R(code 0) .. R(code 31)]} from the bench's printed lines.

    Raises ValueError when a code is missing, repeated, out of range, or not a positive number."""
    tables = {k: [None] * NCODES for k in ("ron_pd", "ron_pu", "odt")}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if not m:
            continue
        name, code, value = m.group(1), int(m.group(2)), m.group(3)
        if code >= NCODES:
            raise ValueError(f"code {code} out of range 0..{NCODES - 1}: {line!r}")
        try:
            r = float(value)
        except ValueError:
            raise ValueError(f"not a number: {line!r}") from None
        if not r > 0 or r != r or r == float("inf"):
            raise ValueError(f"resistance must be positive and finite: {line!r}")
        if tables[name][code] is not None:
            raise ValueError(f"{name} code {code} given twice")
        tables[name][code] = r
    for name, vals in tables.items():
        missing = [c for c, v in enumerate(vals) if v is None]
        if missing:
            raise ValueError(f"{name}: no value for codes {missing}")
    return tables


def nearest(values, target=TARGET_OHM):
    """The code whose value is nearest target; a tie goes to the lower code."""
    if not values:
        raise ValueError("empty table")
    return min(range(len(values)), key=lambda c: (abs(values[c] - target), c))


def brackets(values, target=TARGET_OHM):
    """True when target lies between the table's smallest and largest value."""
    return min(values) <= target <= max(values)


def write_csv(path, corner, tables):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# written by scripts/zq_sweep.py from {BENCH} at corner {corner} (schematic, "
             "pad at VDDQ/2; six legs each way, ODT four pull-up legs; code = w = u, the "
             "pull-up legs driven with un = 31 - code)",
             "code,ron_pd_ohm,ron_pu_ohm,odt_ohm"]
    for c in range(NCODES):
        lines.append(f"{c},{tables['ron_pd'][c]:.4f},{tables['ron_pu'][c]:.4f},"
                     f"{tables['odt'][c]:.4f}")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    ap.add_argument("--out", type=pathlib.Path)
    a = ap.parse_args(argv)
    out = a.out or ROOT / "docs" / "sweeps" / f"zq_{a.corner}.csv"
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "runspice.py"), BENCH,
                          "--corner", a.corner], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        sys.stderr.write(run.stdout + run.stderr)
        print(f"zq_sweep: {BENCH} at {a.corner} did not run to its end", file=sys.stderr)
        return 1
    try:
        tables = parse(run.stdout)
    except ValueError as e:
        print(f"zq_sweep: bad bench output: {e}", file=sys.stderr)
        return 1
    write_csv(out, a.corner, tables)
    w = nearest(tables["ron_pd"])
    u = nearest(tables["ron_pu"])
    print(f"corner = {a.corner}")
    print(f"code_w = {w}")
    print(f"ron_pd_ohm = {tables['ron_pd'][w]:.3f}")
    print(f"code_u = {u}")
    print(f"code_un = {NCODES - 1 - u}")
    print(f"ron_pu_ohm = {tables['ron_pu'][u]:.3f}")
    print(f"odt_ohm = {tables['odt'][u]:.3f}")
    for name in ("ron_pd", "ron_pu"):
        v = tables[name]
        print(f"{name}_range_ohm = {min(v):.3f} .. {max(v):.3f} "
              f"({'brackets' if brackets(v) else 'misses'} {TARGET_OHM:g} ohm)")
    print(f"csv = {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
