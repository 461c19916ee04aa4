"""benches/lane/lane.py: the slicers' sampling margins measured on a synthetic lane.dat whose
answer is known by construction, the model's margins on the idealised block set, and the block
figures a run at --codes takes (--figures), which must fail when missing, garbled or of another
corner."""
import dataclasses
import importlib.util
import json
import pathlib
import tomllib
import types

import numpy as np
import pytest

from vepod.model.channel import ChannelSpec
from vepod.model.figures import BlockFigures
from vepod.model.lane import LaneModel
from vepod.model.settings import Codes
from vepod.prbs import prbs7

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane" / "lane.py")
lane = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lane)

CASES = ROOT / "tests" / "cases" / "model"
FG_IDEAL = BlockFigures.from_json(CASES / "figures_ideal.json")
FG_TT = CASES / "figures_tt.json"

# --- a synthetic lane.dat -------------------------------------------------------------------------
VDD = 0.7
UI = 78.125e-12
AP = 30e-12          # larger than the blocks' (5 ps): an instant without it lies on an edge
TG0 = 0.5e-9             # bit 0 of the sent stream occupies [TG0, TG0 + UI)
EDGE = 24e-12            # the CTLE output's 0-100 % edges
PRE, NCMP, TAIL = 16, 64, 32
# levels at the bit's centre: the even slicer's bits (even n) and the odd one's (odd n)
E1, E0, O1, O0 = 0.10, -0.14, 0.20, -0.08
WORST_E1 = 0.06          # one compared even '1', lower than the others
VECS = ["v(c3)", "v(pad_tx)", "v(q_e)", "v(q_o)", "v(xdram.xrx.clk_e)", "v(xdram.xrx.clk_o)", "v(xdram.xrx.op)",
        "v(xdram.xrx.on)", "v(pad_rx)", "v(dqs_t_rx)", "v(dqs_c_rx)", "v(vddq_brd)", "v(vdd_txs)",
        "v(vdd_rxs)", "i(Vmv_tx)", "i(Vmv_rx)", "i(Vmq_tx)", "i(Vmq_rx)", "i(Vmq_tdq)",
        "i(Vmq_tdqs)", "v(vddq_tx)", "v(vssq_tx)", "v(vddq_rx)", "v(vssq_rx)", "v(xdram.xrx.vref)"] \
    + [f"v(nb{k}_tx)" for k in range(1, 8)]


def levels_of(sent, p):
    """Each bit's level at its centre (V), and the index of the worst even '1'."""
    lv = np.where(np.arange(sent.size) % 2 == 0, np.where(sent == 1, E1, E0),
                  np.where(sent == 1, O1, O0))
    cmp = np.arange(p + PRE, p + PRE + NCMP)
    worst = [n for n in cmp if n % 2 == 0 and sent[n] == 1][5]
    lv[worst] = WORST_E1
    return lv, worst


def square(t, first_rise, period, lo=0.0, hi=VDD, tr=10e-12):
    """A 50 % square wave whose 50 % rising crossings are at first_rise + k period."""
    ph = ((t - first_rise + tr / 2) % period)
    v = np.where(ph < tr, ph / tr, np.where(ph < period / 2, 1.0,
                 np.where(ph < period / 2 + tr, 1 - (ph - period / 2) / tr, 0.0)))
    return lo + (hi - lo) * v


def synthetic_lane(run, odd_late=0.0):
    """Write lane.dat: the slicers' clocks at VDD, each rising edge AP before the centre of the
    bit it takes (odd_late moves the odd clock later by that much); op - on is a trapezoid of
    levels_of; q_e and q_o the decisions of the bits taken. Returns (sent, t_stop, worst)."""
    n_bits = 40 + PRE + NCMP + TAIL + 8
    sent = np.concatenate([np.zeros(40, dtype=int), prbs7(n_bits - 40)])
    lv, worst = levels_of(sent, 40)
    t = np.arange(0.0, TG0 + (n_bits - 2) * UI, 1e-12)
    # op - on: level lv[n] over bit n, linear edges of EDGE centred on each boundary
    bt = [0.0]
    bv = [lv[0]]
    for n in range(1, n_bits):
        tb = TG0 + n * UI
        bt += [tb - EDGE / 2, tb + EDGE / 2]
        bv += [lv[n - 1], lv[n]]
    vd = np.interp(t, bt, bv)
    clk_e = square(t, TG0 + UI / 2 - AP, 2 * UI)
    clk_o = square(t, TG0 + 1.5 * UI - AP + odd_late, 2 * UI)
    # decisions: each slicer's q takes the bit of its edge 20 ps after the edge, held 2 UI
    q = {}
    for name, first in (("e", 0), ("o", 1)):
        n = np.arange(first, n_bits, 2)
        te = TG0 + n * UI + UI / 2 - AP + (odd_late if name == "o" else 0.0) + 20e-12
        k = np.searchsorted(te, t, side="right") - 1
        q[name] = np.where(k >= 0, sent[n[np.clip(k, 0, None)]], 0) * VDD
    w = {v: np.zeros_like(t) for v in VECS}
    w["v(c3)"] = square(t, 0.3e-9, 2 * UI)
    w["v(pad_tx)"] = np.interp(t, bt, [VDD * (x > 0) for x in bv])
    w["v(q_e)"], w["v(q_o)"] = q["e"], q["o"]
    w["v(xdram.xrx.clk_e)"], w["v(xdram.xrx.clk_o)"] = clk_e, clk_o
    w["v(xdram.xrx.op)"], w["v(xdram.xrx.on)"] = 0.45 + vd / 2, 0.45 - vd / 2
    for v in ("v(vddq_brd)", "v(vdd_txs)", "v(vdd_rxs)", "v(vddq_tx)", "v(vddq_rx)"):
        w[v] = np.full_like(t, VDD)
    for i in ("i(Vmv_tx)", "i(Vmv_rx)", "i(Vmq_tx)", "i(Vmq_rx)", "i(Vmq_tdq)", "i(Vmq_tdqs)"):
        w[i] = np.full_like(t, 1e-3)
    w["v(xdram.xrx.vref)"] = np.full_like(t, 0.49)
    for k in range(1, 8):
        w[f"v(nb{k}_tx)"] = square(t, 0.2e-9 + k * 5e-12, 2 * UI)
    cols = np.column_stack([t] + [w[v] for v in VECS])
    run.mkdir(parents=True, exist_ok=True)
    with open(run / "lane.dat", "w") as f:
        f.write(" ".join(["time"] + VECS) + "\n")
        np.savetxt(f, cols, fmt="%.10g")
    return sent, float(t[-1]), worst


def settings():
    st = tomllib.loads((ROOT / "benches" / "lane" / "lane.toml").read_text())
    st["clock"] = tomllib.loads((ROOT / "benches" / "lane" / "clocks.toml").read_text())[
        "transistor"]
    st["run"].update(preamble_bits=PRE, compared_bits=NCMP, tail_bits=TAIL)
    return st


@pytest.fixture(scope="module")
def lane_dat(tmp_path_factory):
    run = tmp_path_factory.mktemp("lane_margins")
    sent, t_stop, worst = synthetic_lane(run)
    return run, sent, t_stop, worst


@pytest.mark.parametrize("thr_e,thr_o", [(0.02, -0.03), (-0.03, 0.02)])
def test_lane_margins_known_answer(lane_dat, thr_e, thr_o):
    run, sent, t_stop, _ = lane_dat
    figs, _ = lane.measure(run, settings(), sent, t_stop, VECS, (AP, thr_e, thr_o))
    assert figs["bit_errors"] == 0 and figs["bits_compared"] == NCMP
    # each slicer at its own clock's rising edges plus the aperture: the even one sees E1 (its
    # worst 1 WORST_E1) and E0, the odd one O1 and O0; a falling edge, a missing aperture or the
    # other slicer's threshold would each give another answer
    assert figs["margin_e_one_mv"] == pytest.approx((WORST_E1 - thr_e) * 1e3, abs=1e-6)
    assert figs["margin_e_zero_mv"] == pytest.approx((thr_e - E0) * 1e3, abs=1e-6)
    assert figs["margin_o_one_mv"] == pytest.approx((O1 - thr_o) * 1e3, abs=1e-6)
    assert figs["margin_o_zero_mv"] == pytest.approx((thr_o - O0) * 1e3, abs=1e-6)
    assert figs["slicer_thr_e_mv"] == pytest.approx(thr_e * 1e3)
    assert figs["slicer_thr_o_mv"] == pytest.approx(thr_o * 1e3)
    # the threshold less the eye's centre at the slicer's instants: the even centre is at -40 mV
    # (both even thresholds above it: positive), the odd one at +60 mV (both odd ones below it:
    # negative), so a swapped sign fails on either slicer
    assert figs["centre_err_e_mv"] == pytest.approx((thr_e - (WORST_E1 + E0) / 2) * 1e3, abs=1e-6)
    assert figs["centre_err_o_mv"] == pytest.approx((thr_o - (O1 + O0) / 2) * 1e3, abs=1e-6)
    # beside the eye, in the printed order
    keys = list(figs)
    assert keys[keys.index("ctle_eye_ui") + 1] == "margin_e_one_mv"


def test_lane_margins_follow_the_odd_clock(tmp_path):
    # the odd clock half a UI late samples each odd bit on its boundary with the next (even) bit,
    # at the middle of its edge: the mean of the two levels; the even slicer's margins stay
    sent, t_stop, _ = synthetic_lane(tmp_path, odd_late=UI / 2)
    figs, _ = lane.measure(tmp_path, settings(), sent, t_stop, VECS, (AP, 0.0, 0.0))
    assert figs["margin_e_one_mv"] == pytest.approx(WORST_E1 * 1e3, abs=1e-6)
    assert figs["margin_e_zero_mv"] == pytest.approx(-E0 * 1e3, abs=1e-6)
    # lowest '1': an odd 1 before an even 0; highest '0': an odd 0 before an even 1
    assert figs["margin_o_one_mv"] == pytest.approx((O1 + E0) / 2 * 1e3, abs=1e-6)
    assert figs["margin_o_zero_mv"] == pytest.approx(-(O0 + E1) / 2 * 1e3, abs=1e-6)


def test_no_slicers_no_margins(lane_dat):
    run, sent, t_stop, _ = lane_dat
    figs, _ = lane.measure(run, settings(), sent, t_stop, VECS)
    assert not [k for k in figs
                if "margin" in k or "centre_err" in k or k.startswith("slicer_thr")]


def test_slicer_thresholds_take_each_trim_with_its_sign():
    # the idealised set's trip is 10 mV a trim code
    ap, te, to = lane.slicer_thresholds(FG_IDEAL, {"trim_e": 3, "trim_o": -5})
    assert ap == FG_IDEAL.slicer_aperture_s
    assert (te, to) == pytest.approx((0.03, -0.05))
    fg = BlockFigures.from_json(FG_TT)
    _, te, to = lane.slicer_thresholds(fg, {"trim_e": 4, "trim_o": -4})
    assert te == fg.slicer_trip_v[64 + 4] and to == fg.slicer_trip_v[64 - 4]


# --- the model's margins --------------------------------------------------------------------------
M_IDEAL = LaneModel(FG_IDEAL, channel=ChannelSpec(kind="ideal"))
# the lossless levels at the CTLE output: +-210 mV (tests/test_model_lane.py); strobe code 0
# puts both slicers' instants within a few thousandths of a UI of the eye's centre
Y1, Y0 = 0.7 - 0.49, 0.7 * 40 / 100 - 0.49


@pytest.mark.parametrize("te,to", [(3, -5), (-5, 3)])
def test_model_margins_known_answer(te, to):
    m = M_IDEAL.margins_same_bits(Codes(15, 15, 3, 70, te, to, 0), bounce=False)
    assert m["e"].one == pytest.approx(Y1 - 0.01 * te, abs=2e-4)
    assert m["e"].zero == pytest.approx(0.01 * te - Y0, abs=2e-4)
    assert m["o"].one == pytest.approx(Y1 - 0.01 * to, abs=2e-4)
    assert m["o"].zero == pytest.approx(0.01 * to - Y0, abs=2e-4)
    assert m["e"].n_one + m["e"].n_zero + m["o"].n_one + m["o"].n_zero == M_IDEAL.st.compared_bits


def test_model_margins_follow_each_slicers_clock():
    # the odd clock moved 36 ps late (its skew) puts the odd slicer's instants on the bits'
    # edges (3 ps before each boundary): its margins shrink, the even slicer's stay
    fg = dataclasses.replace(FG_IDEAL, strobe_skew_s=FG_IDEAL.strobe_skew_s + 36e-12)
    m = LaneModel(fg, channel=ChannelSpec(kind="ideal")).margins_same_bits(
        Codes(15, 15, 3, 70, 0, 0, 0), bounce=False)
    assert m["e"].one == pytest.approx(Y1, abs=2e-4)
    assert m["e"].zero == pytest.approx(-Y0, abs=2e-4)
    assert m["o"].one < Y1 - 0.05 and m["o"].zero < -Y0 - 0.05


def test_model_figures_print_the_model_and_its_margins():
    fg = BlockFigures.from_json(FG_TT)
    codes = {"u": 15, "w": 16, "boost": 3, "vref": 32, "trim_e": 4, "trim_o": 4, "strobe": 19}
    st = settings()
    rn = dict(st["run"], preamble_bits=16, compared_bits=256, tail_bits=32)
    lm = LaneModel(fg)
    sent = lm.st.sent_stream()
    lane_figs = {"ctle_eye_mv": 200.0, "ctle_eye_ui": 0.8}
    out = lane.model_figures(fg, codes, sent, rn, lane_figs)
    sb = lm.eye_same_bits(Codes(**codes), bits=sent)
    assert out["model_ctle_eye_mv"] == pytest.approx(sb.height_v * 1e3)
    assert out["eye_height_err_pct"] == pytest.approx(
        100 * abs(sb.height_v * 1e3 - 200.0) / 200.0)
    assert out["eye_width_err_pct"] == pytest.approx(100 * abs(sb.width_ui - 0.8) / 0.8)
    m = lm.margins_same_bits(Codes(**codes), bits=sent)
    for s in ("e", "o"):
        assert out[f"model_margin_{s}_one_mv"] == pytest.approx(m[s].one * 1e3)
        assert out[f"model_margin_{s}_zero_mv"] == pytest.approx(m[s].zero * 1e3)
    assert {"model_bounce_tx_vssq_mv", "model_vref_pp_mv", "model_ctle_eye_ui",
            "model_ctle_eye_phase_ui"} <= set(out)
    # the margins' sum is the opening at the slicer's instants: not above the eye's best opening
    for s in ("e", "o"):
        assert m[s].one + m[s].zero <= sb.height_v + 1e-9


# --- --figures ------------------------------------------------------------------------------------
CODES = "15,16,3,32,4,4,19"


@pytest.mark.parametrize("args,message", [
    (["--figures", str(FG_TT)], "need --codes"),
    (["--codes", CODES, "--figures", "/nonexistent/figures.json"], "missing"),
    (["--codes", CODES, "--figures", str(FG_TT), "--corner", "ss"], "holds corner tt"),
    (["--codes", CODES, "--figures", str(FG_TT), "--behavioural", "ser8"], "no model comparison"),
    (["--codes", CODES, "--figures", str(FG_TT), "--lead-bytes-dropped", "3"],
     "no model comparison"),
])
def test_figures_option_fails_before_any_run(tmp_path, args, message):
    with pytest.raises(lane.LaneError, match=message):
        lane.main(args + ["--run", str(tmp_path / "run")])
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("text,message", [
    ("{not json", "not JSON"),
    ("[1, 2]", "JSON object"),
    ("{}", "missing field"),
])
def test_garbled_figures_fail(tmp_path, text, message):
    p = tmp_path / "figures.json"
    p.write_text(text)
    with pytest.raises(lane.LaneError, match=message):
        lane.main(["--codes", CODES, "--figures", str(p), "--run", str(tmp_path / "run")])


def test_figures_with_a_bad_field_fail(tmp_path):
    d = json.loads(FG_TT.read_text())
    d["slicer_trip_v"] = d["slicer_trip_v"][:-1]
    p = tmp_path / "figures.json"
    p.write_text(json.dumps(d))
    with pytest.raises(lane.LaneError, match="slicer_trip_v"):
        lane.load_figures(p, "tt")


def test_figures_option_is_refused_inside_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(lane.LaneError, match="for runs by hand"):
        lane.main(["--figures", str(FG_TT)])


def test_figures_conditions_must_be_the_runs():
    fg = BlockFigures.from_json(FG_TT)
    env = types.SimpleNamespace(corner="tt", vdd=fg.vdd, temp=fg.temp,
                                params={"rscale": fg.rscale, "cscale": fg.cscale})
    lane.check_figures_env(fg, env, FG_TT)
    for change in ({"vdd": 0.63}, {"temp": 100.0}, {"params": {"rscale": 1.2, "cscale": 1.0}},
                   {"params": {"cscale": 1.0}}):
        bad = types.SimpleNamespace(**{**vars(env), **change})
        with pytest.raises(lane.LaneError, match="not this run's corner"):
            lane.check_figures_env(fg, bad, FG_TT)


# --- a run at --codes, end to end on a synthetic lane.dat (--reuse: no simulation) ---------------
def figures_of(text):
    out = {}
    for line in text.splitlines():
        k, _, v = line.partition(" = ")
        out[k] = float(v)
    return out


@pytest.mark.parametrize("with_figures", [True, False])
def test_a_run_at_codes_prints_the_model_and_the_margins(tmp_path, capsys, with_figures):
    run = tmp_path / "run"
    sent, _, _ = synthetic_lane(run)
    args = ["--corner", "tt", "--codes", CODES, "--run", str(run), "--reuse",
            "--compared", str(NCMP), "--tail-bits", str(TAIL)]
    assert lane.main(args + (["--figures", str(FG_TT)] if with_figures else [])) == 0
    cap = capsys.readouterr()
    figs = figures_of(cap.out)
    assert figs["bit_errors"] == 0 and figs["bits_compared"] == NCMP
    assert figs["codes_from_logic"] == 0
    model = [k for k in figs if k.startswith("model_") or k.endswith("_err_pct")]
    margins = [k for k in figs if "margin" in k or "centre_err" in k or k.startswith("slicer_thr")]
    if not with_figures:
        assert not model and not margins
        assert "no model figure" in cap.err
        return
    fg = BlockFigures.from_json(FG_TT)
    thr = fg.slicer_trip_v[4 + 64]          # trim_e = trim_o = 4
    assert figs["slicer_thr_e_mv"] == pytest.approx(thr * 1e3, rel=1e-5)
    assert figs["margin_e_one_mv"] == pytest.approx((WORST_E1 - thr) * 1e3, rel=1e-5)
    assert figs["margin_e_zero_mv"] == pytest.approx((thr - E0) * 1e3, rel=1e-5)
    assert figs["margin_o_one_mv"] == pytest.approx((O1 - thr) * 1e3, rel=1e-5)
    assert figs["margin_o_zero_mv"] == pytest.approx((thr - O0) * 1e3, rel=1e-5)
    # the model of these figures at these codes over the same bits, as a sign-off run prints it
    want = {"model_ctle_eye_mv", "model_ctle_eye_ui", "model_ctle_eye_phase_ui",
            "eye_height_err_pct", "eye_width_err_pct", "model_bounce_tx_vssq_mv",
            "model_bounce_tx_vddq_mv", "model_bounce_rx_vddq_mv", "model_bounce_rx_vssq_mv",
            "model_vref_pp_mv", "model_margin_e_one_mv", "model_margin_e_zero_mv",
            "model_margin_o_one_mv", "model_margin_o_zero_mv", "model_centre_err_e_mv",
            "model_centre_err_o_mv"}
    assert set(model) == want
    # each slicer's threshold less its eye's centre, on the transistors and on the model
    assert figs["centre_err_e_mv"] == pytest.approx((thr - (WORST_E1 + E0) / 2) * 1e3, rel=1e-5)
    assert figs["centre_err_o_mv"] == pytest.approx((thr - (O1 + O0) / 2) * 1e3, rel=1e-5)
    for s in ("e", "o"):
        assert figs[f"model_centre_err_{s}_mv"] == pytest.approx(
            (figs[f"model_margin_{s}_zero_mv"] - figs[f"model_margin_{s}_one_mv"]) / 2, rel=1e-4)
    assert figs["eye_height_err_pct"] == pytest.approx(
        100 * abs(figs["model_ctle_eye_mv"] - figs["ctle_eye_mv"]) / figs["ctle_eye_mv"],
        rel=1e-4)
