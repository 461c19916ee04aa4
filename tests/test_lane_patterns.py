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


# --- the stream -----------------------------------------------------------------------------------

def test_the_stream_leads_each_pattern_with_its_initial_bit():
    cases = [PT.case_of("a", case()), PT.case_of("b", case(
        one=rec([1, 1, 1, 0, 1, 1, 0, 0, 1], 4, 1), zero=rec([0, 1, 0, 0, 1], 3, 0)))]
    bits, marks = PT.stream(cases, start_bits=40, tail_bits=32)
    assert bits.size % 8 == 0
    # in each case the pattern whose initial bit is a 1 first (case a's zero, case b's one)
    assert [(m.case, m.kind) for m in marks] == [(0, "zero"), (0, "one"), (1, "one"), (1, "zero")]
    ends = []
    for m in marks:
        p = getattr(cases[m.case], m.kind)
        start = m.n - p.at
        assert np.array_equal(bits[start:start + p.bits.size], p.bits)
        assert bits[m.n] == (1 if m.kind == "one" else 0)
        assert (start + p.bits.size) % 8 == 0                     # ends on a byte's boundary
        prev = ends[-1] if ends else 0
        lead = bits[prev:start]
        assert lead.size >= (PT.LEAD_BITS + 40 if not ends else PT.LEAD_BITS) and np.all(lead == p.initial)
        assert lead.size < (PT.LEAD_BITS + 40 if not ends else PT.LEAD_BITS) + 8
        ends.append(start + p.bits.size)
    assert bits.size - ends[-1] >= 32 and np.all(bits[ends[-1]:] == bits[ends[-1] - 1])
    with pytest.raises(ValueError):
        PT.stream(cases, lead_bits=8)
    with pytest.raises(ValueError):
        PT.stream([])


# --- the mode's measurement on a synthetic lane.dat ----------------------------------------------

UI = 78.125e-12
DELAY = 0.8e-9        # from a bit's grid time to its level at the CTLE output (its start)
EDGE = 20e-12
A1, A0 = 0.06, -0.10  # the sampled `one` bit's level, the sampled `zero` bit's
VECS = ["v(c3)", "v(xdram.xrx.op)", "v(xdram.xrx.on)", "v(vdd_rxs)"] + [f"v(nb{k}_tx)" for k in range(1, 8)]


def _settings():
    st = tomllib.loads((ROOT / "benches" / "lane" / "lane.toml").read_text())
    st["clock"] = tomllib.loads((ROOT / "benches" / "lane" / "clocks.toml").read_text())[
        "transistor"]
    return st


def _synthetic(run, cases, marks, bits, st, nb_switch=False):
    """lane.dat: the CTLE output the sent bits' levels (+-0.2 V) DELAY after their grid times,
    edges of EDGE centred on the boundaries, each sampled bit at A1 (`one`) or A0 (`zero`)."""
    t_grid0 = st["clock"]["data_change_s"] + st["clock"]["dq_launch_s"]
    lv = np.where(bits == 1, 0.2, -0.2)
    for m in marks:
        lv[m.n] = A1 if m.kind == "one" else A0
    t_stop = st["clock"]["data_change_s"] + bits.size * UI
    t = np.arange(0.0, t_stop + 1e-12, 1e-12)
    bt, bv = [0.0], [lv[0]]
    for n in range(1, bits.size):
        tb = t_grid0 + DELAY + n * UI
        bt += [tb - EDGE / 2, tb + EDGE / 2]
        bv += [lv[n - 1], lv[n]]
    vd = np.interp(t, bt, bv)
    w = {"time": t, "v(c3)": 0.35 + 0.35 * np.sign(np.sin(np.pi * t / UI + 0.1)),
         "v(xdram.xrx.op)": 0.45 + vd / 2, "v(xdram.xrx.on)": 0.45 - vd / 2, "v(vdd_rxs)": np.full(t.size, 0.7)}
    for k in range(1, 8):
        w[f"v(nb{k}_tx)"] = (0.49 + 0.21 * np.sign(np.sin(np.pi * t / UI + k))) if nb_switch \
            else 0.28 + 1e-3 * np.sin(2 * np.pi * t / 40e-12)
    run.mkdir(parents=True, exist_ok=True)
    with open(run / "lane.dat", "w") as f:
        f.write(" ".join(["time"] + VECS) + "\n")
        np.savetxt(f, np.column_stack([w["time"]] + [w[v] for v in VECS]), fmt="%.10g")
    return t_stop, t_grid0


def _cases(tau):
    return [PT.case_of("a", case(one=rec([0, 0, 1, 0, 0], 2, 0, tau=tau, level=0.05),
                                 zero=rec([1, 1, 0, 1, 1], 2, 1, tau=tau, level=-0.05)))]


@pytest.mark.parametrize("off", [-6, 6])
def test_measure_patterns_known_answer(tmp_path, off):
    # the model's phase off/64 UI from the sampled bits' middles, either way: the best phase is
    # the middle of the flat top (the lane's, not the model's), the opening A1 - A0 there. At a
    # boundary, s after it into the sampled bit's edge, y1 = (A1 - 0.2)/2 + (A1 + 0.2) s/EDGE and
    # y0 = (A0 + 0.2)/2 + (A0 - 0.2) s/EDGE: they cross at s0 (below), the
    # same at both ends; the UI searched, centred on the model's phase, cuts the span at the end
    # it moved towards (|off|/64 UI into the bit), so the width is 1 - s0/UI - |off|/64, clipped once
    st = _settings()
    cases = _cases(DELAY + 0.5 * UI + off / 64 * UI)
    bits, marks = PT.stream(cases, start_bits=40, tail_bits=32)
    t_stop, _ = _synthetic(tmp_path, cases, marks, bits, st)
    figs, (o,) = lane.measure_patterns(tmp_path, st, t_stop, VECS, marks, 1)
    assert o.open_v == pytest.approx(A1 - A0, abs=1e-6)
    assert (o.tau_best - o.tau_model) / UI == pytest.approx(-off / 64, abs=1e-6)
    assert o.at_model_v == pytest.approx(A1 - A0, abs=1e-6)
    s0 = ((A0 + 0.2) / 2 - (A1 - 0.2) / 2) / ((A1 + 0.2) - (A0 - 0.2)) * EDGE   # 4.29 ps
    assert o.width_ui == pytest.approx(1 - s0 / UI - abs(off) / 64, abs=1e-6)
    assert o.clipped == 1
    assert figs["aggressors"] == 0                         # held high: ripple only
    assert figs["rate_gbps"] == pytest.approx(12.8, rel=1e-3)


def test_measure_patterns_counts_switching_neighbours_and_fails_on_a_short_run(tmp_path):
    st = _settings()
    cases = _cases(DELAY + 0.5 * UI)
    bits, marks = PT.stream(cases, start_bits=40, tail_bits=32)
    t_stop, _ = _synthetic(tmp_path, cases, marks, bits, st, nb_switch=True)
    figs, _ = lane.measure_patterns(tmp_path, st, t_stop, VECS, marks, 1)
    assert figs["aggressors"] == 7
    with pytest.raises(lane.LaneError, match="before the run's stop time"):
        lane.measure_patterns(tmp_path, st, t_stop + 1e-9, VECS, marks, 1)
    # a model phase beyond the run's end
    late = [m._replace(tau_s=m.tau_s + 40 * UI) for m in marks]
    with pytest.raises(lane.LaneError, match="outside the waveform"):
        lane.measure_patterns(tmp_path, st, t_stop, VECS, late, 1)
    (tmp_path / "lane.dat").write_text("time v(c3)\n0 1\n")
    with pytest.raises(Exception):
        lane.measure_patterns(tmp_path, st, t_stop, VECS, marks, 1)
    (tmp_path / "lane.dat").unlink()
    with pytest.raises(Exception):
        lane.measure_patterns(tmp_path, st, t_stop, VECS, marks, 1)


class _Model:
    """Stands in for LaneModel: its worst-case eye, and a waveform of the stream (ideal rails)
    that is 10 mV below the lane's synthetic levels' y1 - y0 at the model's phase."""
    def __init__(self, height, st, marks, tau):
        self.ui = UI
        self.st = types.SimpleNamespace(t_grid0=st["clock"]["data_change_s"]
                                        + st["clock"]["dq_launch_s"])
        self.height = height
        t = np.arange(0.0, 40e-9, 1e-12)
        y = np.zeros(t.size)
        for m in marks:
            k = np.argmin(np.abs(t - (self.st.t_grid0 + m.n * UI + m.tau_s)))
            y[k - 2:k + 3] = 0.03 if m.kind == "one" else -0.02
        self.link = types.SimpleNamespace(run=lambda c, bits, t_stop, bounce: types.SimpleNamespace(
            t=t, y_quiet=y))

    def eye_pda(self, c):
        return types.SimpleNamespace(height=self.height, width_ui=0.7)


@pytest.mark.parametrize("height,ok", [(0.15, 1), (0.17, 0)])
def test_pattern_figures_set_the_model_beside(tmp_path, height, ok):
    st = _settings()
    tau = DELAY + 0.5 * UI
    cases = _cases(tau)
    bits, marks = PT.stream(cases, start_bits=40, tail_bits=32)
    t_stop, _ = _synthetic(tmp_path, cases, marks, bits, st)
    _, ops = lane.measure_patterns(tmp_path, st, t_stop, VECS, marks, 1)
    f = lane.pattern_figures(ops, _Model(height, st, marks, tau), CODES, cases, marks, bits, t_stop)
    assert f["pattern_open_mv"] == pytest.approx(160.0, abs=1e-3)
    assert f["model_worst_mv"] == pytest.approx(height * 1e3)
    assert f["model_worst_ui"] == 0.7
    assert f["model_pattern_open_mv"] == pytest.approx(0.05e3 - (-0.05e3))   # the file's levels
    assert f["model_stream_open_mv"] == pytest.approx(50.0)
    assert f["pattern_bound_ok"] == ok and f["pattern_cases"] == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pattern_figures_of_several_cases_head_with_the_least(tmp_path, order):
    # two cases, the second's `one` bit lower (A1 - 0.03): the headline is its, in either order
    st = _settings()
    tau = DELAY + 0.5 * UI
    cases = _cases(tau) * 2
    bits, marks = PT.stream(cases, start_bits=40, tail_bits=32)
    t_stop, _ = _synthetic(tmp_path, cases, marks, bits, st)
    _, ops = lane.measure_patterns(tmp_path, st, t_stop, VECS, marks, 2)
    low = types.SimpleNamespace(**{**vars(ops[0]), "open_v": ops[0].open_v - 0.03})
    ops = [ops[0], low] if order == (0, 1) else [low, ops[0]]
    f = lane.pattern_figures(ops, _Model(0.14, st, marks, tau), CODES, cases, marks, bits, t_stop)
    worst = order.index(1)
    assert f["pattern_worst_case"] == worst
    assert f["pattern_open_mv"] == pytest.approx(130.0, abs=1e-3)
    assert f[f"pattern_open_mv_c{1 - worst}"] == pytest.approx(160.0, abs=1e-3)
    assert f["pattern_bound_ok"] == 0 and f[f"pattern_bound_ok_c{1 - worst}"] == 1
