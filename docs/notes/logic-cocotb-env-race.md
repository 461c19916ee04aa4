# Two cocotb runs in one process mix their settings

Met in the logic bench's known-answer runs (benches/logic/logic.py), by hand on 2026-12-20 at
about 19:44 UTC: the run for ff on the model as it is found 1,760 word clocks to done, which is
the phase-free oracle's figure at ff, and wrote its file into the phase-free run's folder, so the
bench stopped with "the loops case wrote no .../ff_model/loops.json".

Cause: benches/logic/harness.py hands a run's settings (the model, the figures file, the oracle,
the output file) to the simulation through the environment, and cocotb 2.1's runner builds the
simulation's environment from os.environ after its extra_env, so os.environ wins. Runs started
from threads of one process share os.environ and take one another's settings.

Fix: the known-answer runs are processes of their own (ProcessPoolExecutor, in logic.py and
benches/logic/known_answers.py), and each run's output is checked to name the oracle and the
figures file it was asked for, so a mixed run fails instead of being compared. The recorded
answers (tests/cases/logic/known_answers.json) came from threads with one Verilator build each;
each of their six files names the oracle and figures it used and each pair appears once, and
they were made again with the process-based generator on the same logic (see
docs/notes/logic-byte-engine.md for that check).
