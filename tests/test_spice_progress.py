"""vepod/spice_progress.py: reading ngspice's progress records and the one progress line."""
import io
import sys

import pytest

from vepod import spice_progress as S


def test_reference_value_reads_a_known_record():
    assert S.reference_value(" Reference value :  1.23450e-09") == pytest.approx(1.2345e-9)
    assert S.reference_value(" Reference value : -0.00000e+00") == 0.0
    assert S.reference_value("Reference value:2.5e-08  ") == pytest.approx(2.5e-8)


def test_reference_value_passes_other_records():
    assert S.reference_value("No. of Data Rows : 3161") is None
    assert S.reference_value("") is None


@pytest.mark.parametrize("rec", [" Reference value :  1.2.3e-09", " Reference value : ",
                                 " Reference value :  nan", " Reference value :  1e-09 2e-09",
                                 "xx Reference value :  1e-09"])
def test_reference_value_fails_on_a_garbled_record(rec):
    with pytest.raises(S.ProgressError):
        S.reference_value(rec)


def test_split_across_pieces_and_line_endings():
    sp = S.Split()
    out = sp.feed("Circuit: lane\n\n Reference value :  1.0e-12\r Refer")
    out += sp.feed("ence value :  2.5e-12\r\nNo. of Data Rows : 3\r\nbench_end = 1")
    out += sp.close()
    assert out == [("text", "Circuit: lane\n"), ("text", "\n"), ("time", 1.0e-12),
                   ("time", 2.5e-12), ("text", "No. of Data Rows : 3\n"),
                   ("text", "bench_end = 1")]


def test_split_fails_on_a_garbled_record_in_the_stream():
    sp = S.Split()
    with pytest.raises(S.ProgressError):
        sp.feed(" Reference value :  3.0e-1x\r")


class _Clock:
    def __init__(self):
        self.t = 0.0

    def __call__(self):
        return self.t


def test_progress_line_on_a_terminal_rewrites_one_line_in_place():
    out, clk = io.StringIO(), _Clock()
    p = S.ProgressLine("lane", 20e-9, stream=out, tty=True, tty_every_s=0.5, clock=clk)
    p.update(5e-9)
    clk.t = 0.1
    p.update(6e-9)            # within 0.5 s: not shown
    clk.t = 0.7
    p.update(10e-9)
    p.finish()
    text = out.getvalue()
    assert "\n" not in text[:-1] and text.endswith("\n")
    shown = [s for s in text.rstrip("\n").split("\r") if s]
    assert len(shown) == 2
    assert shown[0].startswith("lane: ngspice at 5.000 of 20.000 ns (25.0 %)")
    assert shown[1].startswith("lane: ngspice at 10.000 of 20.000 ns (50.0 %)")


def test_progress_line_in_a_log_prints_a_line_every_few_minutes():
    out, clk = io.StringIO(), _Clock()
    p = S.ProgressLine("lane", 40e-9, stream=out, tty=False, log_every_s=300, clock=clk)
    for k in range(1, 700):
        clk.t = float(k)
        p.update(k * 40e-9 / 700)
    p.finish()
    lines = out.getvalue().splitlines()
    assert len(lines) == 3                     # at 1 s, 301 s and 601 s
    assert "\r" not in out.getvalue()
    assert lines[0] == "lane: ngspice at 0.057 of 40.000 ns (0.1 %)"


def test_progress_line_needs_a_positive_stop_time():
    with pytest.raises(S.ProgressError):
        S.ProgressLine("lane", 0.0, stream=io.StringIO(), tty=False)


def test_run_copies_the_output_without_the_records_and_reports_the_times(tmp_path):
    script = ("import sys\n"
              "sys.stdout.write('head\\n Reference value :  1.0e-09\\r Reference value :  "
              "2.0e-09\\r\\nbench_end = 1\\n')\n")
    seen = []

    class Rec:
        def update(self, t):
            seen.append(t)

        def finish(self):
            seen.append("end")
    rc = S.run([sys.executable, "-c", script], tmp_path, None, tmp_path / "log.txt", Rec())
    assert rc == 0
    assert seen == [1.0e-9, 2.0e-9, "end"]
    assert (tmp_path / "log.txt").read_text() == "head\nbench_end = 1\n"


def test_run_stops_on_a_garbled_record(tmp_path):
    script = "import sys, time\nsys.stdout.write(' Reference value :  1.0e-0q\\r')\nsys.stdout.flush()\ntime.sleep(30)\n"
    with pytest.raises(S.ProgressError):
        S.run([sys.executable, "-c", script], tmp_path, None, tmp_path / "log.txt", None)
