"""align and count on PRBS7 streams with known latency and known errors."""
import pathlib

import numpy as np
import pytest

from vepod.measure.bits import BitCount, align, count

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"


def prbs7():
    lines = [l for l in (CASES / "prbs7.txt").read_text().splitlines() if not l.startswith("#")]
    return np.array([int(c) for c in "".join(lines).strip()])


def test_prbs7_case_is_one_period():
    p = prbs7()
    assert p.size == 127 and p.sum() == 64
    # x^7 + x^6 + 1: every bit from the eighth on is the XOR of the bits 6 and 7 before it
    assert np.array_equal(p[7:], p[1:-6] ^ p[:-7])


def stream(latency, n_periods=3, head=(1, 0, 1, 1, 0, 0, 1)):
    """Sent: n_periods of PRBS7; received: `latency` junk bits (from head), then the sent ones."""
    sent = np.tile(prbs7(), n_periods)
    junk = np.resize(np.array(head), latency)
    return sent, np.concatenate([junk, sent])


@pytest.mark.parametrize("latency", [0, 1, 5, 12])
def test_align_finds_the_latency(latency):
    sent, received = stream(latency)
    assert align(sent, received, preamble=16, max_latency=16) == latency


def test_count_errors_first_and_last_bit_after_preamble():
    sent, received = stream(5)
    preamble = 16
    n = sent.size
    bad = received.copy()
    bad[5 + preamble] ^= 1          # the first bit compared
    bad[5 + n - 1] ^= 1             # the last bit compared
    bad[5 + 200] ^= 1
    bad[5 + 3] ^= 1                 # inside the preamble: not counted
    assert count(sent, received, 5, preamble) == BitCount(errors=0, compared=n - preamble)
    assert count(sent, bad, 5, preamble) == BitCount(errors=3, compared=n - preamble)
    # a wrong latency is not silently accepted: about half the bits differ
    wrong = count(sent, received, 6, preamble)
    assert 0.3 < wrong.errors / wrong.compared < 0.7


def test_count_stops_at_the_shorter_stream():
    sent, received = stream(4)
    c = count(sent, received[:-10], 4, 16)
    assert c.compared == sent.size - 10 - 16
    c = count(sent[:100], received, 4, 16)
    assert c == BitCount(errors=0, compared=100 - 16)


def test_align_fails_without_a_fit():
    sent, _ = stream(0)
    with pytest.raises(ValueError, match="no latency"):
        align(sent, np.zeros(sent.size, dtype=int), 16, 8)


def test_align_fails_on_two_fits():
    sent = np.tile([0, 1], 100)
    with pytest.raises(ValueError, match="latencies"):
        align(sent, sent, 8, 4)


@pytest.mark.parametrize("sent, received, message", [
    ([0, 1, 2, 1] * 10, [0, 1, 1, 1] * 10, "not binary"),
    ([0, 1, 0.5, 1] * 10, [0, 1, 1, 1] * 10, "not binary"),
    (["0", "1"] * 10, [0, 1] * 10, "not numeric"),
    ([0, 1] * 3, [0, 1] * 20, "too few sent"),
    ([0, 1, 1] * 10, [0, 1, 1] * 4, "too few received"),
    ([], [0, 1], "empty"),
])
def test_align_fails_on_bad_input(sent, received, message):
    with pytest.raises(ValueError, match=message):
        align(sent, received, 8, 8)


def test_count_fails_on_bad_input():
    sent, received = stream(3)
    with pytest.raises(ValueError, match="too few"):
        count(sent[:16], received, 3, 16)
    with pytest.raises(ValueError, match="at least 0"):
        count(sent, received, -1, 16)
    with pytest.raises(ValueError, match="integer"):
        count(sent, received, 1.5, 16)
    with pytest.raises(ValueError, match="not binary"):
        count(sent * 2, received, 3, 16)
