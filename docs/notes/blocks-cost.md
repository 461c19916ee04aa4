# The blocks bench's cost: where its CPU time goes, what was cut, and what is left

The blocks bench (benches/blocks/blocks.py) runs at every corner in the blocks and lane benches
and again in the sign-off's fault checks, so its CPU time is paid up to 12 times in one CI run.
Every figure here is from the transistor schematic (no layout) or from the model built from it
(the model_* figures); every run is named below. The aim was about 600 CPU s a corner with no
circuit changed and no measurement eased; it was not reached (see "Why 600 s is not reached").

A second round (2026-12-20, "Second round" below) made the bench print each task's CPU seconds and
ended the long decks' runs where the bench stops reading; every printed figure and every number of
the figures file stayed the same at tt, ss and ff. The aim of that round, 400 CPU s a corner, was
not reached either ("Why 400 s is not reached").

## How the cost was measured

CPU seconds of each ngspice run were taken with a wrapper around ngspice on PATH, for these runs
only (`/usr/bin/time -f "%U %S %e"`, appended to cpu_s.txt in each deck's folder; not part of the
project); blocks_cpu_s is the bench's own figure (all its child processes: ngspice, the Verilator
build, the cocotb run). The machine was shared with other work; the same deck's CPU time moved by
up to 25 % with the load (dly_sweep.sp at tt: 280 s on the quiet machine, 315 s and 338 s later).
So the before and after figures below come from runs side by side on the same machine at the same
time, one core each (taskset -c 6 and -c 7, one deck at a time): the committed decks and
blocks.py (a copy of the tree with those files as committed, outside the project) against this tree.
The single-deck comparisons ("scratch runs", "hand runs") are copies of a deck, changed as said,
run through vepod/bench.py's run_text in scratch folders outside the project at the corner named, 2026-12-19
between 20:40 and 22:30 UTC, with the ngspice `rusage` figures (time points, Newton iterations)
where iterations are quoted.

Runs (all `benches/blocks/blocks.py --corner C --run DIR`, 2026-12-19, transistor schematic):

| run (folder) | tree | corner | started (UTC) | cores |
|---|---|---|---|---|
| tt0 (build/runs/blockscost-tt0) | committed | tt | 20:13 | 6 and 7, two workers, quiet machine |
| ss0, ff0 (build/runs/blockscost-ss0, -ff0) | committed | ss, ff | 20:24, 20:37 | 6 and 7, scratch decks beside them |
| old-tt (a copy of the committed tree outside the project) and tt2 (build/runs/blockscost-tt2) | committed, this | tt | 21:44, side by side | 7, 6 |
| old-ss (the same copy) and ss2 (build/runs/blockscost-ss2) | committed, this | ss | 22:05, side by side | 7 (with another job's ngspice on it), 6 |
| old-ff (the same copy) and ff2 (build/runs/blockscost-ff2) | committed, this | ff | 22:30, 22:29, side by side | 7, 6 (the tests ran on both for 2 minutes) |
| tt3 (build/runs/blockscost-tt3) | this | tt | 22:50 | 6 and 7, two workers, machine less loaded than at 21:44 |

The decks' names below are their run folders: zq_sweep and zq_check are benches/zq_cmp.sp's sweep
and check modes, the others their deck's name.

## CPU seconds by deck, tt

| deck | before, quiet (tt0) | before, side by side (old-tt) | after, side by side (tt2) |
|---|---|---|---|
| dly_sweep | 280.2 | 315.3 | 283.0 |
| model_tx_prbs | 158.5 | 175.2 | 168.3 |
| slicer_trim | 105.6 | 124.5 | 63.3 |
| zq_sweep | 107.7 | 123.9 | 105.5 |
| model_tx | 59.5 | 83.2 | 86.6 |
| vref_dc | 57.9 | 63.3 | 11.2 |
| driver_ron | 36.9 | 45.6 | 30.1 |
| slicer_aperture | 15.4 | 15.9 | 16.8 |
| ctle_dc | 12.9 | 14.8 | 14.8 |
| zq_check | 8.8 | 11.0 | 9.3 |
| driver_at_code | 7.5 | 8.3 | 8.5 |
| ctle_ac | 5.0 | 4.9 | 2.3 |
| all ngspice runs | 855.9 | 986.0 | 799.6 |

blocks_cpu_s: 938.2 (tt0), 1078.8 (old-tt), 888.0 (tt2): 17.7 % less, side by side. Deck by deck
the side-by-side runs still differ by about 5 % where little changed (model_tx.sp, only its
.save: 83.2 s against 86.6 s); the cuts' own comparisons are in the next section. The Verilator
build of the logic is about 67 CPU s of it and the cocotb run of the loops about 13 s (a separate
timing of benches/logic/harness.py's build and run_loops, tt0's figures); both are unchanged.
Wall time at tt on two cores (blocks_wall_s): 548.9 s before (tt0, quiet machine), 485.0 s after
(tt3, on a busier machine: its dly_sweep.sp took 323.7 CPU s against tt0's 280.2 s), with
893.1 CPU s (blocks_cpu_s).

## CPU seconds by deck, ss and ff

ss0 and ff0 ran with scratch decks beside them on the same two cores, and the side-by-side pairs
at ff overlapped a run of the tests (two minutes on both cores), so these are rougher than tt's:
the same deck in the two before runs differs by up to 20 % (slicer_trim.sp at ff: 103.8 s against
87.1 s).

| deck | ss before (ss0) | ss before, side by side (old-ss) | ss after (ss2) | ff before (ff0) | ff before, side by side (old-ff) | ff after (ff2) |
|---|---|---|---|---|---|---|
| dly_sweep | 291.8 | 319.8 | 296.1 | 349.9 | 379.0 | 358.8 |
| model_tx_prbs | 140.3 | 167.9 | 149.3 | 186.1 | 181.2 | 190.9 |
| zq_sweep | 99.1 | 126.6 | 100.8 | 114.4 | 122.9 | 111.4 |
| slicer_trim | 105.2 | 116.0 | 51.3 | 103.8 | 87.1 | 65.8 |
| model_tx | 75.2 | 74.2 | 73.5 | 71.7 | 90.4 | 80.2 |
| vref_dc | 27.3 | 30.5 | 8.6 | 58.0 | 51.0 | 7.3 |
| driver_ron | 45.7 | 43.3 | 27.7 | 45.8 | 51.8 | 35.7 |
| slicer_aperture | 14.2 | 11.5 | 15.3 | 15.5 | 12.0 | 14.0 |
| ctle_dc | 13.1 | 10.6 | 13.2 | 9.8 | 14.4 | 13.7 |
| zq_check | 9.1 | 8.9 | 8.5 | 10.1 | 12.2 | 6.4 |
| driver_at_code | 7.4 | 7.8 | 7.0 | 8.3 | 6.3 | 5.1 |
| ctle_ac | 5.1 | 3.9 | 2.1 | 3.7 | 4.6 | 2.3 |
| all ngspice runs | 833.5 | 921.1 | 753.5 | 977.1 | 1013.1 | 891.7 |

blocks_cpu_s: ss 905.6 (ss0), 1003.1 (old-ss), 834.8 (ss2): 16.8 % less side by side; ff 1070.5
(ff0), 1080.0 (old-ff), 972.2 (ff2): 10.0 % less side by side.

## What was cut

- **benches/slicer_trim.sp, the trip point search: 46 % fewer transients, the same trip points.**
  The deck halved [-128, +128] mV ten times for each of its 17 codes (170 transients of 205 ps).
  It now checks both ends of a cell of that same grid around a prediction (the previous codes'
  line; for the positive codes, the mirror of the negative code's trip point, since the trim is
  nearly odd) and halves inside it, which ends in the cell the ten halvings end in whenever a
  trial decides "above" for every input above the threshold, the bisection's own premise. A
  prediction more than two cells off gives way to the plain ten halvings. 92 transients at tt, 94
  at ss and ff; all 17 trip points equal the plain bisection's at each corner (hand runs at the
  bench's common modes, and tt2, ss2 and ff2). tests/test_slicer_trim_search.py runs the deck's
  own control block on a comparator of known threshold.
- **benches/vref_dc.sp, each operating point by source stepping (gminsteps=0): a fifth of the
  CPU time.** Dynamic gmin stepping took about 500 Newton iterations a code (32928 for the 65
  points at tt; at one code it failed and true gmin and source stepping followed); source
  stepping about 60 (3893 tt, 3961 ss, 3894 ff), with no singular matrix at any code or corner.
  vref moved by at most 1.4 uV (tt 1.1, ss 1.4, ff 0.9 uV), the 64 ratios by at most 2.2e-6;
  INL, DNL and the transfer error (deck figures) by under 0.0003 LSB, the operating point's own
  tolerance (docs/notes/vref-pmos-tree-convergence.md: 1 uV).
- **benches/ctle_ac.sp, source stepping too: 5.3 s to 2.3 s at tt**, every printed figure the same
  to its digits, the responses written for the model within 2e-5 of their value. It also ran
  with the planted CTLE fault (tests/faults/ctle_boost_decode_inverter.patch, on a copy of the
  tree) at tt, ss and ff: code 0 boosts 7.03, 6.62 and 6.60 dB, so that fault's row still fails.
  benches/ctle_dc.sp was tried the same way: 14.6 s to 13.7 s, its input offsets (about 0.2 uV)
  moved by 2 nV; not taken (it was worth a second).
- **benches/driver_ron.sp, 300 ps code slots instead of 500 ps: 37 s to about 28 s** (quiet-machine
  scale). Every reading equal to the printed digits at tt, ss and ff; settle_ohm (the largest
  change of a reading over its last 100 ps) 2.5 / 2.0 / 3.0 micro-ohm, under the 5 micro-ohm the
  header promised (it was under 0.1 micro-ohm with 500 ps). 250 ps slots gave 13 micro-ohm at tt.
- **benches/dly_sweep.sp, the DQS's first edge at 10 ps instead of 40 ps**, the run's end and the
  current windows 30 ps earlier with it: nothing moves before the first edge, so 3 % of each run
  was waiting. Every delay, skew, duty, swing and current agreed to 0.001 ps and to the printed
  digits (all 32 codes: at tt with both at a 3 ps step, scratch runs; and tt2, ss2, ff2 against
  tt0, ss0, ff0, where the largest difference was 0.001 ps).
- **.save of only the vectors each deck reads** (dly_sweep.sp, model_tx.sp, model_tx_prbs.sp,
  zq_cmp.sp, driver_ron.sp, slicer_trim.sp): the same time points, so the same figures to the
  last digit (checked: model_tx's tx_pad.txt byte for byte, dly_sweep at codes 0, 16 and 31,
  zq_cmp's check mode at tt), about 5 % less CPU in the long decks (214 s to 202 s for one tx
  run, 31.8 s to 30.1 s for three strobe codes, side by side).
- **benches/blocks/blocks.py, the schedule.** The decks run on a small dependency-aware pool
  (run_tasks): the task with the longest chain of work after it starts first (the strobe sweep,
  then the driver sweep, which the two tx decks and the ZQ sweep wait for), and the logic's
  Verilator build is made among the decks, in this run's folder (any folder of that name left by
  an earlier run is removed first, so nothing of another run is used), so that the loops start as
  soon as the figures are in; the two checks at the codes found run side by side. This changes
  wall time, not CPU time. tests/test_blocks_parts.py tests the pool and the tx run-class reading,
  which moved into a function of its own (run_class_delays) without change.

## What was tried and not taken

- **A 3 ps internal step in dly_sweep.sp** (all 32 codes, tt, ss and ff, scratch runs): the delays
  moved by +0.5 to +0.9 ps (under 0.5 %), but strobe_step_max_ps by +0.060 ps at tt, +0.066 at ss
  and +0.121 at ff (1.6 %, 1.6 %, 3.5 %), strobe_step_min_ps by up to +0.066 ps (2.6 % at ff) and
  the even/odd skews by up to 0.29 ps: beyond 0.5 % and beyond the deck's own 1 ps against 2 ps
  resolution (0.04 ps on the steps). The step is what the deck's time is: 586 time points in a
  1 ns run at 2 ps, every one at the largest step, 3.4 Newton iterations each.
- **Letting the truncation error set dly_sweep's step** (trtol 1 or 0.3, largest step 10 ps):
  runs failed or moved the delays by 8 ps.
- **Other ngspice options on dly_sweep** (code 16, tt): abstol 1e-10, vntol 1e-5 or 1e-4, reltol
  3e-3, gminfactor 100, gminsteps 2 to 8, method gear, KLU: at most 7 % fewer iterations (vntol
  1e-4 with abstol 1e-9), most none; KLU printed a singular matrix; gear moved the delay by 1 ps.
  Source stepping for its operating point took 592 iterations against gmin stepping's 388; the
  codes set by `alter` without `reset` (the operating point starting from the last run's end)
  took more, not fewer.
- **A 3 or 4 ps step in model_tx.sp** (tt): 20 % and 29 % fewer iterations, but the 20-80 % rise
  time moved by 0.22 and 0.18 ps (0.8 %, 0.7 %), the step's shape by 0.009 and 0.017 of its height.
- **One tx run for both streams**: model_tx.sp's long runs, then the lane's PRBS bytes from their
  byte 1 (16.92 ns and one operating point against 6.9 + 13.17 ns and two; about 15 % less tx
  CPU). The long-run figures were the same to every digit; the PRBS part's delays by run class
  moved by -0.06 to +0.02 ps (within that deck's own resolution), and that moved bit 5's odd trim
  from 7 to 8 in the logic's training at tt (build/runs/blockscost-tt1, 21:25, the bench with
  that deck; then the logic alone on tt0's figures with only those delays swapped in: the
  rising ones alone do it). Not taken: every printed figure should stay.
- **A 50 ps quiet-part step in zq_cmp.sp** (tt, mode 0): 5 % less CPU, every sense voltage and
  decision the same, but the deck's own figures moved at the uV level (the smallest margin, at
  u = 15, 9.3 to 9.5 uV, where the pad stands 9 uV from mid): not worth the risk to the decisions.

## Why 600 s is not reached, and what is left

Nearly all of the time is device evaluation (about 92 % of a dly_sweep run is matrix load):
BSIM-CMG through OSDI costs about 11 us a device a Newton iteration on this machine and has no
bypass, and the long decks run at their largest step almost everywhere. After the cuts, at tt
(tt2, side by side): dly_sweep.sp 283 s, the two tx decks 255 s, zq_cmp.sp 115 s, slicer_trim.sp
63 s, the Verilator build about 67 s and the loops about 13 s; the rest about 90 s.

- dly_sweep.sp: 32 codes x (1 ns at 2 ps, an operating point by gmin stepping of about 16 % of
  it); half of its 330 devices are the two slicers that load the clocks. Its length is set by its
  own measurements: the 3rd DQS edge (for the delay) and four whole cycles of supply current at
  every code (0.345 to 0.97 ns). Codes sharing one run (a code change while the DQS runs) would
  still need those four cycles per code, so it would save nothing unless the currents were read
  over fewer cycles or at fewer codes, which would ease a measurement; not done.
- The tx decks: at 2 ps (their 1 ps against 2 ps comparison), and with every printed figure to
  stay, only the .save cut applies.
- The Verilator build (about 67 s, 7 %): benches/logic/harness.py is not this bench's file; its
  compiler flags were not tried.
- bit 5's odd trim moving on a 0.03 to 0.06 ps change of the tx delays by run class says that the
  logic's training on the model sits on a tie there; worth a look by whoever owns the model
  (vepod/model) or the training (rtl/), not changed here.

## The figures before and after

Every `name = value` line that blocks.py printed, before (tt0, ss0, ff0) and after (tt2, ss2,
ff2), in printed order; blocks_wall_s and blocks_cpu_s are the runs' own costs. The tolerance
used for each kind of figure: the spec rows and legs (ron_*, odt_*, ctle_*, strobe_*) within
0.5 %; the codes (code_*, bitN_*, zq_*) equal; the model figures (timing_margin_ui, model_*)
within 0.5 %. At tt every printed figure is equal to its printed digits. At ss and ff the block
figures and codes are equal; the model figures timing_margin_ui, model_eye_worst_ui and
model_bounce_* differ, because benches/lane/lane.toml (the lane's run sizes, which the model
reads: tail_bits 32 to 20) was changed in the working tree by other work at 22:11, during ss2;
with the committed lane.toml (the copy of the committed tree) the ss2 and ff2 figures files give
timing_margin_ui 0.404085 (ss, against 0.40409) and 0.711105 (ff, against 0.711107),
model_eye_worst_ui 0.70965 (ss, against 0.709651), and every other model figure equal to its
printed digits (blocks.py's model calls on those files, with the committed vepod and lane files).
tail_bits alone does it: with the working tree's lane.toml and tail_bits set back to 32,
model_bounce_tx_vssq_mv at ff is 96.3544 mV again (149.351 mV with 20). tt3 (22:50, this tree,
with that lane.toml) printed the same codes and block figures as tt0, but model_bounce_tx_vssq_mv
639.681 mV (92.1017 before) and timing_margin_ui 0.574986 (0.591737); its figures files, with
the committed files, give 92.1017 mV and 0.591735. The table's tt after column is tt2's.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ron_pd_ohm | 38.9559 | 38.9559 | 39.3036 | 39.3036 | 39.5093 | 39.5093 |
| ron_pu_ohm | 40.0124 | 40.0124 | 39.9213 | 39.9213 | 39.6695 | 39.6695 |
| odt_ohm | 60.0179 | 60.0179 | 59.8762 | 59.8762 | 59.5039 | 59.5039 |
| ctle_boost_code0_db | 0.56597 | 0.56597 | 0.754633 | 0.754633 | 0.368036 | 0.368036 |
| ctle_boost_code1_db | 2.3821 | 2.3821 | 2.2535 | 2.2535 | 2.35991 | 2.35991 |
| ctle_boost_code2_db | 4.82986 | 4.82986 | 4.41372 | 4.41372 | 4.80428 | 4.80428 |
| ctle_boost_code3_db | 7.1365 | 7.1365 | 6.74092 | 6.74092 | 6.6699 | 6.6699 |
| ctle_dc_gain_db | -4.14256 | -4.14256 | -4.6935 | -4.6935 | -3.76924 | -3.76924 |
| ctle_dc_gain_db | -4.08756 | -4.08756 | -4.64199 | -4.64199 | -3.71307 | -3.71307 |
| ctle_dc_gain_db | -4.08684 | -4.08685 | -4.6413 | -4.6413 | -3.71235 | -3.71235 |
| ctle_dc_gain_db | -4.08663 | -4.08663 | -4.64108 | -4.64108 | -3.71213 | -3.71213 |
| strobe_range_ps | 101.328 | 101.328 | 113.83 | 113.83 | 97.081 | 97.081 |
| strobe_step_max_ps | 3.6228 | 3.6228 | 4.1622 | 4.1622 | 3.4817 | 3.4817 |
| strobe_step_min_ps | 2.7932 | 2.7932 | 2.5827 | 2.5827 | 2.4932 | 2.4932 |
| timing_margin_ui | 0.591737 | 0.591735 | 0.40409 | 0.404138 | 0.711107 | 0.710551 |
| vref_train_us | 1.78375 | 1.78375 | 1.8625 | 1.8625 | 1.795 | 1.795 |
| status_error | 0 | 0 | 0 | 0 | 0 | 0 |
| status_code | 0 | 0 | 0 | 0 | 0 | 0 |
| code_u | 15 | 15 | 24 | 24 | 9 | 9 |
| code_w | 16 | 16 | 25 | 25 | 9 | 9 |
| code_boost | 3 | 3 | 3 | 3 | 3 | 3 |
| code_vref | 32 | 32 | 35 | 35 | 33 | 33 |
| code_trim_e | 3 | 3 | 3 | 3 | 3 | 3 |
| code_trim_o | 3 | 3 | 2 | 2 | 3 | 3 |
| code_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit0_vref | 32 | 32 | 35 | 35 | 33 | 33 |
| bit0_trim_e | 3 | 3 | 3 | 3 | 3 | 3 |
| bit0_trim_o | 3 | 3 | 2 | 2 | 3 | 3 |
| bit0_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit1_vref | 31 | 31 | 33 | 33 | 31 | 31 |
| bit1_trim_e | -2 | -2 | -1 | -1 | 0 | 0 |
| bit1_trim_o | 1 | 1 | 2 | 2 | 2 | 2 |
| bit1_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit2_vref | 32 | 32 | 36 | 36 | 33 | 33 |
| bit2_trim_e | 3 | 3 | -1 | -1 | 3 | 3 |
| bit2_trim_o | 6 | 6 | 3 | 3 | 5 | 5 |
| bit2_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit3_vref | 32 | 32 | 35 | 35 | 33 | 33 |
| bit3_trim_e | 2 | 2 | 0 | 0 | 2 | 2 |
| bit3_trim_o | 3 | 3 | 2 | 2 | 3 | 3 |
| bit3_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit4_vref | 31 | 31 | 35 | 35 | 32 | 32 |
| bit4_trim_e | 3 | 3 | 2 | 2 | 3 | 3 |
| bit4_trim_o | 0 | 0 | -2 | -2 | 0 | 0 |
| bit4_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit5_vref | 33 | 33 | 37 | 37 | 34 | 34 |
| bit5_trim_e | 5 | 5 | 5 | 5 | 5 | 5 |
| bit5_trim_o | 7 | 7 | 7 | 7 | 7 | 7 |
| bit5_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit6_vref | 31 | 31 | 35 | 35 | 33 | 33 |
| bit6_trim_e | 2 | 2 | 0 | 0 | 1 | 1 |
| bit6_trim_o | 4 | 4 | 2 | 2 | 2 | 2 |
| bit6_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit7_vref | 32 | 32 | 37 | 37 | 35 | 35 |
| bit7_trim_e | 8 | 8 | 4 | 4 | 4 | 4 |
| bit7_trim_o | 6 | 6 | 2 | 2 | 3 | 3 |
| bit7_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| ron_pd_v20 | 38.4174 | 38.4174 | 38.2902 | 38.2902 | 39.2166 | 39.2166 |
| ron_pd_v50 | 38.9559 | 38.9559 | 39.3036 | 39.3036 | 39.5093 | 39.5093 |
| ron_pd_v80 | 39.9595 | 39.9595 | 41.3238 | 41.3238 | 40.0365 | 40.0365 |
| ron_pu_v20 | 40.5206 | 40.5206 | 41.0955 | 41.0955 | 39.9158 | 39.9158 |
| ron_pu_v50 | 40.0124 | 40.0124 | 39.9213 | 39.9213 | 39.6695 | 39.6695 |
| ron_pu_v80 | 39.6704 | 39.6704 | 39.167 | 39.167 | 39.4993 | 39.4993 |
| odt_v20 | 60.7805 | 60.7805 | 61.6399 | 61.6399 | 59.8736 | 59.8736 |
| odt_v50 | 60.0179 | 60.0179 | 59.8762 | 59.8762 | 59.5039 | 59.5039 |
| odt_v80 | 59.5035 | 59.5035 | 58.7354 | 58.7354 | 59.2479 | 59.2479 |
| zq_cmp_pu_at_u | 1 | 1 | 1 | 1 | 1 | 1 |
| zq_cmp_pu_at_u_beyond | 0 | 0 | 0 | 0 | 0 | 0 |
| zq_cmp_pd_at_w | 0 | 0 | 0 | 0 | 0 | 0 |
| zq_cmp_pd_at_w_beyond | 1 | 1 | 1 | 1 | 1 | 1 |
| model_zq_cmp_pu_at_u | 1 | 1 | 1 | 1 | 1 | 1 |
| model_zq_cmp_pu_at_u_beyond | 0 | 0 | 0 | 0 | 0 | 0 |
| model_zq_cmp_pd_at_w | 0 | 0 | 0 | 0 | 0 | 0 |
| model_zq_cmp_pd_at_w_beyond | 1 | 1 | 1 | 1 | 1 | 1 |
| zq_u_beyond | 14 | 14 | 23 | 23 | 8 | 8 |
| zq_w_beyond | 15 | 15 | 24 | 24 | 8 | 8 |
| zq_nearest40_u | 15 | 15 | 24 | 24 | 9 | 9 |
| zq_nearest40_w | 15 | 15 | 24 | 24 | 9 | 9 |
| ctle_dc_compress_db | -0.587796 | -0.587796 | -0.875008 | -0.875008 | -0.595273 | -0.595273 |
| ctle_dc_compress_db | -0.593147 | -0.593147 | -0.88084 | -0.88084 | -0.600344 | -0.600344 |
| ctle_dc_compress_db | -0.593146 | -0.593146 | -0.880831 | -0.880831 | -0.600357 | -0.600357 |
| ctle_dc_compress_db | -0.593129 | -0.593129 | -0.88081 | -0.88081 | -0.60035 | -0.60035 |
| model_eye_worst_mv | 201.434 | 201.434 | 160.777 | 160.777 | 182.521 | 182.429 |
| model_eye_worst_ui | 0.79565 | 0.79565 | 0.709651 | 0.709703 | 0.895469 | 0.894915 |
| model_best_strobe | 19 | 19 | 19 | 19 | 9 | 9 |
| model_bounce_tx_vssq_mv | 92.1017 | 92.1017 | 87.5162 | 91.2009 | 96.3544 | 149.351 |
| model_bounce_tx_vddq_mv | 87.2155 | 87.2155 | 82.8476 | 86.8161 | 91.2453 | 142.748 |
| model_bounce_rx_vddq_mv | 19.588 | 19.588 | 18.6327 | 18.6326 | 20.5497 | 20.5501 |
| model_bounce_rx_vssq_mv | 20.2368 | 20.2368 | 19.2181 | 19.2181 | 21.2562 | 21.2562 |
| model_vref_pp_mv | 39.0826 | 39.0826 | 36.8407 | 36.8406 | 40.5208 | 40.5213 |
| blocks_wall_s | 548.9 | 904.3 | 719.1 | 988.2 | 1025.5 | 1016.3 |
| blocks_cpu_s | 938.2 | 888 | 905.6 | 834.8 | 1070.5 | 972.2 |

The figures file handed to the model (figures.json) against the before runs': at tt, ss and ff
the CTLE's AC response within 1.8e-5 of its value (source stepping in ctle_ac.sp) and
ctle_dc_gain_db within 1e-5 dB, vref_frac within 3.7e-6 (vref_dc.sp), the strobe delays within
0.001 ps and strobe_skew_s within 0.0001 ps (dly_sweep.sp's earlier DQS start), everything else
(the legs, the ZQ sense voltages, the slicer, the tx figures) equal.

## The committed figure files

The figure files that the logic bench and the mismatch bench read (tests/cases/model/figures_tt.json,
benches/mismatch/figures/*.json) were made by the decks before these changes and are kept: made
again from the changed decks (`blocks.py --figures-only` at tt, ss and ff, 2026-12-19 23:09 to
23:15 UTC, transistor schematic), every number in them moved by at most 1.7e-5 of itself (tt,
the CTLE's AC response), 1.0e-5 (ss) and 9.6e-6 (ff).

## Second round (2026-12-20): each task's CPU time, and runs that end where the bench stops reading

Every figure in this section is from the transistor schematic (no layout) or from the model built
from it (model_*, timing_margin_ui, vref_train_us), from the runs named here.

### How it was measured

The bench now prints blocks_task_<task>_cpu_s for each of its tasks (strobe: dly_sweep.sp; driver:
driver_ron.sp; tx: model_tx.sp; tx_prbs: model_tx_prbs.sp; zq: zq_cmp.sp's sweep; ctle: ctle_ac.sp
and ctle_dc.sp; slicer: slicer_trim.sp and slicer_aperture.sp; vref: vref_dc.sp; logic_build: the
logic's Verilator build; loops: the cocotb run of the loops; check_legs: driver_at_code.sp;
check_zq: zq_cmp.sp's check mode) and blocks_tasks_cpu_s, their sum, beside blocks_cpu_s. Each child
process is reaped with os.wait4 (vepod/bench.py, run_child), whose resource usage is that process's
and its waited-for children's alone, so decks that run side by side in threads are told apart; the
Verilator build runs in a child process of its own for that reason; the loops run alone, so they
are timed by the change of RUSAGE_CHILDREN over them. In every run below blocks_tasks_cpu_s equals
blocks_cpu_s to the printed 0.1 s, and each task's figure is within 0.08 s of the CPU time that
the wrapper around ngspice of the first round (`/usr/bin/time`, on PATH for these runs only) wrote.
The committed bench prints no task figures: its runs' figures per task are the wrapper's, and its
logic build and loops are blocks_cpu_s less all the ngspice runs.

Runs (all `benches/blocks/blocks.py --corner C --run build/runs/NAME`, transistor schematic):

| run (folder under build/runs) | tree | corner | UTC, 2026-12-20 | cores |
|---|---|---|---|---|
| before-tt, before-ss, before-ff | committed (38ad2b3, a copy outside the project) | tt, ss, ff | 19:11-19:17, 19:17-19:22, 19:22-19:28 | 6 and 7 (two workers) |
| a1-tt | this tree, before the last edit of dly_sweep.sp's checks (no effect on any run) | tt | 19:35-19:38 | 5, 6 and 7 |
| b2-tt and a2-tt | committed (the same copy), this tree (13ed4cb, a copy outside the project) | tt | 19:45-19:55, 19:45-19:54, side by side | 5, 6 (one worker each) |
| b2-ss and a2-ss | the same | ss | 19:55-20:05, 19:55-20:03, side by side | 5, 6 |
| b2-ff and a2-ff | the same | ff | 20:05-20:15, 20:05-20:14, side by side | 5, 6 |

The machine (8 virtual cores) was shared with other work (a synthesis run, other ngspice runs) on
cores these runs used too, and a deck that did not change took up to a third more or less CPU time
in one run of a side-by-side pair than in the other (zq_cmp.sp's sweep at ss: 94.1 s committed,
70.0 s this tree; ctle at tt: 7.8 s against 12.1 s), and from one pair to the next (the strobe
sweep at ff took 256.6 s committed in b2-ff against 181.8 s in before-ff, the same deck). So the
decks that changed are also compared by their Newton iterations, which the load does not move:
each deck of both trees run on its own at each corner with `rusage totiter` added (scratch runs
through vepod/bench.py's run_text outside the project, 2026-12-20 20:17-20:40 UTC, cores 5 to 7,
at the codes and common modes of b2-*).

### CPU seconds by task

| task | tt before (b2) | tt after (a2) | ss before (b2) | ss after (a2) | ff before (b2) | ff after (a2) |
|---|---|---|---|---|---|---|
| strobe | 174.7 | 135.8 | 164.3 | 132.6 | 256.6 | 190.0 |
| driver | 15.1 | 15.3 | 17.7 | 17.5 | 19.3 | 20.6 |
| tx | 47.3 | 45.2 | 49.8 | 44.1 | 50.1 | 34.9 |
| tx_prbs | 95.3 | 88.6 | 117.1 | 104.0 | 109.8 | 116.4 |
| zq | 64.6 | 63.7 | 94.1 | 70.0 | 69.7 | 67.1 |
| ctle | 7.8 | 12.1 | 11.9 | 9.9 | 8.7 | 9.3 |
| slicer | 45.6 | 33.7 | 58.6 | 52.2 | 46.8 | 35.5 |
| vref | 6.1 | 7.6 | 6.5 | 5.5 | 6.8 | 5.5 |
| logic_build | (with the loops) 61.8 | 43.6 | (with the loops) 58.1 | 54.9 | (with the loops) 54.8 | 44.5 |
| loops | | 10.9 | | 11.2 | | 10.0 |
| check_legs | 18.1 | 10.3 | 11.1 | 10.5 | 9.6 | 12.6 |
| check_zq | 5.6 | 7.0 | 4.8 | 6.0 | 4.9 | 6.4 |
| blocks_cpu_s | 541.9 | 473.8 | 594.0 | 518.3 | 637.1 | 552.7 |

Side by side the bench took 12.6 % (tt), 12.7 % (ss) and 13.2 % (ff) less CPU time. The first
runs of the committed tree, on a less loaded machine, took 605.4 s (before-tt), 574.1 s (before-ss)
and 550.6 s (before-ff); a1-tt, this tree on a quiet machine, 443.8 s (strobe 127.7, tx_prbs 88.7,
zq 62.5, logic_build 44.2, tx 33.8, slicer 28.6, driver 17.5, check_legs 10.8, loops 10.6, ctle 9.2,
check_zq 5.2, vref 4.9).

Newton iterations of the decks that changed (the runs of all 32 strobe codes summed, operating
points included):

| deck | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| dly_sweep.sp | 76445 | 58137 (-24.0 %) | 71266 | 59777 (-16.1 %) | 79462 | 56393 (-29.0 %) |
| model_tx.sp | 12978 | 10193 (-21.5 %) | 12673 | 9871 (-22.1 %) | 12874 | 10001 (-22.3 %) |
| model_tx_prbs.sp | 27656 | 26257 (-5.1 %) | 26489 | 25161 (-5.0 %) | 27970 | 26541 (-5.1 %) |
| slicer_trim.sp | 59345 (92 trials) | 37429 (58) | 62254 (94) | 39076 (59) | 59682 (94) | 38712 (61) |

Weighted by each deck's CPU time in the b2 runs these give 13 % less at tt, the measured saving.

### What was cut (every figure the same)

- **benches/dly_sweep.sp, a bench mode (readall = 0).** The bench reads every code's delay, the
  even/odd skew at code 16 and the count of lost edges; the supply currents, duty cycles, swings
  and the skews at the other codes are not used by it (no figure of the bench or of the figures
  file rests on them). So each code's run ends 30 ps after the 3rd clk_e edge that the previous
  code's delay predicts (the first code and code 16 run the full 0.97 ns), and a run ended early
  is checked, by counting clk_e's rising crossings on the waveform before any meas, to hold three;
  otherwise that code runs again in full (strobe_runs_full_count: 0 at tt, ss and ff). Up to its
  last step a run has the same time points as the full one, so the readings are the same: at tt,
  codes 14 to 17 with both modes, each delay equal to the 7 digits that ngspice's meas gives; in
  a2-tt, a2-ss, a2-ff every delay and the skew equal b2's to the printed digits. The runs average
  0.66 ns at tt instead of 0.97 ns, but each code's operating point (about 450 Newton iterations
  of gmin stepping, as long as 0.26 ns of the transient) is unchanged, hence 16 to 29 % fewer
  iterations. Every edge time now starts at -1 before its meas and is checked (a failed meas keeps
  an old value), and blocks.py fails the bench on a lost strobe edge, which it did not check before.
- **benches/model_tx.sp and model_tx_prbs.sp, the same bench mode.** model_tx.sp runs to 5.3 ns
  instead of 6.9 ns (the falling edge's incident level, the last time read, is near 5.0 ns;
  tx_lo_settled_v, at 6.89 ns, is not read): tx_pad.txt equal in every row to 5.3 ns at tt, ss and
  ff. model_tx_prbs.sp runs to 12.52 ns instead of 13.17 ns (the run classes are read from the
  edges before 12.5 ns; the pad's extremes, a deck figure, are not read): tx_prbs.txt equal to
  12.518 ns, only the last two 1 ps samples differ (the run's last step is cut to its end). Every
  run-class delay and every other tx figure in figures.json equal. blocks.py now fails when
  tx_pad.txt does not hold the rising step that it reads (np.interp would hold the end value) or
  tx_prbs.txt ends inside the edge window.
- **benches/slicer_trim.sp, the trip point search.** A bracket around each code's prediction
  whose ends are checked and which moves by widths that double (w, 2w, 4w) when an end decides the
  other way, then is halved; predictions from the parabola through the three codes before (codes
  -12 .. 0, 0.5 mV brackets) and, for the positive codes, the mirrored cell of the code of opposite
  sign (one grid step, so that an exact mirror takes two trials). Under the plain bisection's own
  premise (a trial decides above for every input above the threshold) it ends in the same cell;
  58, 59 and 61 trials against 92, 94 and 94, all 17 trip points equal at each corner. The trial
  counts were chosen with the committed runs' trip points (a count of each strategy's trials on
  them, not a simulation) before the deck was changed.

### Tried or weighed, and not taken

- **Several strobe codes in one transient**, the code changed while the DQS runs: not run. Each
  code's edge needs the line to hold that code while it passes (its delay is 204 to 471 ps, two
  to three DQS cycles), so a code needs about four cycles (0.63 ns) against the 0.66 ns average of
  a run ended early, and what is saved is the operating points (about a fifth). But the delay
  then follows another code's history, not the operating point's: the 3rd and 5th edges after the
  start already differ by up to 0.14 ps (the deck's header), three times the 0.014 ps that 0.5 %
  of strobe_step_min_ps allows, and a code change moves the MOS capacitors' source nodes, which
  follow only through their 1 Mohm bleed resistors.
- **The operating point from the previous code's state** (alter of the code sources with no
  reset, and the direct Newton step allowed, tt, code 16 after code 15): dynamic gmin stepping ran
  again and took 489 iterations, as from zero, with the same delay to 7 digits. The operating
  point stays at about 450 iterations a code (scratch runs outside the project, 19:33 UTC).
- **A shorter run-in for model_tx_prbs.sp** (its data two bytes earlier, 24 reset zeros before
  the PRBS instead of 40, and the run 1.25 ns shorter; tt, a scratch run outside the project at
  19:29 UTC, against before-tt's): the run-class delays moved by up to 0.40 ps (rising, 5+ bits)
  and 0.06 ps (falling). The tx remembers its start for
  longer than 1.9 ns (the pad's low level creeps by 2 mV from 2.3 to 6.9 ns in model_tx.sp), and a
  0.03 ps change of these delays has moved a trim code before: not taken.
- **driver_ron.sp as one DC sweep** of a swept code source (B sources for the bits, each point
  checked to set its code; scratch runs outside the project, 19:32 to 19:43 UTC, against the
  before-* runs' readings): 2.5 CPU s at tt against 15.1 to 19.0 s for the transient in the runs
  above, no singular-matrix warning at tt, ss or ff, the same codes nearest 40 ohm (15/15,
  24/24, 9/9), but every reading within 5.2e-5 (tt), 8.2e-5 (ss), 2.6e-5 (ff) of the transient's,
  not equal (tt, code 16: 38.9540 against 38.9559 ohm). The transient is settled (with 1.2 ns
  code slots, codes 0 to 17 at tt, all 54 readings equal those with 300 ps to the printed
  digits), so the difference is not settling; most likely the transient keeps what the sweep's
  history leaves on nodes that no DC path holds (not traced). Not taken:
  the model's tables would no longer match driver_at_code.sp's readings (the same transient
  method, the specification's rows) nor the committed tables that scripts/zq_sweep.py writes from
  this deck (docs/sweeps), for about 3 % of the bench.
- **The Verilator build at -O0** (OPT_FAST, OPT_SLOW and OPT_GLOBAL given to make, scratch build
  outside the project, 19:46 UTC): 31.7 CPU s against 47.1 s for the same build as committed
  (19:20 UTC, not side by side), the loops 11.0 s against 11.1 s, and the same codes and status
  on a1-tt's figures. The build is benches/logic/harness.py's, not this bench's; not changed
  here.
- **slicer_aperture.sp's falling search from the rising one's result** (the two agree at every
  corner: 4.92187, 6.48437, 3.51562 ps): 7 of its 21 transients, about 3 s; not done.

### Why 400 s is not reached

After this round, on the loaded machine of the side-by-side runs: the strobe sweep 133 to 190 s
(a quarter of it the 32 operating points), the two tx decks 133 to 151 s (their runs fixed by the
edges read and by the run-in of reset zeros they need), the ZQ sweep 64 to 70 s (its decisions' 2 ps breakpoints,
docs/notes/zq-bench-timestep.md), the Verilator build and the loops 55 to 66 s, the slicer 34 to
52 s, and about 50 s for the rest: 474 to 553 s a corner (444 s on a quiet machine, a1-tt). What
was left out above would take about 35 s more (the DC sweep for the legs, the build at -O0, the
aperture's search, a 15 ps end margin for the strobe runs). 400 s would need more off what is left
of the strobe sweep's runs (its operating points, which no setting tried here or in the first round
made cheaper) or of the tx decks' runs (a shorter run-in moved the delays by 0.4 ps), or changes
in files that are not this bench's (the build).

### The figures before and after

Tolerances: the specification's block rows and the legs (ron_*, odt_*, ctle_*, strobe_*) within
0.5 %; the codes the logic found and every count and decision (code_*, bitN_*, status_*, zq_*,
model_zq_*, model_best_strobe) equal; the model's figures (timing_margin_ui, vref_train_us,
model_*) within 0.5 %. The largest difference of every kind at every corner is zero: every figure
that blocks.py printed in a2-tt, a2-ss and a2-ff equals the one in b2-tt, b2-ss and b2-ff (and in
before-tt, before-ss and before-ff) to its printed digits, and the figures files handed to the
model (figures.json, 4400 numbers each) are equal number for number, so no code moved. In printed
order (the runs' cost figures are in the tables above):

| figure | tt before (b2-tt) | tt after (a2-tt) | ss before (b2-ss) | ss after (a2-ss) | ff before (b2-ff) | ff after (a2-ff) |
|---|---|---|---|---|---|---|
| ron_pd_ohm | 38.9559 | 38.9559 | 39.3036 | 39.3036 | 39.5093 | 39.5093 |
| ron_pu_ohm | 40.0124 | 40.0124 | 39.9213 | 39.9213 | 39.6695 | 39.6695 |
| odt_ohm | 60.0179 | 60.0179 | 59.8762 | 59.8762 | 59.5039 | 59.5039 |
| odt_drv_ohm | 60.0183 | 60.0183 | 59.874 | 59.874 | 59.5041 | 59.5041 |
| ctle_boost_code0_db | 0.56597 | 0.56597 | 0.754633 | 0.754633 | 0.368036 | 0.368036 |
| ctle_boost_code1_db | 2.3821 | 2.3821 | 2.2535 | 2.2535 | 2.35991 | 2.35991 |
| ctle_boost_code2_db | 4.82986 | 4.82986 | 4.41372 | 4.41372 | 4.80428 | 4.80428 |
| ctle_boost_code3_db | 7.1365 | 7.1365 | 6.74092 | 6.74092 | 6.6699 | 6.6699 |
| ctle_dc_gain_db | -4.14256 | -4.14256 | -4.6935 | -4.6935 | -3.76924 | -3.76924 |
| ctle_dc_gain_db | -4.08756 | -4.08756 | -4.64199 | -4.64199 | -3.71307 | -3.71307 |
| ctle_dc_gain_db | -4.08685 | -4.08685 | -4.6413 | -4.6413 | -3.71235 | -3.71235 |
| ctle_dc_gain_db | -4.08663 | -4.08663 | -4.64108 | -4.64108 | -3.71213 | -3.71213 |
| strobe_range_ps | 101.328 | 101.328 | 113.83 | 113.83 | 97.081 | 97.081 |
| strobe_step_max_ps | 3.6228 | 3.6228 | 4.1622 | 4.1622 | 3.4817 | 3.4817 |
| strobe_step_min_ps | 2.7932 | 2.7932 | 2.5827 | 2.5827 | 2.4932 | 2.4932 |
| timing_margin_ui | 0.596838 | 0.596838 | 0.400604 | 0.400604 | 0.708498 | 0.708498 |
| vref_train_us | 1.8025 | 1.8025 | 1.8775 | 1.8775 | 1.795 | 1.795 |
| status_error | 0 | 0 | 0 | 0 | 0 | 0 |
| status_code | 0 | 0 | 0 | 0 | 0 | 0 |
| code_u | 15 | 15 | 24 | 24 | 9 | 9 |
| code_w | 16 | 16 | 25 | 25 | 9 | 9 |
| code_boost | 3 | 3 | 3 | 3 | 3 | 3 |
| code_vref | 32 | 32 | 35 | 35 | 33 | 33 |
| code_trim_e | 4 | 4 | 2 | 2 | 3 | 3 |
| code_trim_o | 4 | 4 | 2 | 2 | 3 | 3 |
| code_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit0_vref | 32 | 32 | 35 | 35 | 33 | 33 |
| bit0_trim_e | 4 | 4 | 2 | 2 | 3 | 3 |
| bit0_trim_o | 4 | 4 | 2 | 2 | 3 | 3 |
| bit0_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit1_vref | 31 | 31 | 33 | 33 | 31 | 31 |
| bit1_trim_e | -1 | -1 | -1 | -1 | 0 | 0 |
| bit1_trim_o | 1 | 1 | 3 | 3 | 2 | 2 |
| bit1_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit2_vref | 32 | 32 | 36 | 36 | 33 | 33 |
| bit2_trim_e | 3 | 3 | 0 | 0 | 3 | 3 |
| bit2_trim_o | 6 | 6 | 3 | 3 | 5 | 5 |
| bit2_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit3_vref | 32 | 32 | 35 | 35 | 33 | 33 |
| bit3_trim_e | 2 | 2 | 0 | 0 | 2 | 2 |
| bit3_trim_o | 3 | 3 | 2 | 2 | 3 | 3 |
| bit3_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit4_vref | 31 | 31 | 35 | 35 | 32 | 32 |
| bit4_trim_e | 3 | 3 | 2 | 2 | 3 | 3 |
| bit4_trim_o | 0 | 0 | -2 | -2 | 0 | 0 |
| bit4_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit5_vref | 33 | 33 | 37 | 37 | 34 | 34 |
| bit5_trim_e | 6 | 6 | 5 | 5 | 5 | 5 |
| bit5_trim_o | 8 | 8 | 7 | 7 | 7 | 7 |
| bit5_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit6_vref | 31 | 31 | 36 | 36 | 33 | 33 |
| bit6_trim_e | 2 | 2 | -2 | -2 | 1 | 1 |
| bit6_trim_o | 4 | 4 | 0 | 0 | 2 | 2 |
| bit6_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| bit7_vref | 33 | 33 | 37 | 37 | 35 | 35 |
| bit7_trim_e | 7 | 7 | 5 | 5 | 4 | 4 |
| bit7_trim_o | 5 | 5 | 2 | 2 | 3 | 3 |
| bit7_strobe | 19 | 19 | 19 | 19 | 11 | 11 |
| ron_pd_v20 | 38.4174 | 38.4174 | 38.2902 | 38.2902 | 39.2166 | 39.2166 |
| ron_pd_v50 | 38.9559 | 38.9559 | 39.3036 | 39.3036 | 39.5093 | 39.5093 |
| ron_pd_v80 | 39.9595 | 39.9595 | 41.3238 | 41.3238 | 40.0365 | 40.0365 |
| ron_pu_v20 | 40.5206 | 40.5206 | 41.0955 | 41.0955 | 39.9158 | 39.9158 |
| ron_pu_v50 | 40.0124 | 40.0124 | 39.9213 | 39.9213 | 39.6695 | 39.6695 |
| ron_pu_v80 | 39.6704 | 39.6704 | 39.167 | 39.167 | 39.4993 | 39.4993 |
| odt_v20 | 60.7805 | 60.7805 | 61.6399 | 61.6399 | 59.8736 | 59.8736 |
| odt_v50 | 60.0179 | 60.0179 | 59.8762 | 59.8762 | 59.5039 | 59.5039 |
| odt_v80 | 59.5035 | 59.5035 | 58.7354 | 58.7354 | 59.2479 | 59.2479 |
| odt_drv_v20 | 60.7803 | 60.7803 | 61.636 | 61.636 | 59.8735 | 59.8735 |
| odt_drv_v50 | 60.0183 | 60.0183 | 59.874 | 59.874 | 59.5041 | 59.5041 |
| odt_drv_v80 | 59.5033 | 59.5033 | 58.7329 | 58.7329 | 59.2486 | 59.2486 |
| zq_cmp_pu_at_u | 1 | 1 | 1 | 1 | 1 | 1 |
| zq_cmp_pu_at_u_beyond | 0 | 0 | 0 | 0 | 0 | 0 |
| zq_cmp_pd_at_w | 0 | 0 | 0 | 0 | 0 | 0 |
| zq_cmp_pd_at_w_beyond | 1 | 1 | 1 | 1 | 1 | 1 |
| model_zq_cmp_pu_at_u | 1 | 1 | 1 | 1 | 1 | 1 |
| model_zq_cmp_pu_at_u_beyond | 0 | 0 | 0 | 0 | 0 | 0 |
| model_zq_cmp_pd_at_w | 0 | 0 | 0 | 0 | 0 | 0 |
| model_zq_cmp_pd_at_w_beyond | 1 | 1 | 1 | 1 | 1 | 1 |
| zq_u_beyond | 14 | 14 | 23 | 23 | 8 | 8 |
| zq_w_beyond | 15 | 15 | 24 | 24 | 8 | 8 |
| zq_nearest40_u | 15 | 15 | 24 | 24 | 9 | 9 |
| zq_nearest40_w | 15 | 15 | 24 | 24 | 9 | 9 |
| ctle_dc_compress_db | -0.587796 | -0.587796 | -0.875008 | -0.875008 | -0.595273 | -0.595273 |
| ctle_dc_compress_db | -0.593147 | -0.593147 | -0.88084 | -0.88084 | -0.600344 | -0.600344 |
| ctle_dc_compress_db | -0.593146 | -0.593146 | -0.880831 | -0.880831 | -0.600357 | -0.600357 |
| ctle_dc_compress_db | -0.593129 | -0.593129 | -0.88081 | -0.88081 | -0.60035 | -0.60035 |
| model_eye_worst_mv | 203.208 | 203.208 | 160.378 | 160.378 | 182.496 | 182.496 |
| model_eye_worst_ui | 0.792741 | 0.792741 | 0.709153 | 0.709153 | 0.894566 | 0.894566 |
| model_best_strobe | 19 | 19 | 19 | 19 | 10 | 10 |
| model_bounce_tx_vssq_mv | 92.1117 | 92.1117 | 87.5218 | 87.5218 | 96.3593 | 96.3593 |
| model_bounce_tx_vddq_mv | 87.2245 | 87.2245 | 82.8512 | 82.8512 | 91.2494 | 91.2494 |
| model_bounce_rx_vddq_mv | 19.5886 | 19.5886 | 18.6336 | 18.6336 | 20.5501 | 20.5501 |
| model_bounce_rx_vssq_mv | 20.2367 | 20.2367 | 19.2181 | 19.2181 | 21.2562 | 21.2562 |
| model_vref_pp_mv | 39.096 | 39.096 | 36.8367 | 36.8367 | 40.5382 | 40.5382 |
