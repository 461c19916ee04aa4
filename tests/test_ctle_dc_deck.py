"""benches/ctle_dc.sp: its saved vectors after each reset, and its headroom figures point by point.

The deck's text: inside the code loop, `save` of the vectors that the figures read comes after the
loop's `reset`, and every node voltage and device quantity that the loop reads is in that list (which
the loop also checks for length). In ngspice on the kit (tt, scripts/runspice.py's run folder, one
thread; about 5 s in all): the deck at code 3 alone prints the smallest Vds - Vdsat of the pad-side
upper input device and tail over vref +-150 mV equal to an operating point at vref +150 mV and at
vref -150 mV of the same circuit (the input device's worst above vref, the tail's below); and the
deck with its save moved before the loop, as it stood before, ends with exit code 1, an error line
and no bench_end.
"""
import importlib.util
import os
import pathlib
import re
import subprocess

import pytest

from vepod.bench import parse_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ctle_dc.sp"
RUN = ROOT / "build" / "tests" / "ctle_dc"
_spec = importlib.util.spec_from_file_location("runspice", ROOT / "scripts" / "runspice.py")
runspice = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(runspice)


def control(text):
    return text[text.index(".control"):text.index(".endc")]


def joined(text):
    """The lines with continuation lines (+) joined and comment lines dropped."""
    out = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def saved_list(text):
    line = [l for l in joined(control(text)) if l.startswith("set vecs = (")]
    assert len(line) == 1
    return line[0].split("(", 1)[1].rsplit(")", 1)[0].split()


def test_the_loop_saves_after_its_reset_every_vector_it_reads():
    lines = joined(control(DECK.read_text()))
    loop = lines[lines.index("foreach c 0 1 2 3"):]
    assert loop.index("save $vecs") == loop.index("reset") + 1
    assert loop.index("foreach vec $vecs") == loop.index("dc vdel $vlo_s $vhi_s $vstep_s") + 1
    assert "save" not in " ".join(lines[:lines.index("foreach c 0 1 2 3")]).split()
    vecs = saved_list(DECK.read_text())
    body = " ".join(l for l in loop if l.startswith(("let ", "meas ")))
    read = set(re.findall(r"(?<![\w(])v\([\w.]+\)|@[\w.]+\[\w+\]", body))
    assert read and read <= set(vecs)
    assert {"@n.xctle.nin_p[vdssat]", "@n.xctle.ntail_p[vdssat]"} <= read


def run(name, text):
    folder = RUN / name
    runspice.write_run_folder(folder, runspice.corner_of("tt"), {})
    (folder / "ctle_dc.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    p = subprocess.run(["ngspice", "-b", "ctle_dc.sp"], cwd=folder, env=env, capture_output=True,
                       text=True, timeout=300)
    log = p.stdout + p.stderr
    (folder / "run.log").write_text(log)
    ended = re.search(r"^bench_end\s*=\s*1", log, re.MULTILINE) is not None
    return p.returncode, ended, log


def test_the_headroom_at_code_3_is_the_operating_point_s_at_each_window_end():
    text = DECK.read_text().replace("foreach c 0 1 2 3\n", "foreach c 3\n", 1)
    rc, ended, log = run("code3", text)
    assert rc == 0 and ended and not any(runspice.FATAL.search(l) for l in log.splitlines())
    f = {k: v[-1] for k, v in parse_figures(log).items()}
    ops = control(DECK.read_text())
    op_deck = DECK.read_text().replace(ops, """.control
alterparam cb0 = 1
alterparam cb1 = 1
reset
foreach vv 0.15 -0.15
  alter vdel dc = $vv
  op
  let a_mv = (v(outn) - v(xctle.mp) - @n.xctle.nin_p[vdssat])*1e3
  let b_mv = (v(xctle.sp) - v(xctle.st_p) - @n.xctle.ntail_p[vdssat])*1e3
  echo op_nin_p = $&a_mv
  echo op_ntail_p = $&b_mv
end
echo bench_end = 1
""")
    rc, ended, oplog = run("op", op_deck)
    assert rc == 0 and ended
    op = parse_figures(oplog)
    nin_at_p150, nin_at_m150 = op["op_nin_p"]
    tail_at_p150, tail_at_m150 = op["op_ntail_p"]
    # the input device is worst above vref and the tail below: both orders of the window's ends
    assert nin_at_p150 < nin_at_m150 and tail_at_m150 < tail_at_p150
    assert f["ctle_dc_sat150_nin_p_code3_mv"] == pytest.approx(nin_at_p150, abs=0.1)
    assert f["ctle_dc_sat150_nin_p_at_code3_mv"] == pytest.approx(150, abs=1)
    assert f["ctle_dc_sat150_ntail_p_code3_mv"] == pytest.approx(tail_at_m150, abs=0.1)
    assert f["ctle_dc_sat150_ntail_p_at_code3_mv"] == pytest.approx(-150, abs=1)


def test_a_device_quantity_saved_only_before_the_loop_fails_the_deck():
    text = DECK.read_text()
    assert "  save $vecs\n" in text
    text = text.replace("  save $vecs\n", "").replace("foreach c 0 1 2 3\n",
                                                      "save $vecs\nforeach c 0 1 2 3\n", 1)
    rc, ended, log = run("saved-before", text)
    assert rc == 1 and not ended
    assert re.search(r"ctle_dc: error: @n\.xctle\.nin_p\[vdssat\] holds 1 values", log)
    assert "ctle_dc_sat150_nin_p_code0_mv" not in log
