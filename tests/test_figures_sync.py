"""The two committed sets of block figures at tt come from the same blocks run's decks.

tests/cases/model/figures_tt.json (`make figures`, the logic bench's model) and
benches/mismatch/figures/tt.json (`make mismatch-figures`, the mismatch bench's model at tt) are
both written by benches/blocks/blocks.py --figures-only at tt: after a change to a block deck both
are made again, so they must agree."""
import json
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_tt_figures_agree():
    a = json.loads((ROOT / "tests/cases/model/figures_tt.json").read_text())
    b = json.loads((ROOT / "benches/mismatch/figures/tt.json").read_text())
    assert a == b


def test_every_corner_has_figures_of_its_own():
    for c in ("tt", "ss", "ff"):
        f = json.loads((ROOT / f"benches/mismatch/figures/{c}.json").read_text())
        assert f["corner"] == c
