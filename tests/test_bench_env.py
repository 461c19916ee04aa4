"""vepod/bench.py: Env (a hand run's corner parameters, and the override the wire-load report
uses), and the operating point's retry on a list of shunts (op_trouble, run_on_shunts)."""
import pytest

from vepod.bench import BenchError, DeckRun, Env, op_trouble, run_on_shunts


def test_hand_run_takes_the_corner_and_its_override(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    e1 = Env.from_environment(tmp_path / "a", "ss")
    assert e1.params["cwire"] == pytest.approx(0.15e-15)
    assert e1.vdd == pytest.approx(0.665)
    e2 = Env.from_environment(tmp_path / "b", "ss", hand_params={"cwire": 0.30e-15})
    assert e2.params["cwire"] == pytest.approx(0.30e-15)
    head = (tmp_path / "b" / "header.spice").read_text()
    assert ".param cwire=3e-16" in head and ".param cwire=1.5e-16" not in head


def test_override_of_an_unknown_parameter_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError):
        Env.from_environment(tmp_path / "c", "tt", hand_params={"cwires": 0.3e-15})


def test_override_under_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    with pytest.raises(BenchError):
        Env.from_environment(None, "tt", hand_params={"cwire": 0.3e-15})


def test_op_trouble_only_before_the_transient():
    assert op_trouble("Warning: singular matrix: check node n.x#t\nInitial Transient Solution")
    assert op_trouble("gmin stepping failed\n")
    assert op_trouble("no transient here: op failed\n")
    assert not op_trouble("Initial Transient Solution\nWarning: singular matrix: check x")
    assert not op_trouble("Note: Dynamic gmin stepping completed\nInitial Transient Solution")


class _Env:
    def __init__(self, run):
        self.run = run


def _set_shunt(text, shunt):
    return text if shunt is None else text + f".option rshunt={shunt:g}\n"


def _runs(tmp_path, failures, message="Warning: singular matrix: check node n.x#t"):
    """A run_text stand-in whose first `failures` runs fail with message in their log; it records
    each run's shunt line (or None for the text as it is)."""
    seen = []

    def fn(env, text, filename, name, params=None):
        shunt = [ln for ln in text.splitlines() if ln.startswith(".option rshunt=")]
        seen.append(shunt[0] if shunt else None)
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        (folder / "run.log").write_text(message + "\nInitial Transient Solution\n")
        if len(seen) <= failures:
            raise BenchError(f"{name}: {message}")
        return DeckRun(name, folder, {}, "", 1.0)
    return fn, seen


SHUNTS = (None, 1e10, 3e9, 1e9)


def test_the_shunts_are_tried_in_turn(tmp_path):
    fn, seen = _runs(tmp_path, 2)
    r, shunt, tries = run_on_shunts(_Env(tmp_path), "deck\n", "d.sp", "s", SHUNTS, _set_shunt,
                                    run=fn)
    assert seen == [None, ".option rshunt=1e+10", ".option rshunt=3e+09"]
    assert shunt == 3e9 and isinstance(r, DeckRun)
    assert [t[0] for t in tries] == [None, 1e10] and all(t[2] >= 0 for t in tries)


def test_every_shunt_failing_gives_none(tmp_path):
    fn, seen = _runs(tmp_path, 99)
    r, shunt, tries = run_on_shunts(_Env(tmp_path), "deck\n", "d.sp", "s", SHUNTS, _set_shunt,
                                    run=fn)
    assert (r, shunt) == (None, None) and len(tries) == len(SHUNTS) == len(seen)


def test_another_failure_is_not_retried(tmp_path):
    fn, seen = _runs(tmp_path, 99, message="Error: unknown subckt: zq")
    with pytest.raises(BenchError):
        run_on_shunts(_Env(tmp_path), "deck\n", "d.sp", "s", SHUNTS, _set_shunt, run=fn)
    assert len(seen) == 1


def test_trouble_after_the_operating_point_is_not_retried(tmp_path):
    fn, seen = _runs(tmp_path, 99, message="Initial Transient Solution\ntimestep too small")
    with pytest.raises(BenchError):
        run_on_shunts(_Env(tmp_path), "deck\n", "d.sp", "s", SHUNTS, _set_shunt, run=fn)
    assert len(seen) == 1
