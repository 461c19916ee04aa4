"""The model's stages one at a time: grid responses, driver edges, CTLE, receiver, supply, settings."""
import dataclasses
import math
import pathlib

import numpy as np
import pytest

from vepod.model import ctle as mct
from vepod.model import driver as md
from vepod.model import grid as gr
from vepod.model import receiver as rcv
from vepod.model.channel import ChannelSpec, Link, abcd, link_transfer
from vepod.model.figures import BlockFigures
from vepod.model.settings import Codes, LaneSettings
from vepod.model.supply import PkgSupply, spice_number

ROOT = pathlib.Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "model" / "figures_ideal.json"
FG = BlockFigures.from_json(IDEAL)
UI = 78.125e-12


# --- grid ----------------------------------------------------------------------------------------
def test_delay_and_gain_responses():
    g = gr.Grid.for_run(UI, 4e-9)
    x = (g.t > 1e-9).astype(float)
    tau = 100e-12
    y = gr.apply(gr.response(g, 0.5 * np.exp(-2j * np.pi * g.f * tau)), x + 0.2)
    # a delayed half: 0.1 before 1.1 ns, 0.6 after (the taper rings within a few ps)
    assert y[g.t < 1.05e-9] == pytest.approx(0.1, abs=2e-3)
    assert y[(g.t > 1.15e-9) & (g.t < 3.9e-9)] == pytest.approx(0.6, abs=2e-3)
    k = np.searchsorted(g.t, 1.1e-9)
    assert y[k - 1] < 0.35 < y[k + 2]


def test_grid_and_response_fail_on_bad_input():
    g = gr.Grid.for_run(UI, 1e-9)
    with pytest.raises(ValueError):
        gr.response(g, np.ones(10))
    with pytest.raises(ValueError):
        gr.response(g, np.full(g.f.size, np.nan))
    with pytest.raises(ValueError):
        gr.apply(gr.response(g, np.ones(g.f.size)), np.ones(g.n + 1))
    with pytest.raises(ValueError):
        gr.Grid(dt=1e-12, n=100, nfft=150)


# --- driver --------------------------------------------------------------------------------------
def test_edge_shapes():
    e = md.Edge(t50=0.0, t0100=30e-12)
    assert e.t2080 == pytest.approx(0.40966 * 30e-12, rel=1e-4)
    t = np.array([-20e-12, 0.0, 20e-12])
    assert e.e(t) == pytest.approx([0.0, 0.5, 1.0])
    lin = md.Edge(t50=0.0, t0100=25e-12, shape="linear")
    assert lin.t2080 == pytest.approx(15e-12)
    with pytest.raises(ValueError):
        md.Edge(t50=0.0, t0100=-1e-12)
    with pytest.raises(ValueError):
        md.Edge(t50=0.0, t0100=1e-12, shape="square")


def test_source_x_places_the_edges():
    src = md.Source(rise=md.Edge(5e-12, 20e-12), fall=md.Edge(-3e-12, 10e-12), r_s=40.0)
    t = np.arange(0, 8 * UI, 0.25e-12)
    x = md.source_x(t, [0, 1, 1, 0, 1, 0, 0, 0], 1 * UI, UI, src, initial=0)
    mid = lambda n: 1 * UI + (n + 0.5) * UI       # noqa: E731
    assert [round(float(np.interp(mid(n), t, x))) for n in range(8)] == [0, 1, 1, 0, 1, 0, 0, 0]
    # rising edge of bit 1 centred 5 ps after its grid time, falling of bit 3 3 ps before it
    assert np.interp(2 * UI + 5e-12, t, x) == pytest.approx(0.5, abs=1e-3)
    assert np.interp(4 * UI - 3e-12, t, x) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(ValueError):
        md.source_x(t, [0, 2], 0.0, UI, src)


def test_incident_edge_of_a_known_step():
    t = np.arange(0, 2e-9, 0.5e-12)
    # 0.28 V to 0.49 V, a linear ramp of 20 ps 20-80 % (33.3 ps 0-100 %) centred at 500 ps, then
    # the far end's reflection to 0.70 V at 1.2 ns
    v = 0.28 + 0.21 * np.clip((t - 500e-12) / 33.333e-12 + 0.5, 0, 1) \
        + 0.21 * (t > 1.2e-9)
    t20, t50, t80, vb, vi = md.incident_edge(t, v, UI, 100e-12)
    assert t80 - t20 == pytest.approx(20e-12, abs=0.1e-12)
    assert t50 == pytest.approx(500e-12, abs=0.1e-12)
    assert (vb, vi) == pytest.approx((0.28, 0.49), abs=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_fit_source_into_a_matched_line(rising):
    # a matched lossless line: the near pad is half the source until the reflection returns
    g = gr.Grid.for_run(UI, 16 * UI)
    H = link_transfer(g.f, abcd(g.f, ChannelSpec(kind="ideal")), Link(40.0, 60.0))
    near = gr.response(g, H["near"])
    e = md.fit_source(near, 0.7, 40.0, 18e-12, 30e-12, UI, rising)
    assert e.t2080 == pytest.approx(18e-12, rel=2e-3)
    assert e.t50 == pytest.approx(30e-12, abs=0.2e-12)
    with pytest.raises(ValueError):
        md.fit_source(near, 0.7, 40.0, 300e-12, 30e-12, UI, rising)


def test_run_lengths_by_hand():
    cls = md.run_lengths([1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 1], initial=1)
    assert list(cls) == [5, 5, 5, 1, 1, 1, 2, 3, 4, 5, 5]
    assert list(md.run_lengths([0, 1, 1, 0], initial=0)) == [5, 5, 1, 2]


def test_fit_runs_reaches_its_targets():
    # a matched lossless line: the near pad is half the source, so a shift of the source's edge
    # is a shift of the pad's crossing
    rng = np.random.default_rng(4)
    bits = np.concatenate([[1] * 8, rng.integers(0, 2, 120)])
    g = gr.Grid.for_run(UI, 130 * UI)
    H = link_transfer(g.f, abcd(g.f, ChannelSpec(kind="ideal")), Link(40.0, 60.0))
    hn, hnt = gr.response(g, H["near"]), gr.response(g, H["near_t"])
    base = md.Source(rise=md.Edge(20e-12, 30e-12), fall=md.Edge(25e-12, 20e-12), r_s=40.0)

    def near_of(src):
        x = md.source_x(g.t, bits, 0.0, UI, src, initial=1)
        return g.t, gr.apply_sum([(hn, 0.7 * x), (hnt, np.full(g.n, 0.7))], g.n)

    _, v0 = near_of(base)
    lvl = 0.5 * (np.max(v0) + np.min(v0))
    tr = tuple(20e-12 + d for d in (-10e-12, -5e-12, -3e-12, -1e-12, 0.0))
    tf = tuple(25e-12 + d for d in (-6e-12, -2e-12, 0.0, 0.0, 0.0))
    win = (0.5e-9, 9.5e-9)
    fit = md.fit_runs(near_of, base, bits, 0.0, UI, tr, tf, lvl, lvl, win, initial=1)
    # the fitted source's own pad crosses the level at the target delays, class by class
    t, v = near_of(fit)
    for rising, target, edge in ((True, tr, fit.rise), (False, tf, fit.fall)):
        sg = v - lvl
        neg = sg < 0
        k = np.nonzero(neg[:-1] != neg[1:])[0]
        k = k[neg[k] == rising]
        tc = t[k] - sg[k] / (sg[k + 1] - sg[k]) * (t[k + 1] - t[k])
        tc = tc[(tc > win[0]) & (tc < win[1])]
        n, cls, tc = md.edge_classes(tc, bits, 0.0, UI, edge.t50, 1)
        for c in range(1, 6):
            if (cls == c).any():
                assert np.mean(tc[cls == c] - n[cls == c] * UI) == pytest.approx(target[c - 1],
                                                                                 abs=0.3e-12)
    # the classes' differences are the targets' (the line adds the same to each)
    assert fit.rise_run[0] - fit.rise_run[4] == pytest.approx(-10e-12, abs=1.5e-12)
    with pytest.raises(ValueError):
        md.fit_runs(near_of, base, bits, 0.0, UI, tr[:4], tf, lvl, lvl, win)


# --- CTLE ----------------------------------------------------------------------------------------
def one_pole_figures(f0=5e9):
    f = np.geomspace(1e6, 200e9, 400)
    h = 2.0 / (1 + 1j * f / f0)
    return dataclasses.replace(FG, ctle_f_hz=tuple(f), ctle_h_re=(tuple(h.real),) * 4,
                               ctle_h_im=(tuple(h.imag),) * 4)


def test_ctle_interpolation_of_a_known_response():
    fg = one_pole_figures()
    f = np.linspace(0, 60e9, 241)
    h = mct.h_of(fg, 2, f)
    want = 2.0 / (1 + 1j * f / 5e9)
    assert np.max(np.abs(h - want)) < 2e-3
    assert mct.dc_gain(fg, 2) == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(ValueError):
        mct.h_of(fg, 4, f)
    with pytest.raises(ValueError):
        mct.h_of(fg, 1, f[::-1])


def test_ctle_curves():
    lin = mct.curve(FG, 3)
    assert lin(np.array([-0.1, 0.2])) == pytest.approx([-0.1, 0.2])
    vin = tuple(np.linspace(-0.3, 0.3, 61))
    vout = tuple(0.25 * np.tanh(np.array(vin) / 0.25))
    fg = dataclasses.replace(FG, ctle_dc_vin_v=vin, ctle_dc_vout_v=(vout,) * 4)
    c = mct.curve(fg, 0)
    assert c(np.array([0.0, 0.1, 0.5])) == pytest.approx([0.0, 0.25 * math.tanh(0.4),
                                                          vout[-1]], abs=1e-4)
    assert c.inverse(np.array([0.25 * math.tanh(0.4)])) == pytest.approx([0.1], abs=1e-3)
    assert mct.curve(fg, 0, linear=True)(np.array([0.1])) == pytest.approx([0.1])


# --- receiver ------------------------------------------------------------------------------------
def test_trim_inversion():
    assert rcv.trip(FG, 5) == pytest.approx(0.05)
    assert rcv.trim_of(FG, 0.05) == pytest.approx(5.0)
    assert rcv.trim_of(FG, -0.0123) == pytest.approx(-1.23)
    assert rcv.trim_of(FG, 0.35) == pytest.approx(35.0)
    assert rcv.trim_of(FG, 0.70) == pytest.approx(70.0)       # beyond the table, along its step
    assert rcv.trim_of(FG, -0.70) == pytest.approx(-70.0)
    assert rcv.trip(FG, -64) == pytest.approx(-0.64) and rcv.trip(FG, 63) == pytest.approx(0.63)
    bad = dataclasses.replace(FG, slicer_trip_v=tuple([0.0] * 128))
    with pytest.raises(ValueError):
        rcv.trim_of(bad, 0.0)
    for t in (64, -65):
        with pytest.raises(ValueError):
            rcv.trip(FG, t)


def test_offsets_draw():
    a = rcv.Offsets.draw(8, seed=1)
    assert a == rcv.Offsets.draw(8, seed=1)
    assert a != rcv.Offsets.draw(8, seed=2)
    assert (a.ctle[0], a.even[0], a.odd[0]) == (0.0, 0.0, 0.0)
    big = rcv.Offsets.draw(3001, seed=7)
    s = math.sqrt(2) * 0.012
    for v in (big.ctle[1:], big.even[1:], big.odd[1:]):
        assert np.std(v) == pytest.approx(s, rel=0.05)
        assert abs(np.mean(v)) < 0.002
    with pytest.raises(ValueError):
        rcv.Offsets.draw(8, seed=1.5)


def test_vref():
    # the 7-bit DAC's law, (70 + code)/200: 35 % at code 0, 70 % at 70, 98.5 % at 127
    assert rcv.vref_frac(FG, 70) == pytest.approx(0.7)
    assert rcv.vref_frac(FG, 0) == pytest.approx(0.35)
    assert rcv.vref_frac(FG, 127) == pytest.approx(0.985)
    for bad in (128, -1, 70.0):
        with pytest.raises(ValueError):
            rcv.vref_frac(FG, bad)


# --- supply --------------------------------------------------------------------------------------
def test_pkg_supply_from_the_bench_part():
    p = PkgSupply.from_spice()
    assert (p.l_rail, p.r_rail, p.c_die, p.r_esr) == pytest.approx((70e-12, 7e-3, 800e-12, 0.42))
    z = p.z(np.array([0.0, 1e12]))
    assert z["dd_dd"][0] == pytest.approx(-7e-3)
    assert z["ss_ss"][0] == pytest.approx(7e-3)
    assert z["dd_ss"][0] == 0 and z["ss_dd"][0] == 0
    # far above the resonance the decap ties the rails: each sees half its current through L
    w = 2 * np.pi * 1e12
    assert z["ss_ss"][1] == pytest.approx((7e-3 + 1j * w * 70e-12) / 2, rel=0.01)
    assert z["ss_dd"][1] == pytest.approx(-z["ss_ss"][1], rel=0.01)


def test_spice_numbers(tmp_path):
    assert spice_number("70p") == pytest.approx(7e-11)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("0.42") == pytest.approx(0.42)
    with pytest.raises(ValueError):
        spice_number("seven")
    bad = tmp_path / "pkg.sp"
    bad.write_text(".subckt pkg_supply a b c d lrail=70p rrail=7m cdie=800p\n.ends\n")
    with pytest.raises(ValueError, match="resr"):
        PkgSupply.from_spice(bad)
    with pytest.raises(FileNotFoundError):
        PkgSupply.from_spice(tmp_path / "none.sp")


# --- settings ------------------------------------------------------------------------------------
def test_lane_settings():
    st = LaneSettings.from_files()
    assert st.ui_s == pytest.approx(78.125e-12)
    assert st.boost == 3
    sent = st.sent_stream()
    assert sent[:st.reset_bits].sum() == 0 and sent.size % 16 == 0
    nb = st.neighbour_bits(200)
    assert len(nb) == 7 and all(b.size == 200 for b in nb)
    with pytest.raises(ValueError):
        Codes.of((15, 15, 3, 70, 0, 0))
    with pytest.raises(ValueError):
        Codes(15, 15, 4, 70, 0, 0, 16)
    with pytest.raises(ValueError):
        Codes(15, 15, 3, 70, 0, -65, 16)
    assert Codes(15, 15, 3, 127, 0, 0, 16).vref == 127 and Codes(15, 15, 3, 0, 0, 0, 16).vref == 0
    for bad in (128, -1):
        with pytest.raises(ValueError):
            Codes(15, 15, 3, bad, 0, 0, 16)


def test_lane_settings_fail_on_a_garbled_file(tmp_path):
    p = tmp_path / "lane.toml"
    p.write_text("[codes]\nvref = 30\n")
    with pytest.raises(ValueError, match="missing or bad"):
        LaneSettings.from_files(lane_toml=p)
    p.write_text("[codes\n")
    with pytest.raises(ValueError):
        LaneSettings.from_files(lane_toml=p)


def cosine_table(t0100, lo=-60e-12, hi=100e-12, step=0.5e-12):
    tau = np.arange(lo, hi + step / 2, step)
    return tau, md.Edge(0.0, t0100).e(tau)


def test_a_measured_edge_is_its_table_and_checked():
    tau, e = cosine_table(30e-12)
    te = md.TableEdge(t50=5e-12, tau=tuple(tau), table=tuple(e))
    assert te.half == pytest.approx(100e-12)
    assert te.e(np.array([-1e-9, -15e-12, 0.0, 15e-12, 1e-9])) == pytest.approx(
        [0.0, 0.0, 0.5, 1.0, 1.0])
    for tau_b, e_b in ((tau[::-1], e), (tau, e[::-1]), (tau + 70e-12, e), (tau[:5], e[:5]),
                       (tau, np.where(tau > 0, np.nan, e))):
        with pytest.raises(ValueError):
            md.TableEdge(t50=0.0, tau=tuple(tau_b), table=tuple(e_b))


def test_measured_source_places_each_class_at_its_delay():
    tau, e = cosine_table(30e-12)
    dr = [380e-12, 384e-12, 384.5e-12, 385e-12, 386e-12]
    df = [391e-12, 395e-12, 396e-12, 396e-12, 396.5e-12]
    src = md.measured_source(40.0, tau, e, e, dr, df)
    # the long run's class sets each edge's middle, the others shift from it
    assert (src.rise.t50, src.fall.t50) == pytest.approx((386e-12, 396.5e-12))
    assert src.rise_run == pytest.approx([-6e-12, -2e-12, -1.5e-12, -1e-12, 0.0])
    assert src.fall_run[0] == pytest.approx(-5.5e-12)
    # a measured cosine places the pad's source exactly as the cosine edge would
    cos = md.Source(rise=md.Edge(386e-12, 30e-12), fall=md.Edge(396.5e-12, 30e-12), r_s=40.0,
                    rise_run=src.rise_run, fall_run=src.fall_run)
    t = np.arange(0, 20 * UI, 0.25e-12)
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0]
    xa = md.source_x(t, bits, 0.0, UI, src, initial=1)
    xb = md.source_x(t, bits, 0.0, UI, cos, initial=1)
    assert np.max(np.abs(xa - xb)) < 1e-3
    # bit 1 rises after a one-bit run of 0s: 380 ps after its grid time
    assert np.interp(UI + 380e-12, t, xa) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(ValueError):
        md.measured_source(40.0, tau, e, e, dr[:4], df)
