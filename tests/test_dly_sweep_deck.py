"""benches/dly_sweep.sp's readings, on behavioural stand-ins for the strobe path (known delays).

The deck's own netlist and .control block run in ngspice with dqs_rx replaced by a comparator of
DQS_t against DQS_c (a tanh of their difference, which crosses mid supply when they cross), and
the delay line by two ideal delays (lossless lines, matched at both ends) whose delays are known
functions of the code: clk_e = clk delayed by de(code), clk_o by de(code) + 78.125 ps + skew. So
every delay, step and skew that the deck prints has a known answer. The bench's mode (readall = 0:
each code's run ended 30 ps after the 3rd clk_e edge that the previous code predicts) must give
what the full runs give; a delay that jumps past that end must make the code run again in full; a
strobe pulse lost on the way must be counted; a clk_e that never rises must fail the run. The kit's
devices are left out, so no model card is needed. Each run takes a few seconds.
"""
import pathlib
import sys

import pytest

from vepod.bench import DeckRun

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from deck_run import run_deck_text  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
DECK = ROOT / "benches" / "dly_sweep.sp"
TPER = 156.25

import blocks  # noqa: E402


def stand_ins(de, skew="-0.35p", gate="1"):
    """Subckts in the deck's port orders. de: the clk_e delay as a .param expression of code;
    skew: clk_o's skew; gate: an expression of time (and code) that multiplies clk_e (0 drops
    it)."""
    return f"""
.param de={{{de}}} dov={{{de}+78.125p+{skew}}}
.subckt dqs_rx dqs_t dqs_c clk clkb vbn vdd vss
Bclk clk vss V = v(vdd)/2*(1 + tanh((v(dqs_t) - v(dqs_c))/0.3))
Bclkb clkb vss V = v(vdd) - v(clk)
.ends dqs_rx
.subckt dly_cell a y s sb vdd vss
Ra a vss 1meg
Ry y vss 1meg
.ends dly_cell
.subckt dly_line a clk_e clk_o s0 s1 s2 s3 s4 vdd vss
Ein n1 vss a vss 1
Rse n1 t1 50
Tde t1 vss t2 vss z0=50 td={{de}}
Rle t2 vss 50
Bce clk_e vss V = 2*v(t2)*({gate})
Rso n1 t3 50
Tdo t3 vss t4 vss z0=50 td={{dov}}
Rlo t4 vss 50
Eco clk_o vss t4 vss 2
.ends dly_line
.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 vdd vss
Rc clk vss 1meg
Rq q vss 1k
Rqb qb vss 1k
.ends slicer
"""


def deck_text(subckts, readall):
    out = []
    for line in DECK.read_text().splitlines():
        s = line.strip()
        if s == ".include header.spice":
            out.append(".param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16")
        elif s.startswith(".include circuits/rx/"):
            if s.endswith("dqs_rx.sp"):
                out.append(subckts)
        elif line.startswith("Nbref"):
            out.append("Rbref vbn 0 10k")      # the kit's diode: no model card here
        elif line.startswith(".param readall="):
            out.append(f".param readall={readall} skewcode=16")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def run(tmp_path, subckts, readall):
    d = tmp_path / f"r{readall}"
    d.mkdir(exist_ok=True)
    return run_deck_text(d, deck_text(subckts, readall), timeout=600)


def delays(figs):
    return [figs[f"strobe_delay_code_{c}"][0] for c in range(32)]


# 255 ps at code 0, 3.2 ps a code, one step of 4.3 ps (15 to 16) and one of 2.6 ps (7 to 8)
DE = "255p + 3.2p*code + (code > 15.5 ? 1.1p : 0) - (code > 7.5 ? 0.6p : 0)"


def de_ps(c, big=15, small=7):
    return 255 + 3.2 * c + (1.1 if c > big + 0.5 else 0) - (0.6 if c > small + 0.5 else 0)


def test_bench_mode_reads_the_known_delays_and_equals_the_full_runs(tmp_path):
    sub = stand_ins(DE)
    ok0, f0, log0 = run(tmp_path, sub, 0)
    assert ok0, log0[-3000:]
    ok1, f1, log1 = run(tmp_path, sub, 1)
    assert ok1, log1[-3000:]
    d0, d1 = delays(f0), delays(f1)
    assert d0 == pytest.approx([de_ps(c) for c in range(32)], abs=0.01)
    assert d0 == pytest.approx(d1, abs=1e-9)          # the same readings as the full runs
    for f in (f0, f1):
        assert f["strobe_range_ps"][0] == pytest.approx(31 * 3.2 + 1.1 - 0.6, abs=0.01)
        assert f["strobe_step_max_ps"][0] == pytest.approx(4.3, abs=0.01)
        assert f["strobe_step_min_ps"][0] == pytest.approx(2.6, abs=0.01)
        assert f["strobe_skew_eo_code_16"][0] == pytest.approx(-0.35, abs=0.01)
        assert f["strobe_edges_lost_count"] == [0.0]
        assert f["strobe_runs_full_count"] == [0.0]
    # the bench's mode reads the skew at the skew code only, and no supply current
    assert [k for k in f0 if k.startswith("strobe_skew_eo_code_")] == ["strobe_skew_eo_code_16"]
    assert "dly_line_current_max_ua" not in f0 and "dly_line_current_max_ua" in f1
    assert len([k for k in f1 if k.startswith("strobe_skew_eo_code_")]) == 32


def test_the_largest_and_smallest_step_in_the_other_order(tmp_path):
    # the large step early (3 to 4), the small one late (27 to 28)
    de = "255p + 3.2p*code + (code > 3.5 ? 1.1p : 0) - (code > 27.5 ? 0.6p : 0)"
    ok, f, log = run(tmp_path, stand_ins(de), 0)
    assert ok, log[-3000:]
    assert delays(f) == pytest.approx([de_ps(c, 3, 27) for c in range(32)], abs=0.01)
    assert f["strobe_step_max_ps"][0] == pytest.approx(4.3, abs=0.01)
    assert f["strobe_step_min_ps"][0] == pytest.approx(2.6, abs=0.01)


def test_a_delay_past_the_early_end_runs_that_code_again_in_full(tmp_path):
    # code 20's delay jumps by 60 ps: the run that the previous code predicts ends before its
    # 3rd clk_e edge, so the deck runs code 20 again for 0.97 ns and reads the right delay
    de = DE + " + (abs(code - 20) < 0.5 ? 60p : 0)"
    ok, f, log = run(tmp_path, stand_ins(de), 0)
    assert ok, log[-3000:]
    want = [de_ps(c) + (60 if c == 20 else 0) for c in range(32)]
    assert delays(f) == pytest.approx(want, abs=0.01)
    assert f["strobe_runs_full_count"] == [1.0]
    assert f["strobe_step_max_ps"][0] == pytest.approx(3.2 + 60, abs=0.01)


def test_a_lost_strobe_pulse_is_counted(tmp_path):
    # at code 5 the 2nd clk_e pulse is dropped: the 3rd clk_e edge is then the 4th DQS edge's
    t2 = 20 + TPER + de_ps(5)
    gate = f"(abs(code - 5) < 0.5 && time > {t2 - 10:.3f}p && time < {t2 + 90:.3f}p) ? 0 : 1"
    ok, f, log = run(tmp_path, stand_ins(DE, gate=gate), 0)
    assert ok, log[-3000:]
    assert f["strobe_edges_lost_count"] == [1.0]
    assert f["strobe_delay_code_5"][0] == pytest.approx(de_ps(5) + TPER, abs=0.01)


def test_a_clk_e_that_never_rises_fails_the_run(tmp_path):
    ok, f, log = run(tmp_path, stand_ins(DE, gate="abs(code - 9) < 0.5 ? 0 : 1"), 0)
    assert not ok
    assert "an edge was not found at code 9" in log
    assert "strobe_delay_code_9" not in f and "strobe_range_ps" not in f


def fake_run_deck(figs):
    def fn(env, deck, name, params=None):
        assert deck == "benches/dly_sweep.sp" and params == {"readall": 0, "skewcode": 16}
        return DeckRun(name, pathlib.Path("."), figs, "")
    return fn


def strobe_figs(lost=0.0):
    f = {f"strobe_delay_code_{c}": [de_ps(c)] for c in range(32)}
    f.update({"strobe_skew_eo_code_16": [-0.35], "strobe_edges_lost_count": [lost],
              "strobe_range_ps": [99.7], "strobe_step_max_ps": [4.3], "strobe_step_min_ps": [2.6]})
    return f


def test_sim_strobe_takes_the_skew_at_code_16_and_refuses_a_lost_edge(monkeypatch):
    env = type("E", (), {"corner": "tt"})()
    monkeypatch.setattr(blocks, "run_deck", fake_run_deck(strobe_figs()))
    figs, rows = blocks.sim_strobe(env, {})
    assert figs["strobe_delay_s"] == pytest.approx([de_ps(c) * 1e-12 for c in range(32)])
    assert figs["strobe_skew_s"] == pytest.approx(-0.35e-12)
    assert rows == {"strobe_range_ps": 99.7, "strobe_step_max_ps": 4.3,
                    "strobe_step_min_ps": 2.6}
    monkeypatch.setattr(blocks, "run_deck", fake_run_deck(strobe_figs(lost=1.0)))
    with pytest.raises(blocks.BlocksError, match="lost a strobe edge"):
        blocks.sim_strobe(env, {})
    f = strobe_figs()
    del f["strobe_skew_eo_code_16"]
    monkeypatch.setattr(blocks, "run_deck", fake_run_deck(f))
    with pytest.raises(Exception, match="strobe_skew_eo_code_16"):
        blocks.sim_strobe(env, {})


def test_no_clk_o_edge_at_the_skew_code_fails_the_run(tmp_path):
    # clk_o held low: the even/odd skew at code 16 has no edge to time
    sub = stand_ins(DE).replace("Eco clk_o vss t4 vss 2", "Eco clk_o vss t4 vss 0")
    ok, f, log = run(tmp_path, sub, 0)
    assert not ok
    assert "no clk_o edge after clk_e's 3rd at code 16" in log
    assert "strobe_skew_eo_code_16" not in f
