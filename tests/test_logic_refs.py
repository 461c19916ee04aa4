"""The logic bench's Python: reference answers from a model (benches/logic/refs.py), the test
double's known answers (tests/logic_double.py), the wrappers (benches/logic/models.py), and the
command bench's readers of the reset test and of cocotb's results (logic.py, harness.py)."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT / "tests"))

import harness  # noqa: E402
import logic  # noqa: E402
import refs  # noqa: E402
from logic_double import LogicDouble  # noqa: E402
import models  # noqa: E402
from models import HeldBit, ModelError, ShiftedZq, make_model  # noqa: E402


# --- codes ----------------------------------------------------------------------------------
def test_twos_complement_known_answer():
    # t6:t0 = 0000101 is +5; 1111011 is -5 (t6 weighs -64: -64 + 59)
    assert refs.tc_to_int(0b0000101) == 5
    assert refs.int_to_tc(5) == 0b0000101
    assert refs.tc_to_int(0b1111011) == -5
    assert refs.int_to_tc(-5) == 0b1111011
    assert refs.tc_to_int(0) == 0 and refs.int_to_tc(0) == 0      # all pins low: the middle


def test_twos_complement_range_ends():
    assert refs.tc_to_int(0b1000000) == -64 and refs.int_to_tc(-64) == 0b1000000
    assert refs.tc_to_int(0b0111111) == 63 and refs.int_to_tc(63) == 0b0111111
    assert refs.tc_to_int(0b1111111) == -1 and refs.int_to_tc(-1) == 0b1111111
    assert (refs.TRIM_MIN, refs.TRIM_MAX) == (-64, 63)


def test_twos_complement_both_ways_over_the_range():
    assert [refs.tc_to_int(refs.int_to_tc(t)) for t in range(-64, 64)] == list(range(-64, 64))
    assert sorted(refs.int_to_tc(t) for t in range(-64, 64)) == list(range(128))


@pytest.mark.parametrize("bad", [128, -1, 1.5, True, "5", None])
def test_twos_complement_garbled_code_fails(bad):
    with pytest.raises(ValueError):
        refs.tc_to_int(bad)


@pytest.mark.parametrize("bad", [64, -65, 2.5, False, "3", None])
def test_twos_complement_garbled_trim_fails(bad):
    with pytest.raises(ValueError):
        refs.int_to_tc(bad)


def test_pack_unpack():
    v = refs.pack([1, 2, 63, 0], 6)
    assert v == 1 | 2 << 6 | 63 << 12
    assert refs.unpack(v, 6, 4) == [1, 2, 63, 0]
    with pytest.raises(ValueError):
        refs.unpack(1 << 24, 6, 4)                 # does not fit
    with pytest.raises(ValueError):
        refs.pack([64], 6)


# --- runs -----------------------------------------------------------------------------------
def test_longest_run_picks_the_longest_either_way():
    a = [False, True, True, False, True, True, True, False]
    assert refs.longest_run(a) == (4, 6)
    assert refs.longest_run(a[::-1]) == (1, 3)      # the longer run first
    assert refs.longest_run([True, True, False, True, True]) == (0, 1)   # ties: the first
    assert refs.longest_run([False, False]) is None
    assert refs.longest_run([True] * 5) == (0, 4)
    with pytest.raises(ValueError):
        refs.longest_run([1, 2])


# --- ZQ: the comparator's trim search and the crossings -------------------------------------
class Cmp:
    """A comparator from codes: with az = 1, 1 for trim < tr (tr the first trim deciding 0);
    with az = 0, 1 for u >= pu in the pull-up phase, for w < pd in the pull-down phase, each
    crossing moved one code up for a trim at or above shift_at (a trim that matters)."""

    def __init__(self, pu, pd, tr=0, shift_at=None):
        self.pu, self.pd, self.tr, self.shift_at = pu, pd, tr, shift_at

    def zq_compare(self, sel, u, w, *, az, trim):
        if az:
            return int(trim < self.tr)
        d = 1 if self.shift_at is not None and trim >= self.shift_at else 0
        return int(w < self.pd + d) if sel else int(u >= self.pu + d)


def test_zq_crossings_known():
    assert refs.zq_crossing_pu(Cmp(7, 20), trim=0) == 7
    assert refs.zq_crossing_pd(Cmp(7, 20), 7, trim=0) == 20
    assert refs.zq_crossing_pu(Cmp(0, 20), trim=0) is None     # every code at or below 240 ohm
    assert refs.zq_crossing_pu(Cmp(32, 20), trim=0) is None    # none
    assert refs.zq_crossing_pd(Cmp(7, 0), 7, trim=0) is None


def test_zq_crossings_at_the_trim_given():
    c = Cmp(7, 20, shift_at=5)
    assert [refs.zq_crossing_pu(c, trim=t) for t in (4, 5)] == [7, 8]
    assert [refs.zq_crossing_pd(c, 7, trim=t) for t in (4, 5)] == [20, 21]
    with pytest.raises(TypeError):
        refs.zq_crossing_pu(c)                     # no trim: no silent default
    with pytest.raises(ValueError):
        refs.zq_crossing_pu(c, trim=64)
    with pytest.raises(ValueError):
        refs.zq_crossing_pd(c, 7, trim=1.0)


def test_zq_crossing_rejects_non_monotonic_and_garbled():
    class Bad:
        def zq_compare(self, sel, u, w, *, az, trim):
            return int(u in (5, 9, 10))
    with pytest.raises(ValueError):
        refs.zq_crossing_pu(Bad(), trim=0)

    class Garbled:
        def zq_compare(self, sel, u, w, *, az, trim):
            return 2
    with pytest.raises(ValueError):
        refs.zq_crossing_pu(Garbled(), trim=0)


def test_zq_trim_search_known_answer():
    # tr = 0: trial 0 decides 0 (bit 6 of c cleared), then -32, -16, .. -1 decide 1, each kept
    assert refs.zq_trim_search(Cmp(16, 16, tr=0)) == (-1, [0, -32, -16, -8, -4, -2, -1])
    # tr = 38: 0 and 32 kept, 48 cleared, 40 cleared, 36 kept, 38 cleared, 37 kept
    assert refs.zq_trim_search(Cmp(16, 16, tr=38)) == (37, [0, 32, 48, 40, 36, 38, 37])
    assert refs.zq_trim_search(Cmp(16, 16, tr=-40))[0] == -41


@pytest.mark.parametrize("tr,want", [(-100, -64), (-64, -64), (-63, -64), (-62, -63), (-1, -2),
                                     (0, -1), (1, 0), (62, 61), (63, 62), (64, 63), (100, 63)])
def test_zq_trim_expected_is_the_largest_trim_deciding_1(tr, want):
    c = Cmp(16, 16, tr=tr)
    assert refs.zq_trim_expected(c) == want == refs.zq_trim_search(c)[0]
    assert refs.zq_trim_at_rail(want) == (want in (-64, 63))


def test_zq_trim_expected_both_orders():
    # decisions falling with the trim (1s, then 0s) pick the largest trim deciding 1; the other
    # order (a trip point falling with the code, which the search cannot trim) must fail
    class Rising:
        def zq_compare(self, sel, u, w, *, az, trim):
            return int(trim >= 10)
    assert refs.zq_trim_expected(Cmp(16, 16, tr=10)) == 9
    with pytest.raises(ValueError):
        refs.zq_trim_expected(Rising())

    class Hole:                                    # 1s with a 0 among them
        def zq_compare(self, sel, u, w, *, az, trim):
            return int(trim < 5 and trim != -20)
    with pytest.raises(ValueError):
        refs.zq_trim_expected(Hole())


@pytest.mark.parametrize("bad", [2, None, True, 0.5, "1"])
def test_zq_trim_expected_rejects_a_garbled_decision(bad):
    class Garbled:
        def zq_compare(self, sel, u, w, *, az, trim):
            return bad if trim == 7 else int(trim < 0)
    with pytest.raises(ValueError):
        refs.zq_trim_expected(Garbled())


def test_zq_trim_expected_needs_az_and_trim():
    class Old:                                     # the comparator's interface before the trim
        def zq_compare(self, sel, u, w):
            return int(u >= 16)
    with pytest.raises(TypeError):
        refs.zq_trim_expected(Old())
    with pytest.raises(ValueError):
        refs.zq_trim_at_rail(64)


def test_zq_search_holds_sel_u_w_as_the_logic():
    seen = set()

    class Spy(Cmp):
        def zq_compare(self, sel, u, w, *, az, trim):
            seen.add((sel, u, w, az))
            return super().zq_compare(sel, u, w, az=az, trim=trim)
    refs.zq_trim_expected(Spy(16, 16, tr=3))
    assert seen == {(0, 16, 16, 1)}


def test_double_zq_known_answers():
    m = LogicDouble()
    assert refs.zq_trim_expected(m) == -1
    assert refs.zq_trim_search(m) == (-1, [0, -32, -16, -8, -4, -2, -1])
    assert refs.zq_crossing_pu(m, trim=-1) == 15
    assert refs.zq_crossing_pd(m, 15, trim=-1) == 13
    assert refs.zq_expected(m) == {"trim": -1, "u": 15, "w": 13}
    assert refs.zq_crossing_pu(LogicDouble(open_zq=True), trim=-1) is None
    assert refs.zq_trim_expected(LogicDouble(open_zq=True)) == -1     # az 1: the pad not seen
    s = ShiftedZq(m, 10, -9)
    assert refs.zq_trim_expected(s) == -1                            # the shift moves u, w only
    assert refs.zq_crossing_pu(s, trim=-1) == 5
    assert refs.zq_crossing_pd(s, 5, trim=-1) == 22


def test_double_zq_crossings_move_with_the_trim_both_ways():
    # the trip point 1 mV (t + 0.5): the pad 2.82 mV above mid at u = 15 and 4.15 mV below at 14
    m = LogicDouble()
    assert [refs.zq_crossing_pu(m, trim=t) for t in (-5, -4, 2, 3)] == [14, 15, 15, 16]
    # the pull-down node at u = 15: 5.6 mV above mid at w = 12, 1.43 mV below at 13
    assert [refs.zq_crossing_pd(m, 15, trim=t) for t in (-5, -1, 5, 6)] == [14, 13, 13, 12]


def test_double_zq_trim_law_and_offsets():
    m = LogicDouble()
    assert m.zq_trip(-1) == pytest.approx(-0.0005) and m.zq_trip(0) == pytest.approx(0.0005)
    assert m.zq_trip(-64) == pytest.approx(-0.0635) and m.zq_trip(63) == pytest.approx(0.0635)
    # +30 mV: 30 codes down; -30 mV: 30 up; the crossings stay (the residual is the same)
    assert refs.zq_expected(m.with_zq_offset(0.030)) == {"trim": -31, "u": 15, "w": 13}
    assert refs.zq_expected(m.with_zq_offset(-0.030)) == {"trim": 29, "u": 15, "w": 13}
    # beyond the trim's reach (63.5 mV): the ends of the range, the crossings moved
    assert refs.zq_expected(m.with_zq_offset(0.150)) == {"trim": -64, "u": 25, "w": 14}
    assert refs.zq_expected(m.with_zq_offset(-0.130)) == {"trim": 63, "u": 3, "w": 13}
    assert m.zq_offset_v == 0.0                   # the original untouched
    assert models.with_zq_offset(m, 0.01).zq_offset_v == pytest.approx(0.01)
    for bad in (float("nan"), "0.01", True, None):
        with pytest.raises(ValueError):
            m.with_zq_offset(bad)


def test_wrappers_keep_the_zq_offset_and_themselves():
    s = ShiftedZq(LogicDouble(), 10, -9)
    o = models.with_zq_offset(s, 0.030)
    assert isinstance(o, ShiftedZq) and (o.du, o.dw) == (10, -9)
    assert refs.zq_expected(o) == {"trim": -31, "u": 5, "w": 22}
    assert s.m.zq_offset_v == 0.0

    class NoOffset:
        n_bits = 8
    with pytest.raises(ModelError):
        models.with_zq_offset(NoOffset(), 0.01)


# --- received stream ------------------------------------------------------------------------
def test_find_lag_and_errors_on_the_double():
    m = LogicDouble()
    for bit in (0, 5):
        assert refs.find_lag(m, bit) == m.latency[bit] % 127
    lag = refs.find_lag(m, 0)
    assert refs.slicer_errors(m, 0, lag, 70, 0, 0, 16) == (0, 0)
    # vref far above the eye: every 1 read as 0, so the errors are the ones, at both parities
    e, o = refs.slicer_errors(m, 0, lag, 103, 0, 0, 16)
    assert e > 40 and o > 40
    # the odd slicer alone pushed out of the eye by its trim: the even one stays clean
    e, o = refs.slicer_errors(m, 0, lag, 84, -31, 31, 16)
    assert e == 0 and o > 0


def test_find_lag_rejects_a_closed_eye():
    with pytest.raises(ValueError):
        refs.find_lag(LogicDouble(), 0, vref=103)


def test_strobe_window_on_the_double():
    m = LogicDouble(strobe_centres_e=[16.0] * 8, strobe_centres_o=[16.0] * 8)
    lag = refs.find_lag(m, 2)
    lo, hi, c = refs.strobe_window(m, 2, lag, 70, 0, 0)
    assert lo < 16 < hi and abs(c - 16) <= 0.5
    m2 = LogicDouble(strobe_centres_e=[20.0] * 8, strobe_centres_o=[20.0] * 8)
    lo2, hi2, c2 = refs.strobe_window(m2, 2, refs.find_lag(m2, 2), 70, 0, 0)
    assert abs((c2 - c) - 4) <= 0.5                 # moves with the eye, the right way


def test_centre_trim_fallback_against_the_double():
    m = LogicDouble()

    class NoCentre:                                  # the double without its own centre
        n_bits = 8

        def rx_word(self, *a):
            return m.rx_word(*a)
    lag = refs.find_lag(m, 1)
    for s in (0, 1):
        exact = m.centre_trim(1, s, 70, 16)
        est = refs.centre_trim(NoCentre(), 1, s, 70, 16, lag)
        assert abs(est - exact) < 1.0
    assert refs.centre_trim(m, 1, 0, 70, 16) == pytest.approx(m.centre_trim(1, 0, 70, 16))
    with pytest.raises(ValueError):
        refs.centre_trim(NoCentre(), 1, 0, 70, 16, lag=None)


def test_double_centre_trim_sign():
    m = LogicDouble()
    # a higher vref needs a lower trim to centre the same slicer; a slicer whose offset is higher
    # (bit 0: even +8 mV, odd -7 mV) needs a lower trim
    assert m.centre_trim(0, 0, 74, 16) < m.centre_trim(0, 0, 70, 16)
    assert m.centre_trim(0, 0, 70, 16) < m.centre_trim(0, 1, 70, 16)


def test_double_rejects_bad_input():
    m = LogicDouble()
    tx = np.zeros(64, dtype=int)
    with pytest.raises(ValueError):
        m.rx_word(0, tx[:20], 70, 0, 0, 16)          # not whole words
    with pytest.raises(ValueError):
        m.rx_word(0, tx, 128, 0, 0, 16)
    with pytest.raises(ValueError):
        m.rx_word(8, tx, 70, 0, 0, 16)
    with pytest.raises(ValueError):
        m.zq_compare(2, 0, 0, az=0, trim=0)
    with pytest.raises(ValueError):
        m.zq_compare(0, 0, 0, az=2, trim=0)
    with pytest.raises(ValueError):
        m.zq_compare(0, 0, 0, az=0, trim=64)
    with pytest.raises(ValueError):
        m.zq_compare(0, 0, 0, az=True, trim=0)
    with pytest.raises(TypeError):
        m.zq_compare(0, 0, 0)                        # az and trim must be named
    with pytest.raises(ValueError):
        LogicDouble(latencies=[32] * 8)


def test_double_law_and_range():
    from logic_double import vref_volts
    # the 7-bit DAC's law: VDDQ (70 + code)/200, 0.245 V at code 0, 0.49 V at 70, 0.6895 V at 127
    assert float(vref_volts(0)) == pytest.approx(0.245)
    assert float(vref_volts(70)) == pytest.approx(0.49)
    assert float(vref_volts(127)) == pytest.approx(0.6895)
    m = LogicDouble()
    tx = np.zeros(64, dtype=int)
    assert m.rx_word(0, tx, 127, 0, 0, 16).shape == (16,)
    with pytest.raises(ValueError):
        m.rx_word(0, tx, -1, 0, 0, 16)
    # a centre 140 mV (40 codes) lower: code 30 centres the slicer as code 70 does the nominal one
    lo = LogicDouble(centres=[0.35] * 8)
    assert lo.centre_trim(2, 0, 30, 16) == pytest.approx(LogicDouble(centres=[0.49] * 8)
                                                         .centre_trim(2, 0, 70, 16))


def test_held_bit_wrapper():
    m = HeldBit(LogicDouble(), 3)
    tx = refs._stream(8)
    assert not m.rx_word(3, tx, 70, 0, 0, 16).any()
    assert m.rx_word(2, tx, 70, 0, 0, 16).any()
    with pytest.raises(ValueError):
        HeldBit(LogicDouble(), 8)


def test_make_model_refuses_unknown_or_missing(monkeypatch, tmp_path):
    monkeypatch.delenv("VEPOD_LOGIC_MODEL", raising=False)
    with pytest.raises(ModelError):
        make_model()
    with pytest.raises(ModelError):
        make_model(kind="loop", figures=str(tmp_path / "none.json"))
    assert isinstance(make_model(kind="double"), LogicDouble)


# --- the command bench's readers ------------------------------------------------------------
GOOD = """output_bits = 301
before_reset_unknown_bits = 301
reset_held_unknown_bits = 0
reset_unknown_bits = 2
reset_end = 1
"""


def test_parse_reset_known():
    r = logic.parse_reset(GOOD)
    assert r["reset_unknown_bits"] == 2 and r["output_bits"] == 301


@pytest.mark.parametrize("text", [
    GOOD.replace("reset_end = 1\n", ""),                           # did not finish
    GOOD.replace("reset_unknown_bits = 2", "reset_unknown_bits = x"),
    GOOD.replace("before_reset_unknown_bits = 301", "before_reset_unknown_bits = 0"),
    GOOD + "reset_unknown_bits = 0\n",                             # twice
    GOOD.replace("reset_unknown_bits = 2", "reset_unknown_bits = 400"),
    "",
])
def test_parse_reset_rejects_garbled(text):
    with pytest.raises(logic.LogicBenchError):
        logic.parse_reset(text)


def test_results_reader(tmp_path):
    x = tmp_path / "r.xml"
    x.write_text('<testsuites><testsuite tests="3" failures="1">'
                 '<testcase name="logic_cases.zq"/>'
                 '<testcase name="logic_cases.training"><failure message="m"/></testcase>'
                 '<testcase name="logic_cases.open_zq"><error message="e"/></testcase>'
                 '</testsuite></testsuites>')
    run, failed = harness._results(x)
    assert run == ["logic_cases.zq", "logic_cases.training", "logic_cases.open_zq"]
    assert failed == ["logic_cases.training", "logic_cases.open_zq"]
    with pytest.raises(harness.HarnessError):
        harness._results(tmp_path / "missing.xml")
    (tmp_path / "bad.xml").write_text("<testsuites><testsuite>")
    with pytest.raises(harness.HarnessError):
        harness._results(tmp_path / "bad.xml")


def test_dev_figures_zq_crossings_and_trim_scale():
    import dev_figures
    from vepod.model import receiver
    from vepod.model.figures import BlockFigures
    fg = BlockFigures.from_dict(dev_figures.dev_figures(), where="dev_figures")

    class Cmp:
        def zq_compare(self, sel, u, w, *, az, trim):
            return receiver.zq_compare(fg, sel, u, w, az=az, trim=trim)
    # the comparator's change with both inputs on mid between trims -1 and 0 (zq_cmp_az)
    assert refs.zq_trim_expected(Cmp()) == -1
    assert refs.zq_crossing_pu(Cmp(), trim=-1) == 15
    assert refs.zq_crossing_pd(Cmp(), 15, trim=-1) == 13
    # (2 s + 1) x 1.0 mV over the 7-bit trim's 128 codes
    assert len(fg.slicer_trip_v) == 128
    assert receiver.trip(fg, 63) == pytest.approx(0.127)
    assert receiver.trip(fg, -64) == pytest.approx(-0.127)
    assert receiver.trip(fg, 0) == pytest.approx(0.001)


def test_lane_settings_boost_is_the_logic_reset_value():
    """The model's loops run at benches/lane/lane.toml's [loop] boost; it must be the reset value
    of the logic's BOOST register (rtl/regs.sv), which the lane then takes from the logic."""
    import re
    import tomllib
    root = pathlib.Path(__file__).resolve().parents[1]
    boost = tomllib.loads((root / "benches" / "lane" / "lane.toml").read_text())["loop"]["boost"]
    m = re.findall(r"boost_q\s*<=\s*2'd(\d)\s*;", (root / "rtl" / "regs.sv").read_text())
    assert m, "no reset assignment of boost_q in rtl/regs.sv"
    assert int(m[0]) == boost


# --- the search's arithmetic in a bit's registers ---------------------------------------------
def _trained(**kw):
    r = {"vref_win_e": [8, 56], "vref_win_o": [12, 60], "vstar": 34, "half": 24, "vup": 34,
         "vdn": 34, "moves_up": 0, "moves_dn": 0, "vref": 34, "t_up": [41, 44],
         "t_dn": [-38, -39], "trim_e": 2, "trim_o": 3, "strobe_win": [9, 22], "strobe": 16,
         "strobe_edges": 17}
    r.update(kw)
    return r


def test_search_errors_known_answer():
    # V* = (8 + 56 + 12 + 60) / 4 = 34, H = (48 + 48) / 4 = 24 (a readback); both probes at V*;
    # trims through the trim's curve (32 t* = 16 (lo + hi) + D(lo) + D(hi), rtl/trim_mid.sv):
    # (48 - 7 + 10) / 32 = 1.59 -> 2 and (80 - 8 + 12) / 32 = 2.63 -> 3; strobe
    # (9 + 22) / 2 = 15.5 -> 16 (halves up)
    assert refs.search_errors(_trained()) == []
    # the upper probe moved up twice (4 codes), the lower once down (2): vref the new midpoint
    assert refs.search_errors(_trained(vup=38, moves_up=2, vdn=32, moves_dn=1, vref=35)) == []
    # moves of 2 codes, then of 4 after the fourth: eight moves up are 8 + 16 codes, and twelve,
    # the most there are, 8 + 32
    assert refs.search_errors(_trained(vup=58, moves_up=8, vref=46)) == []
    assert refs.search_errors(_trained(vup=74, moves_up=12, vref=54)) == []
    assert refs.search_errors(_trained(vdn=14, moves_dn=7, vref=24)) == []      # 8 + 12 down
    # the upper probe followed a moved lower probe (a downward sweep there held its upper edges)
    assert refs.search_errors(_trained(vup=30, vdn=30, moves_dn=2, vref=30)) == []
    # below 0: (-48 - 11 + 10) / 32 = -1.53 -> -2
    assert refs.search_errors(_trained(t_dn=[-44, -39], trim_e=-2)) == []
    assert refs.search_errors(_trained(t_dn=[-44, -39], trim_e=-1)) != []
    # edges near the range's ends: -49..61 (the code midpoint 6), (192 - 15 + 31) / 32 = 6.5 -> 7
    assert refs.search_errors(_trained(t_dn=[-38, -49], t_up=[41, 61], trim_o=7)) == []
    assert refs.search_errors(_trained(t_dn=[-38, -49], t_up=[41, 61], trim_o=6)) != []
    # the lower probe at a code the upper probe took (its sweep there held the lower edges)
    assert refs.search_errors(_trained(vup=40, moves_up=3, vdn=38, vref=39)) == []
    assert refs.search_errors(_trained(vup=40, moves_up=3, vdn=40, vref=40)) == []
    # the strobe's tie: the middle 15.5 and the trims' edges verified at 15 (its lower
    # neighbour) give 15; verified at 16 or 17, 16
    assert refs.search_errors(_trained(strobe_edges=15, strobe=15)) == []
    assert refs.search_errors(_trained(strobe_edges=15)) != []
    assert refs.search_errors(_trained(strobe_edges=16)) == []
    assert refs.search_errors(_trained(strobe_edges=16, strobe=15)) != []
    # no tie at a whole middle: 9..23 gives 16 whatever the trims' strobe
    assert refs.search_errors(_trained(strobe_win=[9, 23], strobe_edges=15)) == []
    # the limit of H: windows 96..124 give V* 110, H 14 (V* + H = 124, the top)
    r = _trained(vref_win_e=[96, 124], vref_win_o=[96, 124], vstar=110, half=14, vup=110,
                 vdn=110, vref=110)
    assert refs.search_errors(r) == []
    assert refs.search_errors(dict(r, half=16)) != []          # H past 124


def test_probe_code_steps_and_limits():
    assert [refs.probe_code(60, m, True) for m in range(7)] == [60, 62, 64, 66, 68, 72, 76]
    assert [refs.probe_code(60, m, False) for m in range(7)] == [60, 58, 56, 54, 52, 48, 44]
    # never past the limits of the probe's own parity: 126 or 127 up, 0 or 1 down
    assert refs.probe_code(120, 6, True) == 126 and refs.probe_code(121, 6, True) == 127
    assert refs.probe_code(123, 5, True) == 127            # 125, 127, then the limit holds
    assert refs.probe_code(8, 6, False) == 0 and refs.probe_code(9, 6, False) == 1
    assert refs.probe_code(14, 4, False) == 6 and refs.probe_code(14, 5, False) == 2
    assert refs.probe_code(14, 6, False) == 0                # 2, then the limit 0
    for bad in ((-1, 1, True), (128, 0, True), (60, -1, False), (60.0, 1, True)):
        with pytest.raises(ValueError):
            refs.probe_code(*bad)


@pytest.mark.parametrize("bad", [
    {"vstar": 35},                               # V* off by one
    {"half": 23},                                # H off by one
    {"vup": 36, "vref": 35},                     # moved without a move counted
    {"vup": 42, "moves_up": 2, "vref": 38},      # 8 codes in two moves
    {"vdn": 36, "moves_dn": 1, "vref": 35},      # a lower probe moved up, past V*
    {"vdn": 36, "vref": 35},                     # a lower probe above V* the upper never took
    {"vup": 38, "moves_up": 2, "vdn": 40, "vref": 39},   # above the upper probe
    {"vup": 42, "moves_up": 5, "vref": 38},      # a fifth move of 2 codes, not 4
    {"vup": 78, "moves_up": 13, "vref": 56},     # thirteen moves: more than twelve
    {"vup": 30, "vdn": 30, "vref": 30},          # at a lower code with no move of either probe
    {"vup": 32, "vdn": 30, "moves_dn": 2, "vref": 31},   # neither its own code nor the lower's
    {"vup": 30, "vdn": 30, "moves_up": 1, "moves_dn": 2, "vref": 30},  # followed, yet moved
    {"vref": 35},                                # not the probes' midpoint
    {"vup": 35, "vref": 34},                     # an odd sum of probes
    {"trim_e": 1},                               # half rounded down
    {"trim_o": 2},
    {"strobe": 15},
    {"vref_win_e": [9, 56]},                     # not a code of the sweep
    {"t_up": [63, 44], "trim_e": 13},            # an edge at the end of the trims' range
    {"t_dn": [-64, -39], "trim_e": -11},
])
def test_search_errors_catch_each_slip(bad):
    assert refs.search_errors(_trained(**bad)) != []


def test_dev_figures_keep_the_seven_bit_vref_table():
    import dev_figures
    f = dev_figures.dev_figures()
    assert len(f["vref_frac"]) == 128
    assert f["vref_frac"][0] == pytest.approx(0.35) and f["vref_frac"][70] == pytest.approx(0.7)
    assert f["vref_frac"][127] == pytest.approx(0.985)


def test_strobe_midpoint_known_answers_and_garbled_input():
    assert refs.strobe_midpoint(10, 29, 19) == 19      # 19.5: the trims' strobe, its lower neighbour
    assert refs.strobe_midpoint(10, 29, 20) == 20      # 19.5: halves up
    assert refs.strobe_midpoint(10, 29, 18) == 20
    assert refs.strobe_midpoint(10, 28, 18) == 19      # a whole middle: 19
    assert refs.strobe_midpoint(10, 28, 20) == 19
    assert refs.strobe_midpoint(0, 31, 15) == 15 and refs.strobe_midpoint(0, 31, 16) == 16
    for bad in ((10, 29, 19.5), (10.0, 29, 19), (10, 29, True), (10, None, 19)):
        with pytest.raises(ValueError):
            refs.strobe_midpoint(*bad)
