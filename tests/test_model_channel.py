"""The model's channel: the scikit-rf cascade against the ABCD product, its loss, its DC
resistance, and a driven link's levels."""
import numpy as np
import pytest

from vepod import channel as ch
from vepod.model import channel as mc

F = np.linspace(0.0, 40e9, 161)


@pytest.mark.parametrize("kind", ["rlgc", "ladder", "ideal"])
def test_cascade_matches_the_abcd_product(kind):
    spec = mc.ChannelSpec(kind=kind)
    M = mc.networks(F, spec)["channel"].a
    R = mc.abcd(F, spec)
    assert np.max(np.abs(M - R) / (np.abs(R) + 1e-12)) < 1e-5


def test_the_ladder_is_the_default_and_finite_past_its_cut_off():
    # the model's grid reaches 410 GHz (ui / 64); the ladder's S-parameters overflow there
    f = np.linspace(0.0, 410e9, 41)
    M = mc.abcd(f)
    assert mc.ChannelSpec().kind == "ladder"
    assert np.all(np.isfinite(M))
    H = mc.link_transfer(f, M, mc.Link(40.0, 60.0, 5e-15))
    assert all(np.all(np.isfinite(v)) for v in H.values())
    # far above the cut-off nothing passes
    assert abs(H["far"][-1]) < 1e-20


def test_trace_loss_is_the_fit():
    tp = ch.TraceParams()
    net = mc.networks(np.array([tp.f_ref]), mc.ChannelSpec(kind="rlgc"))["trace"]
    s21 = ch.s21_of_abcd(net.a, tp.z0)
    assert float(ch.loss_db(s21[0])) == pytest.approx(tp.loss_db, abs=1e-6)


def test_rlgc_against_the_ladder_the_lane_simulates():
    # channel.sp's header: 7.258 dB pad to pad at 6.4 GHz (ladder); the law's line a little less
    f = np.array([6.4e9])
    rlgc = mc.ChannelSpec(kind="rlgc")
    il_r = float(ch.loss_db(ch.s21_of_abcd(mc.abcd(f, rlgc), 40.0))[0])
    il_l = float(ch.loss_db(ch.s21_of_abcd(mc.abcd(f), 40.0))[0])
    assert il_l == pytest.approx(7.258, abs=0.002)
    assert abs(il_r - il_l) < 0.05
    fb = np.linspace(0.1e9, 20e9, 200)
    lr = ch.loss_db(ch.s21_of_abcd(mc.abcd(fb, rlgc), 40.0))
    ll = ch.loss_db(ch.s21_of_abcd(mc.abcd(fb), 40.0))
    assert np.max(np.abs(lr - ll)) < 0.2


def test_dc_resistance():
    tp, pk = ch.TraceParams(), ch.PackageParams()
    # the law's line: the trace's r0 over its length and each package's route resistance
    assert mc.r_dc(mc.ChannelSpec(kind="rlgc")) == pytest.approx(
        tp.r0 * tp.length + 2 * pk.route_r, abs=2e-3)
    # the ladder (channel.sp's header): 1.333 ohm of trace, r0 and the skin law's tail below
    # its cells' band, and the packages' 0.2 ohm
    assert mc.r_dc() == pytest.approx(1.333 + 2 * pk.route_r, abs=1e-3)


@pytest.mark.parametrize("r_s,r_t", [(40.0, 60.0), (60.0, 40.0)])
def test_link_dc_levels(r_s, r_t):
    f = np.array([0.0])
    H = mc.link_transfer(f, mc.abcd(f), mc.Link(r_s, r_t, 2e-15))
    rdc = mc.r_dc()
    vdd = 0.7
    low = H["far"][0].real * 0.0 + H["far_t"][0].real * vdd
    high = H["far"][0].real * vdd + H["far_t"][0].real * vdd
    assert low == pytest.approx(vdd * (r_s + rdc) / (r_s + rdc + r_t), rel=1e-6)
    assert high == pytest.approx(vdd, rel=1e-9)
    near_low = H["near_t"][0].real * vdd
    assert near_low == pytest.approx(vdd * r_s / (r_s + rdc + r_t), rel=1e-6)


def test_ideal_matched_line_delays_half_the_source():
    tp = ch.TraceParams()
    f = np.array([1e9, 3e9])
    spec = mc.ChannelSpec(kind="ideal")
    H = mc.link_transfer(f, mc.abcd(f, spec), mc.Link(tp.z0, tp.z0))
    td = tp.tpd * tp.length
    assert H["far"] == pytest.approx(0.5 * np.exp(-2j * np.pi * f * td), abs=1e-9)
    assert H["near"] == pytest.approx([0.5, 0.5], abs=1e-9)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        mc.abcd(np.array([1e9, 0.5e9]))
    with pytest.raises(ValueError):
        mc.abcd(np.array([-1.0, 1e9]))
    with pytest.raises(ValueError):
        mc.ChannelSpec(kind="lossless")
    with pytest.raises(ValueError):
        mc.Link(0.0, 60.0)
    with pytest.raises(ValueError):
        mc.Link(40.0, float("nan"))
    with pytest.raises(ValueError):
        mc.link_transfer(F, mc.abcd(F)[:-1], mc.Link(40.0, 60.0))


@pytest.mark.parametrize("kind", ["rlgc", "ladder", "ideal"])
def test_near_pad_share_of_the_far_rail(kind):
    # H_near_t = R_s / (R_t delta), from AD - BC = 1, against its form before the identity
    f = np.linspace(0.0, 20e9, 81)
    M = mc.abcd(f, mc.ChannelSpec(kind=kind))
    link = mc.Link(38.0, 61.0, 5e-15)
    H = mc.link_transfer(f, M, link)
    A, B = M[:, 0, 0], M[:, 0, 1]
    yl = 1 / link.r_t + 2j * np.pi * f * link.c_load
    direct = (A + B * yl) * H["far_t"] - B / link.r_t
    assert np.max(np.abs(H["near_t"] - direct)) < 1e-9
    assert np.max(np.abs(M[:, 0, 0] * M[:, 1, 1] - M[:, 0, 1] * M[:, 1, 0] - 1)) < 1e-9


def test_near_pad_capacitance_on_a_quarter_wave_line():
    # hand-worked: the ideal line (Z0 = 40 ohm) a quarter wave long (A = D = 0, B = j Z0,
    # C = j / Z0), R_s = 40 ohm, R_t = 60 ohm to v_t = 0, C_near with w C_near R_s = 1. The line
    # turns the far load into Z_in = Z0^2 / R_t = 26.67 ohm at the near pad, so
    #   v_near = v_s / (1 + R_s (j / R_s + R_t / Z0^2)) = v_s / (2.5 + 1j)
    #   v_far  = v1 / (j Z0 / R_t) = -1.5j v_near
    # A factor of 2 in C_near gives v_s / (2.5 + 2j); the same C at the far end instead (swapped
    # ends) turns into an inductance at the near pad: Y_L = 1/60 + j/40, Z_in = Z0^2 Y_L =
    # (40/3)(2 + 3j), v_near = v_s Z_in / (R_s + Z_in) = v_s (2 + 3j) / (5 + 3j).
    tp = ch.TraceParams()
    assert tp.z0 == 40.0
    fq = 1.0 / (4 * tp.tpd * tp.length)
    f = np.array([fq])
    M = mc.abcd(f, mc.ChannelSpec(kind="ideal"))
    assert abs(M[0, 0, 0]) < 1e-9 and M[0, 0, 1] == pytest.approx(40j)
    c = 1.0 / (2 * np.pi * fq * 40.0)
    H = mc.link_transfer(f, M, mc.Link(40.0, 60.0, c_near=c))
    near = 1.0 / (2.5 + 1j)
    assert H["near"][0] == pytest.approx(near, abs=1e-9)
    assert H["far"][0] == pytest.approx(-1.5j * near, abs=1e-9)
    assert H["near"][0] == pytest.approx(0.344828 - 0.137931j, abs=1e-6)
    double = mc.link_transfer(f, M, mc.Link(40.0, 60.0, c_near=2 * c))
    assert double["near"][0] == pytest.approx(1.0 / (2.5 + 2j), abs=1e-9)
    swapped = mc.link_transfer(f, M, mc.Link(40.0, 60.0, c_load=c))
    assert swapped["near"][0] == pytest.approx((2 + 3j) / (5 + 3j), abs=1e-9)
    for other in (double, swapped, mc.link_transfer(f, M, mc.Link(40.0, 60.0))):
        assert abs(other["near"][0] - near) > 0.05


@pytest.mark.parametrize("kind", ["rlgc", "ladder", "ideal"])
def test_near_pad_capacitance_is_a_shunt_before_the_channel(kind):
    # the shunt's own ABCD [[1, 0], [jwC, 1]] multiplied in before the channel, driven with no
    # c_near, gives the same four responses
    f = np.linspace(0.0, 20e9, 81)
    M = mc.abcd(f, mc.ChannelSpec(kind=kind))
    c_near = 130e-15
    S = np.zeros_like(M)
    S[:, 0, 0] = S[:, 1, 1] = 1.0
    S[:, 1, 0] = 2j * np.pi * f * c_near
    a = mc.link_transfer(f, M, mc.Link(39.0, 60.0, 300e-15, c_near=c_near))
    b = mc.link_transfer(f, S @ M, mc.Link(39.0, 60.0, 300e-15))
    for key in ("far", "far_t", "near", "near_t"):
        assert np.max(np.abs(a[key] - b[key])) < 1e-9, key
    # and the near pad's capacitance moves every response above DC
    c = mc.link_transfer(f, M, mc.Link(39.0, 60.0, 300e-15))
    assert np.max(np.abs(a["far"][1:] - c["far"][1:])) > 1e-3
    assert abs(a["far"][0] - c["far"][0]) < 1e-12


def test_bad_near_pad_capacitance_fails():
    for bad in (-1e-15, float("nan"), 2e-9, True, "1e-15"):
        with pytest.raises(ValueError):
            mc.Link(40.0, 60.0, c_near=bad)
