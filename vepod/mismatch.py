"""Threshold mismatch for the mismatch bench: seeded draws, per-sample copies of cells, the trip
search's decisions, and the offsets' statistics.

Draws. Each transistor of a cell instance gets a threshold shift d ~ N(0, vt_sigma), where d is the
change of |Vth| (positive: the device needs d more |Vgs| for the same current, nmos or pmos). The
standard normal deviate of a device is a function of (seed, instance, device name) alone:
    h = sha256(f"{seed}/{instance}/{device}") (device name in lower case)
    u1 = (first 8 bytes of h, big-endian, + 0.5) / 2**64,  u2 = the same of the next 8 bytes
    z = sqrt(-2 ln u1) cos(2 pi u2)                                        (Box-Muller)
so that a seed gives the same sample whatever the order of the netlist's lines, the count of other
devices, the Python or numpy version. The kit's OSDI BSIM-CMG takes the shift as the instance
parameter delvtrand with the opposite sign: delvtrand = +12 mV lowers |Vgs| at a fixed drain current
by 12.0 mV for nmos and pmos alike (checked by the mismatch bench at every run, its dvt check), so
the copy carries delvtrand = -d.

Copies. `sample_cells` takes the text of a netlist (the leaf cells as signoff's $SIGNOFF_NETLIST
holds them, or circuits/ by hand), and writes for each (instance, cell) asked a subcircuit named
<cell>_<tag> whose transistor lines (first word N..., a kit MOS model) carry delvtrand; everything
else is the cell's own text. Two instances of one cell (the two slicers) get two copies, each with
its own draws.

Decisions. A trial of the trip search clocks a slicer once with a static input and reads q and qb
after the decision: 1 when q is above 0.8 vdd and qb below 0.2 vdd, 0 the other way round; any other
pair (both high, both low, one mid-rail: a decision not made or not buffered) is a failed trial.
`replay` checks a logged binary search against those readings and gives the trip point (the
bracket's middle after the fixed count of halvings); a bracket that never moved from one of its
ends means that the trip point lies outside the range searched, and fails.
"""
from __future__ import annotations

import dataclasses
import hashlib
import math
import re

import numpy as np

MOS_MODEL = re.compile(r"^[np]mos_(rvt|lvt|slvt|sram)$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class MismatchError(ValueError):
    """A netlist, a log or a set of figures that the mismatch bench cannot use."""


# --- draws -----------------------------------------------------------------------------------------

def gauss(seed, instance, device) -> float:
    """The standard normal deviate of one device in one sample (module's text)."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MismatchError(f"seed must be a non-negative integer, got {seed!r}")
    h = hashlib.sha256(f"{seed}/{instance}/{device.lower()}".encode()).digest()
    u1 = (int.from_bytes(h[0:8], "big") + 0.5) / 2.0 ** 64
    u2 = (int.from_bytes(h[8:16], "big") + 0.5) / 2.0 ** 64
    return math.sqrt(-2.0 * math.log(u1)) * math.cos(2.0 * math.pi * u2)


# --- netlists --------------------------------------------------------------------------------------

def logical_lines(text):
    """The netlist's lines with continuation lines ('+ ...') joined to the line before."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(text):
    """{name (lower case): [lines from .subckt to .ends]} of every subcircuit in the text."""
    found, cur, name = {}, None, None
    for line in logical_lines(text):
        m = SUBCKT.match(line)
        if m:
            if cur is not None:
                raise MismatchError(f"subcircuit {m.group(1)} opens inside {name}")
            name, cur = m.group(1).lower(), [line]
            continue
        if cur is not None:
            cur.append(line)
            if ENDS.match(line):
                if name in found:
                    raise MismatchError(f"subcircuit {name} is defined twice")
                found[name] = cur
                cur, name = None, None
    if cur is not None:
        raise MismatchError(f"subcircuit {name} has no .ends")
    return found


def devices(lines):
    """[(device name, model)] of the transistor lines of a subcircuit's lines."""
    out = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "Xx":
            raise MismatchError(f"{lines[0].split()[1]} instantiates {words[0]}: only leaf cells "
                                f"can be copied with their draws")
        if words[0][0] in "Nn":
            model = words[5] if len(words) > 5 else ""
            if not MOS_MODEL.match(model):
                raise MismatchError(f"device {words[0]}: model {model!r} is not a kit MOS")
            if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
                raise MismatchError(f"device {words[0]} already carries delvtrand")
            out.append((words[0], model))
    return out


@dataclasses.dataclass(frozen=True)
class Draw:
    """One device's threshold shift d [V] (|Vth| up when positive) in one sample."""
    instance: str
    device: str
    model: str
    shift_v: float


def sample_cells(text, instances, seed, sigma_v, tag):
    """(text of the copies, [Draw]) for one sample.

    text      a netlist holding the leaf cells
    instances [(instance name, cell name)]: each becomes subcircuit <cell>_<instance>_<tag>
    seed      the sample's seed; sigma_v the threshold sigma [V] (0 gives a copy without shifts)
    """
    if not sigma_v >= 0 or not math.isfinite(sigma_v):
        raise MismatchError(f"sigma must be finite and >= 0, got {sigma_v!r}")
    cells = subckts(text)
    parts, draws = [], []
    for inst, cell in instances:
        lines = cells.get(cell.lower())
        if lines is None:
            raise MismatchError(f"the netlist holds no subcircuit {cell}")
        new = copy_name(cell, inst, tag)
        devs = dict(devices(lines))
        out = []
        for k, line in enumerate(lines):
            words = line.split()
            if k == 0:
                out.append(re.sub(r"(?i)^(\s*\.subckt\s+)\S+", lambda m: m.group(1) + new, line))
            elif k == len(lines) - 1:
                out.append(f".ends {new}")
            elif words and words[0] in devs:
                dv = f"{-sigma_v * gauss(seed, inst, words[0]):.9e}"    # as written
                draws.append(Draw(inst, words[0].lower(), devs[words[0]], -float(dv)))
                out.append(f"{line} delvtrand={dv}")
            else:
                out.append(line)
        parts.append(f"* {cell} as {inst}, seed {seed}, sigma {sigma_v:g} V "
                     f"({len(devs)} transistors, delvtrand = -shift)\n" + "\n".join(out))
    return "\n".join(parts) + "\n", draws


def copy_name(cell, instance, tag):
    return f"{cell}_{instance}_{tag}".lower()


# --- the trip search -------------------------------------------------------------------------------

TRIAL = re.compile(r"^trial\s+(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def decide(q, qb, vdd) -> int:
    """1 or 0 from one trial's q and qb [V] (module's text); raises on anything else."""
    try:
        q, qb, vdd = float(q), float(qb), float(vdd)
    except (TypeError, ValueError):
        raise MismatchError(f"a decision that is not a pair of numbers: q {q!r}, qb {qb!r}") from None
    if not (math.isfinite(q) and math.isfinite(qb) and vdd > 0):
        raise MismatchError(f"a decision that is not finite: q {q}, qb {qb}, vdd {vdd}")
    hi, lo = 0.8 * vdd, 0.2 * vdd
    if q > hi and qb < lo:
        return 1
    if q < lo and qb > hi:
        return 0
    raise MismatchError(f"no clear decision: q {q:.4g} V, qb {qb:.4g} V at vdd {vdd:.4g} V")


def parse_trials(log):
    """{search name: [(trial index, input [V], q, qb)]} of the log's `trial NAME K VIN Q QB` lines."""
    out = {}
    for line in log.splitlines():
        m = TRIAL.match(line.strip())
        if not m:
            continue
        name = m.group(1)
        try:
            kf, vin = float(m.group(2)), float(m.group(3))
        except ValueError:
            raise MismatchError(f"trial line with no index or input value: {line.strip()!r}") from None
        if not (math.isfinite(kf) and kf == int(kf) and kf >= 0):
            raise MismatchError(f"trial line with a bad index: {line.strip()!r}")
        k = int(kf)
        out.setdefault(name, []).append((k, vin, m.group(4), m.group(5)))
    return out


def replay(trials, lo, hi, n, vdd):
    """The trip point [V] from a logged search of n halvings of [lo, hi] (module's text).

    trials: [(k, vin, q, qb)] in order, k = 0..n-1; vin must be the bracket's middle at each step.
    Raises when a trial is missing, out of order, off the bracket, undecided, or when the bracket
    never left one of its ends (the trip point outside [lo, hi])."""
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi) or n < 1:
        raise MismatchError(f"bad search range [{lo}, {hi}] or count {n}")
    if len(trials) != n:
        raise MismatchError(f"{len(trials)} trials logged, expected {n}")
    a, b = float(lo), float(hi)
    # the log prints about 6 significant digits: a middle agrees to 1e-5 of the range's largest
    # end, far inside the last halving's step
    tol = 1e-5 * max(abs(lo), abs(hi)) + 1e-6 * (hi - lo)
    if tol > 0.1 * (hi - lo) / 2 ** n:
        raise MismatchError(f"{n} halvings of [{lo}, {hi}] are finer than the log's digits")
    for i, (k, vin, q, qb) in enumerate(trials):
        if k != i:
            raise MismatchError(f"trial {k} logged where trial {i} was due")
        mid = 0.5 * (a + b)
        if abs(vin - mid) > tol:
            raise MismatchError(f"trial {i} ran at {vin:.6g} V, the bracket's middle is {mid:.6g} V")
        if decide(q, qb, vdd):
            b = mid            # decided 1: the input is above the trip point
        else:
            a = mid
    if a == lo or b == hi:
        raise MismatchError(f"the trip point lies outside the range searched [{lo:.4g}, {hi:.4g}] V "
                            f"(every decision went one way)")
    return 0.5 * (a + b)


# --- the path to the pad ---------------------------------------------------------------------------

def refer_to_input(u, y, y_trip):
    """u where y(u) = y_trip, by linear interpolation of a DC transfer that rises strictly over its
    points (the CTLE: u = pad - vref, y = outp - outn). Raises outside the sweep or where y does not
    rise."""
    u = np.asarray(u, dtype=float)
    y = np.asarray(y, dtype=float)
    if u.ndim != 1 or u.shape != y.shape or u.size < 2:
        raise MismatchError("the transfer needs two arrays of one shape, two points at least")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(y))):
        raise MismatchError("the transfer holds a value that is not finite")
    if np.any(np.diff(u) <= 0):
        raise MismatchError("the transfer's input does not rise")
    if np.any(np.diff(y) <= 0):
        raise MismatchError("the transfer's output does not rise strictly: no inverse")
    if not y[0] <= y_trip <= y[-1]:
        raise MismatchError(f"{y_trip * 1e3:.3f} mV lies outside the transfer's output "
                            f"[{y[0] * 1e3:.3f}, {y[-1] * 1e3:.3f}] mV")
    return float(np.interp(y_trip, y, u))


def trim_scale(cm, cm_a, span_a, cm_b, span_b):
    """The trim's reach at common mode cm relative to its reach at cm_a: 1 at cm_a, span_b / span_a
    at cm_b, linear in cm between and beyond (spans: the trip point's change over the same codes,
    measured at the two common modes). Raises on equal common modes or a span that is not positive."""
    vals = [float(x) for x in (cm, cm_a, span_a, cm_b, span_b)]
    if not all(math.isfinite(x) for x in vals):
        raise MismatchError("trim_scale: a value that is not finite")
    if not (span_a > 0 and span_b > 0):
        raise MismatchError(f"trim_scale: spans must be positive, got {span_a}, {span_b}")
    if abs(cm_a - cm_b) < 1e-6:
        raise MismatchError("trim_scale: the two common modes must differ")
    return 1.0 + (cm - cm_a) * (span_b / span_a - 1.0) / (cm_b - cm_a)


# --- statistics ------------------------------------------------------------------------------------

def worst(values):
    """(index, value) of the value of largest magnitude; the first of equal magnitudes."""
    v = [float(x) for x in values]
    if not v:
        raise MismatchError("no values to pick a worst from")
    if not all(math.isfinite(x) for x in v):
        raise MismatchError("a value that is not finite")
    i = max(range(len(v)), key=lambda k: (abs(v[k]), -k))
    return i, v[i]


def spread(values):
    """{sigma, max_abs, mean, n} of offsets: sigma the sample standard deviation (n - 1) about the
    mean, max_abs the largest magnitude. Needs two values or more, all finite."""
    v = np.asarray([float(x) for x in values], dtype=float)
    if v.size < 2:
        raise MismatchError(f"a spread needs two values or more, got {v.size}")
    if not np.all(np.isfinite(v)):
        raise MismatchError("a value that is not finite")
    return {"sigma": float(np.std(v, ddof=1)), "max_abs": float(np.max(np.abs(v))),
            "mean": float(np.mean(v)), "n": int(v.size)}


def residuals(trained, reference):
    """{slicer: [trained[slicer][i] - reference[slicer][i]]}: each sample's threshold at its trained
    codes against the mismatch-free circuit's threshold at the codes that the same training found
    for it on the same bit (same slicer). Both hold one list a slicer, of one length."""
    out = {}
    if set(trained) != set(reference) or not trained:
        raise MismatchError(f"slicers differ: {sorted(trained)} against {sorted(reference)}")
    for k, vals in trained.items():
        vs = [float(x) for x in vals]
        rs = [float(x) for x in reference[k]]
        if not vs or len(vs) != len(rs):
            raise MismatchError(f"slicer {k}: {len(vs)} values against {len(rs)} references")
        if not all(math.isfinite(x) for x in vs + rs):
            raise MismatchError(f"slicer {k}: a value that is not finite")
        out[k] = [x - r for x, r in zip(vs, rs)]
    return out
