"""benches/lane/lane.py: the deck's sources without breakpoints, the clocks that stand in for the
ser_clocks part, and the reading of the transient's statistics from ngspice's log.

One ngspice transient (2.5 ns, the part's clocks and lane.py's B-source clocks side by side, a few
seconds) runs in build/tests/lane_deck.
"""
import importlib.util
import os
import pathlib
import re
import subprocess
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "tests" / "lane_deck"
_spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane" / "lane.py")
lane = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lane)

from vepod import measure as M     # noqa: E402
from vepod.pwl import inline       # noqa: E402


def test_pwl_source_v_form_is_the_inline_pwl():
    t, v = [0.0, 1e-9, 1.025e-9], [0.0, 0.0, 0.7]
    assert lane.pwl_source("d0", "ds0", "0", t, v, True) == "Vd0 ds0 0 " + inline(t, v)


def test_pwl_source_b_form_holds_the_same_points():
    t = [0.0, 1e-9, 1.025e-9, 2e-9, 2.025e-9, 3e-9]
    v = [0.0, 0.0, 0.7, 0.7, 0.0, 0.0]
    text = lane.pwl_source("nb1", "nb1_ctl", "0", t, v, False)
    head, _, body = text.partition("V = pwl(time, ")
    assert head == "Bnb1 nb1_ctl 0 "
    assert body.endswith(")")
    nums = [float(x) for x in re.split(r"[,\s+]+", body[:-1].replace("\n", " ")) if x]
    # the points, and a closing one 1 ns after the last at its level (pwl() goes on along its
    # last segment, a V source's PWL holds it)
    assert nums[0::2] == pytest.approx(t + [t[-1] + 1e-9], rel=1e-12)
    assert nums[1::2] == pytest.approx(v + [v[-1]], rel=1e-9)
    # a waveform that starts after 0 gets a point at 0 at its first level
    late = lane.pwl_source("x", "a", "0", [1e-9, 2e-9], [0.2, 0.5], False)
    assert late.startswith("Bx a 0 V = pwl(time, 0, 0.2, 1e-09, 0.2, 2e-09, 0.5, 3e-09, 0.5)")
    assert all(l.startswith("+ , ") for l in text.splitlines()[1:])   # continuation lines


@pytest.mark.parametrize("t,v", [([0.0, 1e-9, 1e-9], [0, 1, 0]), ([0.0, 2e-9, 1e-9], [0, 1, 0]),
                                 ([0.0], [0.0]), ([0.0, float("nan")], [0, 1]),
                                 ([0.0, 1e-9], [0.0]), ([-1e-9, 1e-9], [0, 1])])
def test_pwl_source_b_form_refuses_bad_points(t, v):
    with pytest.raises(lane.LaneError):
        lane.pwl_source("x", "a", "0", t, v, False)


def test_clock_points_known_answer():
    # ser_clocks' c3: pulse(0 vhi td-tr/2 tr tr p/2-tr p) with td 380 ps, p 156.25 ps, tr 20 ps
    t, v = lane.clock_points(380e-12, 156.25e-12, 700e-12, 0.7)
    assert t[:9] == pytest.approx([0.0, 370e-12, 390e-12, 448.125e-12, 468.125e-12, 526.25e-12,
                                   546.25e-12, 604.375e-12, 624.375e-12], rel=1e-12)
    assert v[:9] == [0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.0]
    tb, vb = lane.clock_points(380e-12, 156.25e-12, 700e-12, 0.7, inverted=True)
    assert tb == t and vb == [0.7 - x for x in v]
    # 50 % crossings: rises at td + k p, falls half a period later
    x = M.crossings(np.array(t), np.array(v), 0.35, "rise")
    assert x[:2] == pytest.approx([380e-12, 536.25e-12], rel=1e-9)
    with pytest.raises(lane.LaneError):
        lane.clock_points(5e-12, 156.25e-12, 1e-9, 0.7)        # before half a ramp


def test_instance_tds_reads_clocks_toml_and_fails_on_a_missing_one():
    assert lane.instance_tds("td1=200p td2=310p td3=380p") == pytest.approx(
        [200e-12, 310e-12, 380e-12])
    with pytest.raises(lane.LaneError):
        lane.instance_tds("td1=200p td3=380p")


def test_clock_constants_are_the_parts():
    text = (ROOT / "benches" / "parts" / "ser_clocks.sp").read_text()
    sub = re.search(r"^\.subckt ser_clocks .*$", text, re.M).group(0)
    assert re.search(r"\btr=20p\b", sub) and re.search(r"\brsrc=75\b", sub)
    par = re.search(r"^\.param p1=(\S+) p2=(\S+) p3=(\S+)$", text, re.M)
    assert par and [par.group(i) for i in (1, 2, 3)] == ["625p", "312.5p", "156.25p"]
    assert lane.SER_PERIODS == (625e-12, 312.5e-12, 156.25e-12)
    assert lane.SER_TR == 20e-12 and lane.SER_RSRC == 75.0


def test_b_source_clocks_follow_the_part_in_ngspice():
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    names = ["c1", "c1b", "c2", "c2b", "c3", "c3b"]
    b = [n + "_b" for n in names]
    lines = ["* written by tests/test_lane_deck.py", ".param vdd=0.7",
             ".include benches/parts/ser_clocks.sp",
             f"xclk {' '.join(names)} ser_clocks td1=200p td2=310p td3=380p"]
    lines += lane.clock_lines(b, [200e-12, 310e-12, 380e-12], 2.5e-9, 0.7)
    # c1 written to 1.8 ns only: its points end at 1.7725 ns (its last fall), and it must hold
    # there, low, to the run's end (ngspice's pwl() alone would go on falling)
    h = ["c1_h", "c1b_h", "c2_h", "c2b_h", "c3_h", "c3b_h"]
    lines += lane.clock_lines(h, [200e-12, 310e-12, 380e-12], 1.8e-9, 0.7)
    # the same load on each: 2 fF, so the source resistance shapes both alike
    lines += [f"C_{n} {n} 0 2f" for n in names + b + h]
    vecs = " ".join(f"v({n})" for n in names + b + ["c1_h"])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "tran 0.2p 2.5n 0 0.2p", f"wrdata clocks.txt {vecs}", "echo bench_end = 1",
              ".endc", ".end"]
    (RUN / "clocks.sp").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", "clocks.sp"], cwd=RUN, capture_output=True, text=True,
                       env=dict(os.environ, SPICE_USERINIT_DIR=str(RUN)), timeout=120)
    assert p.returncode == 0 and re.search(r"^bench_end\s*=\s*1", p.stdout, re.M), p.stdout[-2000:]
    with open(RUN / "clocks.txt") as f:
        head = f.readline().split()
    a = np.loadtxt(RUN / "clocks.txt", skiprows=1)
    col = {n: a[:, i] for i, n in enumerate(head)}
    worst = max(float(np.max(np.abs(col[f"v({n}_b)"] - col[f"v({n})"]))) for n in names)
    print(f"b_source_clocks_max_diff_mv = {worst * 1e3:.4f}")
    assert worst < 1e-3
    late = col["time"] > 1.8e-9
    assert np.max(np.abs(col["v(c1_h)"][late])) < 1e-3
    # and each phase rises where the part's does (c3 at 380 ps and every 156.25 ps)
    r = M.crossings(col["time"], col["v(c3_b)"], 0.35, "rise")
    assert r[:3] == pytest.approx([380e-12, 536.25e-12, 692.5e-12], abs=0.3e-12)


LOG = """\
Transient iterations = 10245

Transient timepoints = 2678

Accepted timepoints = 2677

Rejected timepoints = 1
bench_end = 1
"""


def test_tran_stats_known_answer():
    assert lane.tran_stats(LOG) == {"iterations": 10245, "points": 2677, "rejected": 1}


@pytest.mark.parametrize("text", [LOG.replace("Rejected timepoints = 1\n", ""),
                                  LOG + "Accepted timepoints = 2677\n",
                                  LOG.replace("= 10245", "= 10245.5"),
                                  LOG.replace("= 2677", "= x")])
def test_tran_stats_fails_on_a_missing_repeated_or_garbled_line(text):
    with pytest.raises(lane.LaneError):
        lane.tran_stats(text)


def test_drop_lead_takes_reset_zeros_only():
    assert lane.drop_lead([0, 0, 0, 0x5a, 0x3c], 3) == [0x5a, 0x3c]
    assert lane.drop_lead([0, 0x5a], 0) == [0, 0x5a]
    with pytest.raises(lane.LaneError):
        lane.drop_lead([0, 0x01, 0, 0x5a], 3)           # a data byte among them
    with pytest.raises(lane.LaneError):
        lane.drop_lead([0, 0, 0], 3)                    # nothing left
    for bad in (-1, 1.5, True):
        with pytest.raises(lane.LaneError):
            lane.drop_lead([0, 0, 0x5a], bad)


# --- The run and its fallback (lane.simulate), with a stand-in for ngspice -----------------------

import tomllib   # noqa: E402

NUM = {"method": "trap", "max_step_ps": 3.0, "options": "abstol=1e-10 vntol=1e-5 trtol=14",
       "source_breakpoints": False}
FALL = {"method": "gear", "max_step_ps": 1.0, "options": "", "source_breakpoints": True}


def _writer(folder):
    st = tomllib.loads((ROOT / "benches" / "lane" / "lane.toml").read_text())
    st["clock"] = tomllib.loads((ROOT / "benches" / "lane" / "clocks.toml").read_text())["transistor"]
    st["codes"] = {"zq_pu": 15, "zq_pd": 16, "boost": 3, "vref": 32, "trim_even": 3,
                   "trim_odd": 3, "strobe": 19}
    bytes_in = [0] * 5 + [0x5a, 0xc3, 0x0f, 0xf0] * 4
    t_stop = 2e-9

    def write(num):
        st["method"], st["options"] = num["method"], num["options"]
        st["source_breakpoints"], st["run"]["max_step_ps"] = num["source_breakpoints"], num["max_step_ps"]
        return lane.write_deck(folder, "header.spice", "cells.spice", st, bytes_in, set(), t_stop, 0.7)
    return write


class _Runner:
    """Stands in for run_ngspice: writes lane.log, then raises the next of `outcomes` or returns
    a log text."""
    def __init__(self, *outcomes):
        self.outcomes, self.decks = list(outcomes), []

    def __call__(self, run, hand, t_stop):
        self.decks.append((run / "lane.sp").read_text())
        (run / "lane.log").write_text(f"run {len(self.decks)}\n")
        o = self.outcomes.pop(0)
        if isinstance(o, Exception):
            raise o
        return o


def test_simulate_runs_the_deck_once_when_it_ends(tmp_path):
    r = _Runner("log one")
    log, used, fell = lane.simulate(tmp_path, True, 2e-9, _writer(tmp_path), NUM, FALL, r)
    assert (log, used, fell) == ("log one", NUM, 0)
    deck = r.decks[0]
    assert ".option method=trap" in deck and ".options abstol=1e-10 vntol=1e-5 trtol=14" in deck
    assert re.search(r"^tran 1e-12 2e-09 0 3e-12$", deck, re.M)
    assert re.search(r"^Bd0 ds0 0 V = pwl\(time, ", deck, re.M)
    assert not re.search(r"^xclk ", deck, re.M) and re.search(r"^Bclk_c3 sclk_c3 0 V = pwl", deck, re.M)
    assert not re.search(r"^V(d0|dqs_t|nb1) ", deck, re.M)
    assert re.search(r"^Cld_q_e q_e_l 0 \{cwire\}$", deck, re.M)
    assert len(re.findall(r"^xchn\d \S+ \S+ channel_nbl$", deck, re.M)) == 7


def test_simulate_falls_back_on_a_collapse(tmp_path):
    r = _Runner(lane.StepCollapse("timestep too small"), "log two")
    log, used, fell = lane.simulate(tmp_path, True, 2e-9, _writer(tmp_path), NUM, FALL, r)
    assert (log, used, fell) == ("log two", FALL, 1)
    assert (tmp_path / "lane_long_step.log").read_text() == "run 1\n"
    deck = r.decks[1]
    assert ".option method=gear" in deck and not re.search(r"^\.options", deck, re.M)
    assert re.search(r"^tran 1e-12 2e-09 0 1e-12$", deck, re.M)
    assert re.search(r"^Vd0 ds0 0 pwl\(", deck, re.M) and re.search(r"^xclk .* ser_clocks ", deck, re.M)
    assert not re.search(r"^B(d0|dqs_t|nb1|clk_c1) ", deck, re.M)


@pytest.mark.parametrize("outcomes,num", [
    ((lane.StepCollapse("timestep too small"), lane.StepCollapse("timestep too small")), NUM),
    ((lane.StepCollapse("timestep too small"), "never"), FALL),
    ((lane.LaneError("no bench_end"), "never"), NUM)])
def test_simulate_fails_on_a_second_collapse_or_another_failure(tmp_path, outcomes, num):
    r = _Runner(*outcomes)
    with pytest.raises(lane.LaneError):
        lane.simulate(tmp_path, True, 2e-9, _writer(tmp_path), num, FALL, r)
    assert len(r.decks) == (2 if num is NUM and isinstance(outcomes[1], Exception) else 1)


# --- the two slices' pins: the deck's xctl and xdram lines against dq_slice's port list --------

def _slice_ports():
    text = (ROOT / "circuits" / "dq_slice" / "dq_slice.sp").read_text()
    m = re.search(r"^\.subckt dq_slice (.*?)\n(?!\+)", text, re.M | re.S)
    return m.group(1).replace("\n+", " ").split()


def _slice_deck(tmp_path, vref):
    """The lane deck's text at tt's ZQ codes, boost 3, vref code vref, trims 3, strobe 19."""
    st = tomllib.loads((ROOT / "benches" / "lane" / "lane.toml").read_text())
    st["clock"] = tomllib.loads((ROOT / "benches" / "lane" / "clocks.toml").read_text())["transistor"]
    st["codes"] = {"zq_pu": 15, "zq_pd": 16, "boost": 3, "vref": vref, "trim_even": 3,
                   "trim_odd": 3, "strobe": 19}
    st["method"], st["options"], st["source_breakpoints"] = "trap", "", False
    lane.write_deck(tmp_path, "header.spice", "cells.spice", st, [0] * 8, set(), 2e-9, 0.7)
    return (tmp_path / "lane.sp").read_text()


def _slice_pins(deck, name):
    line = re.search(rf"^{name} (.*) dq_slice$", deck, re.M).group(1).split()
    ports = _slice_ports()
    assert len(line) == len(ports)
    return dict(zip(ports, line))


@pytest.mark.parametrize("code,high", [(70, {1, 2, 6}), (57, {0, 3, 4, 5}), (127, set(range(7))),
                                       (0, set())])
def test_the_dram_slice_carries_the_seven_vref_bits_and_reads(tmp_path, code, high):
    deck = _slice_deck(tmp_path, code)
    pins = _slice_pins(deck, "xdram")
    assert [pins[f"vc{i}"] for i in range(7)] == ["vdd_rx" if i in high else "0" for i in range(7)]
    # read: the driver off, the terminations on, on the receive die's rails and meters
    assert pins["oe"] == "0" and pins["odtn"] == "0" and pins["pad"] == "pad_rx"
    assert (pins["vddq"], pins["vssq"], pins["vdd"]) == ("vddq_rxl", "vssq_rx", "vdd_rx")
    assert (pins["vddq_tdq"], pins["vddq_tdqs"]) == ("vddq_tdq", "vddq_tdqs")
    assert (pins["q_e"], pins["q_o"]) == ("q_e", "q_o")
    # its serialiser held still: data 0, each clock low and its complement high
    assert [pins[f"d{k}"] for k in range(8)] == ["0"] * 8
    assert [pins[n] for n in ("c1", "c1b", "c2", "c2b", "c3", "c3b")] == ["0", "vdd_rx"] * 3
    assert ".param strobe_code=19 vref_code=%d" % code in deck


def test_the_controller_slice_writes_with_its_receive_half_idle(tmp_path):
    deck = _slice_deck(tmp_path, 74)
    pins = _slice_pins(deck, "xctl")
    # write: the driver on, the terminations off at the transmit die's VDDQ
    assert pins["oe"] == "vdd_tx" and pins["odtn"] == "vddq_txl" and pins["pad"] == "pad_tx"
    assert pins["vddq_tdq"] == pins["vddq_tdqs"] == pins["vddq"] == "vddq_txl"
    assert [pins[f"d{k}"] for k in range(8)] == [f"d{k}" for k in range(8)]
    # the pull-up code active-low (u = 15: un = 16), the pull-down as it is (w = 16)
    assert [pins[f"un{k}"] for k in range(5)] == ["0", "0", "0", "0", "vdd_tx"]
    assert [pins[f"w{k}"] for k in range(5)] == ["0", "0", "0", "0", "vdd_tx"]
    # the idle receive half: static codes, the strobe pads apart at rail levels, outputs unused
    assert (pins["dqs_t"], pins["dqs_c"]) == ("vdd_tx", "0")
    assert all(pins[n] == "0" for n in pins if n[:2] in ("vc", "te", "to") or n[:1] in "bs"
               and n[1:].isdigit())
    assert pins["q_e"] not in ("q_e", "q_o") and pins["q_o"] not in ("q_e", "q_o")
    assert len(re.findall(r" dq_slice$", deck, re.M)) == 2


def test_a_vref_code_beyond_seven_bits_fails(tmp_path):
    st = tomllib.loads((ROOT / "benches" / "lane" / "lane.toml").read_text())
    st["clock"] = tomllib.loads((ROOT / "benches" / "lane" / "clocks.toml").read_text())["transistor"]
    st["codes"] = {"zq_pu": 15, "zq_pd": 16, "boost": 3, "vref": 128, "trim_even": 3,
                   "trim_odd": 3, "strobe": 19}
    st["method"], st["options"], st["source_breakpoints"] = "trap", "", False
    with pytest.raises(Exception, match="does not fit 7 bits"):
        lane.write_deck(tmp_path, "header.spice", "cells.spice", st, [0] * 8, set(), 2e-9, 0.7)


# --- the neighbours' patterns: the deck's neighbour sources, the model's streams -------------

from vepod.model.settings import NEIGHBOUR_PATTERNS, LaneSettings   # noqa: E402
from vepod.prbs import bytes_to_bits, prbs7                           # noqa: E402

BYTES = [0] * 5 + [0x5a, 0xc3, 0x0f, 0xf0, 0x81, 0x7e, 0x33, 0xcc, 0x01, 0x80, 0xa5, 0x5a]


def _deck_st():
    st = tomllib.loads((ROOT / "benches" / "lane" / "lane.toml").read_text())
    st["clock"] = tomllib.loads((ROOT / "benches" / "lane" / "clocks.toml").read_text())["transistor"]
    st["codes"] = {"zq_pu": 15, "zq_pd": 16, "boost": 3, "vref": 74, "trim_even": -1,
                   "trim_odd": -1, "strobe": 19}
    st["method"], st["options"], st["source_breakpoints"] = "trap", "", False
    return st


def _b_source_points(deck, name):
    """(t, v) of the B source `B<name>`'s pwl(time, ...) in a deck."""
    m = re.search(rf"^B{name} \S+ \S+ V = pwl\(time, (.*?)\)$", deck, re.M | re.S)
    assert m, name
    nums = [float(x) for x in re.split(r"[,\s+]+", m.group(1).replace("\n", " ")) if x]
    return np.array(nums[0::2]), np.array(nums[1::2])


def _levels(deck, name, t0, step, n, hi):
    """The bits that source `name` holds at the middles of n slots of `step` from t0."""
    t, v = _b_source_points(deck, name)
    x = np.interp(t0 + (np.arange(n) + 0.5) * step, t, v) / hi
    assert np.all((np.abs(x) < 1e-9) | (np.abs(x - 1) < 1e-9))
    return np.round(x).astype(int)


def _deck_streams(deck, st, n_bytes, nb_delay_s=None):
    """DQ's bits as the deck's serialiser inputs hold them (d0..d7 a byte), and each neighbour's
    bits on DQ's grid moved by nb_delay_s (default lane.toml's neighbour_delay_ps)."""
    if nb_delay_s is None:
        nb_delay_s = st["timing"]["neighbour_delay_ps"] * 1e-12
    t_data = st["clock"]["data_change_s"]
    ui = st["timing"]["ui_ps"] * 1e-12
    d = [_levels(deck, f"d{k}", t_data, 8 * ui, n_bytes, 0.7) for k in range(8)]
    dq = bytes_to_bits([sum(d[k][i] << k for k in range(8)) for i in range(n_bytes)])
    t_nb = t_data + st["clock"]["dq_launch_s"] + nb_delay_s
    nbs = [_levels(deck, f"nb{k}", t_nb, ui, 8 * n_bytes, 1.0) for k in range(1, 8)]
    return dq, nbs


@pytest.mark.parametrize("pattern", ["phases", "in_phase", "inverted", "quiet"])
def test_the_deck_holds_each_pattern_s_neighbour_streams(tmp_path, pattern):
    st = _deck_st()
    lane.write_deck(tmp_path, "header.spice", "cells.spice", st, BYTES, set(), 2.5e-9, 0.7,
                    pattern)
    deck = (tmp_path / "lane.sp").read_text()
    dq, nbs = _deck_streams(deck, st, len(BYTES))
    sent = bytes_to_bits(BYTES)
    assert np.array_equal(dq, sent)
    assert len(nbs) == 7 and len(re.findall(r"^xnb\d nb\d_tx nb\d_ctl ", deck, re.M)) == 7
    if pattern == "phases":
        for nb, off in zip(nbs, st["timing"]["neighbour_offset_bits"]):
            assert np.array_equal(nb, np.roll(prbs7(sent.size + 127), -off)[:sent.size])
        assert not np.array_equal(nbs[0], nbs[1])
    elif pattern == "in_phase":
        assert all(np.array_equal(nb, sent) for nb in nbs)
    elif pattern == "inverted":
        assert all(np.array_equal(nb, 1 - sent) for nb in nbs)
    else:
        assert all(nb.all() for nb in nbs)                # held high


@pytest.mark.parametrize("delay_ps", [250.0, 410.0])
def test_the_neighbours_leave_with_dqs_transmit_latency(tmp_path, delay_ps):
    """The neighbours' bit n starts nb_delay_s after DQ's grid time of bit n: read at that delay
    their streams are DQ's (in phase); read a UI earlier they are DQ's a bit later."""
    st = _deck_st()
    lane.write_deck(tmp_path, "header.spice", "cells.spice", st, BYTES, set(), 2.5e-9, 0.7,
                    "in_phase", delay_ps * 1e-12)
    deck = (tmp_path / "lane.sp").read_text()
    sent = bytes_to_bits(BYTES)
    _, nbs = _deck_streams(deck, st, len(BYTES), delay_ps * 1e-12)
    assert all(np.array_equal(nb, sent) for nb in nbs)
    ui = st["timing"]["ui_ps"] * 1e-12
    _, early = _deck_streams(deck, st, len(BYTES), delay_ps * 1e-12 - ui)
    assert np.array_equal(early[0][1:], sent[:-1]) and not np.array_equal(early[0], sent)


@pytest.mark.parametrize("pattern", NEIGHBOUR_PATTERNS)
def test_neighbour_streams_are_the_model_s(pattern):
    ls = LaneSettings.from_files()
    sent = ls.sent_stream()
    got = lane.neighbour_streams(pattern, sent, list(ls.neighbour_offset_bits))
    want = ls.neighbour_bits(sent.size, pattern, sent)
    assert len(got) == 7 and all(np.array_equal(a, b) for a, b in zip(got, want))


def test_neighbour_phases_keep_their_place_when_the_lead_is_dropped():
    sent = np.concatenate([np.zeros(16, dtype=int), prbs7(200)])
    got = lane.neighbour_streams("phases", sent[16:], [11, 23, 37, 49, 61, 79, 97], skip=16)
    full = lane.neighbour_streams("phases", sent, [11, 23, 37, 49, 61, 79, 97])
    assert all(np.array_equal(g, f[16:]) for g, f in zip(got, full))
    # in_phase follows DQ's simulated bits, whatever was dropped
    assert np.array_equal(lane.neighbour_streams("in_phase", sent[16:], [])[3], sent[16:])


def test_a_bad_neighbour_pattern_fails(tmp_path):
    with pytest.raises(lane.LaneError, match="one of phases, in_phase, inverted"):
        lane.neighbour_streams("sideways", np.array([0, 1, 1, 0]), [11] * 7)
    with pytest.raises(lane.LaneError):
        lane.write_deck(tmp_path, "header.spice", "cells.spice", _deck_st(), BYTES, set(),
                        2.5e-9, 0.7, "sideways")
    with pytest.raises(lane.LaneError):
        lane.neighbour_streams("in_phase", np.array([0, 2, 1]), [])        # garbled DQ bits
    with pytest.raises(lane.LaneError):
        lane.main(["--neighbours", "sideways", "--codes", "15,16,3,74,-1,-1,19",
                   "--run", str(tmp_path / "run")])
    assert not (tmp_path / "run").exists()       # refused before anything ran


def test_neighbours_and_patterns_are_refused_inside_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    for args in (["--neighbours", "in_phase"], ["--patterns", str(tmp_path / "p.json")]):
        with pytest.raises(lane.LaneError, match="for runs by hand"):
            lane.main(args)


class _WorstModel:
    def __init__(self, name):
        self.name, self.calls = name, []

    def worst_neighbours(self, codes, bits=None):
        self.calls.append((codes, np.asarray(bits).copy()))
        return self.name


def test_choose_neighbours_by_hand_model_or_phases():
    codes = {"u": 15, "w": 16, "boost": 3, "vref": 74, "trim_e": -1, "trim_o": -1, "strobe": 19}
    sent = bytes_to_bits(BYTES)
    m = _WorstModel("inverted")
    assert lane.choose_neighbours("in_phase", m, codes, sent)[0] == "in_phase"
    assert m.calls == []                                  # by hand: the model is not asked
    assert lane.choose_neighbours(None, m, codes, sent)[0] == "inverted"
    (c, bits), = m.calls
    assert (c.boost, c.vref, c.trim_e) == (3, 74, -1) and np.array_equal(bits, sent)
    assert lane.choose_neighbours(None, _WorstModel("in_phase"), codes, sent)[0] == "in_phase"
    assert lane.choose_neighbours(None, None, codes, sent)[0] == "phases"
    with pytest.raises(lane.LaneError):
        lane.choose_neighbours(None, _WorstModel("sideways"), codes, sent)
    with pytest.raises(lane.LaneError):
        lane.choose_neighbours("sideways", None, codes, sent)


def test_model_figures_run_the_model_with_the_lane_s_pattern():
    from vepod.measure import Margin
    from vepod.model.figures import BlockFigures
    seen = []

    class Model:
        def eye_same_bits(self, c, bits=None, neighbours="phases"):
            seen.append(("eye", neighbours))
            return types.SimpleNamespace(height_v=0.1, width_ui=0.8,
                                         fold=types.SimpleNamespace(phase_ui=0.1))

        def bounce(self, c, bits=None, neighbours="phases"):
            seen.append(("bounce", neighbours))
            return {"bounce_tx_vssq_mv": 9.0}

        def margins_same_bits(self, c, bits=None, neighbours="phases"):
            seen.append(("margins", neighbours))
            m = Margin(one=0.05, zero=0.04, thr=0.0, n_one=3, n_zero=3, one_bit=0, zero_bit=1)
            return {"e": m, "o": m}
    codes = {"u": 15, "w": 16, "boost": 3, "vref": 74, "trim_e": -1, "trim_o": -1, "strobe": 19}
    fg = BlockFigures.from_json(ROOT / "tests" / "cases" / "model" / "figures_tt.json")
    out = lane.model_figures(fg, codes, bytes_to_bits(BYTES), {}, {"ctle_eye_mv": 200.0,
                             "ctle_eye_ui": 1.0}, "in_phase", Model())
    assert seen == [("eye", "in_phase"), ("bounce", "in_phase"), ("margins", "in_phase")]
    assert out["eye_height_err_pct"] == pytest.approx(50.0)
    assert out["eye_width_err_pct"] == pytest.approx(20.0)
    with pytest.raises(lane.LaneError):
        lane.model_figures(fg, codes, bytes_to_bits(BYTES), {}, {}, "quiet", Model())




def test_count_aggressors_needs_transitions_and_a_swing():
    t = np.arange(0.0, 10e-9, 1e-12)
    ui = 78.125e-12

    def nrz(n_edges, lo=0.28, hi=0.7):
        # n_edges (even) transitions inside [1 ns, 9 ns): n_edges / 2 high bits, every second bit
        k = np.floor((t - 1e-9) / ui).astype(int)
        v = np.where((k % 2 == 1) & (k >= 0) & (k < n_edges), hi, lo)
        return v.astype(float)
    quiet = 0.28 + 0.01 * np.sin(2 * np.pi * t / 50e-12)    # ripple: many crossings, no swing
    waves = {"v(nb1_tx)": nrz(40), "v(nb2_tx)": nrz(20), "v(nb3_tx)": nrz(18),
             "v(nb4_tx)": quiet, "v(nb5_tx)": nrz(60, 0.28, 0.40), "v(nb6_tx)": nrz(60),
             "v(nb7_tx)": np.full(t.size, 0.28)}
    assert lane.count_aggressors(t, waves, 1e-9, 9e-9, 0.7) == 3     # nb1, nb2, nb6
    with pytest.raises(lane.LaneError):
        lane.count_aggressors(t, waves, 20e-9, 21e-9, 0.7)         # no sample in the window


# --- The operating point's shunt (lane.probe_op), with a stand-in for ngspice ------------------

def _shunt_writer(folder):
    write = _writer(folder)
    st_seen = []

    def write_shunt(shunt):
        st_seen.append(shunt)
        write(NUM)
        deck = (folder / "lane.sp").read_text()
        (folder / "lane.sp").write_text(deck.replace(
            re.search(r"^\.option rshunt=\S+$", deck, re.M).group(0), f".option rshunt={shunt:.3g}"))
    return write_shunt, st_seen


def test_probe_op_keeps_the_first_clean_shunt(tmp_path):
    write, seen = _shunt_writer(tmp_path)
    outcomes = ["Warning: singular matrix:  check node n.x1.nvar_p0#t", "", "never"]
    decks = []

    def runner(run, hand, k):
        decks.append((run / "lane.sp").read_text())
        return outcomes[k - 1]
    shunt, probes = lane.probe_op(tmp_path, True, [1e10, 3e9, 1e9], write, runner)
    assert (shunt, probes) == (3e9, 2) and seen == [1e10, 3e9]
    assert ".option rshunt=1e+10" in decks[0] and ".option rshunt=3e+09" in decks[1]


def test_probe_op_fails_when_no_shunt_is_clean(tmp_path):
    write, seen = _shunt_writer(tmp_path)
    with pytest.raises(lane.LaneError, match="3e\\+09 ohm: Error: op failed"):
        lane.probe_op(tmp_path, True, [1e10, 3e9], write,
                      lambda run, hand, k: ["singular matrix", "Error: op failed"][k - 1])
    assert seen == [1e10, 3e9]


def test_the_deck_takes_the_first_shunt_of_lane_toml(tmp_path):
    _writer(tmp_path)(NUM)
    first = tomllib.loads((ROOT / "benches" / "lane" / "lane.toml").read_text())["run"]["op_shunts_ohm"][0]
    deck = (tmp_path / "lane.sp").read_text()
    assert re.findall(r"^\.option rshunt=(\S+)$", deck, re.M) == [f"{first:.3g}"]


def test_op_probe_deck_stops_the_transient_and_writes_no_data(tmp_path):
    _writer(tmp_path)(NUM)
    deck = (tmp_path / "lane.sp").read_text()
    probe = lane.op_probe_deck(deck)
    assert re.findall(r"^tran .*$", probe, re.M) == ["tran 1e-12 1e-10 0 3e-12"]
    assert not re.search(r"^(wrdata|rusage) ", probe, re.M)
    assert re.search(r"^echo bench_end = 1$", probe, re.M)
    # everything else is the deck's own
    strip = lambda t: [l for l in t.splitlines() if not re.match(r"(tran|wrdata|rusage) ", l)]
    assert strip(probe) == strip(deck)


@pytest.mark.parametrize("cut", [r"^tran .*\n", r"^wrdata .*\n"])
def test_op_probe_deck_fails_on_a_deck_without_its_lines(tmp_path, cut):
    _writer(tmp_path)(NUM)
    deck = re.sub(cut, "", (tmp_path / "lane.sp").read_text(), flags=re.M)
    with pytest.raises(lane.LaneError):
        lane.op_probe_deck(deck)


@pytest.mark.parametrize("line,fatal", [
    ("Warning: singular matrix:  check node n.xrx.xslo.nvar_p0#t", True),
    ("Error: Transient op failed, timestep too small", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 9e-15", True),
    ("Error: no such vector v(q_x)", True),
    ("bench_end = 1", False),
    ("Note: Simulation executed from .control section", False)])
def test_log_faults_marks_what_fails_a_run(line, fatal):
    assert lane.log_faults(f"Circuit: lane\n{line}\nbench_end = 1\n") == ([line] if fatal else [])
