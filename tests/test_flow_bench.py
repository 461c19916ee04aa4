"""benches/flow/flow.py's readers: the timing session's lines, the router's count, the corners'
Liberty lists, and the figures in ns (known answers, both corners' orders, garbled input)."""
import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "flow"))
import flow  # noqa: E402


def timing_text(period=1250.0, period2x=625.0, setup=12.5, hold=3.0, unclocked=0,
                unconstrained=0, unit="1e-12"):
    return "\n".join([
        "[INFO ORD-0030] Using 1 thread(s).",
        f"VEPOD period_ps {period}",
        f"VEPOD period2x_ps {period2x}",
        f"VEPOD setup_ps {setup}",
        f"VEPOD hold_ps {hold}",
        f"VEPOD unclocked {unclocked}",
        f"VEPOD unconstrained {unconstrained}",
        f"VEPOD time_unit {unit}",
        "VEPOD cells 35351",
        "VEPOD cell_area_um2 4417.65",
        "VEPOD core_area_um2 11804.4",
    ]) + "\n"


def test_timing_lines_read_as_printed():
    got = flow.parse_timing(timing_text(setup=-7.25))
    assert got["period_ps"] == 1250.0 and got["period2x_ps"] == 625.0
    assert got["setup_ps"] == -7.25 and got["hold_ps"] == 3.0
    assert got["time_unit"] == 1e-12


@pytest.mark.parametrize("text", [
    timing_text().replace("VEPOD hold_ps 3.0\n", ""),                 # a line missing
    timing_text() + "VEPOD setup_ps 4.0\n",                           # a line twice
    timing_text().replace("VEPOD setup_ps 12.5", "VEPOD setup_ps INF"),
    timing_text().replace("VEPOD setup_ps 12.5", "VEPOD setup_ps 1x2"),
    timing_text() + "VEPOD slack_ps 4.0\n",                           # an unknown figure
    timing_text(unit="1"),                                            # not a Liberty time unit
    timing_text(period=0),
    "",
])
def test_garbled_timing_fails(text):
    with pytest.raises(flow.FlowBenchError):
        flow.parse_timing(text)


def test_figures_in_ns_and_each_corner_in_its_place():
    slow = flow.parse_timing(timing_text(setup=-40.0, hold=15.0))
    fast = flow.parse_timing(timing_text(setup=300.0, hold=-2.0))
    f = flow.figures({"slow": slow, "fast": fast}, 0)
    assert f["period_ns"] == pytest.approx(1.25)
    assert f["period2x_ns"] == pytest.approx(0.625)
    assert f["setup_slack_slow_ns"] == pytest.approx(-0.040)
    assert f["hold_slack_slow_ns"] == pytest.approx(0.015)
    assert f["setup_slack_fast_ns"] == pytest.approx(0.300)
    assert f["hold_slack_fast_ns"] == pytest.approx(-0.002)
    g = flow.figures({"slow": fast, "fast": slow}, 3)                # the other order
    assert g["setup_slack_slow_ns"] == pytest.approx(0.300)
    assert g["setup_slack_fast_ns"] == pytest.approx(-0.040)
    assert g["route_violations"] == 3


def test_time_unit_scales_the_figures():
    ns = flow.parse_timing(timing_text(period=1.25, period2x=0.625, setup=0.5, unit="1e-09"))
    f = flow.figures({"slow": ns, "fast": ns}, 0)
    assert f["period_ns"] == pytest.approx(1.25) and f["setup_slack_slow_ns"] == pytest.approx(0.5)


def test_corners_with_different_periods_fail():
    a = flow.parse_timing(timing_text(period=1250.0))
    b = flow.parse_timing(timing_text(period=12500.0))
    with pytest.raises(flow.FlowBenchError):
        flow.figures({"slow": a, "fast": b}, 0)


def test_route_violations_from_the_metrics(tmp_path):
    p = tmp_path / "5_2_route.json"
    p.write_text(json.dumps({"detailedroute__route__drc_errors": 7, "other": 1}))
    assert flow.route_violations(p) == 7
    p.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert flow.route_violations(p) == 0


@pytest.mark.parametrize("content", [
    json.dumps({"detailedroute__route__wirelength": 10}),             # no count
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": 2.5}),
    json.dumps({"detailedroute__route__drc_errors": True}),
    "{not json",
])
def test_garbled_route_metrics_fail(tmp_path, content):
    p = tmp_path / "5_2_route.json"
    p.write_text(content)
    with pytest.raises(flow.FlowBenchError):
        flow.route_violations(p)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowBenchError):
        flow.route_violations(tmp_path / "none.json")


def test_liberty_lists_per_corner():
    text = ("make: Entering directory '/x'\n"
            "SLOW_LIB_FILES: /lib/a_SS.lib /lib/b_SS.lib\n"
            "FAST_LIB_FILES: /lib/a_FF.lib\n")
    got = flow.parse_liberty_lists(text)
    assert got == {"slow": ["/lib/a_SS.lib", "/lib/b_SS.lib"], "fast": ["/lib/a_FF.lib"]}
    with pytest.raises(flow.FlowBenchError):
        flow.parse_liberty_lists("SLOW_LIB_FILES: /lib/a_SS.lib\nFAST_LIB_FILES: \n")
    with pytest.raises(flow.FlowBenchError):
        flow.parse_liberty_lists("SLOW_LIB_FILES: /lib/a_SS.lib\n")


def test_printed_slack_keeps_its_sign_and_counts_stay_counts():
    f = flow.figures({"slow": flow.parse_timing(timing_text(setup=-0.00004, hold=0.00004)),
                      "fast": flow.parse_timing(timing_text(setup=12.5, hold=-3.0))}, 2)
    got = dict(line.split(" = ") for line in flow.lines(f))
    assert float(got["setup_slack_slow_ns"]) < 0 < float(got["hold_slack_slow_ns"])
    assert float(got["hold_slack_fast_ns"]) == pytest.approx(-0.003)
    assert got["route_violations"] == "2" and got["cells"] == "35351"


def test_unset_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowBenchError):
        flow.flow_home()
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/nokit-flow")
    with pytest.raises(flow.FlowBenchError):
        flow.flow_home()


def test_signoff_sdc_found_beside_the_command(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    cmd = tmp_path / "bin" / "signoff"
    cmd.write_text("#!/bin/sh\n")
    (tmp_path / "sdc.tcl").write_text("# helpers\n")
    monkeypatch.setattr(flow.shutil, "which", lambda name: str(cmd) if name == "signoff" else None)
    assert flow.signoff_sdc() == (tmp_path / "sdc.tcl").resolve()
    assert flow.tool_env()["VEPOD_SIGNOFF_SDC"] == str((tmp_path / "sdc.tcl").resolve())


def test_signoff_sdc_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow.shutil, "which", lambda name: None)
    with pytest.raises(flow.FlowBenchError):
        flow.signoff_sdc()
    (tmp_path / "bin").mkdir()
    cmd = tmp_path / "bin" / "signoff"
    cmd.write_text("#!/bin/sh\n")
    monkeypatch.setattr(flow.shutil, "which", lambda name: str(cmd))
    with pytest.raises(flow.FlowBenchError):
        flow.signoff_sdc()


SYNTH_STAT = """
=== vepod_ctrl ===

    22283        - wire bits
    22452  3108.85 cells
     3191 1.21E+03   DFFASRHQNx1_ASAP7_75t_R
       24    7.07   DFFHQNx1_ASAP7_75t_R
     2663  232.959   AO21x1_ASAP7_75t_R
     1883  164.725   NAND2x1_ASAP7_75t_R
"""


def test_synth_stat_counts_cells_and_flops(tmp_path):
    p = tmp_path / "synth_stat.txt"
    p.write_text(SYNTH_STAT)
    assert flow.synth_stat(p) == {"synth_cells": 22452, "synth_flops": 3215,
                                  "synth_area_um2": 3108.85}


@pytest.mark.parametrize("text", ["", "    22452  3108.85 cells\n",
                                  SYNTH_STAT.replace("cells", "wires"),
                                  SYNTH_STAT + "    100  3.0 cells\n"])
def test_garbled_synth_stat_fails(tmp_path, text):
    p = tmp_path / "synth_stat.txt"
    p.write_text(text)
    with pytest.raises(flow.FlowBenchError):
        flow.synth_stat(p)


def test_missing_synth_stat_fails(tmp_path):
    with pytest.raises(flow.FlowBenchError):
        flow.synth_stat(tmp_path / "none.txt")
