"""scripts/runspice.py: the run folder's header at a sign-off corner and with --temp (a by-hand
temperature end), and its refusal of a garbled or out-of-range temperature. The kit's files are
stand-ins in a temporary PDK_ROOT (no ngspice run)."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("runspice", ROOT / "scripts" / "runspice.py")
runspice = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(runspice)


@pytest.fixture
def kit(tmp_path, monkeypatch):
    pdk = tmp_path / "pdk"
    (pdk / "asap7/models/osdi").mkdir(parents=True)
    (pdk / "asap7/models/osdi/bsimcmg.osdi").write_text("")
    (pdk / "asap7/models/ngspice").mkdir(parents=True)
    for card in runspice.MODEL_CARD.values():
        (pdk / "asap7/models/ngspice" / card).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    return pdk


def header(folder):
    return (folder / "header.spice").read_text().splitlines()


def test_the_corner_s_own_temperature_without_temp(kit, tmp_path):
    runspice.write_run_folder(tmp_path / "r", runspice.corner_of("ss"), {})
    h = header(tmp_path / "r")
    assert ".temp 95" in h and ".param vdd=0.665" in h and ".param rscale=1.2" in h
    assert h[1].endswith("7nm_SS.pm") and "not a sign-off corner" not in h[0]


@pytest.mark.parametrize("name, temp, vdd, card", [("ss", 0.0, "0.665", "7nm_SS.pm"),
                                                   ("ff", 95.0, "0.735", "7nm_FF.pm")])
def test_temp_replaces_the_temperature_only(kit, tmp_path, name, temp, vdd, card):
    runspice.write_run_folder(tmp_path / "r", runspice.corner_of(name), {"x": "1"}, temp)
    h = header(tmp_path / "r")
    assert [l for l in h if l.startswith(".temp")] == [f".temp {temp:g}"]
    assert f".param vdd={vdd}" in h and ".param x=1" in h and h[1].endswith(card)
    assert "not a sign-off corner" in h[0] and f"at {temp:g} C" in h[0]


@pytest.mark.parametrize("bad", ["warm", "nan", "200", "-60"])
def test_a_garbled_or_out_of_range_temperature_is_refused(kit, tmp_path, bad):
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n")
    try:
        rc = runspice.main([str(deck), "--corner", "ss", "--temp", bad,
                            "--out", str(tmp_path / "r")])
    except SystemExit as e:             # argparse's refusal of a value that is not a number
        rc = e.code
    assert rc == 2
    assert not (tmp_path / "r").exists()
