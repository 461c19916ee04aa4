"""scripts/wire_loads.py: the figures' reading and the margin that the wire-load report prints."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import wire_loads as W  # noqa: E402


def test_margin_max_and_min_and_both():
    assert W.margin([1.2], hi=1.5) == pytest.approx(0.3)
    assert W.margin([36.5], lo=36, hi=44) == pytest.approx(0.5)
    assert W.margin([43.0], lo=36, hi=44) == pytest.approx(1.0)
    # past the bound: negative, not its size
    assert W.margin([0.6], lo=0.4 + 0.3) == pytest.approx(-0.1)
    assert W.margin([2.0], hi=1.5) == pytest.approx(-0.5)


def test_margin_takes_the_worst_value_in_both_orders():
    assert W.margin([-3.5, -4.1], lo=-6) == pytest.approx(1.9)
    assert W.margin([-4.1, -3.5], lo=-6) == pytest.approx(1.9)
    assert W.worst([-3.5, -4.1], lo=-6) == -4.1
    assert W.worst([-4.1, -3.5], lo=-6) == -4.1
    assert W.worst([40.2, 43.0, 36.5], lo=36, hi=44) == 36.5
    assert W.worst([36.5, 43.0, 40.2], lo=36, hi=44) == 36.5


def test_margin_needs_a_value_and_a_bound():
    with pytest.raises(W.WireLoadError):
        W.margin([], hi=1)
    with pytest.raises(W.WireLoadError):
        W.margin([1.0])


def test_parse_figures_keeps_every_value_in_order():
    f = W.parse_figures("lane: note\nbit_errors = 0\nctle_dc_gain_db = -4.1\nctle_dc_gain_db = -4.09\n")
    assert f == {"bit_errors": [0.0], "ctle_dc_gain_db": [-4.1, -4.09]}


def test_parse_figures_garbled_fails():
    with pytest.raises(W.WireLoadError):
        W.parse_figures("ctle_eye_mv = 21o.3\n")
    with pytest.raises(W.WireLoadError):
        W.parse_figures("ctle_eye_mv = nan\n")


def test_codes_of_needs_every_code():
    figs = {f"code_{k}": [float(v)] for k, v in zip(W.CODE_KEYS, (15, 16, 3, 32, 3, -2, 19))}
    assert W.codes_of(figs) == "15,16,3,32,3,-2,19"
    del figs["code_vref"]
    with pytest.raises(W.WireLoadError):
        W.codes_of(figs)


def test_rows_are_the_transistor_benches():
    rows = W.load_rows()
    benches = {r["bench"] for r in rows}
    assert benches <= {"blocks", "lane", "mismatch"}
    assert any(r["name"] == "slicer_offset" for r in rows)
