"""Tests of the bench channel: the law in vepod/channel.py, and benches/parts/channel.sp in ngspice.

ngspice runs single-threaded in the run folder build/tests/channel (its own .spiceinit, the project
root on sourcepath), one process at a time: one AC run (trace alone and whole channel, 0 to 100 GHz
in 25 MHz steps), one 3 ns transient at a 1 ps step, and two 4.3 ns transients of the cost deck
(40 bits; the channel, then a resistor in its place). The whole file takes well under 2 minutes.
"""
import importlib.util
import math
import os
import pathlib
import re
import subprocess

import numpy as np
import pytest

from vepod import channel as ch
from vepod import pwl

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "tests" / "channel"
UI = 78.125e-12
F_NYQ = 6.4e9
DF = 25e6
F_MAX = 100e9

_spec = importlib.util.spec_from_file_location("runspice", ROOT / "scripts" / "runspice.py")
runspice = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(runspice)


def run_ngspice(name, text):
    """Write deck `name` into the run folder, run ngspice -b there; fail unless it reached its end."""
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (RUN / name).write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(RUN))
    p = subprocess.run(["ngspice", "-b", name], cwd=RUN, env=env, capture_output=True, text=True,
                       timeout=300)
    log = p.stdout + p.stderr
    (RUN / (name + ".log")).write_text(log)
    bad = [l for l in log.splitlines() if runspice.FATAL.search(l)]
    if p.returncode != 0 or bad or not re.search(r"^bench_end\s*=\s*1", log, re.MULTILINE):
        raise RuntimeError(f"ngspice {name} did not run to its end (exit {p.returncode}): {bad[:5]}")
    return log


HEAD = "* written by tests/test_channel.py\n.include benches/parts/channel.sp\n"


@pytest.fixture(scope="module")
def ac():
    n = int(round(F_MAX / DF)) + 1
    run_ngspice("channel_ac.sp", HEAD + f"""\
V1 s1 0 dc 0 ac 1
R1 s1 p1 40
Xt p1 q1 channel_trace
R2 q1 0 40
V2 s2 0 dc 0 ac 1
R3 s2 a 40
Xc a b channel
R4 b 0 40
.control
set wr_vecnames
set wr_singlescale
ac lin {n} 0 {F_MAX:g}
wrdata channel_ac.txt v(q1) v(b)
echo bench_end = 1
.endc
.end
""")
    f, (vt, vc) = ch.read_ac(RUN / "channel_ac.txt", 2)
    return f, 2 * vt, 2 * vc, vc          # S21 of trace, S21 of channel, v(b) per volt of source


@pytest.fixture(scope="module")
def model():
    tp, lp, pk = ch.TraceParams(), ch.LadderParams(), ch.PackageParams()
    k1, k2 = ch.fit_k1(tp)
    return tp, lp, pk, k1, k2, ch.ladder_of(k1, k2, tp, lp)


def at(f, x, f0):
    i = int(np.argmin(np.abs(f - f0)))
    assert abs(f[i] - f0) < 1.0
    return x[i]


# --- The law, in Python ----------------------------------------------------------------------------

def test_eps_eff_and_lc_known_answers():
    assert ch.eps_eff(6.7e-9) == pytest.approx(4.0345, abs=1e-4)
    tp = ch.TraceParams()
    L, C = ch.lc_const(0.0, 0.0, tp)          # lossless: L = z0 tpd, C = tpd / z0
    assert L == pytest.approx(268e-9, rel=1e-12)
    assert C == pytest.approx(167.5e-12, rel=1e-12)


def test_k2_and_alpha_known_answers():
    # eps 4, tan_delta 0.02: k2 = 2 * 0.02 / (2 c0)
    assert ch.k2_of(0.02, 4.0) == pytest.approx(0.02 / 299_792_458.0, rel=1e-12)
    w = np.array([0.0, 1e10, 4e10])
    assert np.allclose(ch.alpha(w, 1e-5, 0.0), [0.0, 1.0, 2.0])
    assert np.allclose(ch.alpha(w, 0.0, 1e-10), [0.0, 1.0, 4.0])
    with pytest.raises(ValueError):
        ch.alpha(-1.0, 1e-5, 0.0)


def test_skin_real_part_gives_k1_through_eq_2_18():
    k1, z0, w = 6e-5, 40.0, 4e10
    z = ch.z_skin(w, k1, z0)
    assert z.real / (2 * z0) == pytest.approx(k1 * math.sqrt(w), rel=1e-12)
    assert z.imag == pytest.approx(z.real, rel=1e-12)       # (1 + j): equal internal reactance


def test_dielectric_in_band_gives_k2_through_eq_2_18():
    k2, z0 = 6.7e-11, 40.0
    w = 2 * math.pi * 1e9
    y = ch.y_diel(w, k2, z0, (1e6, 1e13))
    assert y.real * z0 / 2 == pytest.approx(k2 * w, rel=2e-3)


def test_fit_meets_the_loss_and_the_split():
    tp = ch.TraceParams()
    k1, k2 = ch.fit_k1(tp)
    il = ch.loss_db(ch.s21_trace(tp.f_ref, k1, k2, tp))
    assert il == pytest.approx(7.0, abs=1e-6)
    wr = 2 * math.pi * tp.f_ref
    skin = k1 * math.sqrt(wr) * tp.length * ch.DB_PER_NP
    diel = k2 * wr * tp.length * ch.DB_PER_NP
    assert diel == pytest.approx(1.17, abs=0.01)            # tan_delta 0.02 at eps_eff 4.03
    assert 5.5 < skin < 5.9
    # Z0 and the phase delay are met at f_ref
    Z, Y = ch.rlgc(wr, k1, k2, tp)
    assert abs(np.sqrt(Z / Y)) == pytest.approx(40.0, rel=0.01)
    assert (np.sqrt(Z * Y) / 1j).real / wr == pytest.approx(6.7e-9, rel=1e-3)


def test_ladder_elements_positive_and_close_to_the_line(model):
    tp, lp, pk, k1, k2, lad = model
    assert all(v > 0 for v in (lad.l, lad.r0, lad.c, *lad.rs, *lad.ls, *lad.rd, *lad.cd))
    f = np.linspace(0.5e9, 20e9, 40)
    dl = ch.loss_db(ch.s21_of_abcd(ch.abcd_ladder(f, lad), tp.z0)) - \
        ch.loss_db(ch.s21_trace(f, k1, k2, tp))
    assert np.max(np.abs(dl)) < 0.15                        # accurate to 20 GHz (1 % of 13.9 dB)
    # the low end too, where the skin law's tail and the fit's lower edge matter
    fl = np.geomspace(1e6, 0.5e9, 30)
    dl = ch.loss_db(ch.s21_of_abcd(ch.abcd_ladder(fl, lad), tp.z0)) - \
        ch.loss_db(ch.s21_trace(fl, k1, k2, tp))
    assert np.max(np.abs(dl)) < 0.03
    # group delay: within 15 ps of the line's to 20 GHz (the sections' dispersion), 5 ps to 6.4 GHz
    fg = np.linspace(0.1e9, 20e9, 400)
    dgd = ch.group_delay(fg, ch.s21_of_abcd(ch.abcd_ladder(fg, lad), tp.z0)) - \
        ch.group_delay(fg, ch.s21_trace(fg, k1, k2, tp))
    assert np.max(np.abs(dgd)) < 15e-12
    assert np.max(np.abs(dgd[fg <= 6.4e9])) < 5e-12
    # DC resistance unchanged: channel_nb takes it as its two series halves
    assert lad.r_dc == pytest.approx(0.05 * (22.9 + ch.skin_tail(k1, 40.0, 1e5)), rel=1e-9)


def test_pi_section_factor_known_answers():
    assert ch.pi_section_factor(0.0, 5e-12) == pytest.approx(1.0)
    # u = pi f tau = 0.6: sqrt(1 - 0.36) = 0.8
    assert ch.pi_section_factor(0.6 / (math.pi * 5e-12), 5e-12) == pytest.approx(0.8, rel=1e-12)
    with pytest.raises(ValueError):
        ch.pi_section_factor(1.01 / (math.pi * 5e-12), 5e-12)    # above the cut-off
    # A ladder of 50 equal sections with a small R in each: its attenuation is the line's over the
    # factor (R = 0.01 ohm a section of 40 ohm and 5 ps, so alpha_line = 50 R / (2 Z0) Np)
    tau, z0, n, r = 5e-12, 40.0, 50, 0.01
    lad = ch.Ladder(l=z0 * tau, c=tau / z0, r0=r, rs=(1e-30,), ls=(1e-30,), rd=(1e30,), cd=(1e-30,),
                    sections=n, every=1)
    f = np.array([5e9, 20e9, 40e9])
    a = ch.image_attenuation(f, lad)
    assert a == pytest.approx(n * r / (2 * z0) / ch.pi_section_factor(f, tau), rel=2e-3)


def test_cell_fits_recover_known_cells():
    w = ch.omega(np.geomspace(1e6, 25e9, 200))
    band = (1e5, 6e10)
    x, _ = ch.log_cells(band, 8)
    R = np.array([0.5, 1.0, 2.0, 0.0, 4.0, 3.0, 1.5, 0.7])     # one cell absent: the fit drops it
    re = 10.0 + np.sum(R * w[:, None] ** 2 / (w[:, None] ** 2 + x ** 2), axis=1)
    Rf, Lf = ch.fit_skin_cells(w, re, 10.0, band, 8)
    assert Rf == pytest.approx(R[R > 0], rel=1e-6)
    assert Lf == pytest.approx(R[R > 0] / x[R > 0], rel=1e-6)
    # and the fitted cells' real part is the target, in both orders of unequal cells
    assert np.real(ch.z_cells(w, Rf, Lf)) + 10.0 == pytest.approx(re, rel=1e-9)
    Rf2, _ = ch.fit_skin_cells(w, 10.0 + np.sum(R[::-1] * w[:, None] ** 2 /
                                                (w[:, None] ** 2 + x ** 2), axis=1), 10.0, band, 8)
    assert Rf2 == pytest.approx(R[::-1][R[::-1] > 0], rel=1e-6)
    dband = (1e7, 6e10)
    xd, _ = ch.log_cells(dband, 4)
    C = np.array([1e-12, 3e-12, 2e-12, 0.5e-12])
    g = np.real(ch.y_cells(w, 1 / (xd * C), C))
    Rd, Cd = ch.fit_diel_cells(w, g, dband, 4)
    assert Cd == pytest.approx(C, rel=1e-6)
    assert Rd == pytest.approx(1 / (xd * C), rel=1e-6)
    with pytest.raises(ValueError):
        ch.fit_skin_cells(w, -re, 10.0, band, 8)               # a negative target
    with pytest.raises(ValueError):
        ch.fit_diel_cells(w, np.where(w > 1e10, np.nan, g), dband, 4)


def test_bad_parameters_raise():
    with pytest.raises(ValueError):
        ch.TraceParams(z0=-40.0)
    with pytest.raises(ValueError):
        ch.TraceParams(tpd=1e-9)                            # faster than light
    with pytest.raises(ValueError):
        ch.LadderParams(sections=0)
    with pytest.raises(ValueError):
        ch.LadderParams(skin_band=(1e9, 1e6))
    with pytest.raises(ValueError):
        ch.LadderParams(diel_band=(6e10, 1e7))
    with pytest.raises(ValueError):
        ch.LadderParams(fit_passes=-1)
    with pytest.raises(ValueError):
        ch.LadderParams(sections=81, cell_every=4)
    with pytest.raises(ValueError):
        ch.PackageParams(pad_c=0.0)
    with pytest.raises(ValueError):
        ch.fit_k1(ch.TraceParams(loss_db=0.5))              # the dielectric alone loses more
    with pytest.raises(ValueError):
        ch.cost_deck_text("channel_trace")


def test_generated_file_is_current(model):
    tp, lp, pk, *_ = model
    assert ch.CHANNEL_SP.read_text() == ch.spice_text(tp, lp, pk), \
        "benches/parts/channel.sp is stale: run python3 -m vepod.channel"
    for sub, path in ch.COST_DECKS.items():
        assert path.read_text() == ch.cost_deck_text(sub), \
            f"{path.relative_to(ROOT)} is stale: run python3 -m vepod.channel"


def test_pulse_response_known_answer():
    # h = exp(-j w T) (a pure delay of T): the response is the input moved by T
    f = np.arange(0, 200e9 + 1, 50e6)
    T = 300e-12
    t, v = pwl.bits_to_pwl([1, 0], UI, 100e-12, 20e-12, 0.0, 1.0, initial=0)
    x = pwl.spectrum(f, t, v)
    tt, y = ch.pulse_response(f, np.exp(-2j * np.pi * f * T), x, 1e-12, 2e-9)
    ref = np.interp(tt, t + T, v, left=0, right=0)
    assert np.max(np.abs(y - ref)) < 0.02
    rise = tt[np.argmax(y > 0.5)]                            # 50 % of the rising edge
    assert rise == pytest.approx(100e-12 + T, abs=2e-12)
    with pytest.raises(ValueError):
        ch.pulse_response(f, x, x, 10e-12, 2e-9)            # dt coarser than 1/(2 f_max)


# --- The SPICE file, in ngspice ----------------------------------------------------------------------

def test_trace_alone_loses_7db_at_6g4(ac, model):
    f, s21t, s21c, _ = ac
    il = float(ch.loss_db(at(f, s21t, F_NYQ)))
    print(f"trace_loss_6g4_db = {il:.3f}")
    assert il == pytest.approx(7.0, abs=0.3)
    # and the writer's netlist is the Python ladder (0 dB to 20 GHz within 0.05 dB)
    tp, lp, pk, k1, k2, lad = model
    m = (f > 0) & (f <= 20e9)
    py = ch.loss_db(ch.s21_of_abcd(ch.abcd_ladder(f[m], lad), tp.z0))
    assert np.max(np.abs(ch.loss_db(s21t[m]) - py)) < 0.05
    # DC: the trace's resistance, 50 mm of r0 plus the skin law's tail
    r_dc = 40.0 * (2.0 / s21t[0].real - 2.0)
    assert r_dc == pytest.approx(lad.r_dc, rel=0.01)
    assert r_dc == pytest.approx(0.05 * (22.9 + 3.76), rel=0.01)


def test_trace_delay(ac):
    f, s21t, _, _ = ac
    m = (f > 0) & (f <= 8e9)
    ph = np.unwrap(np.angle(s21t[m]))
    tp_ref = -at(f[m], ph, F_NYQ) / (2 * np.pi * F_NYQ)      # phase delay at 6.4 GHz
    print(f"trace_phase_delay_6g4_ps = {tp_ref*1e12:.1f}")
    assert tp_ref == pytest.approx(335e-12, rel=0.02)


def test_whole_channel_s21_at_6g4(ac, model):
    f, _, s21c, _ = ac
    s = at(f, s21c, F_NYQ)
    il = float(ch.loss_db(s))
    print(f"channel_s21_6g4 = {s.real:.4f} {s.imag:+.4f}j  ({il:.3f} dB, "
          f"{math.degrees(math.atan2(s.imag, s.real)):.1f} deg)")
    tp, lp, pk, k1, k2, lad = model
    py = float(ch.loss_db(ch.s21_of_abcd(ch.abcd_channel(np.array([F_NYQ]), lad, pk), tp.z0))[0])
    assert il == pytest.approx(py, abs=0.05)
    assert 7.0 < il < 8.0
    m = (f > 0) & (f <= 20e9)
    py = ch.loss_db(ch.s21_of_abcd(ch.abcd_channel(f[m], lad, pk), tp.z0))
    assert np.max(np.abs(ch.loss_db(s21c[m]) - py)) < 0.05


def test_pulse_matches_ifft_of_ac(ac):
    f, _, _, h = ac
    t, v = pwl.bits_to_pwl([1, 0], UI, 100e-12, 20e-12, 0.0, 1.0, initial=0)
    t_end = 3e-9
    run_ngspice("channel_pulse.sp", HEAD + f"""\
V1 s 0 {pwl.inline(t, v)}
R1 s a 40
Xc a b channel
R2 b 0 40
.control
set wr_vecnames
set wr_singlescale
tran 1p {t_end:g}
wrdata channel_pulse.txt v(b)
echo bench_end = 1
.endc
.end
""")
    _, d = ch.read_wrdata(RUN / "channel_pulse.txt", ncols=2)
    tt, y = ch.pulse_response(f, h, pwl.spectrum(f, t, v), 1e-12, t_end)
    ys = np.interp(tt, d[:, 0], d[:, 1])
    peak_s, peak_f = ys.max(), y.max()
    rms = math.sqrt(np.mean((ys - y) ** 2))
    print(f"pulse_peak_tran = {peak_s:.5f} V at {tt[np.argmax(ys)]*1e12:.1f} ps; "
          f"ifft {peak_f:.5f} V at {tt[np.argmax(y)]*1e12:.1f} ps; rms error {rms/peak_f*100:.2f} %")
    assert peak_s == pytest.approx(peak_f, rel=0.03)
    assert rms < 0.03 * peak_f
    assert 0.1 < peak_f < 0.35                 # a 1 V, 1 UI pulse, halved by the 40 ohm source
    assert 380e-12 < tt[np.argmax(y)] < 560e-12   # 100 ps + UI/2 + about 375 ps of channel


def test_channel_adds_no_time_points(model):
    # The cost deck, 40 bits: the full channel takes no more time points at the 1 ps maximum step
    # than a plain resistor of its DC resistance in its place (the step is the source's and the
    # maximum step's, not the ladder's); its far-end levels are the resistor's DC levels.
    lad = model[-1]
    cb = ch.CostBench(bits=40)
    counts, levels = {}, {}
    for what in ("channel", "resistor"):
        deck = ch.cost_deck_text("channel", cb)
        if what == "resistor":
            deck = deck.replace("X1 a b channel\n", f"R1 a b {lad.r_dc:.6g}\n")
            assert f"R1 a b" in deck
        deck = deck.replace(".include header.spice\n", "")
        log = run_ngspice(f"channel_points_{what}.sp", deck)
        m = re.search(r"^timepoints\s*=\s*(\d+)", log, re.MULTILINE)
        lo = re.search(r"^vb_min\s*=\s*(\S+)", log, re.MULTILINE)
        assert m and lo, f"{what}: the deck printed no figures"
        counts[what], levels[what] = int(m.group(1)), float(lo.group(1))
    print(f"timepoints_40_bits: channel {counts['channel']}, resistor {counts['resistor']}")
    t_stop = cb.t0 + cb.bits * cb.ui + cb.tail
    assert counts["resistor"] >= t_stop / cb.step                # the 1 ps maximum step holds
    assert counts["channel"] <= 1.02 * counts["resistor"]
    # low level: 0.7 V x (40 + r_dc) / (100 + r_dc), the loss allowing the pulse to settle
    v_low = 0.7 * (40 + lad.r_dc) / (100 + lad.r_dc)
    assert levels["resistor"] == pytest.approx(v_low, abs=2e-3)
    assert v_low - 0.005 < levels["channel"] < v_low + 0.08


# --- Missing or garbled results ----------------------------------------------------------------------

def test_missing_ac_result_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        ch.read_ac(tmp_path / "none.txt", 2)


@pytest.mark.parametrize("body, msg", [
    ("", "empty or short"),
    (" frequency v(b) v(b)\n0 1 0\n1e6 0.9 -0.1\n2e6 0.8 x\n", "not numbers"),
    (" frequency v(b) v(b)\n0 1 0\n1e6 0.9\n2e6 0.8 -0.2\n", "fields"),
    ("0 1 0\n1e6 0.9 -0.1\n2e6 0.8 -0.2\n", "no header"),
    (" frequency v(b) v(b)\n0 1 0\n1e6 nan -0.1\n2e6 0.8 -0.2\n", "NaN"),
    (" frequency v(b) v(b)\n0 1 0\n2e6 0.9 -0.1\n1e6 0.8 -0.2\n", "does not increase"),
    (" frequency v(b) v(b)\n0 1 0\n1e6 0.9 -0.1\n3e6 0.8 -0.2\n", "uniform"),
    (" frequency v(b) v(b)\n1e6 1 0\n2e6 0.9 -0.1\n3e6 0.8 -0.2\n", "0 Hz"),
    (" frequency v(b) v(b) v(c) v(c)\n0 1 0 1 0\n1e6 0.9 -0.1 1 0\n2e6 0.8 -0.2 1 0\n", "columns"),
])
def test_garbled_ac_result_fails(tmp_path, body, msg):
    p = tmp_path / "ac.txt"
    p.write_text(body)
    with pytest.raises(ValueError, match=msg):
        ch.read_ac(p, 1)


# --- The neighbours' lumped channel --------------------------------------------------------------

NB_SIGNALS = ("i_tx_vddq", "i_tx_vssq", "i_rx_odt", "v_tx_vssq", "v_tx_vddq", "v_rx_vddq")


def nb_supply_deck(subckts, bits=200, ui=UI, edge=15e-12, t0=100e-12):
    """One 40 ohm bench driver for each subcircuit, on its own pair of package supplies (transmit
    and receive, both boards at 0.7 V), into the subcircuit and 60 ohm ODT to the receive VDDQ, all
    driven by one PRBS7 control: the neighbours' setting in the lane. Writes the transmit die's
    VDDQ and VSSQ currents, the ODT current and the three die rails."""
    from vepod import prbs
    t, v = pwl.bits_to_pwl([int(b) for b in prbs.prbs7(bits)], ui, t0, edge, 0.0, 1.0, initial=0)
    t_stop = t0 + bits * ui + 1e-9
    L = ["* written by tests/test_channel.py: the neighbours' channels on the package supplies",
         ".include benches/parts/channel.sp", ".include benches/parts/bench_drv.sp",
         ".include benches/parts/pkg_supply.sp", ".option method=gear",
         f"Vctl ctl 0 {pwl.inline(t, v)}"]
    vecs = []
    for k, sub in enumerate(subckts):
        L += [f"Vb{k} brd{k} 0 0.7", f"Xtx{k} brd{k} 0 tq{k} ts{k} pkg_supply",
              f"Xrx{k} brd{k} 0 rq{k} rs{k} pkg_supply", f"Vmq{k} tq{k} dq{k} 0",
              f"Vms{k} ds{k} ts{k} 0", f"Xd{k} pad{k} ctl dq{k} ds{k} bench_drv",
              f"Xc{k} pad{k} far{k} {sub}", f"Vmr{k} rq{k} odt{k} 0", f"Rodt{k} far{k} odt{k} 60"]
        vecs += [f"i(Vmq{k})", f"i(Vms{k})", f"i(Vmr{k})", f"v(ts{k})", f"v(tq{k})", f"v(rq{k})"]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
          f"tran 1p {t_stop:.6g} 0 1p", f"wrdata nb_supply.txt {' '.join(vecs)}",
          "echo bench_end = 1", ".endc", ".end"]
    return "\n".join(L) + "\n", t_stop


def nb_supply_signals(path, subckts, t_from=1e-9):
    """{subckt: {signal: samples on a 0.1 ps grid from t_from}} of nb_supply_deck's output."""
    _, data = ch.read_wrdata(path, 1 + 6 * len(subckts))
    t = data[:, 0]
    tu = np.arange(t_from, t[-1], 0.1e-12)
    out = {}
    for k, sub in enumerate(subckts):
        out[sub] = {s: np.interp(tu, t, data[:, 1 + 6 * k + j]) for j, s in enumerate(NB_SIGNALS)}
    return out


def loading_error(x, ref):
    """rms of x - ref over the AC rms of ref (both arrays on one grid)."""
    ac = float(np.sqrt(np.mean((ref - np.mean(ref)) ** 2)))
    if not ac > 0:
        raise ValueError("the reference does not move")
    return float(np.sqrt(np.mean((x - ref) ** 2))) / ac


def test_loading_error_known_answers():
    t = np.linspace(0, 1, 1001)
    ref = np.sin(2 * np.pi * 5 * t)
    assert loading_error(ref, ref) == 0.0
    assert loading_error(2 * ref, ref) == pytest.approx(1.0, rel=1e-3)       # a factor of 2
    assert loading_error(-ref, ref) == pytest.approx(2.0, rel=1e-3)          # a swapped sign
    assert loading_error(ref + 0.1, ref) == pytest.approx(0.1 / np.sqrt(0.5), rel=1e-3)
    with pytest.raises(ValueError):
        loading_error(ref, np.ones_like(ref))


def test_nbl_loads_the_package_supplies_as_the_channel():
    # A 40 ohm bench driver sends PRBS7 (200 bits, 12.8 Gb/s, 15 ps edges) through the full
    # channel, channel_nbl and channel_nb, each on its own transmit and receive package supply
    # into 60 ohm ODT. channel_nbl must load both supplies as the channel does: the transmit
    # die's VDDQ and VSSQ currents and the ODT current within 5 % (rms of the difference over
    # the channel's own AC rms), the same mean currents, and the three die rails within 1 mV of
    # the channel's. The lossless T line of channel_nb does not (its far-end current's edges
    # keep the loss that the line takes out), which shows that the comparison tells them apart.
    subs = ("channel", "channel_nbl", "channel_nb")
    deck, _ = nb_supply_deck(subs)
    run_ngspice("nb_supply.sp", deck)
    sig = nb_supply_signals(RUN / "nb_supply.txt", subs)
    ref = sig["channel"]
    for sub in ("channel_nbl", "channel_nb"):
        errs = {s: loading_error(sig[sub][s], ref[s]) for s in NB_SIGNALS}
        worst = {s: float(np.max(np.abs(sig[sub][s] - ref[s]))) for s in NB_SIGNALS}
        print(f"{sub}_loading_error_pct: " + ", ".join(f"{s} {100 * e:.1f}" for s, e in errs.items()))
        print(f"{sub}_rail_max_diff_mv: " + ", ".join(
            f"{s} {1e3 * worst[s]:.2f}" for s in NB_SIGNALS if s.startswith("v_")))
        if sub == "channel_nbl":
            for s in ("i_tx_vddq", "i_tx_vssq", "i_rx_odt"):
                assert errs[s] < 0.05, s
                assert np.mean(sig[sub][s]) == pytest.approx(np.mean(ref[s]), rel=5e-3, abs=2e-6)
            for s in ("v_tx_vssq", "v_tx_vddq", "v_rx_vddq"):
                assert worst[s] < 1e-3, s
        else:
            assert errs["i_rx_odt"] > 0.3
    # and the equations it saves: fewer than two thirds of the channel's
    tp, pk = ch.TraceParams(), ch.PackageParams()
    k1, k2 = ch.fit_k1(tp)
    n_nb = ch.ladder_equations(ch.ladder_of(k1, k2, tp, ch.NB_LADDER))
    n_ch = ch.ladder_equations(ch.ladder_of(k1, k2, tp, ch.LadderParams()))
    print(f"trace_equations: channel {n_ch}, channel_nbl {n_nb}")
    assert n_nb < 2 / 3 * n_ch


def test_nb_supply_signals_refuses_a_short_file(tmp_path):
    p = tmp_path / "nb_supply.txt"
    p.write_text("time v(a) v(b)\n0 1 2\n1e-9 1 2\n")
    with pytest.raises(ValueError):
        nb_supply_signals(p, ("channel",))
