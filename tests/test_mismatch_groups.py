"""benches/mismatch/groups.py: the mismatch bench's draws kept on one group of devices at a time."""
import importlib.util
import pathlib
import re

import pytest

from vepod import mismatch as mm

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("mismatch_groups",
                                              ROOT / "benches" / "mismatch" / "groups.py")
groups = importlib.util.module_from_spec(spec)
spec.loader.exec_module(groups)

DEV = "nmos_lvt l=20n nfin=2"
CELLS = f"""
.subckt ctle inp inn outp outn vdd vss
Nin_p outn inp mp vss {DEV}
Nin2_p mp inp sp vss {DEV}
Nin_n outp inn mn vss {DEV}
Nin2_n mn inn sn vss {DEV}
Ntail_p sp vbt st_p vss {DEV}
Ntail_n sn vbt st_n vss {DEV}
Ndt vbt vbt vss vss {DEV}
Rl_p vdd outn 500
.ends ctle
.subckt slicer inp inn q vdd vss
Nx q inp vss vss {DEV}
Ny q inn vss vss {DEV}
.ends slicer
"""
INST = [("ctle", "ctle"), ("even", "slicer"), ("odd", "slicer")]


def shifts(body):
    """{(instance, device): delvtrand} of a copies' text."""
    out, inst = {}, None
    for line in body.splitlines():
        m = re.match(r"^\*\s+\S+\s+as\s+(\S+),", line)
        if m:
            inst = m.group(1)
        m = re.search(r"delvtrand=(\S+)$", line)
        if m:
            out[(inst, line.split()[0].lower())] = float(m.group(1))
    return out


def test_a_group_keeps_exactly_its_draws_and_their_values():
    body, draws = mm.sample_cells(CELLS, INST, 7, 0.012, "s07")
    full = shifts(body)
    assert len(full) == 11
    for g, want in (("tails", {("ctle", "ntail_p"), ("ctle", "ntail_n")}),
                    ("pair", {("ctle", d) for d in ("nin_p", "nin2_p", "nin_n", "nin2_n")}),
                    ("ctle_rest", {("ctle", "ndt")}),
                    ("slicers", {(i, d) for i in ("even", "odd") for d in ("nx", "ny")})):
        text, kept = groups.keep_group(body, draws, g)
        got = shifts(text)
        assert set(got) == want, g
        assert all(got[k] == full[k] for k in want)          # the bench's own values, unchanged
        assert {(d.instance, d.device) for d in kept} == want
        # every other line is the cell's own: the text less the kept shifts is the unshifted copy
        assert re.sub(r" delvtrand=\S+", "", text) == re.sub(r" delvtrand=\S+", "", body)
    text, kept = groups.keep_group(body, draws, "all")
    assert shifts(text) == full and len(kept) == 11


def test_the_same_seed_gives_the_same_group_sample():
    a = groups.keep_group(*mm.sample_cells(CELLS, INST, 3, 0.012, "s03"), "tails")[0]
    b = groups.keep_group(*mm.sample_cells(CELLS, INST, 3, 0.012, "s03"), "tails")[0]
    c = groups.keep_group(*mm.sample_cells(CELLS, INST, 4, 0.012, "s04"), "tails")[0]
    assert a == b
    assert shifts(a)[("ctle", "ntail_p")] != shifts(c)[("ctle", "ntail_p")]


def test_an_unknown_group_or_a_missing_device_fails():
    body, draws = mm.sample_cells(CELLS, INST, 1, 0.012, "s01")
    with pytest.raises(groups.GroupError):
        groups.keep_group(body, draws, "loads")
    cut = CELLS.replace(f"Ntail_n sn vbt st_n vss {DEV}\n", "")
    body, draws = mm.sample_cells(cut, INST, 1, 0.012, "s01")
    with pytest.raises(groups.GroupError, match="ntail_n"):
        groups.keep_group(body, draws, "tails")
    body, draws = mm.sample_cells(CELLS, INST, 1, 0.012, "s01")
    with pytest.raises(groups.GroupError):                   # a draw list that is not the text's
        groups.keep_group(body, draws[:-1], "pair")
