"""vepod/mismatch.py and the mismatch bench's own helpers: the draws, the per-sample copies of the
cells, the trip search's reading of a decision, the path to the pad, the residual and the spread."""
import importlib.util
import math
import pathlib
import statistics

import numpy as np
import pytest

from vepod import mismatch as mm

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch"
spec = importlib.util.spec_from_file_location("mismatch_bench",
                                              ROOT / "benches" / "mismatch" / "mismatch.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# --- draws -----------------------------------------------------------------------------------------

def test_gauss_repeats_and_depends_on_every_key():
    a = mm.gauss(3, "even", "Nin_p")
    assert a == mm.gauss(3, "even", "nin_p")          # device names in any case
    assert a != mm.gauss(4, "even", "Nin_p")
    assert a != mm.gauss(3, "odd", "Nin_p")
    assert a != mm.gauss(3, "even", "Nin_n")


def test_gauss_is_a_standard_normal():
    z = [mm.gauss(s, "x", f"n{k}") for s in range(1, 41) for k in range(100)]
    # 4000 deviates: the mean within 0.05 and the sigma within 4 % of 1 (a factor of 2 or a
    # uniform in place of a normal would fail); about 4.6 % beyond 2 sigma
    assert abs(statistics.fmean(z)) < 0.05
    assert abs(statistics.pstdev(z) - 1.0) < 0.04
    tail = sum(abs(x) > 2 for x in z) / len(z)
    assert 0.035 < tail < 0.058


def test_gauss_refuses_a_bad_seed():
    for bad in (-1, 1.5, True, "3"):
        with pytest.raises(mm.MismatchError):
            mm.gauss(bad, "x", "n")


# --- copies ----------------------------------------------------------------------------------------

def test_sample_cells_two_instances_get_their_own_draws():
    text = (CASES / "cells.sp").read_text()
    out, draws = mm.sample_cells(text, [("e", "pair"), ("o", "pair"), ("i", "inv")], 7, 0.012,
                                 "s07")
    subs = mm.subckts(out)
    assert set(subs) == {"pair_e_s07", "pair_o_s07", "inv_i_s07"}
    assert subs["pair_e_s07"][-1].strip() == ".ends pair_e_s07"
    # every transistor carries delvtrand = -shift, shift = sigma * gauss(seed, instance, device)
    got = {}
    for name, lines in subs.items():
        for line in lines:
            if line.split()[0][0] == "N":
                val = float(line.split("delvtrand=")[1])
                got[(name, line.split()[0].lower())] = val
    assert len(got) == 6 and len(draws) == 6
    for d in draws:
        name = f"{'pair' if d.instance in 'eo' else 'inv'}_{d.instance}_s07"
        assert d.shift_v == pytest.approx(0.012 * mm.gauss(7, d.instance, d.device), rel=1e-8)
        assert got[(name, d.device)] == -d.shift_v
    assert got[("pair_e_s07", "nin_p")] != got[("pair_o_s07", "nin_p")]
    # the continuation line was joined, and what is not a transistor is the cell's own text
    inv = "\n".join(subs["inv_i_s07"])
    assert "nfin={2*nf}" in inv and "Cw y vss {cwire}" in inv and ".param nf=2" in inv
    assert "Rl_p vdd outn 500" in "\n".join(subs["pair_o_s07"])


def test_sample_cells_same_seed_same_text():
    text = (CASES / "cells.sp").read_text()
    a, _ = mm.sample_cells(text, [("e", "pair")], 5, 0.012, "s05")
    b, _ = mm.sample_cells(text, [("e", "pair")], 5, 0.012, "s05")
    c, _ = mm.sample_cells(text, [("e", "pair")], 6, 0.012, "s05")
    assert a == b and a != c


def test_sample_cells_refuses_what_it_cannot_copy():
    text = (CASES / "cells.sp").read_text()
    with pytest.raises(mm.MismatchError, match="no subcircuit"):
        mm.sample_cells(text, [("x", "absent")], 1, 0.012, "s01")
    with pytest.raises(mm.MismatchError, match="only leaf cells"):
        mm.sample_cells(text, [("x", "parent")], 1, 0.012, "s01")
    with pytest.raises(mm.MismatchError, match="not a kit MOS"):
        mm.sample_cells(text, [("x", "odd")], 1, 0.012, "s01")
    with pytest.raises(mm.MismatchError):
        mm.sample_cells(text, [("x", "pair")], 1, float("nan"), "s01")
    twice = text + "\n.subckt pair a b\n.ends pair\n"
    with pytest.raises(mm.MismatchError, match="twice"):
        mm.sample_cells(twice, [("x", "pair")], 1, 0.012, "s01")
    again, _ = mm.sample_cells(text, [("x", "pair")], 1, 0.012, "s01")
    with pytest.raises(mm.MismatchError, match="already carries"):
        mm.sample_cells(again.replace("pair_x_s01", "pair"), [("y", "pair")], 1, 0.012, "s02")


# --- the trip search -------------------------------------------------------------------------------

VDD = 0.7


def test_decide_known_answers_and_garbled_pairs():
    assert mm.decide(0.699, 0.001, VDD) == 1
    assert mm.decide("-3.5e-03", "6.99e-01", VDD) == 0
    for q, qb in ((0.35, 0.35), (0.69, 0.69), (0.0, 0.0), (0.5, 0.0), ("nan", 0.7), ("x", 0.0)):
        with pytest.raises(mm.MismatchError):
            mm.decide(q, qb, VDD)


def search_log(name, trip, lo, hi, n):
    """A search's log as the deck writes it, for an ideal slicer of trip point `trip`."""
    lines, a, b = [], lo, hi
    for k in range(n):
        mid = 0.5 * (a + b)
        one = mid > trip
        lines.append(f"trial {name} {float(k):e} {mid:e} {0.699 if one else -0.0035:e} "
                     f"{0.001 if one else 0.699:e}")
        if one:
            b = mid
        else:
            a = mid
    return "\n".join(lines)


def test_replay_known_answer_both_signs():
    for trip in (0.0133, -0.0417):
        log = search_log("even", trip, -0.128, 0.128, 10)
        t = mm.parse_trials(log)["even"]
        got = mm.replay(t, -0.128, 0.128, 10, VDD)
        assert abs(got - trip) <= 0.256 / 2 ** 11 + 1e-12   # within half the last bracket


def test_replay_two_searches_in_one_log():
    log = search_log("even", 0.020, -0.128, 0.128, 10) + "\n" + search_log("odd", -0.020, -0.128,
                                                                           0.128, 10)
    t = mm.parse_trials(log)
    e = mm.replay(t["even"], -0.128, 0.128, 10, VDD)
    o = mm.replay(t["odd"], -0.128, 0.128, 10, VDD)
    assert e == pytest.approx(0.020, abs=2.5e-4) and o == pytest.approx(-0.020, abs=2.5e-4)


def test_replay_refuses_a_garbled_decision():
    t = mm.parse_trials((CASES / "trials_garbled.log").read_text())["even"]
    with pytest.raises(mm.MismatchError, match="no clear decision"):
        mm.replay(t, -0.128, 0.128, 4, VDD)


def test_replay_refuses_out_of_range_missing_and_off_bracket_trials():
    t = mm.parse_trials(search_log("even", 0.2, -0.128, 0.128, 8))["even"]
    with pytest.raises(mm.MismatchError, match="outside the range"):
        mm.replay(t, -0.128, 0.128, 8, VDD)
    t = mm.parse_trials(search_log("even", -0.2, -0.128, 0.128, 8))["even"]
    with pytest.raises(mm.MismatchError, match="outside the range"):
        mm.replay(t, -0.128, 0.128, 8, VDD)
    t = mm.parse_trials(search_log("even", 0.01, -0.128, 0.128, 8))["even"]
    with pytest.raises(mm.MismatchError, match="8 trials logged, expected 9"):
        mm.replay(t, -0.128, 0.128, 9, VDD)
    with pytest.raises(mm.MismatchError, match="middle"):
        mm.replay(t, -0.100, 0.128, 8, VDD)
    with pytest.raises(mm.MismatchError, match="logged where"):
        mm.replay(t[1:] + t[:1], -0.128, 0.128, 8, VDD)
    with pytest.raises(mm.MismatchError, match="index"):
        mm.parse_trials("trial even 1.5 0.0 0.7 0.0")


# --- the path to the pad ---------------------------------------------------------------------------

def test_refer_to_input_known_answer():
    u = np.linspace(-0.2, 0.2, 101)
    y = 0.6 * (u - 0.010)
    assert mm.refer_to_input(u, y, 0.030) == pytest.approx(0.060, abs=1e-12)
    assert mm.refer_to_input(u, y, -0.030) == pytest.approx(-0.040, abs=1e-12)


def test_refer_to_input_refuses_bad_transfers():
    u = np.linspace(-0.2, 0.2, 11)
    with pytest.raises(mm.MismatchError, match="outside"):
        mm.refer_to_input(u, 0.6 * u, 0.2)
    y = 0.6 * u
    y[5] = y[4]
    with pytest.raises(mm.MismatchError, match="rise strictly"):
        mm.refer_to_input(u, y, 0.0)
    with pytest.raises(mm.MismatchError, match="shape"):
        mm.refer_to_input(u, 0.6 * u[:-1], 0.0)
    y = 0.6 * u
    y[2] = math.nan
    with pytest.raises(mm.MismatchError, match="finite"):
        mm.refer_to_input(u, y, 0.0)


def test_pad_threshold_adds_vref():
    u = np.linspace(-0.2, 0.2, 101)
    ctle = (u, 0.6 * (u + 0.020), 0.58 + 0 * u)
    assert bench.pad_threshold(0.49, ctle, 0.0) == pytest.approx(0.470, abs=1e-12)


# --- statistics ------------------------------------------------------------------------------------

def test_worst_in_both_orders_and_by_magnitude():
    assert mm.worst([0.003, -0.009, 0.005]) == (1, -0.009)
    assert mm.worst([-0.009, 0.003, 0.005]) == (0, -0.009)
    assert mm.worst([0.005, 0.003, -0.009]) == (2, -0.009)
    assert mm.worst([0.004, -0.002]) == (0, 0.004)
    assert mm.worst([-0.002, 0.004]) == (1, 0.004)
    assert mm.worst([0.004, -0.004]) == (0, 0.004)          # equal magnitudes: the first
    with pytest.raises(mm.MismatchError):
        mm.worst([])
    with pytest.raises(mm.MismatchError):
        mm.worst([0.001, math.nan])


def test_spread_known_answer():
    s = mm.spread([0.010, -0.010, 0.010, -0.010])
    assert s["sigma"] == pytest.approx(0.010 * math.sqrt(4 / 3), rel=1e-12)
    assert s["max_abs"] == pytest.approx(0.010) and s["mean"] == pytest.approx(0.0)
    s = mm.spread([0.001, 0.002, 0.003, -0.020])
    assert s["max_abs"] == pytest.approx(0.020) and s["n"] == 4
    assert s["sigma"] == pytest.approx(statistics.stdev([0.001, 0.002, 0.003, -0.020]))
    with pytest.raises(mm.MismatchError):
        mm.spread([0.001])
    with pytest.raises(mm.MismatchError):
        mm.spread([0.001, math.inf])


def test_residuals_against_each_samples_reference():
    r = mm.residuals({"even": [0.512, 0.505], "odd": [0.500, 0.520]},
                     {"even": [0.510, 0.515], "odd": [0.510, 0.510]})
    assert r["even"] == pytest.approx([0.002, -0.010])
    assert r["odd"] == pytest.approx([-0.010, 0.010])
    with pytest.raises(mm.MismatchError):
        mm.residuals({"even": [0.5, 0.5]}, {"even": [0.5]})
    with pytest.raises(mm.MismatchError):
        mm.residuals({"even": [0.5]}, {"odd": [0.5]})
    with pytest.raises(mm.MismatchError):
        mm.residuals({"even": [math.nan]}, {"even": [0.5]})


# --- the bench's plan and codes --------------------------------------------------------------------

def test_bit_plan():
    plan = bench.bit_plan(20)
    assert plan[0] == [0] * 8
    assert [len(r) for r in plan] == [8, 8, 8, 8]
    assert plan[1] == list(range(1, 9)) and plan[2] == list(range(9, 17))
    assert plan[3] == [17, 18, 19, 20, 0, 0, 0, 0]
    assert sorted(s for r in plan for s in r if s) == list(range(1, 21))
    assert bench.bit_plan(16)[1:] == [list(range(1, 9)), list(range(9, 17))]


def test_trim_levels_sign_magnitude():
    assert bench.trim_levels(0) == [0, 0, 0, 0, 0, 0]
    assert bench.trim_levels(5) == [1, 0, 1, 0, 0, 1]
    assert bench.trim_levels(-5) == [1, 0, 1, 0, 0, 0]
    assert bench.trim_levels(-31) == [1, 1, 1, 1, 1, 0]
    assert bench.trim_levels(16) == [0, 0, 0, 0, 1, 1]
    for bad in (32, -32, 1.0, True):
        with pytest.raises(bench.MismatchBenchError):
            bench.trim_levels(bad)


def test_trim_scale_known_answers():
    # reach 60 mV at 0.58 V and 45 mV at 0.46 V: 0.75 there, linear between and beyond
    assert mm.trim_scale(0.58, 0.58, 0.060, 0.46, 0.045) == pytest.approx(1.0)
    assert mm.trim_scale(0.46, 0.58, 0.060, 0.46, 0.045) == pytest.approx(0.75)
    assert mm.trim_scale(0.52, 0.58, 0.060, 0.46, 0.045) == pytest.approx(0.875)
    assert mm.trim_scale(0.64, 0.58, 0.060, 0.46, 0.045) == pytest.approx(1.125)
    # the same with the two common modes given the other way round
    assert mm.trim_scale(0.46, 0.46, 0.045, 0.58, 0.060) == pytest.approx(1.0)
    assert mm.trim_scale(0.58, 0.46, 0.045, 0.58, 0.060) == pytest.approx(0.060 / 0.045)
    for bad in ((0.5, 0.58, 0.06, 0.58, 0.05), (0.5, 0.58, -0.06, 0.46, 0.05),
                (0.5, 0.58, 0.06, 0.46, math.nan)):
        with pytest.raises(mm.MismatchError):
            mm.trim_scale(*bad)
