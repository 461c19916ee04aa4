"""Build vepod_ctrl under Verilator for cocotb and run the logic's cocotb tests.

build(build_dir)               Verilator build of rtl/ with cocotb's VPI (reused while the
                               sources and the harness are unchanged)
run_cases(build_dir, ...)      runs benches/logic/logic_cases.py; returns the cases and failures
run_loops(figures_json_path, out_json_path, build_dir, oracle="model") -> dict
                               ZQ calibration and the training of all 8 bits, from reset to done,
                               on LoopModel.from_figures(that file); writes what the logic found
                               (benches/logic/loops_case.py says what) to out_json_path
The cocotb runs write their log to a file in their folder, so that a command bench's standard
output keeps only its figures. Anything that could not run raises HarnessError.

Cores: the Verilator build's make runs one job (MAX_PARALLEL_BUILD_JOBS = 1); a simulation is one
thread.
"""
from __future__ import annotations

import hashlib
import json
import os
import pathlib
import shutil
import sys
import xml.etree.ElementTree as ET

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for p in (ROOT, ROOT / "tests", HERE):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

# leaves first: every module of vepod_ctrl's hierarchy, one a file
# (the training engine's package first: Verilator and Icarus need a package before its users)
RTL = ["vref_train_pkg", "prbs7", "gear16to8", "prbs7_chk", "run_track", "edge_bisect", "trim_mid",
       "zq_cal", "vref_train_bit", "vref_train", "seq", "regs", "slice_mode", "vepod_ctrl"]
TOP = "vepod_ctrl"
CASES = ["registers", "checker", "zq", "zq_directions", "zq_offset", "zq_trim_reach",
         "zq_trim_timeout", "training", "offset_bits", "open_zq", "bit_held_at_0",
         "train_timeout", "slice_mode"]


class HarnessError(RuntimeError):
    """The logic could not be built or its cases could not run."""


def sources():
    out = [ROOT / "rtl" / f"{m}.sv" for m in RTL]
    missing = [str(p) for p in out if not p.is_file()]
    if missing:
        raise HarnessError(f"RTL missing: {missing}")
    return out


def _digest():
    h = hashlib.sha256()
    for p in sources() + [HERE / "harness.py"]:
        h.update(p.read_bytes())
    return h.hexdigest()


def _runner():
    if shutil.which("verilator") is None:
        raise HarnessError("verilator is not on PATH")
    try:
        from cocotb_tools import runner as R
    except ImportError as e:
        raise HarnessError(f"cocotb is not installed: {e}") from e
    R.MAX_PARALLEL_BUILD_JOBS = 1
    return R.get_runner("verilator")


def build(build_dir):
    """Verilator build of vepod_ctrl into build_dir; reused when the sources are unchanged."""
    build_dir = pathlib.Path(build_dir).resolve()
    stamp = build_dir / "sources.sha256"
    digest = _digest()
    runner = _runner()
    if stamp.is_file() and stamp.read_text() == digest and (build_dir / TOP).is_file():
        runner.build_dir = build_dir        # reuse: test() needs only the folder
        return runner
    build_dir.mkdir(parents=True, exist_ok=True)
    if stamp.exists():
        stamp.unlink()
    try:
        runner.build(sources=[str(p) for p in sources()], hdl_toplevel=TOP,
                     build_dir=str(build_dir), timescale=("1ps", "1ps"),
                     build_args=["-Wall", "-Wno-fatal"],
                     log_file=str(build_dir / "build.log"))
    except (RuntimeError, SystemExit) as e:
        raise HarnessError(f"Verilator build failed ({e}); see {build_dir / 'build.log'}") from e
    if not (build_dir / TOP).is_file():
        raise HarnessError(f"the build left no {TOP} executable in {build_dir}")
    stamp.write_text(digest)
    return runner


def _results(xml_path):
    """(names run, names failed) from cocotb's results file."""
    xml_path = pathlib.Path(xml_path)
    if not xml_path.is_file():
        raise HarnessError(f"no results file {xml_path}: the simulation did not finish")
    try:
        root = ET.parse(xml_path).getroot()
    except ET.ParseError as e:
        raise HarnessError(f"results file {xml_path} unreadable: {e}") from e
    run, failed = [], []
    for tc in root.iter("testcase"):
        name = tc.get("name")
        if not name:
            raise HarnessError(f"a test case without a name in {xml_path}")
        run.append(name)
        if tc.find("failure") is not None or tc.find("error") is not None:
            failed.append(name)
    return run, failed


def _test(runner, build_dir, module, test_dir, env, testcase=None):
    test_dir = pathlib.Path(test_dir).resolve()
    test_dir.mkdir(parents=True, exist_ok=True)
    xml_path = test_dir / "results.xml"
    if xml_path.exists():
        xml_path.unlink()
    # one thread for numpy's BLAS in the simulation's Python (the bench's core budget)
    # and a fixed seed for cocotb's own random module (it draws one from the clock otherwise)
    env = {"OMP_NUM_THREADS": 1, "OPENBLAS_NUM_THREADS": 1, "MKL_NUM_THREADS": 1,
           "COCOTB_RANDOM_SEED": 1, **env}
    for k, v in env.items():
        os.environ[k] = str(v)
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                    build_dir=str(build_dir),
                    test_dir=str(test_dir), results_xml=str(xml_path), testcase=testcase,
                    timescale=("1ps", "1ps"), log_file=str(test_dir / "sim.log"),
                    extra_env={k: str(v) for k, v in env.items()})
    except (RuntimeError, SystemExit) as e:
        raise HarnessError(f"the simulation of {module} stopped ({e}); see "
                           f"{test_dir / 'sim.log'}") from e
    return _results(xml_path)


def run_cases(build_dir, test_dir, model="loop", figures=None, cases=None):
    """All cases (or the named ones). Returns (names run, names failed, figures by case)."""
    runner = build(build_dir)
    out = pathlib.Path(test_dir).resolve() / "figures"
    if out.exists():
        shutil.rmtree(out)
    env = {"VEPOD_LOGIC_MODEL": model, "VEPOD_LOGIC_OUT": out}
    if figures is not None:
        env["VEPOD_LOGIC_FIGURES"] = pathlib.Path(figures).resolve()
    want = list(cases) if cases else CASES
    run, failed = _test(runner, pathlib.Path(build_dir).resolve(), "logic_cases", test_dir, env,
                        testcase=want if cases else None)
    short = [n.split(".")[-1] for n in run]
    missing = [c for c in want if c not in short]
    if missing:
        raise HarnessError(f"cases that did not run: {missing}")
    if (out / "model_error.txt").is_file():
        raise HarnessError("the model could not be made in the simulation: "
                           + (out / "model_error.txt").read_text().strip().splitlines()[0])
    figs = {}
    if out.is_dir():
        for p in sorted(out.glob("*.json")):
            figs[p.stem] = json.loads(p.read_text())
    return short, [n.split(".")[-1] for n in failed], figs


def run_loops(figures_json_path, out_json_path, build_dir, model="loop", oracle="model"):
    """ZQ calibration and training of all 8 bits from reset to done on the loop model made from
    the block figures in figures_json_path; writes and returns what the logic found. oracle
    "phase_free" runs it on models.PhaseFree of that model (loops_case.py)."""
    if oracle not in ("model", "phase_free"):
        raise HarnessError(f"oracle must be 'model' or 'phase_free', not {oracle!r}")
    figures_json_path = pathlib.Path(figures_json_path).resolve()
    out_json_path = pathlib.Path(out_json_path).resolve()
    if model == "loop" and not figures_json_path.is_file():
        raise HarnessError(f"no block figures at {figures_json_path}")
    runner = build(build_dir)
    if out_json_path.exists():
        out_json_path.unlink()
    test_dir = out_json_path.parent / (out_json_path.stem + "_sim")
    env = {"VEPOD_LOGIC_MODEL": model, "VEPOD_LOGIC_FIGURES": figures_json_path,
           "VEPOD_LOOPS_OUT": out_json_path, "VEPOD_LOGIC_ORACLE": oracle}
    run, failed = _test(runner, pathlib.Path(build_dir).resolve(), "loops_case", test_dir, env)
    if not run:
        raise HarnessError("the loops case did not run")
    if failed:
        raise HarnessError(f"the loops case failed; see {test_dir / 'sim.log'}")
    if not out_json_path.is_file():
        raise HarnessError(f"the loops case wrote no {out_json_path}")
    return json.loads(out_json_path.read_text())
