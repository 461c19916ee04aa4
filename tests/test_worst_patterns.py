"""benches/lane/worst_patterns.py: reading a lane run's figures (a missing, repeated or garbled one
fails), the report's rows and wording (a one-sided check: "not refuted", or a miss listed as a
miss), and the results it is rendered from (either layout of the runs; a missing or garbled file
fails)."""
import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("worst_patterns",
                                               ROOT / "benches" / "lane" / "worst_patterns.py")
wp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wp)

FIGS = {"pattern_open_mv": 180.0, "pattern_open_at_model_tau_mv": 170.0, "pattern_open_ui": 0.8,
        "pattern_open_ui_clipped": 0, "pattern_best_tau_ui": -0.05,
        "model_tau_ps": 798.0, "model_worst_mv": 160.0,
        "model_worst_ui": 0.75, "model_pattern_open_mv": 160.0, "model_stream_open_mv": 161.0,
        "pattern_not_refuted": 1, "aggressors": 0, "rate_gbps": 12.8, "lane_cpu_s": 300.0,
        "lane_bits_simulated": 560, "lane_step_fell_back": 0, "lane_decks": 2,
        "lane_bits_simulated_one": 280, "lane_bits_simulated_zero": 280,
        "pattern_start_pad_v_one": 0.2697, "pattern_start_pad_v_zero": 0.7}
TEXT = "code_u = 15\n" + "".join(f"{k} = {v}\n" for k, v in FIGS.items()) + "lane: noise\n"
RUN = {"date": "2026-12-21", "commit": "0" * 40, "dirty": False, "design": wp.EACH_FROM_DC,
       "started": "08:00", "ended": "08:12"}


def test_parse_figures_reads_every_needed_figure():
    f = wp.parse_figures(TEXT)
    assert f["pattern_open_mv"] == 180.0 and f["code_u"] == 15.0
    assert set(wp.NEEDED) <= set(FIGS)


@pytest.mark.parametrize("text", [TEXT.replace("pattern_open_ui = 0.8\n", ""),
                                  TEXT.replace("pattern_start_pad_v_zero = 0.7\n", ""),
                                  TEXT.replace("lane_decks = 2\n", ""),
                                  TEXT + "pattern_open_mv = 1\n",
                                  TEXT.replace("= 180.0", "= nope"), ""])
def test_parse_figures_fails_on_a_missing_repeated_or_garbled_figure(text):
    with pytest.raises(wp.WorstError):
        wp.parse_figures(text)


def _row(name, open_mv, worst_mv, legacy=False):
    one = {"bits": [0, 0, 1, 0], "at": 2, "initial": 1, "tau_s": 7.98e-10, "level_v": 0.08}
    zero = {"bits": [1, 0, 1], "at": 1, "initial": 0, "tau_s": 7.98e-10, "level_v": -0.08}
    f = {**FIGS, "pattern_open_mv": open_mv, "model_worst_mv": worst_mv,
         "pattern_not_refuted": int(open_mv >= worst_mv)}
    if legacy:      # a ONE_STREAM run's figures: the verdict under its name then, one run
        f = {k: v for k, v in f.items() if k in FIGS and not k.startswith(
            ("lane_decks", "lane_bits_simulated_", "pattern_start_pad", "pattern_not_refuted"))}
        f.update(pattern_bound_ok=int(open_mv >= worst_mv), lane_bits_simulated=1128)
    return {"name": name, "corner": "tt", "codes": (15, 16, 3, 74, -1, -1, 19), "figures": f,
            "cpu_s": 320.0, "case": {"one": one, "zero": zero}}


def _table(text):
    return sorted(l for l in text.splitlines() if l.startswith("| a ") or l.startswith("| b "))


@pytest.mark.parametrize("legacy", [False, True])
@pytest.mark.parametrize("rows", [[("a", 180.0, 160.0), ("b", 150.0, 160.0)],
                                  [("b", 150.0, 160.0), ("a", 180.0, 160.0)]])
def test_the_report_lists_a_miss_and_says_not_refuted_elsewhere(rows, legacy):
    run = {**RUN, "design": wp.ONE_STREAM} if legacy else RUN
    text = wp.report([_row(*r, legacy=legacy) for r in rows], run)
    assert "Generated file" in text and "0" * 40 in text
    assert "2026-12-21 from 08:00 to 08:12 UTC" in text
    misses = text.split("## Misses")[1].split("## The patterns")[0]
    assert "- b (tt): the transistors open 150.0 mV" in misses and "10.0 mV less" in misses
    assert "- a " not in misses
    assert [l.split("|")[11].strip() for l in _table(text)] == ["not refuted", "MISS"]
    assert "`(1...) 00[1]0`" in text and "`(0...) 1[0]1`" in text
    assert "one-sided" in text and "bound" not in text.lower()


def test_the_report_describes_the_layout_of_its_runs():
    new = wp.report([_row("a", 180.0, 160.0)], RUN)
    old = wp.report([_row("a", 180.0, 160.0, legacy=True)], {**RUN, "design": wp.ONE_STREAM,
                                                             "started": None, "ended": None})
    assert "each of the two patterns in a run of its own" in new and "layout before" not in new
    assert "560 bits simulated in 2 runs (one 280, zero 280), the tx pad at time 0 at 0.270 V " \
        "(one) and 0.700 V (zero)" in new
    assert "in one run, the one whose initial bit is a 1 first" in old
    assert "These figures are from the layout before" in old and "1128 bits simulated in one " \
        "run" in old
    assert "Run on 2026-12-21 at commit" in old                 # no times recorded
    with pytest.raises(wp.WorstError):
        wp.report([_row("a", 180.0, 160.0)], {**RUN, "design": "other"})
    bad = _row("a", 180.0, 160.0)
    del bad["figures"]["pattern_not_refuted"]
    with pytest.raises(wp.WorstError):
        wp.report([bad], RUN)


def test_the_report_with_no_miss_says_so():
    text = wp.report([_row("a", 160.0, 160.0)], {**RUN, "dirty": True})
    assert "None: in every case" in text and "not refuted on its own patterns" in text
    assert "uncommitted changes" in text


def test_the_report_lists_a_failed_run():
    text = wp.report([_row("a", 180.0, 160.0)], RUN,
                     [("b", "tt", (15, 16, 1, 74, -1, -1, 19), "lane.py exited 1: no end", 369.0)])
    failed = text.split("## Failed runs")[1].split("## Misses")[0]
    assert "- b (tt, codes 15,16,1,74,-1,-1,19; 369 process CPU s): lane.py exited 1: no end" \
        in failed
    assert "None among the runs that ended" in text and "not refuted there" in text


def test_a_clipped_width_is_marked():
    r = _row("a", 180.0, 160.0)
    r["figures"]["pattern_open_ui_clipped"] = 1
    line = [l for l in wp.report([r], RUN).splitlines() if l.startswith("| a ")][0]
    assert line.split("|")[9].strip() == ">= 0.800"


def test_the_report_flags_a_shortfall_at_the_model_s_phase():
    r = _row("a", 180.0, 160.0)
    r["figures"]["pattern_open_at_model_tau_mv"] = 150.0
    text = wp.report([r, _row("b", 180.0, 160.0)], RUN)
    assert [l.split("|")[12].strip() for l in _table(text)] == ["no", "yes"]
    assert "- a (tt): 150.0 mV at the model's phase against its 160.0 mV" in text
    assert "- b (tt): 150.0" not in text


def test_results_round_trip_and_a_garbled_file_fails(tmp_path):
    rows = [_row("a", 180.0, 160.0)]
    failed = [("b", "tt", (15, 16, 1, 74, -1, -1, 19), "no end", 369.0)]
    wp.save_results(tmp_path / "r.json", rows, failed, RUN)
    back_rows, back_failed, back_run = wp.load_results(tmp_path / "r.json")
    assert back_run == RUN
    assert wp.report(back_rows, back_run, back_failed) == wp.report(rows, RUN, failed)
    # results of the layout before carry no design (nor times): read as ONE_STREAM's
    d = json.loads((tmp_path / "r.json").read_text())
    for k in ("design", "started", "ended"):
        d.pop(k)
    (tmp_path / "old.json").write_text(json.dumps(d))
    assert wp.load_results(tmp_path / "old.json")[2]["design"] == wp.ONE_STREAM
    for text in ("{", json.dumps({**d, "design": "other"}), json.dumps({**d, "rows": {}}),
                 json.dumps({k: v for k, v in d.items() if k != "commit"})):
        (tmp_path / "bad.json").write_text(text)
        with pytest.raises(wp.WorstError):
            wp.load_results(tmp_path / "bad.json")
    with pytest.raises(wp.WorstError):
        wp.load_results(tmp_path / "missing.json")
