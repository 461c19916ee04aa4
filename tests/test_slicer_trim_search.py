"""benches/slicer_trim.sp's search for the trip point, on a behavioural stand-in for the slicer.

The deck's own .control block runs in ngspice with the slicer replaced by a comparator whose
threshold is a known function of the trim code (a B source: q = vdd when v(inp) - v(inn) is above
it), so every trip point has a known answer: the 0.25 mV cell of the plain bisection's grid
(11 halvings of [-256, +256] mV) that holds the threshold. The kit's devices (the bench's load
inverters) are left out, so no model card is needed. Each run takes about a second.
"""
import math
import pathlib
import sys

import pytest


sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from deck_run import run_deck_text  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "slicer_trim.sp"
CODES = [-64, -48, -32, -24, -16, -8, -4, -2, -1, 0, 1, 3, 7, 15, 23, 31, 47, 63]


def trim_name(code):
    return "slicer_trip_mv_" + ("0" if code == 0 else (f"m{-code}" if code < 0 else f"p{code}"))


def stand_in(thr_expr, stop_early=False):
    """A subckt `slicer` (the deck's port order) whose q is vdd when v(inp) - v(inn) > thr, with thr
    an expression of the trim code c (c = -64..+63, two's complement t6:t0, t6 the sign). stop_early:
    a source that makes every transient abort at 150 ps, before the deck reads q at 200 ps."""
    low = "((v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5))/v(vdd))"
    code = f"((v(t6) > 0.5*v(vdd)) ? ({low} - 64) : {low})"
    thr = thr_expr.replace("c", code)
    bad = ("Bbad xb vss V = (time > 150p) ? ln(v(vdd)-2) : 0\nRbad xb vss 1k\n"
           if stop_early else "")
    return (".subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 vdd vss\n"
            f"Bq q vss V = (v(inp)-v(inn) > {thr}) ? v(vdd) : 0\n"
            "Bqb qb vss V = v(vdd) - v(q)\n"
            + bad + ".ends slicer\n")


def deck_text(subckt):
    out = []
    for line in DECK.read_text().splitlines():
        if line.strip() == ".include header.spice":
            out.append(".param vdd=0.7")
        elif line.strip() == ".include circuits/rx/slicer.sp":
            out.append(subckt)
        elif line.startswith("Nld"):
            continue                     # the kit's load inverters: no model card here
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def run(tmp_path, subckt):
    return run_deck_text(tmp_path, deck_text(subckt))


def bisection_answer(thr_v):
    """The plain bisection's trip point [mV]: the middle of the grid cell that holds thr_v."""
    k = math.floor((thr_v * 1e3 + 256.0) / 0.25)
    k = min(max(k, 0), 2047)
    return -256.0 + (k + 0.5) * 0.25


def check(figs, thr_of):
    for c in CODES:
        got = figs[trim_name(c)]
        assert len(got) == 1
        assert got[0] == pytest.approx(bisection_answer(thr_of(c)), abs=1e-9), c


# a trim of 1.0 mV a fin of difference (2 s + 1 fins), expanding a little toward its ends, with an
# offset (its positive codes are not the mirror of its negative ones to the grid's resolution)
SMOOTH = "(1.0e-3*(2*c+1) + 2e-9*(2*c+1)*(2*c+1)*(2*c+1) + 0.13e-3)"


def smooth(c):
    u = 2 * c + 1
    return 1.0e-3 * u + 2e-9 * u ** 3 + 0.13e-3


def test_trip_points_are_the_plain_bisections_cells(tmp_path):
    ok, figs, log = run(tmp_path, stand_in(SMOOTH))
    assert ok, log[-2000:]
    check(figs, smooth)
    # fewer transients than 18 x 11 (the positive codes are off the mirror of the negative ones
    # by about one cell)
    n = figs["slicer_trim_trials_count"][0]
    assert 2 * 18 <= n <= 80


def test_an_odd_trim_takes_two_trials_a_positive_code(tmp_path):
    # exactly odd in 2 s + 1: each positive code's cell is the mirror of code -1 - s's, and its two
    # ends are the only trials (9 codes x 2)
    expr = "(1.0e-3*(2*c+1) + 2e-9*(2*c+1)*(2*c+1)*(2*c+1))"
    ok, figs, log = run(tmp_path, stand_in(expr))
    assert ok, log[-2000:]
    check(figs, lambda c: 1.0e-3 * (2 * c + 1) + 2e-9 * (2 * c + 1) ** 3)
    n = figs["slicer_trim_trials_count"][0]
    assert n <= 11 + 8 * 6 + 9 * 2


def test_a_rough_trim_moves_the_bracket_both_ways(tmp_path):
    # +-0.6 mV of ripple from code to code: the predictions miss by a few cells either way and
    # the bracket moves up and down (by widths that double) before it is halved
    expr = f"({SMOOTH} + 0.6e-3*sin(2.1*c))"
    ok, figs, log = run(tmp_path, stand_in(expr))
    assert ok, log[-2000:]
    check(figs, lambda c: smooth(c) + 0.6e-3 * math.sin(2.1 * c))
    assert figs["slicer_trim_trials_count"][0] < 130


def test_a_far_prediction_falls_back_to_the_whole_range(tmp_path):
    # positive codes 20 mV above the mirror of the negative ones: the cells around the mirror miss
    # by 80 cells, so the search gives way to wider brackets, with the same answer
    def skewed(c):
        return smooth(c) + (20e-3 if c >= 0 else 0.0)
    expr = f"({SMOOTH} + ((v(t6) > 0.5*v(vdd)) ? 0 : 20e-3))"
    ok, figs, log = run(tmp_path, stand_in(expr))
    assert ok, log[-2000:]
    check(figs, skewed)
    # and a threshold beyond the bracket ends at its edge, as the plain bisection does
    ok, figs, log = run(tmp_path, stand_in("(2.2e-3*(2*c+1) + 1.13e-3)"))
    assert ok, log[-2000:]
    check(figs, lambda c: 2.2e-3 * (2 * c + 1) + 1.13e-3)
    assert figs[trim_name(63)][0] == pytest.approx(255.875)
    assert figs[trim_name(-64)][0] == pytest.approx(-255.875)


def test_a_threshold_with_the_wrong_sign_is_measured_as_such(tmp_path):
    # a trim that falls with the code (a sign slip): the search still finds each cell, and the
    # bench's monotonicity check (benches/blocks/blocks.py) sees the slope
    ok, figs, log = run(tmp_path, stand_in("(-1.0e-3*(2*c+1) + 0.13e-3)"))
    assert ok, log[-2000:]
    check(figs, lambda c: -1.0e-3 * (2 * c + 1) + 0.13e-3)
    assert figs[trim_name(63)][0] < figs[trim_name(-64)][0]


def test_no_q_to_read_fails_the_run(tmp_path):
    # every transient stops before q is read: the deck must stop, not take a decision
    ok, figs, log = run(tmp_path, stand_in(SMOOTH, stop_early=True))
    assert not ok
    assert "no q reading" in log
    assert "slicer_trip_mv_m64" not in figs
