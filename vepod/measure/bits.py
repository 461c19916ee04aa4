"""Compare a received bit stream with the one sent: find the latency, then count the errors.

Latency convention: the received stream lags the sent one by `latency` bits, so received bit
k + latency is sent bit k. The first `preamble` sent bits locate the stream; errors are counted
over the bits after them.
"""
from __future__ import annotations

import dataclasses
import numbers

import numpy as np


@dataclasses.dataclass(frozen=True)
class BitCount:
    """errors: bits that differ; compared: bits compared (both counts, after the preamble)."""
    errors: int
    compared: int


def _bits(name: str, x) -> np.ndarray:
    a = np.asarray(x)
    if a.ndim != 1:
        raise ValueError(f"{name} must be a 1-D sequence of bits")
    if a.size == 0:
        raise ValueError(f"{name} is empty")
    if a.dtype == bool:
        return a.astype(np.int8)
    if not np.issubdtype(a.dtype, np.number):
        raise ValueError(f"{name} is not numeric")
    bad = np.flatnonzero((a != 0) & (a != 1))
    if bad.size:
        raise ValueError(f"{name} is not binary: element {bad[0]} is {a[bad[0]]!r}")
    return a.astype(np.int8)


def _count(name: str, x, least: int) -> int:
    if isinstance(x, bool) or not isinstance(x, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {x!r}")
    if x < least:
        raise ValueError(f"{name} must be at least {least}, got {x}")
    return int(x)


def align(sent, received, preamble: int, max_latency: int) -> int:
    """The one latency L in 0..max_latency for which received[L:L+preamble] == sent[:preamble].

    Raises ValueError on non-binary input, on too few bits (sent shorter than the preamble, or
    received shorter than max_latency + preamble), when no latency fits, or when more than one
    does (the preamble is too short or too regular to locate the stream).
    """
    s = _bits("sent", sent)
    r = _bits("received", received)
    preamble = _count("preamble", preamble, 1)
    max_latency = _count("max_latency", max_latency, 0)
    if s.size < preamble:
        raise ValueError(f"too few sent bits: {s.size} for a preamble of {preamble}")
    if r.size < max_latency + preamble:
        raise ValueError(f"too few received bits: {r.size} for a preamble of {preamble} "
                         f"at latencies up to {max_latency}")
    fits = [lag for lag in range(max_latency + 1)
            if np.array_equal(r[lag:lag + preamble], s[:preamble])]
    if not fits:
        raise ValueError(f"no latency in 0..{max_latency} makes the first {preamble} bits agree")
    if len(fits) > 1:
        raise ValueError(f"latencies {fits} all make the first {preamble} bits agree")
    return fits[0]


def count(sent, received, latency: int, preamble: int) -> BitCount:
    """Errors over sent bits preamble .. n-1, n = min(len(sent), len(received) - latency).

    Raises ValueError on non-binary input, a negative latency or preamble, or no bit left to
    compare after the preamble.
    """
    s = _bits("sent", sent)
    r = _bits("received", received)
    latency = _count("latency", latency, 0)
    preamble = _count("preamble", preamble, 0)
    n = min(s.size, r.size - latency)
    if n - preamble < 1:
        raise ValueError(f"too few bits: {s.size} sent, {r.size} received at latency {latency} "
                         f"leave none after a preamble of {preamble}")
    diff = s[preamble:n] != r[preamble + latency:n + latency]
    return BitCount(errors=int(np.count_nonzero(diff)), compared=int(n - preamble))
