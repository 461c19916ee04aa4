"""vepod/bench.py's CPU time of each child process (run_child, cpu_ledger), and blocks.py's use of it.

A child that burns a known amount of CPU time in a busy loop (the loop is timed by the child's own
process clock, so the answer is known whatever the machine's load), one that sleeps (wall time,
no CPU time), and children run side by side in threads, each of which must get its own.
"""
import pathlib
import subprocess
import sys
import threading
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import blocks  # noqa: E402
from vepod import bench  # noqa: E402
from vepod.bench import BenchError, child_cpu_s, cpu_ledger, run_child  # noqa: E402


def burn(seconds, exit_code=0):
    """A python child that spends `seconds` of its own CPU time, then exits with exit_code."""
    code = ("import sys, time\n"
            "t0 = time.process_time()\n"
            f"while time.process_time() - t0 < {seconds}:\n"
            "    pass\n"
            f"sys.exit({exit_code})\n")
    return [sys.executable, "-c", code]


def test_a_busy_child_is_timed_and_booked():
    with cpu_ledger() as led:
        rc, cpu = run_child(burn(0.6), "busy")
    assert rc == 0
    # its own 0.6 s and the interpreter's start (well under 0.3 s); not half, not twice
    assert 0.6 <= cpu < 0.9
    assert led == [("busy", cpu)]


def test_a_sleeping_child_costs_no_cpu_time():
    with cpu_ledger() as led:
        rc, cpu = run_child([sys.executable, "-c", "import time; time.sleep(0.8)"], "sleeper")
    assert rc == 0 and cpu < 0.3
    assert led[0][0] == "sleeper"


def test_children_side_by_side_get_their_own_time():
    # two threads, one child each, unequal amounts, started in both orders: each thread's
    # ledger holds its own child's time only (a difference of RUSAGE_CHILDREN would mix them)
    for first, second in ((0.3, 0.9), (0.9, 0.3)):
        got = {}

        def work(tag, s):
            with cpu_ledger() as led:
                run_child(burn(s), tag)
            got[tag] = led

        th = [threading.Thread(target=work, args=("a", first)),
              threading.Thread(target=work, args=("b", second))]
        for t in th:
            t.start()
        for t in th:
            t.join()
        (na, ca), = got["a"]
        (nb, cb), = got["b"]
        assert (na, nb) == ("a", "b")
        assert first <= ca < first + 0.3
        assert second <= cb < second + 0.3


def test_nested_ledgers_and_no_ledger():
    with cpu_ledger() as outer:
        with cpu_ledger() as inner:
            run_child(burn(0.05), "inner")
        run_child(burn(0.05), "outer")
    assert [n for n, _ in inner] == ["inner"]
    assert [n for n, _ in outer] == ["outer"]
    rc, cpu = run_child(burn(0.05), "nobody")       # no ledger: still timed
    assert rc == 0 and cpu >= 0.05


def test_a_failing_child_is_booked_with_its_exit_code():
    with cpu_ledger() as led:
        rc, cpu = run_child(burn(0.2, exit_code=3), "fails")
    assert rc == 3 and cpu >= 0.2
    assert led == [("fails", cpu)]


def test_a_child_past_its_time_limit_is_killed_and_booked():
    with cpu_ledger() as led:
        with pytest.raises(subprocess.TimeoutExpired):
            run_child(burn(30), "endless", timeout_s=0.5)
    assert len(led) == 1 and 0.2 < led[0][1] < 5


def test_a_missing_program_fails():
    with pytest.raises(FileNotFoundError):
        run_child(["/nonexistent/ngspice-x"], "missing")


def test_a_garbled_rusage_fails():
    for bad in (float("nan"), -1.0):
        with pytest.raises(BenchError):
            child_cpu_s(types.SimpleNamespace(ru_utime=bad, ru_stime=0.0))
    assert child_cpu_s(types.SimpleNamespace(ru_utime=1.25, ru_stime=0.5)) == 1.75


def test_run_text_gives_the_decks_cpu_time(tmp_path, monkeypatch):
    # a stand-in for ngspice on PATH that burns a known CPU time and prints the deck's end
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir()
    exe.write_text(f"#!{sys.executable}\nimport time\nt0 = time.process_time()\n"
                   "while time.process_time() - t0 < 0.4:\n    pass\n"
                   "print('x_figure = 2.5')\nprint('bench_end = 1')\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{exe.parent}:{bench.os.environ['PATH']}")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    env = bench.Env.from_environment(tmp_path / "run", "tt")
    with cpu_ledger() as led:
        r = bench.run_text(env, ".include header.spice\n.end\n", "d.sp", "deck")
    assert r.figures["x_figure"] == [2.5]
    assert 0.4 <= r.cpu_s < 0.7
    assert led == [("deck", r.cpu_s)]


def test_timed_books_a_task_also_when_it_fails():
    cpu = {}

    def ok(done):
        run_child(burn(0.1), "ok")
        run_child(burn(0.2), "ok2")
        return 7

    def bad(done):
        run_child(burn(0.1), "bad")
        raise RuntimeError("the task failed")

    assert blocks.timed("ok", ok, cpu)({}) == 7
    with pytest.raises(RuntimeError):
        blocks.timed("bad", bad, cpu)({})
    assert 0.3 <= cpu["ok"] < 0.8
    assert 0.1 <= cpu["bad"] < 0.4


def test_task_figures_are_printed_in_order_with_their_sum():
    out = []
    blocks.print_task_cpu(lambda k, v: out.append((k, v)),
                          {"vref": 1.0, "strobe": 2.25, "zzz_other": 0.5, "loops": 3.0})
    assert out == [("blocks_task_strobe_cpu_s", 2.2), ("blocks_task_vref_cpu_s", 1.0),
                   ("blocks_task_loops_cpu_s", 3.0), ("blocks_task_zzz_other_cpu_s", 0.5),
                   ("blocks_tasks_cpu_s", 6.8)]
