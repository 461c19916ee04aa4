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

streams(cases) are DQ's streams, one for each pattern, each sent in a lane run of its own
(benches/lane/lane.py --patterns): the pattern after a run-in of its `initial` bit, the run-in
START_BITS or more, and TAIL_BITS or more of its last bit after it, to a byte's boundary. The
model's worst case holds each pattern's initial bit since forever before its first bit
(LaneModel._worst: pda.worst_runs from the DC levels of a long run, and the whole chain's run of
the pattern after that bit held long); the lane run starts from its operating point with the
initial bit held (the serialiser's inputs at the stream's first byte, its latches set to the
initial bit: lane.py, hold_serialiser), so that every bit before the pattern's first is the
initial bit since forever, as in the model. Two patterns in one stream could not both start so:
the second would follow the first's tail, and the CTLE output's step is still 2.5 mV short of its
DC swing 264 UI after it and 1.6 mV at 513 UI (the model at tt; docs/notes/
lane-patterns-dc-start.md). The run-in is therefore only what the lane
needs besides: a whole first byte of the initial bit (the byte that the serialiser's inputs hold
at the operating point and before the data start). A case's two streams put their sampled bits
at one index n and have one length, so that the two runs differ in DQ's bits alone (the strobe,
the clocks and the neighbours the same at both sampled bits); n is the least index that leaves
both leads at least START_BITS long with the pattern that has the most bits from its sampled one
on ending on a byte's boundary. A pattern or case that breaks these rules fails (ValueError).
"""
from __future__ import annotations

import dataclasses
import json
import math
import numbers
import pathlib
import typing

import numpy as np

from vepod.model.settings import Codes

# a stream's run-in: at least one byte of the pattern's initial bit, the serialiser's first byte,
# which its inputs hold at the operating point and until the data start (the module's text); the
# bits before the pattern are all its initial bit, so a longer run-in changes nothing that the model
# holds (its worst case has no strobe; in the model the strobe's shift of DQ's CTLE output at tt,
# boost 0, stayed within 0.1 uV from 128 bits on, and a sampled bit lies about 258 bits in:
# docs/notes/lane-patterns-dc-start.md)
START_BITS = 8
# a stream's tail past its pattern: a byte; the pattern's own bits after its sampled one reach
# past the model's phase (pda.worst_runs' window ends a UI beyond the latest phase), and the
# phases read (half a UI either side of tau_s) must lie inside the run (the lane's measurement
# fails otherwise)
TAIL_BITS = 8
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


class Stream(typing.NamedTuple):
    """One pattern's stream, sent in a lane run of its own: its case's index, kind ('one' or
    'zero'), bits (np.ndarray of 0/1, a whole number of bytes, bits[0] the initial bit), initial
    (the bit that the run holds before bits[0], at its operating point), n (the index of the
    sampled bit in bits) and the phase tau_s [s] of the model's worst case after its grid time."""
    case: int
    kind: str
    bits: np.ndarray
    initial: int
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


def case_streams(case, index=0, start_bits=START_BITS, tail_bits=TAIL_BITS) -> tuple:
    """(one, zero): the Stream of each of a case's two patterns (the module's text); index, the
    case's index that the streams carry."""
    _int("start_bits", start_bits, START_BITS, 10**6)
    _int("tail_bits", tail_bits, 0, 10**6)
    _int("index", index, 0, 10**6)
    pats = (("one", case.one), ("zero", case.zero))
    after = max(p.bits.size - p.at for _, p in pats)        # the sampled bit and those after it
    n = max(start_bits + p.at for _, p in pats)
    n += (-(n + after)) % 8
    length = n + after + tail_bits
    length += (-length) % 8
    out = []
    for kind, p in pats:
        pattern_of(f"case {index}: {kind}", p, kind)     # a swapped or garbled record fails here
        start = n - p.at
        b = np.full(length, int(p.bits[-1]), dtype=int)
        b[:start] = p.initial
        b[start:start + p.bits.size] = p.bits
        if start < 8 or np.any(b[:8] != p.initial) or b[n] != (kind == "one"):
            raise ValueError(f"case {index}: the {kind} stream does not hold its pattern from its "
                             "held initial bit")
        out.append(Stream(case=index, kind=kind, bits=b, initial=p.initial, n=n, tau_s=p.tau_s))
    return tuple(out)


def streams(cases, start_bits=START_BITS, tail_bits=TAIL_BITS) -> list:
    """The Streams of every case's two patterns, case by case, `one` before `zero` (the module's
    text)."""
    if not cases:
        raise ValueError("no case to send")
    return [s for i, c in enumerate(cases) for s in case_streams(c, i, start_bits, tail_bits)]
