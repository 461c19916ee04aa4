"""The data path's RTL against the PRBS7 reference: prbs7 into gear16to8, run in Icarus."""
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from vepod.prbs import PERIOD, bytes_to_bits, prbs7

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "prbs7.sv", ROOT / "rtl" / "gear16to8.sv", ROOT / "benches" / "lane" / "stim_tb.sv"]


def run_stim(tmp_path, words):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("Icarus Verilog (iverilog, vvp) is not on PATH")
    vvp = tmp_path / "stim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(p) for p in RTL], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp), f"+words={words}"], check=True,
                         capture_output=True, text=True).stdout
    return [int(l, 16) for l in out.splitlines() if re.fullmatch(r"[0-9a-f]{2}", l)]


def test_reference_is_prbs7():
    b = prbs7(3 * PERIOD)
    assert np.array_equal(b[:PERIOD], b[PERIOD:2 * PERIOD])   # period 127
    assert int(b[:PERIOD].sum()) == 64                         # 64 ones, 63 zeros a period
    assert not np.array_equal(b[:PERIOD], np.roll(b[:PERIOD], 1))
    # the recurrence itself, in both taps
    assert all(b[n] == b[n - 6] ^ b[n - 7] for n in range(7, 3 * PERIOD))


def test_reference_rejects_bad_input():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs7(-1)
    with pytest.raises(ValueError):
        bytes_to_bits([256])


def test_bytes_to_bits_order():
    # d0 is first in time: 0x01 gives a one first, 0x80 a one last
    assert list(bytes_to_bits([0x01])) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert list(bytes_to_bits([0x80])) == [0, 0, 0, 0, 0, 0, 0, 1]


def test_rtl_stream_is_prbs7(tmp_path):
    words = 20
    got = run_stim(tmp_path, words)
    assert len(got) == 3 + 2 * words  # one line a cycle: 3 lead cycles in reset, then the words
    bits = bytes_to_bits(got)
    ref = prbs7(len(bits))
    # the stream after the output register's reset bytes equals the reference from its first bit
    lead = next(i for i in range(0, 128, 8) if np.array_equal(bits[i:i + 64], ref[:64]))
    # seven zero bytes: 3 lead cycles, 1 more until the word clock is low, then gear16to8's reset
    # word (high half) and prbs7's reset word (two halves)
    assert lead == 56
    assert not bits[:lead].any()
    assert np.array_equal(bits[lead:], ref[:len(bits) - lead])
