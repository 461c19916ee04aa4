"""LaneModel on the idealised block set and a lossless, matched channel: its DC levels and eyes are
known by hand (VOH = VDDQ, VOL = VDDQ Ron / (Ron + Rodt), the eye their difference); the timing
margin about each slicer's own sampling instant on bathtubs whose edges are set by hand."""
import dataclasses
import pathlib

import numpy as np
import pytest

from vepod.measure.eye import eye as fold_eye
from vepod.model.channel import ChannelSpec
from vepod.model.figures import BlockFigures
from vepod.model import pda
from vepod.model.lane import Bathtub, LaneModel, sampling_margin
from vepod.model.settings import Codes

ROOT = pathlib.Path(__file__).resolve().parents[1]
FG = BlockFigures.from_json(ROOT / "tests" / "cases" / "model" / "figures_ideal.json")
M = LaneModel(FG, channel=ChannelSpec(kind="ideal"))
C = Codes(15, 15, 3, 70, 0, 0, 16)
VDDQ, VOH, VOL = 0.7, 0.7, 0.7 * 40 / (40 + 60)


def test_lossless_levels():
    r = M.run(C, bounce=False)
    late = (r.t > 3e-9) & (r.t < r.t[-1] - 0.5e-9)
    # within 0.5 mV: the grid's taper above 150 GHz rings by a fraction of a millivolt
    assert np.max(r.v_far[late]) == pytest.approx(VOH, abs=5e-4)
    assert np.min(r.v_far[late]) == pytest.approx(VOL, abs=5e-4)
    # the flat CTLE passes pad - vref: +-210 mV around vref 0.49 V
    assert np.max(r.y[late]) == pytest.approx(VOH - 0.49, abs=5e-4)
    assert np.min(r.y[late]) == pytest.approx(VOL - 0.49, abs=5e-4)
    assert np.all(r.tx_dd == VDDQ) and np.all(r.rx_ss == 0.0)


def test_lossless_eyes_are_the_level_difference():
    e = M.eye_pda(C)
    assert e.height == pytest.approx(VOH - VOL, abs=1e-5)
    assert e.width_ui == pytest.approx(1.0, abs=0.02)
    p = M.pulse(C)
    assert p.u0 == pytest.approx(VOL - 0.49, abs=1e-6)
    assert p.swing == pytest.approx(VOH - VOL, abs=1e-5)
    pr = M.pulse_response(C)
    isi = np.delete(pr.cursors, pr.main)
    assert pr.cursors[pr.main] == pytest.approx(VOH - VOL, abs=1e-5)
    assert np.max(np.abs(isi)) < 1e-5
    sb = M.eye_same_bits(C, bounce=False)
    assert sb.height_v == pytest.approx(VOH - VOL, abs=1e-5)
    assert sb.width_ui == pytest.approx(1.0, abs=0.02)


def isi_figures(fp_hz=5e9):
    """figures_ideal with ISI of the test's own: the CTLE a single pole at fp_hz (H = 1 / (1 + j f /
    fp), every code; its table from 1 kHz, since below its first point the CTLE holds its DC gain
    and a pole's phase there, 2e-4 rad at 1 MHz, would leave a tail longer than the grid's FFT
    period), the tx's rise 20 ps and its fall 10 ps (20-80 %), and its edges' delays after a run
    of 1 .. 5 bits -6, -3, -1.5, -0.5, 0 ps (rises) and +4, +2, +1, +0.5, 0 ps (falls)."""
    f = np.geomspace(1e3, 400e9, 240)
    h = 1 / (1 + 1j * f / fp_hz)
    return dataclasses.replace(
        FG, ctle_f_hz=tuple(f), ctle_h_re=(tuple(h.real),) * 4, ctle_h_im=(tuple(h.imag),) * 4,
        tx_rise_2080_s=20e-12, tx_fall_2080_s=10e-12,
        tx_delay_run_rise_s=(-6e-12, -3e-12, -1.5e-12, -0.5e-12, 0.0),
        tx_delay_run_fall_s=(4e-12, 2e-12, 1e-12, 0.5e-12, 0.0))


def test_lossless_line_with_isi_superposes_its_double_edges():
    """The lossless line with ISI (isi_figures: a 5 GHz pole after the pad, unequal edges shifted
    by the run before them). The ideal CTLE has no static curve beyond its DC gain, so the chain is
    linear and the worst case's double-edge responses (LaneModel._run_edges: the rise's and the
    fall's responses, their shifts dr, df after each run class) superpose exactly to the chain's
    own waveform (LaneModel._chain_levels): for a sequence holding a rise and a fall after a run
    of each class (1, 1, 2, 2, .. 5, 5, 7, 7 bits), every bit's level a quarter UI before the
    eye's centre, at it and a quarter UI after it agrees within 0.3 mV (the superposition moves
    each response by a shift through linear interpolation on the grid of ui/64, 1.2 ps, where the
    chain moves the edge itself: 0.10 mV seen, on the edges' slopes). The edges differ (their
    shifts by up to 5.5 ps, their responses by tens of mV), so a rise's response or shifts taken
    for a fall's, or a shift of the wrong sign, moves some level by 36 to 42 mV (seen)."""
    m = LaneModel(isi_figures(), channel=ChannelSpec(kind="ideal"))
    e = m._run_edges(C.u, C.w, C.boost, C.vref)
    assert np.max(np.abs(np.subtract(e.dr, e.df))) > 2e-12
    assert np.max(np.abs(e.s_r - e.s_f)) > 0.02
    runs = [1, 1, 2, 2, 3, 3, 4, 4, 5, 5, 7, 7]
    bits = np.concatenate([[1 - i % 2] * r for i, r in enumerate(runs)] + [[0] * 8])
    n = int(sum(runs))
    phases = m.eye_pulse(C).centre + np.array([-0.25, 0.0, 0.25]) * m.ui
    sup = pda.run_levels(e, bits, 0, phases)[:n]                   # (bit, phase)
    tau = (phases[None, :] + np.arange(n)[:, None] * m.ui).ravel()
    chain = m._chain_levels(C, bits, 0, 0, tau).reshape(n, phases.size)
    assert np.ptp(chain) > 0.3                                      # an open eye, with ISI
    assert np.max(np.abs(sup - chain)) < 0.3e-3


def test_same_bits_fold_is_the_lane_fold():
    sb = M.eye_same_bits(C, bounce=False)
    f = sb.fold
    # lane.py: t_ref = t_cmp0 - 2 ui, lags 0..3, 64 phases a UI, the compared bits after the preamble
    assert f.t_ref == pytest.approx(f.t_cmp0 - 2 * f.ui)
    assert f.compared.size == M.st.compared_bits
    e = fold_eye(f.tu, f.vu, f.ui, f.t_ref, f.compared, [0, 1, 2, 3], 64)
    assert (e.height, e.width_ui) == (sb.height_v, sb.width_ui)
    assert f.phase_ui == pytest.approx(e.lag + e.phase - 2.0)
    # the even or odd clock edge of the first compared bit lies within half a UI of its eye
    assert abs(f.phase_ui) <= 0.5 + 1e-9


def test_bounce_figures_and_budget():
    b = M.bounce(C)
    assert set(b) == {"bounce_tx_vssq_mv", "bounce_tx_vddq_mv", "bounce_rx_vddq_mv",
                      "bounce_rx_vssq_mv", "vref_pp_mv"}
    assert all(v > 0 for v in b.values())
    # vref is (70 + 70)/200 of the receive rails: it moves by 0.7 of their swing, not more
    assert b["vref_pp_mv"] <= 2 * b["bounce_rx_vddq_mv"] + 2 * b["bounce_rx_vssq_mv"]
    r = M.run(C)
    assert r.residual_v < 1e-6
    assert np.allclose(r.v_ref, r.rx_ss + 0.7 * (r.rx_dd - r.rx_ss))
    h, w = M.eye_worst(C)
    bb = M.bounce_budget(C)
    e = M.eye_pda(C)
    assert h == pytest.approx(e.height - bb["dv1"] - bb["dv0"])
    assert w == pytest.approx(e.width_ui - bb["dt"] / M.ui)


@pytest.mark.parametrize("te,to", [(0, 15), (15, 0)])
def test_bathtub_picks_the_worse_slicer(te, to):
    bt = M.bathtub(dataclasses.replace(C, trim_e=te, trim_o=to))
    # the threshold 150 mV up leaves 60 mV to the ones: a narrower bathtub
    wide, narrow = (bt.width_e_ui, bt.width_o_ui) if te == 0 else (bt.width_o_ui, bt.width_e_ui)
    assert narrow < wide
    # the open UI less the edges and the jitter's 7.03 sigma at each side
    assert wide == pytest.approx(1 - 2 * 7.03 * 0.01, abs=0.08)
    tm = M.timing_margin_ui(dataclasses.replace(C, trim_e=te, trim_o=to))
    budget = M.timing_budget(dataclasses.replace(C, trim_e=te, trim_o=to))
    assert tm == pytest.approx(narrow - sum(budget.values()))


# a bathtub set by hand: log10 BER -20 on [a, b] (UI), rising 100 a UI beyond, so that its span at
# 1e-12 is [a - 0.08, b + 0.08] (the ramp is linear in log10 BER: width_at's interpolation is exact)
TAU_UI = np.arange(-256, 257) / 256


def hand_ber(a, b):
    beyond = np.maximum(0.0, np.maximum(a - TAU_UI, TAU_UI - b))
    return np.minimum(0.5, 10.0 ** (-20 + 100 * beyond))


def test_sampling_margin_by_hand():
    """Span at 1e-12: [-0.38, +0.42] (width 0.80, middle +0.02). An instant at the middle keeps
    the whole width; moved 0.15 UI later it has 0.25 UI on its right and 0.55 on its left:
    margin 2 x 0.25 = 0.50 (the width less twice the offset); moved 0.15 earlier (-0.13), 0.25
    on its left: 0.50 again, the other side. Outside the span (0.50) it is negative: 2 x -0.08."""
    ber = hand_ber(-0.30, 0.34)
    mid = sampling_margin(TAU_UI, ber, 1e-12, 0.02)
    assert (mid.lo_ui, mid.hi_ui) == (pytest.approx(-0.38, abs=1e-9), pytest.approx(0.42, abs=1e-9))
    assert mid.margin_ui == pytest.approx(0.80, abs=1e-9)
    assert mid.offset_ui == pytest.approx(0.0, abs=1e-9)
    late = sampling_margin(TAU_UI, ber, 1e-12, 0.17)
    assert (late.left_ui, late.right_ui) == (pytest.approx(0.55, abs=1e-9),
                                             pytest.approx(0.25, abs=1e-9))
    assert late.offset_ui == pytest.approx(0.15, abs=1e-9)
    assert late.margin_ui == pytest.approx(0.50, abs=1e-9)
    early = sampling_margin(TAU_UI, ber, 1e-12, -0.13)
    assert (early.left_ui, early.right_ui) == (pytest.approx(0.25, abs=1e-9),
                                               pytest.approx(0.55, abs=1e-9))
    assert early.offset_ui == pytest.approx(-0.15, abs=1e-9)
    assert early.margin_ui == pytest.approx(0.50, abs=1e-9)
    # the span is not centred on 0: an instant mirrored about 0 (a swapped sign) gives another
    assert sampling_margin(TAU_UI, ber, 1e-12, -0.17).margin_ui == pytest.approx(0.42, abs=1e-9)
    outside = sampling_margin(TAU_UI, ber, 1e-12, 0.50)
    assert outside.right_ui == pytest.approx(-0.08, abs=1e-9)
    assert outside.margin_ui == pytest.approx(-0.16, abs=1e-9)
    # a bathtub that never reaches the target has no margin
    assert sampling_margin(TAU_UI, np.full(TAU_UI.size, 1e-6), 1e-12, 0.0).margin_ui == 0.0


def test_sampling_margin_garbled_input_fails():
    ber = hand_ber(-0.30, 0.34)
    with pytest.raises(ValueError, match="rising"):
        sampling_margin(TAU_UI[::-1], ber, 1e-12, 0.0)
    with pytest.raises(ValueError, match="error rate"):
        sampling_margin(TAU_UI, ber[:-1], 1e-12, 0.0)
    with pytest.raises(ValueError, match="error rate"):
        sampling_margin(TAU_UI, np.r_[ber[:-1], np.nan], 1e-12, 0.0)
    with pytest.raises(ValueError, match="error rate"):
        sampling_margin(TAU_UI, ber * 4, 1e-12, 0.0)
    with pytest.raises(ValueError, match="target"):
        sampling_margin(TAU_UI, ber, 0.0, 0.0)
    with pytest.raises(ValueError, match="off the"):
        sampling_margin(TAU_UI, ber, 1e-12, 1.5)
    with pytest.raises(ValueError, match="off the"):
        sampling_margin(TAU_UI, ber, 1e-12, float("nan"))


class _Strobe:
    """Block figures holding only a strobe's delays (timing_budget's quantisation)."""

    def __init__(self, delays_s):
        self._d = np.asarray(delays_s, dtype=float)

    def array(self, name):
        assert name == "strobe_delay_s"
        return self._d


class _Timing(LaneModel):
    """A LaneModel whose bathtub, sampling instants and bounce term are given (the margin's rule
    alone)."""

    def __init__(self, bathtub, sampling, dt_s):
        self.ui = M.ui
        self.fg = _Strobe([100e-12, 103e-12, 107e-12, 110e-12])    # largest step 4 ps
        self._bt, self._sm, self._dt = bathtub, sampling, dt_s

    def bathtub(self, codes, *args, **kw):
        return self._bt

    def sampling(self, codes):
        return self._sm

    def bounce_budget(self, codes, bits=None):
        return {"dt": self._dt}


@pytest.mark.parametrize("order", [0, 1])
def test_timing_margin_is_the_worse_slicer_about_its_own_instant(order):
    """Slicer A: span [-0.38, 0.42] (width 0.80), sampled 0.17 UI after the bathtub's centre:
    margin 2 x 0.25 = 0.50. Slicer B: span [-0.34, 0.38] (width 0.72, the narrower), sampled at
    +0.03: margin 2 x 0.35 = 0.70. A is the worse, though B is narrower. The bathtub's centre lies
    10.3 UI after the bit's grid time, where sampling() places its instants (tau_e, tau_o). Budget:
    bounce 5 ps (0.064 UI), skew |0.13 - 0.10| = 0.03 UI, half the largest strobe step (4 ps) =
    0.0256 UI, and offset_ui = 0.72 - 0.50 = 0.22: margin 0.50 - 0.064 - 0.03 - 0.0256 = 0.3804,
    which is also the narrower width less the four terms. Either slicer may be A."""
    ui = M.ui
    centre = 10.3 * ui
    a, b = hand_ber(-0.30, 0.34), hand_ber(-0.26, 0.30)
    at_a, at_b = 0.17, 0.03
    ber_e, ber_o, at_e, at_o = (a, b, at_a, at_b) if order == 0 else (b, a, at_b, at_a)
    w_e, w_o = (0.80, 0.72) if order == 0 else (0.72, 0.80)
    bt = Bathtub(tau_ui=TAU_UI, ber_e=ber_e, ber_o=ber_o, width_e_ui=w_e, width_o_ui=w_o,
                 target=1e-12, centre_s=centre)
    sm = {"tau_e": centre + at_e * ui, "tau_o": centre + at_o * ui, "d_e": 0.10, "d_o": 0.13,
          "parity_e": 0, "parity_o": 1}
    m = _Timing(bt, sm, 5e-12)
    st = m.slicer_timing(C)
    worse, other = ("e", "o") if order == 0 else ("o", "e")
    assert st[worse].margin_ui == pytest.approx(0.50, abs=1e-9)
    assert st[other].margin_ui == pytest.approx(0.70, abs=1e-9)
    assert st[worse].at_ui == pytest.approx(0.17, abs=1e-9)
    tb = m.timing_budget(C)
    assert tb == pytest.approx({"bounce_ui": 5e-12 / ui, "skew_ui": 0.03,
                                "strobe_step_ui": 2e-12 / ui, "offset_ui": 0.22}, abs=1e-9)
    tm = m.timing_margin_ui(C)
    assert tm == pytest.approx(0.50 - 5e-12 / ui - 0.03 - 2e-12 / ui, abs=1e-9)
    assert tm == pytest.approx(min(w_e, w_o) - sum(tb.values()), abs=1e-9)
    # a bathtub without its centre cannot place the instants
    m._bt = Bathtub(tau_ui=TAU_UI, ber_e=ber_e, ber_o=ber_o, width_e_ui=w_e, width_o_ui=w_o,
                    target=1e-12)
    with pytest.raises(ValueError, match="off the"):
        m.timing_margin_ui(C)


def test_the_sampling_instant_moves_with_the_strobe_on_the_bathtub():
    """On the lossless lane the strobe's delay grows 3 ps a code (figures_ideal.json): two codes
    later, each slicer's instant lies 6 ps (0.0768 UI) later on the bathtub's axis, its right
    side 0.0768 UI shorter and its margin 2 x 0.0768 UI smaller (the span unchanged)."""
    s0 = M.best_strobe(C)
    t0 = M.slicer_timing(dataclasses.replace(C, strobe=s0))
    t2 = M.slicer_timing(dataclasses.replace(C, strobe=s0 + 2))
    step = 6e-12 / M.ui
    for s in ("e", "o"):
        a, b = t0[s], t2[s]
        # the best code centres it within half a code (1.5 ps) of the worst case's centre
        assert abs(a.at_ui) <= 1.6e-12 / M.ui
        assert b.at_ui - a.at_ui == pytest.approx(step, abs=1e-6)
        assert (b.lo_ui, b.hi_ui) == (a.lo_ui, a.hi_ui)
        assert a.right_ui - b.right_ui == pytest.approx(step, abs=1e-6)
        assert a.margin_ui - b.margin_ui == pytest.approx(2 * step, abs=1e-6)


def test_best_strobe_centres_the_sampling():
    s = M.best_strobe(C)
    sm = M.sampling(dataclasses.replace(C, strobe=s))
    # 3 ps a code: within half a code (1.5 ps) of the centre
    assert abs(sm["d_e"]) * M.ui <= 1.6e-12


def test_bad_codes_fail():
    with pytest.raises(ValueError):
        M.eye_pda((15, 15, 3, 70, 0, 0))
    with pytest.raises(ValueError):
        M.eye_same_bits(C, bits=[0] * 400)          # no PRBS7 in it
    with pytest.raises(ValueError):
        LaneModel("figures")


def test_a_complementary_strobe_crosses_where_the_single_one_crosses_vref():
    # DQS_t against DQS_c, both from 40 ohm bench drivers: on the lossless line their crossing is
    # the single DQS's crossing of vref (0.49 V, the middle of its swing), within the rails' bounce
    pair = LaneModel(dataclasses.replace(FG, strobe_input="pair"), channel=ChannelSpec(kind="ideal"))
    a = M.sampling(C)
    b = pair.sampling(C)
    assert b["parity_e"] == a["parity_e"]
    assert abs(b["d_e"] - a["d_e"]) * M.ui < 3e-12
    assert abs(b["d_o"] - a["d_o"]) * M.ui < 3e-12


def test_dq_far_holds_the_level_before_the_first_bit():
    # a lossless matched line: the far pad sits at the held level until the first edge arrives
    # (the tx's delay and the line's), then at VOL for the zeros
    bits = [0] * 40
    g, held = M.link.dq_far(C, bits, 1e-9, 50 * M.ui)
    g1, high = M.link.dq_far(C, bits, 1e-9, 50 * M.ui, initial=1)
    early = g.t < 0.9e-9
    late = (g.t > 2.5e-9) & (g.t < g.t[-1] - 0.2e-9)
    assert held[early] == pytest.approx(VOL, abs=5e-4)
    assert high[early] == pytest.approx(VOH, abs=5e-4)
    assert high[late] == pytest.approx(VOL, abs=5e-4)
    # the grid's FFT period outlasts the run by the channel's memory (link.FAR_MEMORY_S)
    assert g.nfft * g.dt > 50 * M.ui + 100e-9
