"""Worst-case pattern files: the model's worst-case patterns that benches/lane/lane.py --patterns
sends on DQ, and the stream built from them.

A file is JSON:
    {"generated_by": "...", "cases": [CASE, ...]}
    CASE = {"name": str, "corner": str,
            "codes": {"u", "w", "boost", "vref", "trim_e", "trim_o", "strobe": int},
            "one": PATTERN, "zero": PATTERN}
    PATTERN = {"bits": [0/1, ...], "at": int, "initial": 0/1, "tau_s": float, "level_v": float}
a PATTERN being one of LaneModel.worst_patterns' records (vepod/model/lane.py): bits, the index
`at` in bits of the sampled bit, the bit held long before bits[0], the phase tau_s [s] after the
sampled bit's grid time at which the model's worst case lies, and the model's CTLE output there
(level_v [V], ideal rails). In `one` the sampled bit is a 1 (the 1 that sits lowest), in `zero` a
0 (the 0 that sits highest); the two share one phase (within TAU_TOL_S).

stream(cases) is DQ's stream: for each case its two patterns, the one whose initial bit is a 1
first (the model's lane holds DQ high before its first bit, and the transistor lane starts in the
DC state of the stream's first bit: with a 1 first, both hold the first pattern's initial level
since long), each after a lead of at least LEAD_BITS of its
`initial` bit, the first lead longer by start_bits (the lane settles over them,
as it does over the RTL's reset zeros in a PRBS run); each lead is lengthened to end its pattern
on a byte's boundary, and the stream ends with tail_bits or more of its last bit, to a byte's
boundary. A file that is missing, garbled or holds a pattern that breaks these rules fails
(ValueError).
"""
from __future__ import annotations

import dataclasses
import json
import math
import numbers
import pathlib
import typing

import numpy as np

from vepod.model.lane import WORST_UI
from vepod.model.settings import Codes

# each pattern's leading run of its initial bit: at least the worst case's memory (vepod/model/
# lane.py WORST_UI) and a byte, as the worst case holds that bit since long before the pattern's
# first, and the channel's tail of the bits before the run (the pattern before) has faded to a
# fraction of a millivolt by then
LEAD_BITS = WORST_UI + 8
TAU_TOL_S = 1e-14
CODE_KEYS = ("u", "w", "boost", "vref", "trim_e", "trim_o", "strobe")
KINDS = ("one", "zero")


class Pattern(typing.NamedTuple):
    bits: np.ndarray
    at: int
    initial: int
    tau_s: float
    level_v: float


class Case(typing.NamedTuple):
    name: str
    corner: str
    codes: dict
    one: Pattern
    zero: Pattern


class Mark(typing.NamedTuple):
    """A sampled bit in the stream: its case's index, kind ('one' or 'zero'), its index n in the
    stream, and the phase tau_s [s] of the model's worst case after its grid time."""
    case: int
    kind: str
    n: int
    tau_s: float


def _int(where, v, lo, hi):
    if isinstance(v, bool) or not isinstance(v, numbers.Integral) or not lo <= v <= hi:
        raise ValueError(f"{where} must be an integer in {lo}..{hi}, got {v!r}")
    return int(v)


def _real(where, v):
    if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v):
        raise ValueError(f"{where} must be a finite number, got {v!r}")
    return float(v)


def pattern_of(where, d, kind) -> Pattern:
    """A PATTERN (a mapping, or a record with the same fields) checked: bits of 0/1, at inside
    them, the sampled bit 1 in `one` and 0 in `zero`, initial 0/1, tau_s and level_v finite."""
    get = d.get if isinstance(d, dict) else (lambda k: getattr(d, k, None))
    missing = [k for k in Pattern._fields if get(k) is None]
    if missing:
        raise ValueError(f"{where}: missing {', '.join(missing)}")
    raw = get("bits")
    bits = np.asarray(raw.tolist() if isinstance(raw, np.ndarray) else raw, dtype=object)
    if bits.ndim != 1 or bits.size == 0 or not all(
            not isinstance(x, bool) and isinstance(x, numbers.Integral) and x in (0, 1)
            for x in bits):
        raise ValueError(f"{where}: bits must be a non-empty list of 0/1")
    bits = bits.astype(int)
    at = _int(f"{where}: at", get("at"), 0, bits.size - 1)
    want = 1 if kind == "one" else 0
    if bits[at] != want:
        raise ValueError(f"{where}: the sampled bit (bits[{at}]) is {bits[at]}, a `{kind}` "
                         f"pattern samples a {want}")
    return Pattern(bits=bits, at=at, initial=_int(f"{where}: initial", get("initial"), 0, 1),
                   tau_s=_real(f"{where}: tau_s", get("tau_s")),
                   level_v=_real(f"{where}: level_v", get("level_v")))


def case_of(where, d) -> Case:
    if not isinstance(d, dict):
        raise ValueError(f"{where}: a case must be an object")
    missing = [k for k in ("name", "corner", "codes") + KINDS if k not in d]
    if missing:
        raise ValueError(f"{where}: missing {', '.join(missing)}")
    if not isinstance(d["name"], str) or not d["name"] or not isinstance(d["corner"], str) \
            or not d["corner"]:
        raise ValueError(f"{where}: name and corner must be non-empty strings")
    c = d["codes"]
    if not isinstance(c, dict) or sorted(c) != sorted(CODE_KEYS):
        raise ValueError(f"{where}: codes must hold exactly {', '.join(CODE_KEYS)}")
    try:
        codes = dataclasses.asdict(Codes(**c))
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{where}: codes: {exc}") from None
    one = pattern_of(f"{where}: one", d["one"], "one")
    zero = pattern_of(f"{where}: zero", d["zero"], "zero")
    if abs(one.tau_s - zero.tau_s) > TAU_TOL_S:
        raise ValueError(f"{where}: one and zero lie at different phases ({one.tau_s!r} and "
                         f"{zero.tau_s!r} s); a case's two patterns share the worst case's phase")
    return Case(name=d["name"], corner=d["corner"], codes=codes, one=one, zero=zero)


def case_dict(name, corner, codes, one, zero) -> dict:
    """A CASE for the file from the model's two records (anything with the PATTERN fields)."""
    out = {"name": name, "corner": corner, "codes": {k: int(codes[k]) for k in CODE_KEYS}}
    for kind, r in (("one", one), ("zero", zero)):
        p = pattern_of(f"case {name}: {kind}", r, kind)
        out[kind] = {"bits": [int(x) for x in p.bits], "at": p.at, "initial": p.initial,
                     "tau_s": p.tau_s, "level_v": p.level_v}
    case_of(f"case {name}", out)
    return out


def write_file(path, cases, generated_by):
    """Write a pattern file of CASE dicts (case_dict); each is checked first."""
    for i, c in enumerate(cases):
        case_of(f"case {i}", c)
    if not cases:
        raise ValueError("a pattern file needs one case or more")
    p = pathlib.Path(path)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"generated_by": str(generated_by), "cases": list(cases)}, indent=1)
                 + "\n")


def read_file(path) -> list:
    """The cases of a pattern file (Case), checked; a missing or garbled file fails."""
    p = pathlib.Path(path)
    try:
        d = json.loads(p.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise ValueError(f"pattern file {p}: {exc}") from None
    if not isinstance(d, dict) or not isinstance(d.get("cases"), list) or not d["cases"]:
        raise ValueError(f"pattern file {p}: expected an object with a non-empty list `cases`")
    return [case_of(f"pattern file {p}, case {i}", c) for i, c in enumerate(d["cases"])]


def stream(cases, start_bits=0, tail_bits=0, lead_bits=LEAD_BITS) -> tuple:
    """(bits, marks): DQ's stream (np.ndarray of 0/1, a whole number of bytes) and a Mark for each
    pattern's sampled bit (module's text)."""
    for name, v in (("start_bits", start_bits), ("tail_bits", tail_bits)):
        _int(name, v, 0, 10**6)
    _int("lead_bits", lead_bits, LEAD_BITS, 10**6)
    if not cases:
        raise ValueError("no case to send")
    bits, marks = [], []
    for ci, case in enumerate(cases):
        for kind in sorted(KINDS, key=lambda k: -getattr(case, k).initial):
            p = getattr(case, kind)
            lead = lead_bits + (start_bits if not bits else 0)
            lead += (-(len(bits) + lead + p.bits.size)) % 8
            bits += [p.initial] * lead
            marks.append(Mark(case=ci, kind=kind, n=len(bits) + p.at, tau_s=p.tau_s))
            bits += [int(x) for x in p.bits]
    tail = tail_bits + (-(len(bits) + tail_bits)) % 8
    bits += [bits[-1]] * tail
    return np.array(bits, dtype=int), marks
