"""benches/slice_pad_c.sp and the blocks bench's reading of it (pad_levels, pad_capacitance,
sim_pad_c, pad_c_rows).

The deck's text: each DUT's instance matches its subcircuit's ports and sits in its mode (read: oe
and odtn low; rx idle: odtn high; rx read: odtn low). The deck's readings: its own sources and
.control block run in ngspice with dq_slice and rx replaced by behavioural stand-ins of known
admittance (dq_slice: 300 fF, 40 ohm to ground while oe is high, 60 ohm to VDDQ while odtn is low;
rx: 100 fF, 60 ohm to VDDQ while odtn is low; each 1 Mohm to ground), so each C and G has a known
answer; the kit's devices are left out, so no model card is needed. The measurement: an admittance
of known C and G, flat and behind a series resistor (C(f) = C / (1 + (w R C)^2)), and garbled
input that must fail.
"""
import pathlib
import re
import sys

import numpy as np
import pytest

from vepod.bench import DeckRun

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from deck_run import joined, run_deck_text  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
DECK = ROOT / "benches" / "slice_pad_c.sp"

import blocks  # noqa: E402
from blocks import BlocksError  # noqa: E402

STAND_IN = """
.subckt dq_slice d0 d1 d2 d3 d4 d5 d6 d7 c1 c1b c2 c2b c3 c3b oe un0 un1 un2 un3 un4
+ w0 w1 w2 w3 w4 pad dqs_t dqs_c q_e q_o vc0 vc1 vc2 vc3 vc4 vc5 vc6 b0 b1
+ te0 te1 te2 te3 te4 te5 te6 to0 to1 to2 to3 to4 to5 to6 s0 s1 s2 s3 s4 odtn vdd vddq vss vssq
+ vddq_tdq vddq_tdqs
Roe oe vss 1meg
Rodtn odtn vss 1meg
Bpad pad vss I = v(pad)/40*u(v(oe) - 0.35) - (v(vddq) - v(pad))/60*u(0.35 - v(odtn))
Cpad pad vss 300f
Rlk pad vss 1meg
Rq q_e vss 1k
Rqo q_o vss 1k
.ends dq_slice
.subckt rx pad dqs_t dqs_c q_e q_o un0 un1 un2 un3 un4 c0 c1 c2 c3 c4 c5 c6 b0 b1
+ te0 te1 te2 te3 te4 te5 te6 to0 to1 to2 to3 to4 to5 to6 s0 s1 s2 s3 s4 vdd vddq vss vssq vddq_tdq
+ vddq_tdqs odtn
Rodtn odtn vss 1meg
Bpad pad vss I = -(v(vddq_tdq) - v(pad))/60*u(0.35 - v(odtn))
Cpad pad vss 100f
Rlk pad vss 1meg
Rq q_e vss 1k
Rqo q_o vss 1k
.ends rx
"""




def ports(path, name):
    sub = [l for l in joined(path.read_text()) if l.lower().startswith(f".subckt {name} ")]
    assert len(sub) == 1
    return sub[0].split()[2:]


def instances(cell):
    return [l.split() for l in joined(DECK.read_text()) if l[:1].lower() == "x"
            and l.split()[-1] == cell]


def test_each_dut_matches_its_ports_and_sits_in_its_mode():
    sp = ports(ROOT / "circuits/dq_slice/dq_slice.sp", "dq_slice")
    rp = ports(ROOT / "circuits/rx/rx.sp", "rx")
    (xs,) = instances("dq_slice")
    assert len(xs) - 2 == len(sp)
    node = dict(zip(sp, xs[1:-1]))
    assert node["pad"] == "pad" and node["oe"] == "0" and node["odtn"] == "0"
    assert node["b0"] == node["b1"] == "hi"                      # boost 3
    idle, read = instances("rx")
    for x in (idle, read):
        assert len(x) - 2 == len(rp)
        n = dict(zip(rp, x[1:-1]))
        assert n["pad"] == "pad" and n["vddq_tdq"] == "vddq" and n["b1"] == "hi"
    assert dict(zip(rp, idle[1:-1]))["odtn"] == "hi"
    assert dict(zip(rp, read[1:-1]))["odtn"] == "0"
    text = DECK.read_text()
    assert re.search(r"^\.param dut=0 u=15 w=16 vpad=0\.7014 vref=64$", text, re.M)
    assert re.search(r"^Vpad pad 0 dc \{vpad\*vdd\} ac 1$", text, re.M)
    assert re.search(r"^\.if \(dut == 0\)$", text, re.M)
    assert joined(text)[-3:] == ["echo bench_end = 1", ".endc", ".end"]


def deck_text(dut, drop=None):
    out = []
    for line in DECK.read_text().splitlines():
        s = line.strip()
        if s == ".include header.spice":
            out.append(".param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16")
        elif s.startswith(".include circuits/"):
            if s.endswith("dq_slice.sp"):
                out.append(STAND_IN)
        elif line.startswith(("Nld_", "Cld_")):
            continue                            # the kit's devices (no model card here), their load
        elif drop and line.startswith(drop):
            continue
        elif s.startswith(".param dut="):
            out.append(line.replace("dut=0", f"dut={dut}"))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("dut,c_f,r_ohm", [(0, 300e-15, 60.0), (1, 100e-15, 1e6),
                                          (2, 100e-15, 60.0)])
def test_the_deck_reads_the_stand_ins_known_admittance(tmp_path, dut, c_f, r_ohm):
    ok, _f, log = run_deck_text(tmp_path, deck_text(dut))
    assert ok, log[-3000:]
    pc = blocks.pad_capacitance(blocks.columns(tmp_path / "slice_pad_c.txt", 3))
    assert pc["c_f"] == pytest.approx(c_f, rel=1e-4)
    assert pc["spread"] == pytest.approx(0.0, abs=1e-4)
    # 1 Mohm of leakage beside the ODT (60 ohm) or alone
    g = 1 / r_ohm + (1e-6 if r_ohm < 1e6 else 0.0)
    assert pc["g_s"] == pytest.approx(g, rel=1e-3)


def test_a_missing_pad_source_fails_the_run(tmp_path):
    ok, _f, _log = run_deck_text(tmp_path, deck_text(0, drop="Vpad"))
    assert not ok


F = np.linspace(1e9, 6.4e9, 28)


def rows_of(g, c_of_f):
    return np.stack([F, np.broadcast_to(g, F.shape), 2 * np.pi * F * c_of_f], axis=1)


def test_pad_capacitance_known_answers():
    flat = blocks.pad_capacitance(rows_of(1 / 60, np.full(F.size, 300e-15)))
    assert flat["c_f"] == pytest.approx(300e-15, rel=1e-9)
    assert flat["spread"] == pytest.approx(0.0, abs=1e-12)
    assert flat["g_s"] == pytest.approx(1 / 60, rel=1e-9)
    # a capacitor behind a series resistor: C(f) = C / (1 + (w R C)^2); at 6.4 GHz with
    # R = 200 ohm and C = 100 fF, w R C = 0.8042, C(6.4 GHz) = 60.73 fF, C(1 GHz) = 98.45 fF
    r, c = 200.0, 100e-15
    wrc = 2 * np.pi * F * r * c
    y = 1j * 2 * np.pi * F * c / (1 + 1j * wrc)
    a = blocks.pad_capacitance(np.stack([F, y.real, y.imag], axis=1))
    assert a["c_f"] == pytest.approx(60.73e-15, rel=1e-3)
    assert a["c_max_f"] == pytest.approx(98.45e-15, rel=1e-3)
    assert a["spread"] == pytest.approx((98.45 - 60.73) / 60.73, rel=2e-3)


@pytest.mark.parametrize("mangle", ["sign", "nan", "short", "unsorted", "no_6g4", "narrow",
                                    "columns"])
def test_pad_capacitance_fails_on_garbled_input(mangle):
    a = rows_of(1 / 60, np.full(F.size, 300e-15))
    if mangle == "sign":
        a[:, 2] = -a[:, 2]                      # the current's sign taken the other way
    elif mangle == "nan":
        a[5, 2] = np.nan
    elif mangle == "short":
        a = a[:3]
    elif mangle == "unsorted":
        a[[3, 4]] = a[[4, 3]]
    elif mangle == "no_6g4":
        a = a[:-1]
    elif mangle == "narrow":
        a = a[3:]
    else:
        a = a[:, :2]
    with pytest.raises(BlocksError):
        blocks.pad_capacitance(a)


def test_pad_capacitance_of_a_missing_file_fails(tmp_path):
    with pytest.raises(BlocksError):
        blocks.pad_capacitance(blocks.columns(tmp_path / "none.txt", 3))


def test_pad_levels_known_answer():
    # tt: Ron_pd 38.96 ohm, the channel 1.533 ohm, the ODT 60.02 ohm: the low levels 0.4029 and
    # 0.3876 of VDDQ at the far and near pads, the mean levels halfway to VDDQ
    far, near = blocks.pad_levels(38.96, 60.02, 1.533)
    assert far == pytest.approx(0.5 * (1 + 40.493 / 100.513), abs=1e-6)
    assert near == pytest.approx(0.5 * (1 + 38.96 / 100.513), abs=1e-6)
    assert far == pytest.approx(0.7014, abs=1e-4) and near == pytest.approx(0.6938, abs=1e-4)
    # the ODT and the driver swapped: the levels move
    assert blocks.pad_levels(60.02, 38.96, 1.533)[0] == pytest.approx(0.8062, abs=1e-4)
    for bad in ((0.0, 60.0, 1.5), (40.0, float("nan"), 1.5), (40.0, 60.0, -1.0)):
        with pytest.raises(BlocksError):
            blocks.pad_levels(*bad)


class FakeEnv:
    corner = "tt"

    def __init__(self, run):
        self.run = run


def test_sim_pad_c_runs_each_dut_at_its_level(monkeypatch, tmp_path):
    seen = []
    cs = {0: 300e-15, 1: 130e-15, 2: 25e-15}
    gs = {0: 1 / 60, 1: 2e-5, 2: 1 / 60}

    def fake(env, text, filename, name, params=None):
        seen.append((filename, name, params))
        assert text == DECK.read_text()                   # no shunt needed: the deck as it is
        folder = tmp_path / name
        folder.mkdir()
        a = rows_of(gs[params["dut"]], np.full(F.size, cs[params["dut"]]))
        np.savetxt(folder / "slice_pad_c.txt", a, header="frequency g b", comments="")
        return DeckRun(name, folder, {"bench_end": [1.0]}, "")

    monkeypatch.setattr(blocks, "run_text", fake)
    src = {}
    pc, (far, near) = blocks.sim_pad_c(FakeEnv(tmp_path), 15, 16, 38.96, 60.02, src)
    from vepod.model import channel as mc
    want_far, want_near = blocks.pad_levels(38.96, 60.02, mc.r_dc())
    assert (far, near) == (want_far, want_near)
    assert [(d, n) for d, n, _p in seen] == [("slice_pad_c.sp", "slice_pad_c_read"),
                                             ("slice_pad_c.sp", "slice_pad_c_idle_rx"),
                                             ("slice_pad_c.sp", "slice_pad_c_rx_read")]
    assert [p["dut"] for _d, _n, p in seen] == [0, 1, 2]
    assert [float(p["vpad"]) for _d, _n, p in seen] == [pytest.approx(want_far, abs=1e-6),
                                                        pytest.approx(want_near, abs=1e-6),
                                                        pytest.approx(want_far, abs=1e-6)]
    assert all(p["u"] == 15 and p["w"] == 16 and p["vref"] == 64 for _d, _n, p in seen)
    assert pc["read"]["c_f"] == pytest.approx(300e-15)
    assert pc["idle_rx"]["c_f"] == pytest.approx(130e-15)
    assert "slice_pad_c_*" in src
    rows = blocks.pad_c_rows(pc, (far, near), 5e-15)
    assert rows["slice_pad_c_read_ff"] == pytest.approx(300.0)
    assert rows["slice_pad_c_idle_rx_ff"] == pytest.approx(130.0)
    assert rows["slice_pad_c_rx_read_ff"] == pytest.approx(25.0)
    assert rows["slice_pad_c_tx_off_ff"] == pytest.approx(275.0)
    assert rows["slice_pad_c_odt_on_ff"] == pytest.approx(20.0)
    assert rows["slice_pad_c_lacked_ff"] == pytest.approx(295.0)
    assert rows["slice_pad_r_read_ohm"] == pytest.approx(60.0)
    assert rows["slice_pad_c_read_rshunt_ohm"] == 0.0


def test_with_shunt_adds_the_option_after_noopiter():
    text = DECK.read_text()
    assert blocks.with_shunt(text, None) == text
    lines = blocks.with_shunt(text, 1e10).splitlines()
    k = lines.index(".option noopiter")
    assert lines[k + 1] == ".option rshunt=1e+10"
    with pytest.raises(BlocksError):
        blocks.with_shunt(text.replace(".option noopiter", "* none"), 1e10)


def fake_op_runs(tmp_path, failures, message="Warning: singular matrix:  check node n.x#t"):
    """A run_text that fails its first `failures` runs with message (written to the run's log),
    and records the shunt line of each text it is given."""
    shunts = []

    def fn(env, text, filename, name, params=None):
        line = [ln for ln in text.splitlines() if ln.startswith(".option rshunt=")]
        shunts.append(line[0] if line else None)
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        (folder / "run.log").write_text(message + "\n")
        if len(shunts) <= failures:
            raise blocks.BenchError(f"{name}: ngspice did not run it to its end: {message}")
        return DeckRun(name, folder, {"bench_end": [1.0]}, "")
    return fn, shunts


def test_pad_c_run_tries_the_shunts_in_turn(monkeypatch, tmp_path):
    fn, shunts = fake_op_runs(tmp_path, 2)
    monkeypatch.setattr(blocks, "run_text", fn)
    _r, shunt = blocks.pad_c_run(FakeEnv(tmp_path), "slice_pad_c_read", {"dut": 0})
    assert shunts == [None, ".option rshunt=1e+10", ".option rshunt=3e+09"]
    assert shunt == 3e9


def test_pad_c_run_fails_at_once_on_another_fault(monkeypatch, tmp_path):
    fn, shunts = fake_op_runs(tmp_path, 9, message="Error: unknown subckt: rx")
    monkeypatch.setattr(blocks, "run_text", fn)
    with pytest.raises(blocks.BenchError):
        blocks.pad_c_run(FakeEnv(tmp_path), "slice_pad_c_read", {"dut": 0})
    assert shunts == [None]


def test_pad_c_run_fails_when_no_shunt_gives_a_clean_point(monkeypatch, tmp_path):
    fn, shunts = fake_op_runs(tmp_path, 99)
    monkeypatch.setattr(blocks, "run_text", fn)
    with pytest.raises(BlocksError, match="no clean operating point"):
        blocks.pad_c_run(FakeEnv(tmp_path), "slice_pad_c_read", {"dut": 0})
    assert len(shunts) == len(blocks.PAD_C_SHUNTS_OHM)


# --- pad_branch_fit: a capacitance beside a branch ------------------------------------------------

def branch_rows(g0, ca, cb, rb):
    w = 2 * np.pi * F
    y = g0 + 1j * w * ca + 1j * w * cb / (1 + 1j * w * rb * cb)
    return np.stack([F, y.real, y.imag], axis=1)


@pytest.mark.parametrize("g0,ca,cb,rb", [(1 / 60, 40e-15, 270e-15, 16.0),
                                         (0.0, 5e-15, 130e-15, 33.0),
                                         (1 / 60, 270e-15, 40e-15, 60.0)])
def test_pad_branch_fit_recovers_a_known_shunt(g0, ca, cb, rb):
    ft = blocks.pad_branch_fit(branch_rows(g0, ca, cb, rb))
    assert ft["g0_s"] == pytest.approx(g0, abs=1e-6)
    assert ft["ca_f"] == pytest.approx(ca, rel=0.01, abs=0.3e-15)
    assert ft["cb_f"] == pytest.approx(cb, rel=0.01)
    assert ft["rb_ohm"] == pytest.approx(rb, rel=0.01)
    assert ft["err"] < 1e-4


def test_pad_branch_fit_of_a_capacitance_alone_puts_it_all_in_the_pad():
    ft = blocks.pad_branch_fit(rows_of(1 / 60, np.full(F.size, 300e-15)))
    w = 2 * np.pi * F[-1]
    c_eff = ft["ca_f"] + ft["cb_f"] / (1 + (w * ft["rb_ohm"] * ft["cb_f"]) ** 2)
    assert c_eff == pytest.approx(300e-15, rel=1e-3)
    assert ft["err"] < 1e-3


def test_pad_branch_fit_fails_on_a_shape_it_cannot_take_or_garbled_rows():
    # a capacitance behind an inductance (C rising with f) is no capacitance beside a branch
    w = 2 * np.pi * F
    y = 1 / 60 + 1j * w * 300e-15 / (1 - w ** 2 * 1e-9 * 300e-15)
    with pytest.raises(BlocksError):
        blocks.pad_branch_fit(np.stack([F, y.real, y.imag], axis=1), tol=1e-3)
    bad = branch_rows(1 / 60, 40e-15, 270e-15, 16.0)
    bad[3, 2] = np.nan
    with pytest.raises(BlocksError):
        blocks.pad_branch_fit(bad)
    with pytest.raises(BlocksError):
        blocks.pad_branch_fit(branch_rows(1 / 60, 40e-15, 270e-15, 16.0)[:, :2])
