# Logic bench: traps met while building the cocotb and Icarus benches

- Icarus 13 stops on a packed-array parameter ("sorry: packed array parameters are not supported
  yet"), which Verilator takes. vepod_ctrl's generator seeds are one flat 56-bit localparam,
  sliced with `[7*k+:7]`.
- Icarus rejects a variable index into a packed two-dimensional input port in always_comb
  (`train_reason_i[first_k]`: "not allowed in a constant expression"); seq.sv picks the first
  failing bit's fields inside the loop instead. It also wants an explicit cast for an enum
  assigned from a ?: of two enum constants; an if/else needs none.
- cocotb 2.1's runner (cocotb_tools.runner) copies os.environ over the test's extra_env, so a
  variable set in the calling shell wins; harness.py sets its variables in os.environ too. The
  runner's PYTHONPATH is the caller's sys.path, and the simulation runs in its test folder, so
  every entry put on sys.path must be absolute. Its Verilator build runs make with up to 4 jobs:
  harness.py sets MAX_PARALLEL_BUILD_JOBS = 1.
- The simulation's exit with no results file (a Python import error in the test module) reaches
  the caller only as a missing results.xml: harness.py raises then, never counts zero cases.
- The loop model's LoopModel.from_figures took 174 s, then 203 s (profiled: scipy's gmres in the
  lane's strobe phases) while the machine's load was above 20 and numpy's BLAS ran its own
  threads; with OMP_NUM_THREADS = OPENBLAS_NUM_THREADS = 1 in the simulation, the whole bench on
  the idealised figures ran in 90 s. One model is built a process (benches/logic/models.py): the
  open-ZQ case reuses its lane, which is all that from_figures(open_zq=True) changes.
- The loop model raises on an empty tx_bits: the adapter gives a zero word until the serialisers
  have sent a whole word.
- chk_tb first printed the checker's word-error flag one word late (it sampled the flag after the
  edge that took the next word); it now samples it at the falling edge before, while the checker
  still holds the word of the row.
