# The blocks bench's cost: where its CPU time goes, what was cut, and why it is still above 600 s

The blocks bench (benches/blocks/blocks.py) runs at every corner in the blocks and lane benches
and again in the sign-off's fault checks, so its CPU time is paid up to 12 times in one CI run.
Every figure here is from the transistor schematic (no layout) or from the model built from it
(the model_* figures); every run is named below. The aim was about 600 CPU s a corner with no
circuit changed and no measurement eased; it was not reached (see "Why 600 s is not reached").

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
