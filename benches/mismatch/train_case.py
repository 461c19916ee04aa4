"""The logic's training on each bit's model of its mismatch sample: the cocotb tests behind the
mismatch bench (benches/mismatch/mismatch.py, step 5 of its text).

Environment: VEPOD_MISMATCH_GROUPS, a JSON file {figures, boost, out, groups}: figures the block
figures of the corner (vepod.model.figures), boost the CTLE code the bench measured at, out the
folder written, groups a list of training runs, each 8 bits of {seed, rx}: rx the model of that
bit's sample as vepod.mismatch.SampleRx holds it (its CTLE's DC transfers on the figures' grid at
the vref codes measured, its slicers' trips at trim 0, the trim's scale at its common mode, its
vref's shift), all measured by the bench on that sample's transistors. One cocotb test a run
(train_group_<g>), in order, each from reset to done as benches/logic/loops_case.py runs the loops
(benches/logic/tb.py's testbench and time-outs), on vepod.mismatch.SampleLoop: the lane, ZQ and
boost codes of LoopModel.from_figures on those figures, each bit with its own sample's model
(vepod.mismatch.sample_figures: a SampleModel, whose CTLE curve is the one at the vref code
evaluated). Each test writes out/group_<g>.json: {status, boost, bits} with bits[k] as
tb.bit_results reads them, and, for a bit that trained, model_centre_e and model_centre_o: the
sample model's centre_trim at the bit's vref and strobe (the model's own centre, a float code), to
set beside the trims the logic found.
A test fails when the sequence did not reach done within its time-outs, a register could not be
read or a sample's model could not be built; a bit whose training ended on an error is reported
in the file for the bench to judge.
"""
from __future__ import annotations

import json
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for p in (ROOT, ROOT / "tests", ROOT / "benches" / "logic", HERE):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import cocotb  # noqa: E402

from tb import (BOOST, N_BITS, PWRUP_WAIT, SETTINGS_RESET, TB, TRAIN_TIMEOUT,  # noqa: E402
                ZQ_TIMEOUT)


def _config():
    path = os.environ.get("VEPOD_MISMATCH_GROUPS")
    if not path:
        raise RuntimeError("VEPOD_MISMATCH_GROUPS is not set")
    cfg = json.loads(pathlib.Path(path).read_text())
    groups = cfg["groups"]
    if not groups or any(len(g) != N_BITS for g in groups):
        raise RuntimeError(f"{path}: every training run needs {N_BITS} bits")
    return cfg


CONFIG = _config()
_BASE = {}


def _base():
    """LoopModel.from_figures on the corner's figures and the samples' figures, built once."""
    if "m" not in _BASE:
        from vepod.model.figures import BlockFigures
        from vepod.model.loop import LoopModel
        fg = BlockFigures.from_json(CONFIG["figures"])
        m = LoopModel.from_figures(fg)
        if m.boost != int(CONFIG["boost"]):
            raise RuntimeError(f"the loop model trains at boost {m.boost}, the bench measured "
                               f"the samples' CTLEs at {CONFIG['boost']}")
        _BASE["m"] = m
        _BASE["fig"] = {}
    return _BASE["m"]


def _sample(seed, rx):
    """One sample's model, a vepod.mismatch.SampleModel (built once a seed)."""
    from vepod import mismatch as mm
    base = _base()
    if seed not in _BASE["fig"]:
        _BASE["fig"][seed] = mm.sample_figures(base.fg, base.boost, mm.SampleRx.from_json(rx))
    return _BASE["fig"][seed]


@cocotb.test()
@cocotb.parametrize(group=list(range(len(CONFIG["groups"]))))
async def train_group(dut, group):
    from vepod import mismatch as mm
    bits = CONFIG["groups"][group]
    base = _base()
    model = mm.SampleLoop(base, [_sample(int(b["seed"]), b["rx"]) for b in bits])
    tb = TB(dut, model)
    await tb.start()
    limit = (SETTINGS_RESET[PWRUP_WAIT] + 2 * SETTINGS_RESET[ZQ_TIMEOUT]
             + SETTINGS_RESET[TRAIN_TIMEOUT] + 64)
    done = await tb.wait_done(limit)
    st = await tb.status()
    found = [await tb.bit_results(k) for k in range(N_BITS)]
    for k, r in enumerate(found):
        r["seed"] = bits[k]["seed"]
        if r["result"] == 2:
            r["model_centre_e"] = model.centre_trim(k, 0, r["vref"], r["strobe"])
            r["model_centre_o"] = model.centre_trim(k, 1, r["vref"], r["strobe"])
    res = {"group": group, "status": st, "boost": await tb.read(BOOST), "bits": found,
           "reset_to_done": done}
    out = pathlib.Path(CONFIG["out"]) / f"group_{group}.json"
    out.write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    dut._log.info(f"training run {group}: status {st}, reset to done {done} word clocks")
