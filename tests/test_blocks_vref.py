"""benches/blocks/blocks.py's reading of vref_dc.sp's table (vref_table): 128 codes of vref/VDDQ.

Known answer: a table written as ngspice's wrdata writes it (code, vref, code, ratio, code,
current, one row a code) with the ratio (70 + code)/200 comes back as that ratio; a table that is
short, out of order, not monotonic (two codes swapped, either way round), outside 0 .. 1, garbled
or missing, or a run that did not solve every code, fails.
"""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import blocks  # noqa: E402

VDD = 0.7


def write_table(path, ratio, codes=None):
    codes = np.arange(len(ratio)) if codes is None else np.asarray(codes)
    lines = [f" {k:.6e}  {r * VDD:.9e}  {k:.6e}  {r:.9e}  {k:.6e}  {35e-6:.6e}"
             for k, r in zip(codes, ratio)]
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal():
    return (70 + np.arange(128)) / 200


def test_known_table_reads_back(tmp_path):
    p = write_table(tmp_path / "vref_dc.txt", ideal())
    got = blocks.vref_table(p, 128)
    assert len(got) == 128
    assert got[0] == pytest.approx(0.35, abs=1e-9)
    assert got[70] == pytest.approx(0.70, abs=1e-9)
    assert got[125] == pytest.approx(0.975, abs=1e-9)
    assert got[127] == pytest.approx(0.985, abs=1e-9)


@pytest.mark.parametrize("a,b", [(40, 41), (41, 40)])
def test_swapped_codes_are_not_monotonic(tmp_path, a, b):
    r = ideal()
    r[[a, b]] = r[[b, a]]
    p = write_table(tmp_path / "vref_dc.txt", r)
    with pytest.raises(blocks.BlocksError, match="monotonic"):
        blocks.vref_table(p, 128)


def test_a_flat_step_is_not_monotonic(tmp_path):
    r = ideal()
    r[64] = r[63]
    with pytest.raises(blocks.BlocksError, match="monotonic"):
        blocks.vref_table(write_table(tmp_path / "vref_dc.txt", r), 128)


def test_the_six_bit_table_fails(tmp_path):
    p = write_table(tmp_path / "vref_dc.txt", (110 + np.arange(64)) / 200)
    with pytest.raises(blocks.BlocksError, match="64 codes solved, expected 128"):
        blocks.vref_table(p, 64)
    with pytest.raises(blocks.BlocksError, match="64 rows, expected 128"):
        blocks.vref_table(p, 128)


def test_unsolved_codes_fail(tmp_path):
    p = write_table(tmp_path / "vref_dc.txt", ideal())
    with pytest.raises(blocks.BlocksError, match="127 codes solved"):
        blocks.vref_table(p, 127)


def test_rows_out_of_order_fail(tmp_path):
    codes = np.arange(128)
    codes[[3, 4]] = codes[[4, 3]]
    p = write_table(tmp_path / "vref_dc.txt", ideal(), codes)
    with pytest.raises(blocks.BlocksError, match="in order"):
        blocks.vref_table(p, 128)


def test_ratio_outside_the_rails_fails(tmp_path):
    r = ideal() * 2 - 0.5            # 0.2 .. 1.47: monotonic, but above VDDQ at the top
    with pytest.raises(blocks.BlocksError, match="outside"):
        blocks.vref_table(write_table(tmp_path / "vref_dc.txt", r), 128)


def test_garbled_or_missing_table_fails(tmp_path):
    p = tmp_path / "vref_dc.txt"
    p.write_text("vr ratio iq\nnot a number\n")
    with pytest.raises(blocks.BlocksError):
        blocks.vref_table(p, 128)
    with pytest.raises(blocks.BlocksError, match="missing"):
        blocks.vref_table(tmp_path / "absent.txt", 128)
