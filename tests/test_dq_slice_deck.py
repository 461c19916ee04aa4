"""benches/dq_slice_modes.sp and the blocks bench's check_slice.

The deck's text: one dq_slice instance whose nodes match dq_slice's ports, dq_slice a parent of
instances only, the five figures printed and bench_end last. The deck's readings: its own sources and
.control block run in ngspice with dq_slice replaced by a behavioural stand-in of known pad
resistances (pull-down 40 ohm with oe high and d low, pull-up 45 ohm to VDDQ with oe and d high, ODT
60 ohm to VDDQ with odtn low, and 2 Mohm to ground always), so every figure has a known answer; the
kit's devices are left out, so no model card is needed (a run of about a second). check_slice: the
figures of a fake DeckRun, and a missing or repeated one fails.
"""
import pathlib
import re
import sys

import pytest

from vepod.bench import BenchError, DeckRun

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from deck_run import joined, run_deck_text  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
DECK = ROOT / "benches" / "dq_slice_modes.sp"
SLICE = ROOT / "circuits" / "dq_slice" / "dq_slice.sp"
FIGS = ["slice_ron_pd_ohm", "slice_ron_pu_ohm", "slice_odt_ohm", "slice_idle_ua",
        "slice_settle_ohm"]

import blocks  # noqa: E402




def slice_ports():
    subckt = [l for l in joined(SLICE.read_text()) if l.lower().startswith(".subckt dq_slice ")]
    assert len(subckt) == 1
    return subckt[0].split()[2:]


def test_the_deck_holds_one_dq_slice_and_prints_the_five_figures():
    lines = joined(DECK.read_text())
    inst = [l.split() for l in lines if l[:1].lower() == "x" and l.split()[-1] == "dq_slice"]
    assert len(inst) == 1
    assert len(inst[0]) - 2 == len(slice_ports())
    assert sum(1 for l in lines if l.split()[-1:] == ["dq_slice"]) == 1
    assert ".include circuits/dq_slice/dq_slice.sp" in lines
    echoed = [m.group(1) for m in (re.match(r'^echo "?(\w+) = ', l) for l in lines) if m]
    assert echoed == FIGS + ["bench_end"]
    assert [l for l in lines if l.startswith("echo")][-1] == "echo bench_end = 1"
    assert re.search(r"^\.param u=15 w=16$", DECK.read_text(), re.M)


def test_dq_slice_is_a_parent_of_a_tx_and_an_rx_on_one_pad():
    ports = slice_ports()
    assert len(ports) == len(set(p.lower() for p in ports))
    assert ports[-7:] == ["odtn", "vdd", "vddq", "vss", "vssq", "vddq_tdq", "vddq_tdqs"]
    assert "pad" in ports
    body, inside = [], False
    for l in joined(SLICE.read_text()):
        if l.lower().startswith(".subckt dq_slice"):
            inside = True
        elif l.lower().startswith(".ends"):
            inside = False
        elif inside and l.strip() and not l.startswith("*"):
            body.append(l.split())
    assert sorted(b[-1] for b in body) == ["rx", "tx"]
    assert all(b[0][0].lower() == "x" for b in body)
    tx, rx = sorted(body, key=lambda b: b[-1])[::-1]
    assert tx[15] == "pad" and rx[1] == "pad"                  # both halves on the one pad
    assert rx[-4:] == ["vddq_tdq", "vddq_tdqs", "odtn", "rx"]   # the terminations' supplies, odtn


STAND_IN = """
.subckt dq_slice d0 d1 d2 d3 d4 d5 d6 d7 c1 c1b c2 c2b c3 c3b oe un0 un1 un2 un3 un4
+ w0 w1 w2 w3 w4 pad dqs_t dqs_c q_e q_o vc0 vc1 vc2 vc3 vc4 vc5 vc6 b0 b1
+ te0 te1 te2 te3 te4 te5 te6 to0 to1 to2 to3 to4 to5 to6 s0 s1 s2 s3 s4 odtn vdd vddq vss vssq
+ vddq_tdq vddq_tdqs
Rd d0 vss 1meg
Roe oe vss 1meg
Rodtn odtn vss 1meg
Bpad pad vss I = {pd}*v(pad)/40*u(v(oe) - 0.35)*u(0.35 - v(d0))
+ - (v(vddq) - v(pad))/45*u(v(oe) - 0.35)*u(v(d0) - 0.35)
+ - {odt}*(v(vddq_tdq) - v(pad))/60*u(0.35 - v(odtn)) + v(pad)/2meg
Rq q_e vss 1k
Rqo q_o vss 1k
.ends dq_slice
"""


def deck_text(pd=1, odt=1, drop=None):
    out = []
    for line in DECK.read_text().splitlines():
        s = line.strip()
        if s == ".include header.spice":
            out.append(".param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16")
            out.append(f".param pd={pd} odt={odt}")
        elif s.startswith(".include benches/"):
            out.append(f".include {ROOT / s.split()[1]}")
        elif s.startswith(".include circuits/"):
            if s.endswith("dq_slice.sp"):
                out.append(STAND_IN)
        elif line.startswith("Nld_"):
            continue                            # the kit's devices: no model card here
        elif drop and line.startswith(drop):
            continue
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def run(tmp_path, text):
    return run_deck_text(tmp_path, text)


def test_the_deck_reads_the_stand_in_s_known_resistances(tmp_path):
    ok, f, log = run(tmp_path, deck_text())
    assert ok, log[-3000:]
    assert f["slice_ron_pd_ohm"] == [pytest.approx(40.0, abs=0.01)]
    assert f["slice_ron_pu_ohm"] == [pytest.approx(45.0, abs=0.01)]
    # read: the ODT alone (the driver off); idle: 0.35 V over 2 Mohm
    assert f["slice_odt_ohm"] == [pytest.approx(60.0, abs=0.01)]
    assert f["slice_idle_ua"] == [pytest.approx(0.175, abs=0.002)]
    assert f["slice_settle_ohm"][0] == pytest.approx(0.0, abs=0.01)


def test_a_pull_down_or_termination_left_off_shows(tmp_path):
    ok, f, log = run(tmp_path, deck_text(odt=0.5))     # 120 ohm of termination, not 60
    assert ok, log[-3000:]
    assert f["slice_odt_ohm"] == [pytest.approx(120.0, rel=2e-3)]
    assert f["slice_ron_pd_ohm"] == [pytest.approx(40.0, abs=0.01)]


def test_a_missing_pad_source_fails_the_run(tmp_path):
    ok, f, log = run(tmp_path, deck_text(drop="Vpad"))
    assert not ok
    assert "slice_ron_pd_ohm" not in f


def fake_run_deck(figs, seen):
    def fn(env, deck, name, params=None):
        seen.append((deck, params))
        return DeckRun(name, pathlib.Path("."), figs, "")
    return fn


GOOD = {"slice_ron_pd_ohm": [38.95], "slice_ron_pu_ohm": [40.02], "slice_odt_ohm": [60.03],
        "slice_idle_ua": [0.37], "slice_settle_ohm": [0.004], "bench_end": [1.0]}


def test_check_slice_takes_the_deck_s_five_figures_at_the_codes(monkeypatch):
    seen = []
    monkeypatch.setattr(blocks, "run_deck", fake_run_deck(GOOD, seen))
    got = blocks.check_slice(object(), 24, 25)
    assert seen == [("benches/dq_slice_modes.sp", {"u": 24, "w": 25})]
    assert got == {k: GOOD[k][0] for k in FIGS}
    assert list(got) == FIGS


@pytest.mark.parametrize("change", [{"slice_odt_ohm": []}, {"slice_idle_ua": [0.3, 0.4]}])
def test_check_slice_fails_on_a_missing_or_repeated_figure(monkeypatch, change):
    figs = {**GOOD, **change}
    figs = {k: v for k, v in figs.items() if v}
    monkeypatch.setattr(blocks, "run_deck", fake_run_deck(figs, []))
    with pytest.raises(BenchError):
        blocks.check_slice(object(), 15, 16)
