"""PRBS7 reference, x^7 + x^6 + 1: the sequence that rtl/prbs7.sv produces.

b[n] = b[n-6] XOR b[n-7]. The seven bits before the first output bit are the generator's seed,
all ones by default, so the stream starts with the same bits as the RTL after reset; bit k of
the seed is b[-1-k], as state_q[k] in the RTL.
"""
from __future__ import annotations

import numpy as np

PERIOD = 127


def prbs7(n_bits: int, seed: int = 0x7F) -> np.ndarray:
    """The first n_bits of PRBS7 after a 7-bit seed (bit 0 of seed = b[-1], bit 6 = b[-7]).

    Returns an array of 0/1 (uint8). Raises ValueError for a negative count or a seed of zero,
    which would give the all-zero lock-up sequence.
    """
    if n_bits < 0:
        raise ValueError("n_bits must not be negative")
    if not 0 < seed < 128:
        raise ValueError("seed must be a non-zero 7-bit value")
    past = [(seed >> (6 - j)) & 1 for j in range(7)]  # past[j] = b[j-7]: bit 0 of seed is b[-1]
    seq = past[:]
    for _ in range(n_bits):
        seq.append(seq[-6] ^ seq[-7])
    return np.array(seq[7:], dtype=np.uint8)


def bytes_to_bits(byte_values) -> np.ndarray:
    """Serial order of the serialiser's input bytes: bit 0 (d0) of each byte first."""
    out = []
    for b in byte_values:
        if not 0 <= int(b) < 256:
            raise ValueError(f"not a byte: {b!r}")
        out.extend((int(b) >> k) & 1 for k in range(8))
    return np.array(out, dtype=np.uint8)


def bits_to_bytes(bits) -> list:
    """The serialiser's input bytes that send `bits` (0/1, a whole number of bytes) in serial
    order: the inverse of bytes_to_bits (bit 0, d0, of each byte first)."""
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0 or b.size % 8:
        raise ValueError(f"bits must be a non-empty whole number of bytes, got {b.size} bits")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be 0/1")
    w = b.astype(int).reshape(-1, 8) << np.arange(8)
    return [int(x) for x in w.sum(axis=1)]
