"""scripts/gen_trim_mid.py and rtl/trim_mid.sv: the trained trim as the edges' midpoint through
the trim's nominal trip curve; known answers on a straight and on a bent curve, garbled input,
the committed module against its generator, and the module in Icarus against the script's
arithmetic on every pair of codes."""
import json
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_trim_mid as g  # noqa: E402

CODES = np.arange(-64, 64)


def test_a_straight_curve_gives_the_code_midpoint_halves_away_from_0():
    table = g.deviation_table(1e-3 * 1.9 * CODES + 0.7e-3)
    assert table == [0] * 128
    assert g.trim_mid(-3, 4, table) == 1           # 0.5 -> 1
    assert g.trim_mid(-4, 3, table) == -1          # -0.5 -> -1
    assert g.trim_mid(-5, 5, table) == 0
    assert g.trim_mid(-49, 61, table) == 6
    assert g.trim_mid(-64, 63, table) == -1        # -0.5 -> -1


def _bent():
    """A line for |t| <= 16, then steps growing: t + 0.001 (|t| - 16)^2 sign(t) codes, 2 mV a
    code (D(-45) = -round(16 x 0.841) = -13, D(63) = round(16 x 2.209) = 35)."""
    extra = 0.001 * np.sign(CODES) * np.clip(np.abs(CODES) - 16, 0, None) ** 2
    return 2e-3 * (CODES + extra)


def test_a_bent_curve_known_answers():
    table = g.deviation_table(_bent())
    assert table[-45 + 64] == -13 and table[63 + 64] == 35 and table[0 + 64] == 0
    # 32 t* = 16 x 18 - 13 + 35 = 310: 9.69 -> 10, where the code midpoint is 9 (9.684 exactly)
    assert g.trim_mid(-45, 63, table) == 10
    # mirrored: -10
    assert g.trim_mid(-63, 45, table) == -10
    # the order of the edges matters not to the sum, but lo must be a code
    assert g.trim_mid(63, -45, table) == 10


def test_held_inside_the_range():
    table = [63] * 128
    assert g.trim_mid(63, 63, table) == 63         # 32 t* = 2016 + 126 -> 67, held at 63
    table = [-63] * 128
    assert g.trim_mid(-64, -64, table) == -64


@pytest.mark.parametrize("bad", ["short", "falls", "nan", "too_bent"])
def test_garbled_curves_fail(bad):
    trip = 1e-3 * 1.9 * CODES
    if bad == "short":
        trip = trip[:-1]
    elif bad == "falls":
        trip = trip.copy()
        trip[100] = trip[99]
    elif bad == "nan":
        trip = trip.copy()
        trip[5] = np.nan
    else:
        trip = 2e-3 * (CODES + 0.01 * np.sign(CODES) * np.clip(np.abs(CODES) - 16, 0, None) ** 2)
    with pytest.raises(ValueError):
        g.deviation_table(trip)


@pytest.mark.parametrize("lo, hi", [(-65, 0), (0, 64), (1.5, 3), (True, 3)])
def test_codes_outside_the_range_fail(lo, hi):
    with pytest.raises(ValueError):
        g.trim_mid(lo, hi, [0] * 128)


def test_a_missing_or_garbled_figures_file_fails(tmp_path):
    with pytest.raises(ValueError):
        g.load_table(tmp_path / "none.json")
    p = tmp_path / "f.json"
    p.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(ValueError):
        g.load_table(p)
    p.write_text("not json")
    with pytest.raises(ValueError):
        g.load_table(p)
    assert g.main(["--figures", str(tmp_path / "none.json"), "--out", str(tmp_path / "x.sv")]) == 1


def test_the_committed_module_is_its_generators():
    assert g.main(["--check"]) == 0


def test_the_module_in_icarus_on_every_pair(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("Icarus Verilog (iverilog, vvp) is not on PATH")
    vvp = tmp_path / "trim_mid_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "trim_mid_tb", "-o", str(vvp),
                    str(ROOT / "rtl" / "trim_mid.sv"),
                    str(ROOT / "benches" / "logic" / "trim_mid_tb.sv")],
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True,
                         text=True).stdout.splitlines()
    assert out.count("trim_mid_end = 1") == 1
    out = out[:out.index("trim_mid_end = 1")]
    table = g.load_table()
    rows = [tuple(int(v) for v in ln.split()) for ln in out]
    assert len(rows) == 128 * 128
    bad = [(lo, hi, t) for lo, hi, t in rows if t != g.trim_mid(lo, hi, table)]
    assert bad == [], f"{len(bad)} pairs differ, first {bad[:5]}"
    # the case that moved the design: edges -49..61 (code midpoint 6) give 7 on the tt curve
    assert (-49, 61, 7) in rows
