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


def test_trim_levels_twos_complement():
    # t0 first; t6 the sign (weight -64)
    assert bench.trim_levels(0) == [0, 0, 0, 0, 0, 0, 0]
    assert bench.trim_levels(5) == [1, 0, 1, 0, 0, 0, 0]
    assert bench.trim_levels(-5) == [1, 1, 0, 1, 1, 1, 1]       # 123
    assert bench.trim_levels(-1) == [1, 1, 1, 1, 1, 1, 1]
    assert bench.trim_levels(-64) == [0, 0, 0, 0, 0, 0, 1]
    assert bench.trim_levels(63) == [1, 1, 1, 1, 1, 1, 0]
    assert bench.trim_levels(16) == [0, 0, 0, 0, 1, 0, 0]
    for bad in (64, -65, 1.0, True):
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


# --- the model of a sample -------------------------------------------------------------------------

def _ideal_with_curve():
    """The idealised block set (unit-gain CTLE, 10 mV trim steps, ideal channel) with a linear
    DC transfer y = u on a grid of 401 points over +-400 mV."""
    import dataclasses
    from vepod.model.figures import BlockFigures
    fg = BlockFigures.from_json(ROOT / "tests" / "cases" / "model" / "figures_ideal.json")
    vin = tuple(float(x) for x in np.linspace(-0.4, 0.4, 401))
    return dataclasses.replace(fg, ctle_dc_vin_v=vin, ctle_dc_vout_v=(vin,) * 4)


FGI = _ideal_with_curve()
VIN = np.array(FGI.ctle_dc_vin_v)


CODES3 = (0, mm.VREF_RESET_CODE, mm.VREF_CODES - 1)


def _rx(shift=0.0, e=0.0, o=0.0, scale=1.0, vref=0.0, codes=CODES3):
    """A sample whose CTLE is the ideal one with an input offset `shift` (y = u - shift) at every
    vref code measured."""
    curve = tuple(float(x) for x in VIN - shift)
    return mm.SampleRx(codes, (curve,) * len(codes), e, o, scale, vref)


def _family(curves, e=0.0, o=0.0, scale=1.0, vref=0.0):
    """A sample measured at the codes of {code: y on VIN}."""
    codes = tuple(sorted(curves))
    return mm.SampleRx(codes, tuple(tuple(float(x) for x in curves[c]) for c in codes), e, o,
                       scale, vref)


def test_shift_curve_and_balance_known_answers():
    u = np.linspace(-0.1, 0.1, 21)
    y = 0.6 * (u - 0.02)
    s = mm.shift_curve(u, y, 0.01)                   # y(u - 0.01): 0.6 (u - 0.03)
    assert s == pytest.approx(0.6 * (u - 0.03), abs=1e-12)
    s = mm.shift_curve(u, y, -0.01)                  # beyond the end: along the end step
    assert s == pytest.approx(0.6 * (u - 0.01), abs=1e-12)
    assert mm.ctle_balance(u, y, 0.0) == pytest.approx((0.02, 0.6), abs=1e-12)
    assert mm.ctle_balance(u, y, 0.006) == pytest.approx((0.03, 0.6), abs=1e-12)
    with pytest.raises(mm.MismatchError):
        mm.ctle_balance(u, y, 0.2)


def test_vref_interp_known_answer():
    # gain 0.5 at vref 0.40 V, 0.7 at 0.50 V, both through 0 at u = 0; at 0.425 V (w = 0.25),
    # each read at the same pad voltage: 0.75 * 0.5 (u + 0.025) + 0.25 * 0.7 (u - 0.075)
    # = 0.55 u - 3.75 mV (at each u instead: 0.55 u; w the other way round: 0.65 u - 36.25 mV;
    # the shifts' sign swapped: 0.55 u + 3.75 mV)
    u = np.linspace(-0.2, 0.2, 201)
    y = mm.vref_interp(u, [0.40, 0.50], [0.5 * u, 0.7 * u], 0.425)
    inner = np.abs(u) <= 0.1
    assert y[inner] == pytest.approx((0.55 * u - 0.00375)[inner], abs=1e-12)
    assert y[100] == pytest.approx(-0.00375, abs=1e-12)
    # at a measured vref, its own curve; three vrefs: the two around x
    assert mm.vref_interp(u, [0.40, 0.50], [0.5 * u, 0.7 * u], 0.50) == pytest.approx(0.7 * u)
    y3 = mm.vref_interp(u, [0.30, 0.40, 0.50], [0.1 * u, 0.5 * u, 0.7 * u], 0.425)
    assert y3 == pytest.approx(y, abs=1e-12)


def test_vref_interp_exact_for_a_moved_curve_and_a_linear_one():
    # a compressed curve that moves along u with vref (y(u; x) = f(u + x - 0.45)): exact at
    # vrefs between the two measured; and one linear in vref at each pad voltage p = x + u,
    # y = a(p) + x b(p), also exact (the shifts 10 and 30 mV are whole steps of the grid)
    u = np.round(np.linspace(-0.4, 0.4, 401), 12)

    def f(v):
        return np.where(v < 0, v, 0.3 * v)

    xa, xb, x = 0.40, 0.44, 0.41
    y = mm.vref_interp(u, [xa, xb], [f(u + xa - 0.45), f(u + xb - 0.45)], x)
    inner = np.abs(u) <= 0.35
    assert y[inner] == pytest.approx(f(u + x - 0.45)[inner], abs=1e-12)

    def fam(xx):
        p = xx + u
        return 0.6 * (p - 0.5) + xx * 0.5 * (p - 0.5) ** 2

    y = mm.vref_interp(u, [xa, xb], [fam(xa), fam(xb)], x)
    assert y[inner] == pytest.approx(fam(x)[inner], abs=1e-12)


def test_vref_interp_refuses_garbled_input():
    u = np.linspace(-0.2, 0.2, 21)
    ok = [0.5 * u, 0.7 * u]
    with pytest.raises(mm.MismatchError, match="outside"):
        mm.vref_interp(u, [0.40, 0.50], ok, 0.51)
    with pytest.raises(mm.MismatchError, match="outside"):
        mm.vref_interp(u, [0.40, 0.50], ok, math.nan)
    with pytest.raises(mm.MismatchError, match="rise strictly"):
        mm.vref_interp(u, [0.50, 0.40], ok, 0.45)
    with pytest.raises(mm.MismatchError, match="two measured"):
        mm.vref_interp(u, [0.40], ok[:1], 0.40)
    with pytest.raises(mm.MismatchError, match="shape"):
        mm.vref_interp(u, [0.40, 0.50], [0.5 * u, 0.7 * u[:-1]], 0.45)
    with pytest.raises(mm.MismatchError, match="shape"):
        mm.vref_interp(u, [0.40, 0.50, 0.60], ok, 0.45)
    bad = 0.7 * u
    bad[3] = math.nan
    with pytest.raises(mm.MismatchError, match="finite"):
        mm.vref_interp(u, [0.40, 0.50], [0.5 * u, bad], 0.45)
    with pytest.raises(mm.MismatchError, match="rise"):
        mm.vref_interp(u[::-1], [0.40, 0.50], ok, 0.45)


def test_sample_figures_curve_table_and_offsets():
    m = mm.sample_figures(FGI, 3, _rx(0.05, 0.020, -0.010, 0.5))
    fs, off = m.fg, m.offsets
    assert m.boost == 3
    assert fs.ctle_dc_vout_v[3] == pytest.approx(tuple(VIN - 0.05), abs=1e-12)
    assert fs.ctle_dc_vout_v[0] == FGI.ctle_dc_vout_v[0]            # other codes untouched
    # the table scaled about trim 0, the slicers' trips at trim 0 as offsets against it
    assert fs.slicer_trip_v[64 + 4] == pytest.approx(0.5 * 0.040)
    assert fs.slicer_trip_v[64 - 8] == pytest.approx(-0.5 * 0.080)
    assert off.even == pytest.approx((0.020,)) and off.odd == pytest.approx((-0.010,))
    assert off.ctle == (0.0,)
    # a vref 10 mV high: the stage sees u - 0.01 for the model's u, at every code
    m = mm.sample_figures(FGI, 3, _rx(0.0, vref=0.010))
    assert np.array(m.fg.ctle_dc_vout_v[3])[200] == pytest.approx(-0.010, abs=1e-12)
    for code in (0, 33, 70, 127):
        assert m.curve(code).vout[200] == pytest.approx(-0.010, abs=1e-12)


def test_sample_model_curve_between_the_codes_measured():
    # offsets 0 at codes 0 and 70, 40 mV at code 110, 20 mV again at 127: at code 90 (w = 0.5 on
    # the figures' vref) 20 mV, at 80 10 mV, at 35 none, at 118 (w = 8/17 from 110) 30.59 mV
    m = mm.sample_figures(FGI, 3, _family({0: VIN, 70: VIN, 110: VIN - 0.040, 127: VIN - 0.020}))
    for code, s in ((90, 0.020), (80, 0.010), (35, 0.0), (110, 0.040),
                    (118, 0.040 - 0.020 * 8 / 17)):
        assert m.curve(code).vout[150:251] == pytest.approx(VIN[150:251] - s, abs=1e-12)
    # the reset code's curve is the one measured there, and the figures carry it
    assert m.curve(70).vout == pytest.approx(VIN, abs=1e-12)
    assert m.fg.ctle_dc_vout_v[3] == pytest.approx(tuple(VIN), abs=1e-12)
    for bad in (-1, 128, 70.0, True):
        with pytest.raises(mm.MismatchError):
            m.curve(bad)


def test_model_pad_known_answers():
    m = mm.sample_figures(FGI, 3, _rx(0.05, 0.020, -0.010, 0.5))
    v70 = FGI.vref_frac[70] * FGI.vdd
    # even at trim 0: y = 0.020 at u = 0.070; at trim +4: 0.020 + 0.020, u = 0.090
    assert mm.model_pad(m, "even", 70, 0) == pytest.approx(v70 + 0.070, abs=1e-9)
    assert mm.model_pad(m, "even", 70, 4) == pytest.approx(v70 + 0.090, abs=1e-9)
    # odd at trim -6: y = -0.010 - 0.030, u = 0.010
    assert mm.model_pad(m, "odd", 70, -6) == pytest.approx(v70 + 0.010, abs=1e-9)
    # the curve at the code asked: 40 mV of offset at code 110, 20 at code 90
    m = mm.sample_figures(FGI, 3, _family({0: VIN, 70: VIN, 110: VIN - 0.040, 127: VIN}))
    v90 = FGI.vref_frac[90] * FGI.vdd
    assert mm.model_pad(m, "even", 90, 0) == pytest.approx(v90 + 0.020, abs=1e-9)
    assert mm.model_pad(m, "odd", 70, 0) == pytest.approx(v70, abs=1e-9)
    with pytest.raises(mm.MismatchError, match="outside"):
        m = mm.sample_figures(FGI, 3, _rx(0.0, 0.39, 0.0, 1.0))
        mm.model_pad(m, "even", 70, 63)


def test_sample_figures_refuses_garbled_models():
    import dataclasses
    ok = tuple(float(x) for x in VIN)
    flat = tuple(float(x) for x in np.r_[VIN[:200], VIN[199:400]])
    nan = tuple(float(x) for x in np.r_[VIN[:-1], np.nan])
    for bad in (mm.SampleRx(CODES3, (ok, tuple(VIN[:-1]), ok), 0.0, 0.0, 1.0),  # off the grid
                mm.SampleRx(CODES3, (ok, ok, flat), 0.0, 0.0, 1.0),            # flat at one code
                mm.SampleRx(CODES3, (nan, ok, ok), 0.0, 0.0, 1.0),
                mm.SampleRx(CODES3, (ok, ok), 0.0, 0.0, 1.0),                  # a curve missing
                mm.SampleRx(CODES3, (ok, ok, ok, ok), 0.0, 0.0, 1.0),
                mm.SampleRx(CODES3, (ok, ok, ()), 0.0, 0.0, 1.0),
                mm.SampleRx((), (), 0.0, 0.0, 1.0),
                mm.SampleRx((70,), (ok,), 0.0, 0.0, 1.0),                      # one code
                mm.SampleRx(CODES3, (ok, ok, ok), 0.0, math.inf, 1.0),
                _rx(codes=(0, 70, 120)), _rx(codes=(10, 70, 127)),             # short of 0..127
                _rx(codes=(0, 60, 127)),                                       # no reset code
                _rx(codes=(0, 70, 70, 127)), _rx(codes=(0, 127, 70)),
                _rx(codes=(0, 70, 128)), _rx(codes=(0.0, 70, 127)),
                _rx(scale=0.0), _rx(scale=-1.0), _rx(vref=0.5)):
        with pytest.raises(mm.MismatchError):
            mm.sample_figures(FGI, 3, bad)
    with pytest.raises(mm.MismatchError, match="no CTLE DC"):
        mm.sample_figures(dataclasses.replace(FGI, ctle_dc_vin_v=(), ctle_dc_vout_v=()), 3, _rx())
    with pytest.raises(mm.MismatchError):
        mm.sample_figures(FGI, 4, _rx())
    rx = _rx(0.01, 0.002, -0.003, 0.9, 0.001)
    assert mm.SampleRx.from_json(rx.to_json()) == rx
    # a saved model with an entry missing or garbled, or of one code (the form before the
    # models held several: one curve, no codes)
    old = {"vout_v": list(ok), "trip0_e_v": 0.0, "trip0_o_v": 0.0, "scale": 1.0,
           "vref_shift_v": 0.0}
    good = rx.to_json()
    for bad in (old, {**old, "codes": [70]}, {**good, "codes": [0, 70.5, 127]},
                {**good, "codes": [0, True, 127]}, {**good, "vout_v": [[0.0, "x"]]},
                {**good, "codes": "0,70,127"},
                {k: v for k, v in good.items() if k != "vout_v"},
                {k: v for k, v in good.items() if k != "trip0_o_v"}):
        with pytest.raises(mm.MismatchError, match="missing or bad"):
            mm.SampleRx.from_json(bad)


def _base_ideal():
    from vepod.model.channel import ChannelSpec
    from vepod.model.lane import LaneModel
    from vepod.model.loop import LoopModel
    from vepod.model.receiver import Offsets
    none = Offsets(ctle=(0.0,) * 8, even=(0.0,) * 8, odd=(0.0,) * 8)
    return LoopModel(LaneModel(FGI, channel=ChannelSpec(kind="ideal")), 15, 15, 3, none)


BASE = _base_ideal()


def test_sample_loop_bits_take_their_own_samples():
    from vepod.prbs import prbs7
    sl = mm.SampleLoop(BASE, [mm.sample_figures(FGI, 3, _rx()),
                              mm.sample_figures(FGI, 3, _rx(0.05, 0.020, -0.010, 0.5)),
                              mm.sample_figures(FGI, 3, _rx(-0.05, -0.010, 0.020, 2.0))])
    assert sl.n_bits == 3 and sl.latency_bits == BASE.latency_bits
    assert sl.base.weights.sum() == pytest.approx(1.0, abs=1e-12)   # the taps and their rest
    bits = list(np.tile(prbs7(127).astype(int), 2)[:160])
    # a linear chain: the mismatch-free sample decides as the base model's bit 0
    for args in ((70, 0, 0, 16), (70, 12, -7, 16), (80, -3, 5, 18), (70, 0, 0, 4)):
        assert list(sl.rx_word(0, bits, *args)) == list(BASE.rx_word(0, bits, *args))
    c0e = BASE.centre_trim(0, 0, 70, 16)
    c0o = BASE.centre_trim(0, 1, 70, 16)
    assert sl.centre_trim(0, 0, 70, 16) == pytest.approx(c0e, abs=1e-3)
    # bit 1: y = u - 50 mV, trips +20 / -10 mV, steps halved: the centre y_c - 50 mV is met at
    # trim (y_c - 0.070) / 0.005 (even) and (y_c - 0.040) / 0.005 (odd), y_c = 0.01 c0
    assert sl.centre_trim(1, 0, 70, 16) == pytest.approx(2 * c0e - 14, abs=1e-3)
    assert sl.centre_trim(1, 1, 70, 16) == pytest.approx(2 * c0o - 8, abs=1e-3)
    # bit 2, the other way round: y = u + 50 mV, trips -10 / +20 mV, steps doubled
    assert sl.centre_trim(2, 0, 70, 16) == pytest.approx(0.5 * c0e + 3, abs=1e-3)
    assert sl.centre_trim(2, 1, 70, 16) == pytest.approx(0.5 * c0o + 1.5, abs=1e-3)
    # bit 1's even threshold at trim +31 lies 175 mV above the eye's centre: all 0 there, while
    # its odd slicer keeps deciding at trim -8 (40 mV above, 35 mV below: its centre)
    q = sl.rx_word(1, bits, 70, 31, -8, 16)
    L = sl.latency_bits
    assert list(q[0::2]) == [0] * 8
    assert list(q[1::2]) == bits[160 - 16 - L:160 - L][1::2]
    with pytest.raises(ValueError):
        sl.rx_word(3, bits, 70, 0, 0, 16)
    with pytest.raises(ValueError):
        sl.rx_word(0, bits[:150], 70, 0, 0, 16)
    with pytest.raises(mm.MismatchError):
        mm.SampleLoop(BASE, [])


def test_sample_loop_takes_the_curve_at_each_instant():
    # one side compressed (y = u below 0, 0.3 u above): on the ideal, matched channel the pad
    # sits at vref +-210 mV at the eye's centre, so the levels are +63 and -210 mV and the
    # centre -73.5 mV, trim -7.35 (10 mV steps), whatever the transitions before
    vout = tuple(float(u if u < 0 else 0.3 * u) for u in VIN)
    sl = mm.SampleLoop(BASE, [mm.sample_figures(FGI, 3, _family({0: vout, 70: vout,
                                                                127: vout}))])
    from vepod.model.settings import Codes
    strobe = int(round(16 - BASE.lane.sampling(Codes(15, 15, 3, 70, 0, 0, 16))["d_e"]
                       * BASE.lane.ui / 3e-12))
    y1, y0 = sl.levels(0, "even", 70, strobe)
    assert np.max(y0) == pytest.approx(-0.210, abs=2e-3)
    assert np.min(y1) == pytest.approx(0.063, abs=2e-3)
    assert sl.centre_trim(0, "odd", 70, strobe) == pytest.approx(-7.35, abs=0.25)


def test_sample_loop_takes_the_curve_at_the_vref_code():
    # offsets 0 at codes 0 and 70 and 40 mV at code 110 (y = u - 0.04): at code 90 the model's
    # curve is y = u - 0.020, so its centre lies 20 mV lower than the mismatch-free one's at the
    # same code, 2 trims of 10 mV, and its levels 20 mV lower; at code 70 it is the
    # mismatch-free one
    fam = _family({0: VIN, 70: VIN, 110: VIN - 0.040, 127: VIN - 0.040})
    sl = mm.SampleLoop(BASE, [mm.sample_figures(FGI, 3, _rx()), mm.sample_figures(FGI, 3, fam)])
    for slicer in (0, 1):
        c0 = sl.centre_trim(0, slicer, 90, 16)
        assert sl.centre_trim(1, slicer, 90, 16) == pytest.approx(c0 - 2.0, abs=1e-6)
        assert sl.centre_trim(1, slicer, 70, 16) == pytest.approx(sl.centre_trim(0, slicer, 70, 16),
                                                                abs=1e-6)
    y1a, y0a = sl.levels(0, 0, 90, 16)
    y1b, y0b = sl.levels(1, 0, 90, 16)
    assert y1b == pytest.approx(y1a - 0.020, abs=1e-9)
    assert y0b == pytest.approx(y0a - 0.020, abs=1e-9)
    # its decisions at code 90 are those of a sample measured with y = u - 0.020 at every code
    same = mm.SampleLoop(BASE, [mm.sample_figures(FGI, 3, _rx(0.020))])
    from vepod.prbs import prbs7
    bits = list(np.tile(prbs7(127).astype(int), 2)[:160])
    for args in ((90, 0, 0, 16), (90, -5, 3, 16), (90, 3, -4, 18)):
        assert list(sl.rx_word(1, bits, *args)) == list(same.rx_word(0, bits, *args))
    with pytest.raises(mm.MismatchError, match="SampleModel"):
        mm.SampleLoop(BASE, [(FGI, None)])
    m4 = mm.sample_figures(FGI, 2, _rx())
    with pytest.raises(mm.MismatchError, match="boost"):
        mm.SampleLoop(BASE, [m4])


def test_model_sweep_is_the_figures_grid():
    assert bench.model_sweep(FGI) == pytest.approx((-0.4, 0.4, 0.002))
    import dataclasses
    vin = list(FGI.ctle_dc_vin_v)
    vin[5] += 0.0005
    with pytest.raises(bench.MismatchBenchError, match="uniform"):
        bench.model_sweep(dataclasses.replace(FGI, ctle_dc_vin_v=tuple(vin)))


# --- the eye at a slicer's input -------------------------------------------------------------------

# a waveform whose readings between its points are known by hand (linear between them)
EYE_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-10
EYE_Y = np.array([0.10, 0.30, -0.20, -0.05, 0.20])
EYE_AT = np.array([0.5, 1.5, 2.5, 3.5]) * 1e-10          # reads 0.20, 0.05, -0.125, 0.075


def test_eye_centre_known_answer():
    e = mm.eye_centre(EYE_T, EYE_Y, EYE_AT, [1, 1, 0, 1])
    assert e.lowest_one_v == pytest.approx(0.05, abs=1e-12)
    assert e.highest_zero_v == pytest.approx(-0.125, abs=1e-12)
    assert e.centre_v == pytest.approx(-0.0375, abs=1e-12)
    assert e.opening_v == pytest.approx(0.175, abs=1e-12)
    assert (e.n_ones, e.n_zeros) == (3, 1) and not e.closed
    # the same bits read in another order give the same eye (the lowest and highest, not the
    # first or last)
    order = [3, 2, 0, 1]
    assert mm.eye_centre(EYE_T, EYE_Y, EYE_AT[order], np.array([1, 1, 0, 1])[order]) == e
    # exactly at the waveform's points and ends
    e2 = mm.eye_centre(EYE_T, EYE_Y, EYE_T[[0, 2, 4]], [1, 0, 1])
    assert (e2.lowest_one_v, e2.highest_zero_v) == (pytest.approx(0.10), pytest.approx(-0.20))


def test_eye_centre_swapped_levels_and_bits():
    e = mm.eye_centre(EYE_T, EYE_Y, EYE_AT, [1, 1, 0, 1])
    # the waveform's sign swapped, the bits swapped with it: the centre's sign swaps
    f = mm.eye_centre(EYE_T, -EYE_Y, EYE_AT, [0, 0, 1, 0])
    assert f.centre_v == pytest.approx(-e.centre_v, abs=1e-12)
    assert f.opening_v == pytest.approx(e.opening_v, abs=1e-12)
    # only one of them swapped: the 1s read low, the eye is closed and said to be
    for g in (mm.eye_centre(EYE_T, -EYE_Y, EYE_AT, [1, 1, 0, 1]),
              mm.eye_centre(EYE_T, EYE_Y, EYE_AT, [0, 0, 1, 0])):
        assert g.closed and g.opening_v < 0


def test_eye_centre_reports_a_closed_eye():
    # a '0' at 0.075 above a '1' at 0.05: no opening; the midpoint is still given
    e = mm.eye_centre(EYE_T, EYE_Y, EYE_AT, [1, 1, 0, 0])
    assert e.closed
    assert e.opening_v == pytest.approx(-0.025, abs=1e-12)
    assert e.centre_v == pytest.approx(0.0625, abs=1e-12)
    # a flat line: no opening at all
    z = mm.eye_centre(EYE_T, np.zeros(5), EYE_AT, [1, 0, 1, 0])
    assert z.closed and z.opening_v == 0.0


def test_eye_centre_refuses_missing_and_garbled_input():
    with pytest.raises(mm.MismatchError, match="outside"):
        mm.eye_centre(EYE_T, EYE_Y, [0.5e-10, 4.5e-10], [1, 0])
    with pytest.raises(mm.MismatchError, match="outside"):
        mm.eye_centre(EYE_T, EYE_Y, [-1e-12, 1e-10], [1, 0])
    bad_y = EYE_Y.copy()
    bad_y[2] = np.nan
    with pytest.raises(mm.MismatchError, match="finite"):
        mm.eye_centre(EYE_T, bad_y, EYE_AT, [1, 1, 0, 1])
    with pytest.raises(mm.MismatchError, match="rise"):
        mm.eye_centre(EYE_T[::-1], EYE_Y, EYE_AT, [1, 1, 0, 1])
    with pytest.raises(mm.MismatchError, match="shape"):
        mm.eye_centre(EYE_T, EYE_Y[:4], EYE_AT, [1, 1, 0, 1])
    with pytest.raises(mm.MismatchError, match="instants"):
        mm.eye_centre(EYE_T, EYE_Y, EYE_AT, [1, 1, 0])
    with pytest.raises(mm.MismatchError, match="0 or 1"):
        mm.eye_centre(EYE_T, EYE_Y, EYE_AT, [1, 2, 0, 1])
    with pytest.raises(mm.MismatchError, match="0 or 1"):
        mm.eye_centre(EYE_T, EYE_Y, EYE_AT, [True, False, True, False])
    with pytest.raises(mm.MismatchError, match="a '1' and a '0'"):
        mm.eye_centre(EYE_T, EYE_Y, EYE_AT, [1, 1, 1, 1])
    with pytest.raises(mm.MismatchError):
        mm.eye_centre(EYE_T, EYE_Y, [], [])
    with pytest.raises(mm.MismatchError, match="two points"):
        mm.eye_centre([], [], EYE_AT, [1, 1, 0, 1])


def test_eye_stream_holds_one_period_after_its_run_in():
    from vepod.prbs import prbs7
    p = prbs7(127).astype(int)
    bits, first = mm.eye_stream(40, 17)
    assert first == 40 and len(bits) == 40 + 127 + 17
    assert list(bits[40:167]) == list(p)
    # the run-in is the period's end, the tail its start: every bit read has the bits before it
    # that a longer cyclic stream would
    assert list(bits[:40]) == list(p[-40:])
    assert list(bits[167:]) == list(p[:17])
    for bad in ((-1, 0), (1.5, 0), (True, 0), (0, -2)):
        with pytest.raises(mm.MismatchError):
            mm.eye_stream(*bad)
    with pytest.raises(mm.MismatchError, match="period"):
        mm.eye_stream(8, 8, period=128)


def test_eye_timing_instants_from_the_model_tau():
    tau = np.zeros((2, 32))
    tau[0] = 700e-12 + np.arange(32) * 3e-12           # even: 700 ps at code 0, 3 ps a code
    tau[1] = 710e-12 + np.arange(32) * 3e-12           # odd: 10 ps later
    tm = bench.EyeTiming(tau, 67.6e-12, 78.125e-12)
    k = tm.first + np.arange(127)
    assert tm.instants(0, 16) == pytest.approx(67.6e-12 + k * 78.125e-12 + 748e-12, abs=1e-18)
    assert tm.instants(1, 0) == pytest.approx(67.6e-12 + k * 78.125e-12 + 710e-12, abs=1e-18)
    assert tm.instants(1, 5) - tm.instants(0, 5) == pytest.approx(np.full(127, 10e-12),
                                                                  abs=1e-18)
    # the window holds every instant of every code, and the CTLE's lead before the first
    lo = min(tm.instants(s, c).min() for s in (0, 1) for c in (0, 31))
    hi = max(tm.instants(s, c).max() for s in (0, 1) for c in (0, 31))
    assert tm.t0 == pytest.approx(lo - bench.EYE_LEAD_UI * 78.125e-12, abs=1e-18)
    assert tm.t0 < lo and hi < tm.t1 < tm.t_stop
    assert list(tm.read_bits) == list(tm.bits[tm.first:tm.first + 127])


def test_serialiser_inputs_are_the_blocks_decks():
    # the lane's first 21 bytes give benches/model_tx_prbs.sp's own PWL lines
    import re
    from vepod.model.settings import LaneSettings
    st = LaneSettings.from_files()
    lines = bench.serialiser_inputs(st.sent_stream()[:168], st, 100.0)
    deck = (ROOT / "benches" / "model_tx_prbs.sp").read_text()

    def pwl(text, name):
        m = re.search(rf"(?ms)^{name} ds\d 0 pwl\((.*?)\)", text)
        return [float(x) for x in m.group(1).replace("+", " ").split()]

    text = "\n".join(lines)
    for i in range(8):
        assert pwl(text, f"Vd{i}") == pytest.approx(pwl(deck, f"Vd{i}"), rel=1e-9, abs=1e-15)
    assert f"Rd7 dv7 d7 100" in lines
    with pytest.raises(bench.MismatchBenchError, match="whole bytes"):
        bench.serialiser_inputs([1, 0, 1], st, 100.0)


def test_vref_code_pins():
    assert mm.VREF_CODE_BITS == 7 and mm.VREF_RESET_CODE == 70
    assert mm.vref_code_pins(70) == [0, 1, 1, 0, 0, 0, 1]      # 70 = 64 + 4 + 2, c0 first
    assert mm.vref_code_pins(30) == [0, 1, 1, 1, 1, 0, 0]
    assert mm.vref_code_pins(0) == [0] * mm.VREF_CODE_BITS
    assert mm.vref_code_pins(mm.VREF_CODES - 1) == [1] * mm.VREF_CODE_BITS
    for bad in (-1, mm.VREF_CODES, True, 3.0):
        with pytest.raises(mm.MismatchError):
            mm.vref_code_pins(bad)
    src, pins = bench.vref_pins(5)
    assert pins == [f"c{i}" for i in range(mm.VREF_CODE_BITS)]
    assert src[0] == "vc0 c0 0 {1*vdd}" and src[1] == "vc1 c1 0 {0*vdd}"
    with pytest.raises(bench.MismatchBenchError):
        bench.vref_pins(mm.VREF_CODES)
