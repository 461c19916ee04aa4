"""benches/lane/worst_patterns.py: reading a lane run's figures (a missing, repeated or garbled one
fails) and the report's rows, a case that opens less than the model's worst case listed as a
miss."""
import importlib.util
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
        "pattern_bound_ok": 1, "aggressors": 0, "rate_gbps": 12.8, "lane_cpu_s": 300.0,
        "lane_bits_simulated": 240, "lane_step_fell_back": 0}
TEXT = "code_u = 15\n" + "".join(f"{k} = {v}\n" for k, v in FIGS.items()) + "lane: noise\n"


def test_parse_figures_reads_every_needed_figure():
    f = wp.parse_figures(TEXT)
    assert f["pattern_open_mv"] == 180.0 and f["code_u"] == 15.0


@pytest.mark.parametrize("text", [TEXT.replace("pattern_open_ui = 0.8\n", ""),
                                  TEXT + "pattern_open_mv = 1\n",
                                  TEXT.replace("= 180.0", "= nope"), ""])
def test_parse_figures_fails_on_a_missing_repeated_or_garbled_figure(text):
    with pytest.raises(wp.WorstError):
        wp.parse_figures(text)


def _row(name, open_mv, worst_mv):
    one = {"bits": [0, 0, 1, 0], "at": 2, "initial": 1, "tau_s": 7.98e-10, "level_v": 0.08}
    zero = {"bits": [1, 0, 1], "at": 1, "initial": 0, "tau_s": 7.98e-10, "level_v": -0.08}
    f = {**FIGS, "pattern_open_mv": open_mv, "model_worst_mv": worst_mv,
         "pattern_bound_ok": int(open_mv >= worst_mv)}
    return {"name": name, "corner": "tt", "codes": (15, 16, 3, 74, -1, -1, 19), "figures": f,
            "cpu_s": 320.0, "case": {"one": one, "zero": zero}}


@pytest.mark.parametrize("rows", [[("a", 180.0, 160.0), ("b", 150.0, 160.0)],
                                  [("b", 150.0, 160.0), ("a", 180.0, 160.0)]])
def test_the_report_lists_a_miss(rows):
    text = wp.report([_row(*r) for r in rows], "2026-12-21", "0" * 40, False)
    assert "Generated file" in text and "0" * 40 in text and "2026-12-21" in text
    misses = text.split("## Misses")[1].split("## The patterns")[0]
    assert "- b (tt): the transistors open 150.0 mV" in misses and "10.0 mV less" in misses
    assert "- a " not in misses
    table = [l for l in text.splitlines() if l.startswith("| a ") or l.startswith("| b ")]
    assert [l.split("|")[11].strip() for l in sorted(table)] == ["yes", "NO"]
    assert "`(1...) 00[1]0`" in text and "`(0...) 1[0]1`" in text


def test_the_report_with_no_miss_says_so():
    text = wp.report([_row("a", 160.0, 160.0)], "2026-12-21", "0" * 40, True)
    assert "None: in every case" in text and "uncommitted changes" in text


def test_the_report_lists_a_failed_run():
    text = wp.report([_row("a", 180.0, 160.0)], "2026-12-21", "0" * 40, False,
                     [("b", "tt", (15, 16, 1, 74, -1, -1, 19), "lane.py exited 1: no end", 369.0)])
    failed = text.split("## Failed runs")[1].split("## Misses")[0]
    assert "- b (tt, codes 15,16,1,74,-1,-1,19; 369 process CPU s): lane.py exited 1: no end" \
        in failed
    assert "None among the runs that ended" in text


def test_a_clipped_width_is_a_lower_bound():
    r = _row("a", 180.0, 160.0)
    r["figures"]["pattern_open_ui_clipped"] = 1
    line = [l for l in wp.report([r], "d", "c", False).splitlines() if l.startswith("| a ")][0]
    assert line.split("|")[9].strip() == ">= 0.800"


def test_the_report_flags_a_shortfall_at_the_model_s_phase():
    r = _row("a", 180.0, 160.0)
    r["figures"]["pattern_open_at_model_tau_mv"] = 150.0
    text = wp.report([r, _row("b", 180.0, 160.0)], "d", "c", False)
    table = sorted(l for l in text.splitlines() if l.startswith("| a ") or l.startswith("| b "))
    assert [l.split("|")[12].strip() for l in table] == ["no", "yes"]
    assert "- a (tt): 150.0 mV at the model's phase against its 160.0 mV" in text
    assert "- b (tt): 150.0" not in text


def test_results_round_trip_and_a_garbled_file_fails(tmp_path):
    rows = [_row("a", 180.0, 160.0)]
    failed = [("b", "tt", (15, 16, 1, 74, -1, -1, 19), "no end", 369.0)]
    wp.save_results(tmp_path / "r.json", rows, failed, "d", "c", False)
    back = wp.load_results(tmp_path / "r.json")
    assert wp.report(*[back[0], back[2], back[3], back[4], back[1]]) == \
        wp.report(rows, "d", "c", False, failed)
    (tmp_path / "r.json").write_text("{")
    with pytest.raises(wp.WorstError):
        wp.load_results(tmp_path / "r.json")
    with pytest.raises(wp.WorstError):
        wp.load_results(tmp_path / "missing.json")
