"""The worst-case patterns mode of benches/lane/lane.py: the serialiser's bytes of a bit stream
(vepod.prbs.bits_to_bytes against bytes_to_bits), the pattern files and the stream built from them
(vepod/patterns.py), and the mode's measurement on a synthetic lane.dat whose answer is known by
construction."""
import importlib.util
import json
import pathlib
import tomllib
import types

import numpy as np
import pytest

from vepod import patterns as PT
from vepod.prbs import bits_to_bytes, bytes_to_bits, prbs7

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane" / "lane.py")
lane = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lane)

CODES = {"u": 15, "w": 16, "boost": 3, "vref": 74, "trim_e": -1, "trim_o": -1, "strobe": 19}


# --- bytes --------------------------------------------------------------------------------------

def test_bits_to_bytes_known_answer_and_round_trip():
    # d0 first: the bits 1,0,0,0,0,0,0,0 are the byte 0x01, and 0,0,0,0,0,0,0,1 the byte 0x80
    assert bits_to_bytes([1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == [0x01, 0x80]
    assert bits_to_bytes([0, 1, 0, 1, 1, 0, 1, 0]) == [0x5a]
    bits = np.concatenate([np.zeros(40, dtype=int), prbs7(216)])
    assert np.array_equal(bytes_to_bits(bits_to_bytes(bits)), bits)
    by = list(range(256))
    assert bits_to_bytes(bytes_to_bits(by)) == by


@pytest.mark.parametrize("bad", [[0, 1, 0], [], [0, 1, 2, 0, 0, 0, 0, 0], [[0] * 8]])
def test_bits_to_bytes_refuses_bad_bits(bad):
    with pytest.raises(ValueError):
        bits_to_bytes(bad)


# --- pattern files --------------------------------------------------------------------------------

def rec(bits, at, initial, tau=0.8e-9, level=0.05):
    return {"bits": list(bits), "at": at, "initial": initial, "tau_s": tau, "level_v": level}


def case(name="tt-b3", corner="tt", codes=CODES, one=None, zero=None):
    return {"name": name, "corner": corner, "codes": dict(codes),
            "one": one or rec([0, 0, 1, 0, 1], 2, 0, level=0.04),
            "zero": zero or rec([1, 1, 0, 1], 2, 1, level=-0.06)}


def test_a_pattern_file_round_trips(tmp_path):
    p = tmp_path / "p.json"
    PT.write_file(p, [case()], "tests/test_lane_patterns.py")
    d = json.loads(p.read_text())
    assert d["generated_by"] == "tests/test_lane_patterns.py"
    (c,) = PT.read_file(p)
    assert (c.name, c.corner, c.codes) == ("tt-b3", "tt", CODES)
    assert np.array_equal(c.one.bits, [0, 0, 1, 0, 1]) and c.one.at == 2 and c.one.initial == 0
    assert (c.one.level_v, c.zero.level_v, c.zero.initial) == (0.04, -0.06, 1)


def test_case_dict_takes_the_model_s_records():
    one = types.SimpleNamespace(bits=np.array([0, 1, 1]), at=1, initial=0, tau_s=7e-10,
                                level_v=0.03)
    zero = types.SimpleNamespace(bits=np.array([1, 0]), at=1, initial=1, tau_s=7e-10,
                                 level_v=-0.02)
    d = PT.case_dict("ss", "ss", CODES, one, zero)
    assert d["one"] == {"bits": [0, 1, 1], "at": 1, "initial": 0, "tau_s": 7e-10, "level_v": 0.03}
    json.dumps(d)                                   # plain JSON types only
    with pytest.raises(ValueError, match="samples a 1"):
        PT.case_dict("ss", "ss", CODES, zero, one)  # swapped: the `one` samples a 0


@pytest.mark.parametrize("mend", [
    lambda c: c.pop("zero"),
    lambda c: c["one"].update(at=5),                       # beyond its bits
    lambda c: c["one"].update(at=1),                       # samples a 0
    lambda c: c["zero"].update(at=0),                      # samples a 1
    lambda c: c["one"].update(bits=[0, 2, 1]),
    lambda c: c["one"].update(bits=[]),
    lambda c: c["one"].update(initial=2),
    lambda c: c["one"].update(tau_s=float("nan")),
    lambda c: c["one"].update(tau_s="0.8n"),
    lambda c: c["zero"].update(tau_s=0.9e-9),              # another phase than the one's
    lambda c: c["one"].pop("level_v"),
    lambda c: c["codes"].pop("strobe"),
    lambda c: c["codes"].update(vref=128),
    lambda c: c.update(corner=""),
])
def test_a_garbled_case_fails(tmp_path, mend):
    c = case()
    mend(c)
    p = tmp_path / "p.json"
    p.write_text(json.dumps({"generated_by": "x", "cases": [c]}))
    with pytest.raises(ValueError):
        PT.read_file(p)


@pytest.mark.parametrize("text", [None, "", "{", "[]", '{"cases": []}', '{"cases": {}}'])
def test_a_missing_or_garbled_file_fails(tmp_path, text):
    p = tmp_path / "p.json"
    if text is not None:
        p.write_text(text)
    with pytest.raises(ValueError):
        PT.read_file(p)
    with pytest.raises(lane.LaneError):
        lane.pattern_cases(p, "tt", CODES)


def test_pattern_cases_must_be_the_run_s(tmp_path):
    p = tmp_path / "p.json"
    PT.write_file(p, [case()], "x")
    assert lane.pattern_cases(p, "tt", CODES)[0].name == "tt-b3"
    with pytest.raises(lane.LaneError, match="corner"):
        lane.pattern_cases(p, "ss", CODES)
    with pytest.raises(lane.LaneError, match="codes"):
        lane.pattern_cases(p, "tt", {**CODES, "boost": 1})


# --- the streams: each pattern from its held initial bit ---------------------------------------

def test_each_pattern_s_stream_holds_it_from_its_initial_bit_known_answer():
    # one [0 0 1 0 1] at 2 after 0s, zero [1 1 0 1] at 2 after 1s: the sampled bits at one index
    # n, the least >= 8 + 2 with the longer rest (3 bits from the sampled one) ending on a byte's
    # boundary: 13; one length, 13 + 3 + a tail of 8, to a byte: 24
    one, zero = PT.case_streams(PT.case_of("a", case()))
    assert (one.kind, one.initial, one.n, zero.kind, zero.initial, zero.n) == \
        ("one", 0, 13, "zero", 1, 13)
    assert "".join(map(str, one.bits)) == "0" * 11 + "00101" + "1" * 8
    assert "".join(map(str, zero.bits)) == "1" * 11 + "1101" + "1" * 9
    assert one.bits[one.n] == 1 and zero.bits[zero.n] == 0
    assert one.tau_s == zero.tau_s == 0.8e-9 and one.case == zero.case == 0
    # a longer lead and tail move n and the length by whole bytes
    one, zero = PT.case_streams(PT.case_of("a", case()), start_bits=16, tail_bits=9)
    assert (one.n, one.bits.size, zero.bits.size) == (21, 40, 40)


def test_streams_of_several_cases_and_bad_arguments():
    cases = [PT.case_of("a", case()), PT.case_of("b", case(
        one=rec([1, 1, 1, 0, 1, 1, 0, 0, 1], 4, 1), zero=rec([0, 1, 0, 0, 1], 3, 0)))]
    got = PT.streams(cases)
    assert [(s.case, s.kind) for s in got] == [(0, "one"), (0, "zero"), (1, "one"), (1, "zero")]
    for s in got:
        p = getattr(cases[s.case], s.kind)
        start = s.n - p.at
        assert s.bits.size % 8 == 0 and start >= PT.START_BITS
        assert np.all(s.bits[:start] == p.initial) and s.bits[0] == s.initial == p.initial
        assert np.array_equal(s.bits[start:start + p.bits.size], p.bits)
        assert np.all(s.bits[start + p.bits.size:] == p.bits[-1])
        assert s.bits.size - (start + p.bits.size) >= PT.TAIL_BITS
    # case b: one rest of 5 bits from its sampled one (the one's), the zero's 2: n = 8 + 4 = 12,
    # 12 + 5 = 17 -> 19; length 19 + 5 + 8 = 32
    assert [s.n for s in got[2:]] == [19, 19] and got[2].bits.size == got[3].bits.size == 32
    with pytest.raises(ValueError):
        PT.streams([])
    with pytest.raises(ValueError):
        PT.case_streams(cases[0], start_bits=7)          # less than the serialiser's first byte
    with pytest.raises(ValueError):
        PT.case_streams(cases[0], tail_bits=-1)


def test_a_swapped_one_and_zero_fail_the_stream():
    c = PT.case_of("a", case())
    with pytest.raises(ValueError, match="samples a"):
        PT.case_streams(c._replace(one=c.zero, zero=c.one))
    with pytest.raises(ValueError, match="samples a"):
        PT.case_streams(c._replace(one=c.zero))


# --- the pattern runs' decks -----------------------------------------------------------------------

def _deck_settings():
    st = _settings()
    st["codes"] = {"zq_pu": 15, "zq_pd": 16, "boost": 3, "vref": 74, "trim_even": -1,
                   "trim_odd": -1, "strobe": 19}
    rn = st["run"]
    st["method"], st["options"] = rn["method"], rn["options"]
    st["source_breakpoints"] = rn["source_breakpoints"]
    return st


@pytest.mark.parametrize("kind", ["one", "zero"])
def test_the_deck_holds_the_serialiser_at_the_initial_bit(tmp_path, kind):
    st = _deck_settings()
    s = {x.kind: x for x in PT.case_streams(PT.case_of("a", case()))}[kind]
    lane.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", st,
                    bits_to_bytes(s.bits), set(), lane.deck_stop(st, s), 0.7, lane.QUIET, 389e-12)
    lane.hold_serialiser(tmp_path, s.initial)
    text = (tmp_path / "lane.sp").read_text()
    lines = text.splitlines()
    (ic,) = [l for l in lines if l.startswith(".ic ")]
    assert lines.index(ic) < lines.index(".control")
    level = "{vdd}" if s.initial else "0"
    assert ic.split()[1:] == [f"v(xctl.xtx.xser.{n})={level}" for n in
                              ("q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "r0", "r1", "r2",
                               "r3", "u0", "u1")]
    # the serialiser's inputs and the neighbours start at the held levels: every d source's PWL
    # at time 0 at the initial bit, every neighbour's at 1 (held high)
    for k in range(8):
        (src,) = [l for l in lines if l.startswith(f"Bd{k} ")]
        assert src.split("pwl(time, ")[1].split(",")[:2] == ["0", f" {0.7 * s.initial:g}"]
    for k in range(1, 8):
        (src,) = [l for l in lines if l.startswith(f"Bnb{k} ")]
        assert src.split("pwl(time, ")[1].split(",")[:2] == ["0", " 1"]
    # the operating-point probe's copy keeps the .ic
    assert ic in lane.op_probe_deck(text)


def test_hold_serialiser_refuses_a_bad_bit_or_deck(tmp_path):
    (tmp_path / "lane.sp").write_text("* no control\n.end\n")
    with pytest.raises(lane.LaneError, match=".control"):
        lane.hold_serialiser(tmp_path, 1)
    with pytest.raises(lane.LaneError):
        lane.hold_serialiser(tmp_path, 2)


def test_an_ic_on_an_absent_node_fails():
    log = ("Warning : IC on non-existent node - xnope.xser.q0, ignored\n"
           "   Please check line .ic v(xnope.xser.q0)=0\nbench_end = 1\n")
    with pytest.raises(lane.LaneError, match="SER8_PATH"):
        lane.ic_check(log, "lane.log")
    lane.ic_check("Circuit: vepod lane\nbench_end = 1\n", "lane.log")


# --- the mode's measurement on synthetic lane.dat files ------------------------------------------

UI = 78.125e-12
DELAY = 0.8e-9        # from a bit's grid time to its level at the CTLE output (its start)
TX = 0.4e-9           # from a bit's grid time to its level at the tx pad
EDGE = 20e-12
A1, A0 = 0.06, -0.10  # the sampled `one` bit's level, the sampled `zero` bit's
VECS = ["v(c3)", "v(pad_tx)", "v(xdram.xrx.op)", "v(xdram.xrx.on)", "v(vdd_rxs)"] + \
    [f"v(nb{k}_tx)" for k in range(1, 8)]


def _settings():
    st = tomllib.loads((ROOT / "benches" / "lane" / "lane.toml").read_text())
    st["clock"] = tomllib.loads((ROOT / "benches" / "lane" / "clocks.toml").read_text())[
        "transistor"]
    return st


def _levels(t, t_first, lv, delay):
    """lv[n] from t_first + delay + n UI on (edges of EDGE centred on the boundaries), lv[0] before."""
    bt, bv = [0.0], [lv[0]]
    for n in range(1, lv.size):
        tb = t_first + delay + n * UI
        bt += [tb - EDGE / 2, tb + EDGE / 2]
        bv += [lv[n - 1], lv[n]]
    return np.interp(t, bt, bv)


def _synthetic(run, s, st, nb_switch=False, pad_start=None, end_early=0.0, more=()):
    """One pattern run's lane.dat: the CTLE output the stream's levels (+-0.2 V) DELAY after their
    grid times, its sampled bit at A1 (`one`) or A0 (`zero`); the tx pad 0.26 V / 0.70 V TX after
    them (pad_start: its level until 0.45 ns instead, a start that was not held); the vectors
    `more` (those of a whole deck that the mode does not read) at 0."""
    t_grid0 = st["clock"]["data_change_s"] + st["clock"]["dq_launch_s"]
    lv = np.where(s.bits == 1, 0.2, -0.2)
    lv[s.n] = A1 if s.kind == "one" else A0
    t_stop = lane.deck_stop(st, s) - end_early
    t = np.arange(0.0, t_stop + 1e-12, 1e-12)
    vd = _levels(t, t_grid0, lv, DELAY)
    pad = _levels(t, t_grid0, np.where(s.bits == 1, 0.70, 0.26), TX)
    if pad_start is not None:
        pad[t < 0.45e-9] = pad_start
    w = {"time": t, "v(c3)": 0.35 + 0.35 * np.sign(np.sin(np.pi * t / UI + 0.1)), "v(pad_tx)": pad,
         "v(xdram.xrx.op)": 0.45 + vd / 2, "v(xdram.xrx.on)": 0.45 - vd / 2, "v(vdd_rxs)": np.full(t.size, 0.7)}
    for k in range(1, 8):
        w[f"v(nb{k}_tx)"] = (0.49 + 0.21 * np.sign(np.sin(np.pi * t / UI + k))) if nb_switch \
            else 0.28 + 1e-3 * np.sin(2 * np.pi * t / 40e-12)
    names = VECS + [v for v in more if v not in VECS]
    for v in names:
        w.setdefault(v, np.zeros(t.size))
    run.mkdir(parents=True, exist_ok=True)
    with open(run / "lane.dat", "w") as f:
        f.write(" ".join(["time"] + names) + "\n")
        np.savetxt(f, np.column_stack([w["time"]] + [w[v] for v in names]), fmt="%.10g")


def _cases(tau, n=1):
    # one: a lone 1 after 0s; zero: a lone 0 after 1s (both streams switch at the pad)
    return [PT.case_of(f"c{k}", case(one=rec([0, 0, 1, 0, 0], 2, 0, tau=tau, level=0.05),
                                     zero=rec([1, 1, 0, 1, 1], 2, 1, tau=tau, level=-0.05)))
            for k in range(n)]


def _runs(tmp_path, cases, st, **kw):
    # a tail of 16: these 5-bit patterns end 2 bits after their sampled one, and the phases read
    # reach DELAY + 1 UI past its grid time (the model's patterns carry their own bits past it)
    decks = PT.streams(cases, tail_bits=16)
    folders = [tmp_path / lane.deck_name(s, len(cases)) for s in decks]
    for s, f in zip(decks, folders):
        _synthetic(f, s, st, **kw)
    return decks, folders


@pytest.mark.parametrize("off", [-6, 6])
def test_measure_patterns_known_answer(tmp_path, off):
    # the model's phase off/64 UI from the sampled bits' middles, either way: the best phase is
    # the middle of the flat top (the lane's, not the model's), the opening A1 - A0 there, y1 from
    # the one's run and y0 from the zero's. At a boundary, s after it into the sampled bit's edge,
    # y1 = (A1 - 0.2)/2 + (A1 + 0.2) s/EDGE and y0 = (A0 + 0.2)/2 + (A0 - 0.2) s/EDGE: they cross
    # at s0 (below), the same at both ends; the UI searched, centred on the model's phase, cuts
    # the span at the end it moved towards (|off|/64 UI into the bit), so the width is
    # 1 - s0/UI - |off|/64, clipped once
    st = _settings()
    decks, folders = _runs(tmp_path, _cases(DELAY + 0.5 * UI + off / 64 * UI), st)
    figs, (o,) = lane.measure_patterns(st, VECS, decks, folders)
    assert o.open_v == pytest.approx(A1 - A0, abs=1e-6)
    assert (o.tau_best - o.tau_model) / UI == pytest.approx(-off / 64, abs=1e-6)
    assert o.at_model_v == pytest.approx(A1 - A0, abs=1e-6)
    s0 = ((A0 + 0.2) / 2 - (A1 - 0.2) / 2) / ((A1 + 0.2) - (A0 - 0.2)) * EDGE   # 4.29 ps
    assert o.width_ui == pytest.approx(1 - s0 / UI - abs(off) / 64, abs=1e-6)
    assert o.clipped == 1
    assert figs["aggressors"] == 0                         # held high: ripple only
    assert figs["rate_gbps"] == pytest.approx(12.8, rel=1e-3)
    assert figs["pattern_start_pad_v_one"] == pytest.approx(0.26)
    assert figs["pattern_start_pad_v_zero"] == pytest.approx(0.70)


def test_measure_patterns_swapped_runs_fail(tmp_path):
    # the zero's run read as the one's and the other way round: each run's tx pad sits at the
    # other bit before its first other bit, so the held start fails (the opening of swapped
    # waveforms, negative, is tests/test_measure_pattern.py's)
    st = _settings()
    decks, folders = _runs(tmp_path, _cases(DELAY + 0.5 * UI), st)
    with pytest.raises(lane.LaneError, match="did not start from its held bit 0"):
        lane.measure_patterns(st, VECS, decks, folders[::-1])


def test_a_run_that_did_not_start_from_its_held_bit_fails(tmp_path):
    # the one's run (held bit 0) with its tx pad high until 0.45 ns, as the lane's operating point
    # left it with the serialiser's latches free
    st = _settings()
    decks, folders = _runs(tmp_path, _cases(DELAY + 0.5 * UI), st)
    _synthetic(folders[0], decks[0], st, pad_start=0.70)
    with pytest.raises(lane.LaneError, match="did not start from its held bit 0"):
        lane.measure_patterns(st, VECS, decks, folders)


def test_held_start_known_answer_and_refusals():
    t = np.arange(0.0, 3e-9, 1e-12)
    s = PT.Stream(case=0, kind="zero", bits=np.array([1] * 20 + [0] + [1] * 19), initial=1, n=20,
                  tau_s=0.8e-9)
    t_first = 20 * UI                                       # the first 0's grid time (t_grid0 0)
    pad = np.where((t > t_first + TX) & (t < t_first + TX + UI), 0.26, 0.70)
    assert lane.held_start(t, pad, s, 0.0, UI, 0.7) == pytest.approx(0.70)
    low = pad.copy()
    low[t < 0.3e-9] = 0.26                                  # starts at the other level
    with pytest.raises(lane.LaneError, match="did not start"):
        lane.held_start(t, low, s, 0.0, UI, 0.7)
    with pytest.raises(lane.LaneError, match="cannot be checked"):
        lane.held_start(t, np.full(t.size, 0.70), s, 0.0, UI, 0.7)   # no swing
    with pytest.raises(lane.LaneError, match="did not start"):        # the other held bit
        lane.held_start(t, pad, s._replace(initial=0, kind="one"), 0.0, UI, 0.7)


def test_measure_patterns_counts_switching_neighbours_and_fails_on_bad_runs(tmp_path):
    st = _settings()
    cases = _cases(DELAY + 0.5 * UI)
    decks, folders = _runs(tmp_path, cases, st, nb_switch=True)
    figs, _ = lane.measure_patterns(st, VECS, decks, folders)
    assert figs["aggressors"] == 7
    # a run that stops early
    _synthetic(folders[1], decks[1], st, end_early=1e-9)
    with pytest.raises(lane.LaneError, match="before the run's stop time"):
        lane.measure_patterns(st, VECS, decks, folders)
    _synthetic(folders[1], decks[1], st)
    # a model phase beyond the run's end
    late = [s._replace(tau_s=s.tau_s + 40 * UI) for s in decks]
    with pytest.raises(lane.LaneError, match="outside its waveform"):
        lane.measure_patterns(st, VECS, late, folders)
    # a case without its zero run, and a folder short
    with pytest.raises(lane.LaneError):
        lane.measure_patterns(st, VECS, decks[:1], folders[:1])
    with pytest.raises(lane.LaneError):
        lane.measure_patterns(st, VECS, decks, folders[:1])
    (folders[1] / "lane.dat").write_text("time v(c3)\n0 1\n")
    with pytest.raises(Exception):
        lane.measure_patterns(st, VECS, decks, folders)
    (folders[1] / "lane.dat").unlink()
    with pytest.raises(Exception):
        lane.measure_patterns(st, VECS, decks, folders)


class _Model:
    """Stands in for LaneModel: its worst-case eye, and DQ's CTLE output for a stream (ideal
    rails) that is 0.03 V after an initial 0 and -0.02 V after an initial 1, whose calls are
    kept (so that the streams' held bits can be checked)."""
    def __init__(self, height):
        self.ui = UI
        self.height = height
        self.calls = []

        def dq_far(c, bits, t0, t_stop, initial=None):
            self.calls.append((tuple(bits), t0, initial))
            t = np.arange(0.0, t_stop, 1e-12)
            return types.SimpleNamespace(t=t), np.full(t.size, 0.03 if initial == 0 else -0.02)
        self.link = types.SimpleNamespace(dq_far=dq_far, dq_y=lambda c, g, v: v)

    def eye_pda(self, c):
        return types.SimpleNamespace(height=self.height, width_ui=0.7)


@pytest.mark.parametrize("height,ok", [(0.15, 1), (0.17, 0)])
def test_pattern_figures_set_the_model_beside(tmp_path, height, ok):
    st = _settings()
    cases = _cases(DELAY + 0.5 * UI)
    decks, folders = _runs(tmp_path, cases, st)
    _, ops = lane.measure_patterns(st, VECS, decks, folders)
    m = _Model(height)
    f = lane.pattern_figures(ops, m, CODES, cases, decks)
    assert f["pattern_open_mv"] == pytest.approx(160.0, abs=1e-3)
    assert f["model_worst_mv"] == pytest.approx(height * 1e3)
    assert f["model_worst_ui"] == 0.7
    assert f["model_pattern_open_mv"] == pytest.approx(0.05e3 - (-0.05e3))   # the file's levels
    assert f["model_stream_open_mv"] == pytest.approx(50.0)
    assert f["pattern_not_refuted"] == ok and f["pattern_cases"] == 1
    # the model ran each stream as sent, from its own held initial bit
    assert [(bits[0], init) for bits, _, init in m.calls] == [(0, 0), (1, 1)]
    assert [bits for bits, _, _ in m.calls] == [tuple(s.bits) for s in decks]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pattern_figures_of_several_cases_head_with_the_least(tmp_path, order):
    # two cases, the second's `one` bit lower (A1 - 0.03): the headline is its, in either order
    st = _settings()
    cases = _cases(DELAY + 0.5 * UI, n=2)
    decks, folders = _runs(tmp_path, cases, st)
    assert [f.name for f in folders] == ["c0_one", "c0_zero", "c1_one", "c1_zero"]
    _, ops = lane.measure_patterns(st, VECS, decks, folders)
    low = types.SimpleNamespace(**{**vars(ops[0]), "open_v": ops[0].open_v - 0.03})
    ops = [ops[0], low] if order == (0, 1) else [low, ops[0]]
    f = lane.pattern_figures(ops, _Model(0.14), CODES, cases, decks)
    worst = order.index(1)
    assert f["pattern_worst_case"] == worst
    assert f["pattern_open_mv"] == pytest.approx(130.0, abs=1e-3)
    assert f[f"pattern_open_mv_c{1 - worst}"] == pytest.approx(160.0, abs=1e-3)
    assert f["pattern_not_refuted"] == 0 and f[f"pattern_not_refuted_c{1 - worst}"] == 1


def test_pattern_cost_sums_the_runs():
    decks = PT.case_streams(PT.case_of("a", case()))
    stats = {"iterations": 10, "points": 20, "rejected": 1}
    cost = [{"cpu_s": 100.0, "max_step_ps": 3.0, "fell_back": 0, "rshunt_ohm": 1e10,
             "op_probes": 1, "stats": stats},
            {"cpu_s": 250.0, "max_step_ps": 1.0, "fell_back": 1, "rshunt_ohm": 3e9,
             "op_probes": 2, "stats": {**stats, "rejected": 5}}]
    f = lane.pattern_cost(["one", "zero"], decks, cost)
    assert (f["lane_decks"], f["lane_bits_simulated"], f["lane_cpu_s"]) == (2, 48, 350.0)
    assert f["lane_cpu_s_per_bit"] == pytest.approx(350.0 / 48)
    assert (f["lane_cpu_s_one"], f["lane_cpu_s_zero"]) == (100.0, 250.0)
    assert (f["lane_bits_simulated_one"], f["lane_bits_simulated_zero"]) == (24, 24)
    assert (f["lane_step_fell_back"], f["lane_op_probes"], f["lane_tran_rejected"]) == (1, 3, 6)
    assert (f["lane_max_step_ps_zero"], f["lane_rshunt_ohm_zero"]) == (1.0, 3e9)
    with pytest.raises(lane.LaneError):
        lane.pattern_cost(["one"], decks, cost)


def test_run_patterns_writes_a_held_deck_for_each_pattern_and_measures_them(tmp_path, capsys):
    # the whole mode without ngspice (reuse: the run folders' lane.dat measured): patterns with
    # 12 bits after their sampled one, as the model's carry bits past its phase
    st = _deck_settings()
    st["clock"] = _settings()["clock"]
    tau = DELAY + 0.5 * UI
    d = case(one=rec([0] * 3 + [1] + [0] * 12, 3, 0, tau=tau, level=0.05),
             zero=rec([1] * 3 + [0] + [1] * 12, 3, 1, tau=tau, level=-0.05))
    PT.write_file(tmp_path / "p.json", [d], "tests")
    decks = PT.streams(PT.read_file(tmp_path / "p.json"))
    vecs = lane.write_deck(tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", st,
                           bits_to_bytes(decks[0].bits), set(), 1e-9, 0.7, lane.QUIET, 389e-12)
    for s in decks:
        _synthetic(tmp_path / s.kind, s, st, more=vecs)
    m = _Model(0.15)
    m.link.neighbour_delay_s = 389e-12
    env = types.SimpleNamespace(run=tmp_path, corner="tt", vdd=0.7, hand=True)
    num = {"method": "trap", "max_step_ps": 3.0, "options": "", "source_breakpoints": False}
    used = []
    f = lane.run_patterns(tmp_path / "p.json", env, tmp_path / "h.spice", tmp_path / "c.spice", st,
                          CODES, m, num, num, used.append, reuse=True)
    assert f["pattern_open_mv"] == pytest.approx(160.0, abs=1e-3) and f["pattern_not_refuted"] == 1
    assert "lane_cpu_s" not in f                        # reused: no cost
    for s in decks:
        text = (tmp_path / s.kind / "lane.sp").read_text()
        assert f"v(xctl.xtx.xser.q0)={'{vdd}' if s.initial else '0'}" in text
        assert lane.deck_stop(st, s) == pytest.approx(st["clock"]["data_change_s"] + 32 * UI)
    assert "neighbour_delay_ps = 389.00" in capsys.readouterr().out


@pytest.mark.parametrize("extra", [["--tail-bits", "8"], ["--compared", "64"], []])
def test_the_mode_refuses_what_does_not_apply(tmp_path, extra, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    args = ["--patterns", str(tmp_path / "p.json"), "--codes", "15,16,3,74,-1,-1,19"] + extra
    with pytest.raises(lane.LaneError, match="--figures" if not extra else "do not apply"):
        lane.main(args + (["--figures", str(tmp_path / "f.json")] if extra else []))
