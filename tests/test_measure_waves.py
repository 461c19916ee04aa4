"""read_wrdata on ngspice's own wrdata files (three layouts) and on garbled ones."""
import pathlib

import numpy as np
import pytest

from vepod.measure.waves import read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"

NAMES = ["v(clk)", "v(out)"]


@pytest.mark.parametrize("name", ["rc_paired.txt", "rc_paired_names.txt", "rc_single_names.txt"])
def test_three_layouts_agree(name):
    d = read_wrdata(CASES / name, NAMES)
    assert set(d) == {"time", "v(clk)", "v(out)"}
    t = d["time"]
    assert t.size == 421
    assert t[0] == 0.0 and t[-1] == pytest.approx(4.2e-9)
    assert np.allclose(np.diff(t), 10e-12)
    # the clock: 0 before its first edge at 0.2 ns, 1 V at 0.35 ns (on the flat top)
    clk = d["v(clk)"]
    assert clk[np.argmin(abs(t - 0.1e-9))] == 0.0
    assert clk[np.argmin(abs(t - 0.35e-9))] == pytest.approx(1.0)
    # the RC output lags: half way up the clock's edge it is still below the clock
    k = np.argmin(abs(t - 0.25e-9))
    assert clk[k] == pytest.approx(0.5)
    assert 0.3 < d["v(out)"][k] < 0.5


def test_header_selects_by_name_in_any_order():
    d = read_wrdata(CASES / "rc_single_names.txt", ["v(out)"])
    full = read_wrdata(CASES / "rc_paired.txt", NAMES)
    assert set(d) == {"time", "v(out)"}
    assert np.array_equal(d["v(out)"], full["v(out)"])
    swapped = read_wrdata(CASES / "rc_paired_names.txt", ["v(out)", "v(clk)"])
    assert np.array_equal(swapped["v(clk)"], full["v(clk)"])


def test_names_without_header_are_taken_in_order():
    # no header: the first name is the first pair, whatever it is called
    d = read_wrdata(CASES / "rc_paired.txt", ["a", "b"])
    full = read_wrdata(CASES / "rc_paired_names.txt", NAMES)
    assert np.array_equal(d["a"], full["v(clk)"])
    assert np.array_equal(d["b"], full["v(out)"])


@pytest.mark.parametrize("name, names, message", [
    ("no_such_file.txt", ["a", "b"], "no such file"),
    ("bad_short_row.txt", ["v(a)", "v(b)"], "columns"),
    ("bad_nonnumeric.txt", ["a", "b"], "not numeric"),
    ("bad_backwards.txt", ["a", "b"], "backwards"),
    ("bad_columns.txt", ["a", "b"], "fit neither"),
    ("bad_nan.txt", ["a", "b"], "non-finite"),
    ("bad_pair_time.txt", ["a", "b"], "time axis"),
    ("bad_empty.txt", ["a", "b"], "empty"),
    ("bad_header_only.txt", ["v(a)", "v(b)"], "no data rows"),
    ("rc_paired_names.txt", ["v(clk)", "v(missing)"], "no vector"),
    ("rc_paired.txt", ["a", "b", "c", "d"], "fit neither"),
    ("rc_paired.txt", [], "no vector names"),
])
def test_garbled_input_fails(name, names, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, names)
