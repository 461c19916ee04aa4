"""benches/mismatch/retrain.py: the mismatch bench's training step alone, on a saved run's sample
models (the configuration it writes for train_case, and the figures it reads from what the runs
found). The simulation itself is the logic's (benches/logic); nothing is simulated here."""
import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("retrain",
                                              ROOT / "benches" / "mismatch" / "retrain.py")
rt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rt)
FIGURES = ROOT / "benches" / "mismatch" / "figures"


RX = {"codes": [0, 70, 127], "vout_v": [[-0.1, 0.0, 0.1]] * 3, "trip0_e_v": 0.001,
      "trip0_o_v": -0.002, "scale": 1.0, "vref_shift_v": 0.0}


def _saved(n_runs=2, figures=FIGURES / "tt.json"):
    groups = [[{"seed": 8 * g + k, "rx": dict(RX)} for k in range(8)]
              for g in range(n_runs)]
    return {"figures": str(figures), "boost": 3, "out": "/elsewhere/training", "groups": groups}


def _bit(seed, result=2, reason=0, mu=0, md=0, trim_e=1, trim_o=-2, ce=1.2, co=-2.5):
    b = {"seed": seed, "result": result, "reason": reason, "moves_up": mu, "moves_dn": md,
         "trim_e": trim_e, "trim_o": trim_o}
    for key in rt.COMPARED:
        b.setdefault(key, 0)
    if result == 2:
        b["model_centre_e"], b["model_centre_o"] = ce, co
    return b


def _found(g, done=1500, **over):
    bits = [_bit(8 * g + k) for k in range(8)]
    for k, kw in over.items():
        bits[int(k[1:])] = _bit(8 * g + int(k[1:]), **kw)
    return {"status": {"done": 1}, "reset_to_done": done, "bits": bits}


def test_groups_path_from_the_file_the_training_folder_or_the_run(tmp_path):
    tr = tmp_path / "run" / "training"
    tr.mkdir(parents=True)
    (tr / "groups.json").write_text(json.dumps(_saved()))
    for arg in (tr / "groups.json", tr, tmp_path / "run"):
        assert rt.groups_path(arg) == (tr / "groups.json").resolve()
    with pytest.raises(rt.RetrainError):
        rt.groups_path(tmp_path / "nothing")


def test_load_groups_refuses_a_garbled_configuration(tmp_path):
    p = tmp_path / "groups.json"
    p.write_text(json.dumps(_saved()))
    assert len(rt.load_groups(p)["groups"]) == 2
    bad = [_saved() for _ in range(7)]
    bad[0]["groups"][1] = bad[0]["groups"][1][:7]                 # 7 bits
    bad[1]["groups"][0][3]["seed"] = "3"                           # a seed that is text
    del bad[2]["groups"][0][0]["rx"]                               # no sample model
    del bad[3]["boost"]
    # a sample model of one vref code (saved before the models held several), one whose curves
    # are missing, and one with a code that is not an integer
    bad[4]["groups"][1][2]["rx"] = {k: v for k, v in RX.items() if k != "codes"}
    bad[4]["groups"][1][2]["rx"]["vout_v"] = [-0.1, 0.0, 0.1]
    del bad[5]["groups"][0][5]["rx"]["vout_v"]
    bad[6]["groups"][0][0]["rx"]["codes"] = [0, 70.5, 127]
    for doc in bad + [{"groups": []}]:
        p.write_text(json.dumps(doc))
        with pytest.raises(rt.RetrainError):
            rt.load_groups(p)
    p.write_text("{ not json")
    with pytest.raises(rt.RetrainError):
        rt.load_groups(p)


def test_config_takes_its_own_folder_the_runs_asked_and_the_figures(tmp_path):
    saved = _saved(3)
    doc, runs = rt.config(saved, tmp_path / "out")
    assert runs == [0, 1, 2] and doc["out"] == str(tmp_path / "out")
    assert doc["groups"] == saved["groups"] and doc["boost"] == 3
    assert pathlib.Path(doc["figures"]) == (FIGURES / "tt.json").resolve()
    doc, runs = rt.config(saved, tmp_path / "out", runs=[2, 0])
    assert runs == [2, 0] and doc["groups"] == [saved["groups"][2], saved["groups"][0]]
    for bad in ([], [3], [0, 0], [-1], [True]):
        with pytest.raises(rt.RetrainError):
            rt.config(saved, tmp_path / "out", runs=bad)


def test_config_refuses_missing_figures_and_another_corner(tmp_path):
    with pytest.raises(rt.RetrainError):
        rt.config(_saved(figures=tmp_path / "gone.json"), tmp_path / "out")
    # the saved path gone, the same corner's committed figures given instead: taken
    doc, _ = rt.config(_saved(figures=tmp_path / "tt.json"), tmp_path / "out",
                       figures=FIGURES / "tt.json")
    assert pathlib.Path(doc["figures"]) == (FIGURES / "tt.json").resolve()
    with pytest.raises(rt.RetrainError):
        rt.config(_saved(), tmp_path / "out", figures=FIGURES / "ss.json")
    # a saved file that no longer reads (regenerated since): its name gives the corner
    (tmp_path / "ss.json").write_text("{}")
    doc, _ = rt.config(_saved(figures=tmp_path / "ss.json"), tmp_path / "out",
                       figures=FIGURES / "ss.json")
    assert pathlib.Path(doc["figures"]) == (FIGURES / "ss.json").resolve()
    with pytest.raises(rt.RetrainError):
        rt.config(_saved(figures=tmp_path / "ss.json"), tmp_path / "out",
                  figures=FIGURES / "tt.json")


def test_summary_counts_failures_moves_time_and_the_distance_from_the_centre():
    saved = _saved(2)
    found = [_found(0, done=1600, b1={"mu": 3, "md": 1, "trim_e": 5, "ce": 3.6}),
             _found(1, done=8800, b4={"result": 3, "reason": 10, "mu": 8}, b5={"md": 6})]
    figs, fails, differ = rt.summary(found, [0, 1], saved["groups"])
    assert figs["runs"] == 2 and figs["bits"] == 16
    assert figs["train_failed_bits"] == 1 and fails == [(1, 4, 12, 10, 8, 0)]
    assert figs["train_probe_moves"] == 3 + 1 + 8 + 6            # the failed bit's moves too
    assert (figs["train_moves_up_max"], figs["train_moves_dn_max"]) == (8, 6)
    assert figs["train_reset_to_done_max"] == 8800
    assert figs["train_trim_off_centre_max_codes"] == pytest.approx(1.4)    # |5 - 3.6|
    assert "saved_differ_bits" not in figs and differ == []


def test_summary_against_the_saved_runs_names_the_bits_that_differ():
    saved = _saved(1)
    old = _found(0)
    figs, _, differ = rt.summary([_found(0)], [0], saved["groups"], [old])
    assert figs["saved_differ_bits"] == 0 and differ == []
    new = _found(0, b6={"trim_o": -1})
    new["bits"][2]["win_probe_word"] = 5
    new["bits"][3]["model_centre_e"] = 0.0                # the model's centre is not compared
    figs, _, differ = rt.summary([new], [0], saved["groups"], [old])
    assert figs["saved_differ_bits"] == 2 and differ == [(0, 2), (0, 6)]


def test_summary_refuses_a_run_not_done_or_on_other_seeds():
    saved = _saved(1)
    f = _found(0)
    f["status"]["done"] = 0
    with pytest.raises(rt.RetrainError):
        rt.summary([f], [0], saved["groups"])
    f = _found(0)
    f["bits"][2]["seed"] = 99
    with pytest.raises(rt.RetrainError):
        rt.summary([f], [0], saved["groups"])
