"""benches/zq_mismatch/zq_mismatch.py: the logic's end line, the loop's checks, the samples'
netlists, the deck's shunt line and the counts outside a range, on inputs with known answers (the
shunts' retry itself, vepod/bench.py's run_on_shunts: tests/test_bench_env.py)."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "zq_mismatch"))

import zq_mismatch as zm  # noqa: E402
from vepod.bench import DeckRun  # noqa: E402

END = ("zq_end t_ps=95101 u=16 w=17 trim=-3 done=1 timeout_tr=0 timeout_pu=0 timeout_pd=0 "
       "rail=0 steps_pu=1 steps_pd=1")


def run_of(figs, log=END):
    return DeckRun("zq_loop_s03", pathlib.Path("/nonexistent"),
                   {k: [float(v)] for k, v in figs.items()}, log, 12.5)


GOOD = {"zq_stopped": 1, "zq_pins_undecided": 0, "zq_u": 16, "zq_w": 17, "zq_trim": -3,
        "zq_az": 0, "zq_stop_ns": 51.4069, "zq_clocks": 38}


def test_parse_end_known_line():
    e = zm.parse_end("noise\n" + END + "\nmore\n")
    assert e == {"t_ps": 95101, "u": 16, "w": 17, "trim": -3, "done": 1, "timeout_tr": 0,
                 "timeout_pu": 0, "timeout_pd": 0, "rail": 0, "steps_pu": 1, "steps_pd": 1}
    assert zm.parse_end(END.replace("trim=-3", "trim=63"))["trim"] == 63


@pytest.mark.parametrize("log", ["", "nothing here", END + "\n" + END,
                                 END.replace("u=16", "u=x"), END.replace("done=1 ", ""),
                                 END.replace("trim=-3", "trim=3.5"),
                                 END.replace(" rail=0", "")])
def test_parse_end_missing_twice_or_garbled(log):
    with pytest.raises(zm.ZqMismatchError):
        zm.parse_end(log)


def test_read_loop_codes_and_clocks():
    r = zm.read_loop(run_of(GOOD))
    assert (r["u"], r["w"], r["trim"], r["done"]) == (16, 17, -3, 1)
    assert r["clocks"] == 38
    assert r["cpu_s"] == 12.5


@pytest.mark.parametrize("change", [{"zq_stopped": 0}, {"zq_pins_undecided": 1},
                                    {"zq_u": 17}, {"zq_w": 16}, {"zq_u": 15, "zq_w": 18},
                                    {"zq_trim": 3}, {"zq_trim": -2}, {"zq_az": 1}])
def test_read_loop_refuses(change):
    with pytest.raises(zm.ZqMismatchError):
        zm.read_loop(run_of({**GOOD, **change}))


@pytest.mark.parametrize("name", ["zq_w", "zq_trim", "zq_clocks", "zq_az", "zq_stopped"])
def test_read_loop_missing_figure_fails(name):
    figs = dict(GOOD)
    del figs[name]
    with pytest.raises(Exception, match=name):
        zm.read_loop(run_of(figs))


def test_read_loop_time_out_is_a_failed_calibration():
    log = END.replace("u=16", "u=31").replace("done=1", "done=0").replace("timeout_pu=0",
                                                                          "timeout_pu=1")
    r = zm.read_loop(run_of({**GOOD, "zq_u": 31}, log))
    assert (r["u"], r["done"], r["timeout_pu"]) == (31, 0, 1)
    log = END.replace("done=1", "done=0").replace("timeout_tr=0", "timeout_tr=1")
    r = zm.read_loop(run_of(GOOD, log))
    assert (r["done"], r["timeout_tr"]) == (0, 1)
    # neither done nor a time-out: the line cannot be read as a result
    log = END.replace("done=1", "done=0")
    with pytest.raises(zm.ZqMismatchError):
        zm.read_loop(run_of(GOOD, log))


PARENT = """* header
.subckt zq zqpad a b clk vdd vss
xpu zqpad vss drv_pu_leg
xsel zqpad zin mid inp inn sel vdd vss zq_sel
xcmp inp inn clk cmp cmpb vss vdd vss slicer
.ends zq
"""


def test_zq_parent_copy_renames_and_rewires():
    out = zm.zq_parent_copy(PARENT, "s07", {"xcmp": "slicer_zqcmp_s07",
                                            "xsel": "zq_sel_zqsel_s07"})
    lines = out.splitlines()
    assert ".subckt zq_s07 zqpad a b clk vdd vss" in lines
    assert ".ends zq_s07" in lines
    assert lines[3].split()[-1] == "zq_sel_zqsel_s07"
    assert lines[4].split()[-1] == "slicer_zqcmp_s07"
    assert "xpu zqpad vss drv_pu_leg" in lines       # the legs stay the cells as they are


@pytest.mark.parametrize("text", [PARENT.replace("xcmp", "xcomp"),
                                  PARENT.replace(" slicer\n", " slicer2\n"),
                                  PARENT.replace(".ends zq\n", ""),
                                  PARENT + PARENT])
def test_zq_parent_copy_refuses(text):
    with pytest.raises(zm.ZqMismatchError):
        zm.zq_parent_copy(text, "s01", {"xcmp": "c1", "xsel": "c2"})


def cells_text():
    return "\n".join(p.read_text() for p in (ROOT / "circuits" / "rx" / "slicer.sp",
                                             ROOT / "circuits" / "zq" / "zq_sel.sp"))


def test_sample_deck_seed0_is_the_deck():
    deck = zm.DECK.read_text()
    text, draws = zm.sample_deck(deck, cells_text(), 0, 0.012)
    assert text == deck and draws == []


def test_sample_deck_carries_the_draws():
    deck = zm.DECK.read_text()
    text, draws = zm.sample_deck(deck, cells_text(), 3, 0.012)
    xzq = [ln for ln in text.splitlines() if ln.startswith("Xzq ")]
    assert len(xzq) == 1 and xzq[0].split()[-1] == "zq_s03"
    assert ".subckt zq_s03 " in text and ".ends zq_s03" in text
    assert ".subckt slicer_zqcmp_s03 " in text and ".subckt zq_sel_zqsel_s03 " in text
    n_slicer = sum(1 for ln in (ROOT / "circuits/rx/slicer.sp").read_text().splitlines()
                   if ln.startswith("N"))
    n_sel = sum(1 for ln in (ROOT / "circuits/zq/zq_sel.sp").read_text().splitlines()
                if ln.startswith("N"))
    assert len(draws) == n_slicer + n_sel
    assert text.count("delvtrand=") == n_slicer + n_sel
    # another seed draws other values; the same seed the same ones
    again, _ = zm.sample_deck(deck, cells_text(), 3, 0.012)
    other, _ = zm.sample_deck(deck, cells_text(), 4, 0.012)
    assert again == text and other != text


def test_sample_deck_refuses_a_deck_without_its_instance():
    deck = zm.DECK.read_text().replace("\nXzq ", "\nXzz ")
    with pytest.raises(zm.ZqMismatchError):
        zm.sample_deck(deck, cells_text(), 3, 0.012)


def test_with_shunt():
    text = "a\n.option noopiter\n.option rshunt=1e9\nb\n"
    assert zm.with_shunt(text, 3e10).splitlines()[2] == ".option rshunt=3e+10"
    for bad in ("a\nb\n", text + ".option rshunt=1e12\n"):
        with pytest.raises(zm.ZqMismatchError):
            zm.with_shunt(bad, 1e10)
    # the committed deck has exactly one such line
    assert ".option rshunt=1e+10" in zm.with_shunt(zm.DECK.read_text(), 1e10)


def test_outside_counts_both_sides_inclusive_bounds():
    assert zm.outside([36.0, 44.0, 40.0], zm.PULL_OHM) == 0
    assert zm.outside([35.99, 44.01, 40.0], zm.PULL_OHM) == 2
    assert zm.outside([70.0, 50.0], zm.ODT_OHM) == 2
    assert zm.outside([50.0, 70.0], zm.ODT_OHM) == 2
    assert zm.outside([], zm.ODT_OHM) == 0
