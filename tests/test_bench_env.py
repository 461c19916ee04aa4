"""vepod/bench.py's Env: a hand run's corner parameters, and the override the wire-load report uses."""
import pytest

from vepod.bench import BenchError, Env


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
