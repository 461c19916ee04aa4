"""The lane model's DQ link with the slice's pad capacitances (BlockFigures.slice_pad_c_*): DQ's far
pad takes the read mode's C in place of the CTLE's input alone and its near pad the idle receive
half's; the neighbours' and DQS's links do not; figures without them give the model as before.

Known answer: on the ideal figures (40 ohm drivers, 60 ohm ODT) over the ideal line (Z0 = 40 ohm)
the source is matched, so the far pad with C is the far pad without it through the RC of 40 || 60
ohm = 24 ohm and C (a factor of 2 in C, or 40 ohm for 24, misses by millivolts)."""
import dataclasses
import pathlib

import numpy as np
import pytest

from vepod.model import grid as gr
from vepod.model.channel import ChannelSpec
from vepod.model.figures import BlockFigures
from vepod.model.link import LinkModel
from vepod.model.settings import Codes, LaneSettings

ROOT = pathlib.Path(__file__).resolve().parents[1]
IDEAL = BlockFigures.from_json(ROOT / "tests" / "cases" / "model" / "figures_ideal.json")
ST = LaneSettings.from_files()
CODES = Codes(15, 15, 0, 70, 0, 0, 16)
C_READ, C_IDLE = 300e-15, 130e-15


def with_pad_c(fg, read=C_READ, idle=C_IDLE):
    return dataclasses.replace(fg, slice_pad_c_read_f=read, slice_pad_c_idle_rx_f=idle)


def test_dq_link_takes_the_pad_capacitances():
    plain = LinkModel(IDEAL, ST).dq_link(CODES)
    assert plain.c_load == IDEAL.ctle_cin_f and plain.c_near == 0.0
    k = LinkModel(with_pad_c(IDEAL), ST).dq_link(CODES)
    assert k.c_load == C_READ and k.c_near == C_IDLE
    assert k.r_s == IDEAL.ron_pd_ohm[15] and k.r_t == IDEAL.odt_ohm[15]


def test_the_far_pad_is_its_rc_on_a_matched_ideal_line():
    # the ideal figures' 40 ohm source on the ideal 40 ohm line is matched: with Y_L = 1/60 + jwC
    # the link's delta is e^(j theta) (1 + Z0 Y_L) = e^(j theta) (5/3)(1 + jw 24 C), so the far
    # pad with the read mode's C is the far pad without it through 1 / (1 + jw tau),
    # tau = (40 || 60 ohm) x (C_read - ctle_cin_f)
    spec = ChannelSpec(kind="ideal")
    bits = [0] * 8 + [1] * 24 + [0] * 8 + [1, 0, 1, 1, 0] * 4 + [1] * 4
    t_stop = 64 * ST.ui_s
    g, v0 = LinkModel(IDEAL, ST, spec).dq_far(CODES, bits, 0.0, t_stop, memory=4e-9)
    # the far pad's capacitance alone (the near pad's too small to count)
    g1, v1 = LinkModel(with_pad_c(IDEAL, idle=1e-21), ST, spec).dq_far(CODES, bits, 0.0, t_stop,
                                                                       memory=4e-9)
    assert g1 == g

    def through_rc(r_ohm, c_f):
        return gr.apply(gr.response(g, 1.0 / (1 + 2j * np.pi * g.f * r_ohm * c_f)), v0)

    dc = C_READ - IDEAL.ctle_cin_f
    assert np.max(np.abs(v1 - through_rc(24.0, dc))) < 2e-5
    # a factor of 2 in C, or the far pad's resistance taken as the line's alone, is far off
    assert np.max(np.abs(v1 - through_rc(24.0, 2 * dc))) > 5e-3
    assert np.max(np.abs(v1 - through_rc(40.0, dc))) > 5e-3
    # and the DC levels do not move
    lo0, hi0 = LinkModel(IDEAL, ST, spec).dq_far_dc(CODES)
    lo1, hi1 = LinkModel(with_pad_c(IDEAL), ST, spec).dq_far_dc(CODES)
    assert (lo1, hi1) == pytest.approx((lo0, hi0), abs=1e-12)


def test_the_near_pad_s_capacitance_moves_the_far_pad_too():
    spec = ChannelSpec(kind="ideal")
    bits = [0] * 8 + [1] * 56
    t_stop = 64 * ST.ui_s
    _, a = LinkModel(with_pad_c(IDEAL, idle=1e-18), ST, spec).dq_far(CODES, bits, 0.0, t_stop,
                                                                     memory=4e-9)
    _, b = LinkModel(with_pad_c(IDEAL), ST, spec).dq_far(CODES, bits, 0.0, t_stop, memory=4e-9)
    assert np.max(np.abs(a - b)) > 5e-3


def test_the_neighbours_and_dqs_links_stay_as_they_were():
    a, b = LinkModel(IDEAL, ST), LinkModel(with_pad_c(IDEAL), ST)
    assert a.bench_pad_delay_s == b.bench_pad_delay_s
    # DQS alone switching: its far pad and the strobe's clocks are the same
    ra = a.run(CODES, [0] * 64, bounce=False, only_strobe=True)
    rb = b.run(CODES, [0] * 64, bounce=False, only_strobe=True)
    assert np.array_equal(ra.dqs_far, rb.dqs_far)
    # and DQ's own far pad is not
    r0 = a.run(CODES, [0, 1] * 32, bounce=False)
    r1 = b.run(CODES, [0, 1] * 32, bounce=False)
    assert np.max(np.abs(r0.v_far - r1.v_far)) > 5e-3


def test_the_cyclic_far_pad_takes_them_too():
    a, b = LinkModel(IDEAL, ST), LinkModel(with_pad_c(IDEAL), ST)
    bits = [0, 1, 1, 0, 1, 0, 0, 0]
    _, va = a.dq_far_cyclic(CODES, bits)
    _, vb = b.dq_far_cyclic(CODES, bits)
    assert np.max(np.abs(va - vb)) > 5e-3
    assert np.mean(va) == pytest.approx(np.mean(vb), abs=1e-6)


# --- the pads' fitted shunts (slice_pad_read_*, slice_pad_idle_*) ------------------------------

def with_branch(fg, read=(40e-15, 270e-15, 16.0), idle=(0.0, 130e-15, 33.0)):
    return dataclasses.replace(
        with_pad_c(fg), slice_pad_read_ca_f=read[0], slice_pad_read_cb_f=read[1],
        slice_pad_read_rb_ohm=read[2], slice_pad_idle_ca_f=idle[0], slice_pad_idle_cb_f=idle[1],
        slice_pad_idle_rb_ohm=idle[2])


def test_dq_link_takes_the_fitted_shunts_and_the_capacitances_without_them():
    k = LinkModel(with_branch(IDEAL), ST).dq_link(CODES)
    assert (k.c_load, k.cb_load, k.rb_load) == (40e-15, 270e-15, 16.0)
    assert (k.c_near, k.cb_near, k.rb_near) == (0.0, 130e-15, 33.0)
    k = LinkModel(with_pad_c(IDEAL), ST).dq_link(CODES)
    assert (k.c_load, k.cb_load, k.c_near, k.cb_near) == (C_READ, 0.0, C_IDLE, 0.0)


def test_a_branch_with_no_resistance_is_its_capacitance_beside_the_others():
    # r_b = 0: c_a + c_b at each pad, the capacitances of with_pad_c, to rounding
    a = LinkModel(with_branch(IDEAL, (100e-15, 200e-15, 0.0), (30e-15, 100e-15, 0.0)), ST)
    b = LinkModel(with_pad_c(IDEAL), ST)
    g = gr.Grid.for_run(ST.ui_s, 64 * ST.ui_s)
    ra = a._dq_responses(g, CODES, IDEAL.ron_pd_ohm[15])
    rb = b._dq_responses(g, CODES, IDEAL.ron_pd_ohm[15])
    for key in ("far", "near"):
        assert np.allclose(ra[key].spec, rb[key].spec, rtol=1e-9, atol=1e-12)


def test_the_branch_adds_a_conductance_and_moves_the_far_pad_only_at_high_frequency():
    # the same 300 fF at the far pad, all of it behind 16 ohm: at 6.4 GHz the branch's
    # admittance is jwC / (1 + jw R C), its conductance (wC)^2 R / (1 + (wRC)^2) = 2.245 mS
    # (worked by hand: wC = 12.06 mS, wRC = 0.193, its capacitance 300 / 1.0373 = 289.2 fF);
    # the far pad's response to the source
    # differs from the capacitance alone there, and not at DC
    from vepod.model import channel as mc
    f = np.array([1.0, 6.4e9])
    w = 2 * np.pi * f
    yb = mc._branch(w, 300e-15, 16.0)
    assert yb[1].real == pytest.approx(2.245e-3, rel=0.005)
    assert yb[1].imag / w[1] == pytest.approx(300e-15 / (1 + 0.193 ** 2), rel=0.01)
    assert abs(yb[0]) < 1e-11
    M = mc.abcd(f, ChannelSpec(kind="ideal"))
    lc = mc.link_transfer(f, M, mc.Link(40.0, 60.0, c_load=300e-15))
    lb = mc.link_transfer(f, M, mc.Link(40.0, 60.0, cb_load=300e-15, rb_load=16.0))
    assert lb["far"][0] == pytest.approx(lc["far"][0], rel=1e-9)
    assert abs(lb["far"][1]) != pytest.approx(abs(lc["far"][1]), rel=1e-3)


def test_a_branch_is_its_shunt_s_own_abcd_after_the_channel():
    # Y_b at the far pad is the ABCD [[1, 0], [Y_b, 1]] after the channel's, the load then
    # 1/R_t + jw c_load alone
    from vepod.model import channel as mc
    f = np.linspace(1e8, 20e9, 40)
    w = 2 * np.pi * f
    M = mc.abcd(f, ChannelSpec())
    sh = np.zeros((f.size, 2, 2), dtype=complex)
    sh[:, 0, 0] = sh[:, 1, 1] = 1.0
    sh[:, 1, 0] = mc._branch(w, 250e-15, 15.0)
    got = mc.link_transfer(f, M, mc.Link(40.0, 60.0, c_load=40e-15, cb_load=250e-15,
                                         rb_load=15.0))
    want = mc.link_transfer(f, M @ sh, mc.Link(40.0, 60.0, c_load=40e-15))
    for key in ("far", "near"):
        assert np.allclose(got[key], want[key], rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("change", [{"slice_pad_read_rb_ohm": None}, {"slice_pad_idle_cb_f": -1e-15},
                                    {"slice_pad_read_rb_ohm": 2e4},
                                    {"slice_pad_idle_ca_f": 0.0, "slice_pad_idle_cb_f": 0.0}])
def test_bad_fitted_shunts_fail(change):
    fg = with_branch(IDEAL)
    raw = fg.to_dict()
    for k, v in change.items():
        if v is None:
            raw.pop(k)
        else:
            raw[k] = v
    with pytest.raises(ValueError):
        BlockFigures.from_dict(raw)
