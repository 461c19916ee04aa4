"""benches/blocks/blocks.py's own parts: the tx edges' delays by run class, and the task schedule.

run_class_delays reads a waveform whose edges sit at known delays from their grid times, a delay
for each run class and direction, so the answer is known to the femtosecond; run_tasks runs
stand-in tasks whose order and results are recorded.
"""
import pathlib
import sys
import threading
import time

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import blocks  # noqa: E402
from vepod.model import driver as md  # noqa: E402

UI = 78.125e-12
T0 = 67.6e-12
D0 = 390e-12
# delay shift [s] of an edge after a run of 1, 2, 3, 4, 5+ bits: rising and falling unequal
RISE = np.array([-12.0, -6.0, -5.0, -3.0, 0.0]) * 1e-12
FALL = np.array([-4.0, -1.5, -1.0, -0.5, 0.0]) * 1e-12


def alternating_runs(n, longest, seed):
    """Runs of 1 .. longest bits, of alternate values, after 8 zeros."""
    rng = np.random.default_rng(seed)
    b, x = [0] * 8, 1
    while len(b) < n:
        b += [x] * int(rng.integers(1, longest + 1))
        x = 1 - x
    return np.array(b[:n])


def bits_with_all_runs(n=400, seed=3):
    return alternating_runs(n, 7, seed)


def run_before(bits, n):
    """The run class before bit n, counted here (not by vepod.model.driver)."""
    k = 1
    while n - 1 - k >= 0 and bits[n - 1 - k] == bits[n - 1] and k < md.RUN_CLASSES:
        k += 1
    return k


def waveform(bits, rise=RISE, fall=FALL, ramp=20e-12, dt=1e-12):
    """0/1 levels with linear ramps centred on each edge's time (grid + D0 + its class's shift)."""
    tt = np.arange(0, (len(bits) + 8) * UI, dt)
    v = np.full(tt.size, float(bits[0]))
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        c = run_before(bits, n)
        tc = T0 + n * UI + D0 + (rise if bits[n] else fall)[c - 1]
        x = np.clip((tt - (tc - ramp / 2)) / ramp, 0, 1)
        v = np.where(tt >= tc - ramp / 2, bits[n - 1] + (bits[n] - bits[n - 1]) * x, v)
    return tt, v


def test_delays_by_run_class_rising_and_falling():
    bits = bits_with_all_runs()
    t, v = waveform(bits)
    win = (T0 + 20 * UI, T0 + 380 * UI)
    r = blocks.run_class_delays(t, v, 0.5, True, bits, T0, UI, D0, win)
    f = blocks.run_class_delays(t, v, 0.5, False, bits, T0, UI, D0, win)
    assert np.allclose(r, D0 + RISE, atol=1e-15)
    assert np.allclose(f, D0 + FALL, atol=1e-15)
    # the two directions are told apart (a swapped edge would give the other's shifts)
    assert not np.allclose(r, f, atol=1e-13)


def test_edges_read_against_the_wrong_bits_do_not_give_the_delays():
    # the same waveform read as if its bits started 48 bits later: the edges no longer match the
    # bits, and the reading fails or comes out other than the known delays
    bits = bits_with_all_runs()
    t, v = waveform(bits)
    win = (T0 + 20 * UI, T0 + 380 * UI)
    r0 = blocks.run_class_delays(t, v, 0.5, True, bits, T0, UI, D0, win)
    try:
        bad = blocks.run_class_delays(t, v, 0.5, True, bits, T0 - 48 * UI, UI, D0, win)
    except blocks.BlocksError:
        bad = None
    assert bad is None or not np.allclose(bad, r0, atol=1e-13)


def test_a_class_with_no_edge_takes_the_shorter_ones_value():
    # no run longer than 3 bits: classes 4 and 5+ take class 3's delay
    bits = alternating_runs(300, 3, 5)
    t, v = waveform(bits)
    r = blocks.run_class_delays(t, v, 0.5, True, bits, T0, UI, D0, (T0 + 20 * UI, T0 + 290 * UI))
    assert np.allclose(r[:3], D0 + RISE[:3], atol=1e-15)
    assert r[3] == r[2] and r[4] == r[2]


def test_missing_or_garbled_input_fails():
    bits = bits_with_all_runs()
    t, v = waveform(bits)
    win = (T0 + 20 * UI, T0 + 380 * UI)
    with pytest.raises(blocks.BlocksError):
        blocks.run_class_delays([], [], 0.5, True, bits, T0, UI, D0, win)
    with pytest.raises(blocks.BlocksError):
        blocks.run_class_delays(t[::-1], v, 0.5, True, bits, T0, UI, D0, win)
    vv = v.copy()
    vv[100] = np.nan
    with pytest.raises(blocks.BlocksError):
        blocks.run_class_delays(t, vv, 0.5, True, bits, T0, UI, D0, win)
    # a flat pad (no edge in the window) has no one-bit run to read
    with pytest.raises(blocks.BlocksError):
        blocks.run_class_delays(t, np.zeros_like(v), 0.5, True, bits, T0, UI, D0, win)


# --- run_tasks ---------------------------------------------------------------------------------

def recorder(order, name, seconds=0.02, value=None, fail=False):
    def fn(done):
        order.append((name, sorted(done)))
        time.sleep(seconds)
        if fail:
            raise RuntimeError(f"{name} failed")
        return value if value is not None else name
    return fn


def test_dependencies_first_and_the_longest_chain_first():
    order = []
    tasks = {"a": (10, [], recorder(order, "a")),
             "b": (5, [], recorder(order, "b")),
             "c": (50, ["b"], recorder(order, "c")),
             "d": (1, [], recorder(order, "d"))}
    res = blocks.run_tasks(tasks, 1)
    assert res == {"a": "a", "b": "b", "c": "c", "d": "d"}
    # b (5 + c's 50) before a (10), c as soon as b is done, then a, then d
    assert [n for n, _ in order] == ["b", "c", "a", "d"]
    assert order[1][1] == ["b"]
    # with the costs the other way round, a goes first
    order.clear()
    tasks = {"a": (100, [], recorder(order, "a")),
             "b": (5, [], recorder(order, "b")),
             "c": (50, ["b"], recorder(order, "c")),
             "d": (1, [], recorder(order, "d"))}
    blocks.run_tasks(tasks, 1)
    assert [n for n, _ in order] == ["a", "b", "c", "d"]


def test_a_task_gets_the_values_it_depends_on():
    tasks = {"x": (1, [], lambda done: 2),
             "y": (1, ["x"], lambda done: done["x"] * 10)}
    assert blocks.run_tasks(tasks, 2) == {"x": 2, "y": 20}


def test_at_most_n_at_once():
    live, peak, lock = [0], [0], threading.Lock()

    def fn(done):
        with lock:
            live[0] += 1
            peak[0] = max(peak[0], live[0])
        time.sleep(0.05)
        with lock:
            live[0] -= 1
    blocks.run_tasks({f"t{i}": (1, [], fn) for i in range(6)}, 2)
    assert peak[0] == 2


def test_a_failing_task_stops_the_rest_and_raises():
    order = []
    tasks = {"a": (10, [], recorder(order, "a", fail=True)),
             "b": (1, ["a"], recorder(order, "b"))}
    with pytest.raises(RuntimeError, match="a failed"):
        blocks.run_tasks(tasks, 2)
    assert [n for n, _ in order] == ["a"]


def test_unknown_or_looping_dependencies_fail():
    with pytest.raises(ValueError):
        blocks.run_tasks({"a": (1, ["z"], lambda d: 0)}, 1)
    with pytest.raises(ValueError):
        blocks.run_tasks({"a": (1, ["b"], lambda d: 0), "b": (1, ["a"], lambda d: 0)}, 1)
