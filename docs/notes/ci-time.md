# CI's time: what it costs, and what would cut it

CI (`.ci/run`) runs `make test`, then `signoff run signoff/vepod.toml` whole: its spec check
(every bench at every corner it applies to) and then its fault check (each planted fault's own
run of the benches that its row needs). The specification's aim is 30 minutes; CI's limit is 120
minutes, on a machine of 2 cores as on one of 8.

## What the runs took

The CI run of eb4cb6b (2026-12-20, 8 cores, `-j 12`, every bench at the same priority) did not
finish: the spec check reached 5,400 s with the flow bench stopped by its own 90-minute time-out,
beside eleven simulation runs, and the fault check was cut by CI's 120 minutes.

In the runs since, the simulation benches run at nice 10 (signoff/vepod.toml), so the flow's
threads come first and the simulations take what it leaves idle. A clean-clone run of 45fa65a (`bash .ci/run` with an empty HOME, started 10:30:56 UTC on 8 cores) gave, from the
run's own logs:

| part | CPU s | wall |
|---|---|---|
| make test (423 cases, RTL lint) | | about 2 min |
| lane, tt / ss / ff (the blocks and the lane deck) | 1,427 / 1,409 / 1,464 | ended 30 min into the spec check |
| blocks, tt / ss / ff | 888 / 874 / 907 | ended 19 min in |
| mismatch, tt / ss / ff | 448 / 445 / 464 | ended 16 min in |
| flow (detailed router alone: 12,907 CPU s, 1,786 s) | 17,383 | 3,709 s, ended 63 min into the spec check |
| spec check in all (29 of 31 items passed) | about 25,800 | 3,799 s |
| fault check (three faults caught; the layout fault is planted at a release only) | about 7,000 | 1,328 s |
| CI in all (exit 0, `SIGNOFF OPEN`) | | 87 min (10:30:56 to 11:57:54 UTC) |

The run of e1a4b47 (12:11:51 UTC, the same benches) took 94 minutes: spec check 4,145 s, fault
check 1,419 s; its flow 4,042 s and 19,498 CPU s for the same routes (the router 14,903 CPU s).

So the simulations of the spec check cost about 8,400 CPU s and end within its first half hour;
the flow costs about twice as much again and sets the spec check's length: its steps up to the
router ran beside the simulations in about 28 minutes, as long as in the hand run of
docs/notes/flow-bring-up.md (section 6), and its detailed router ran alone on 8 threads.

## Two cores

On 2 cores CI cannot finish within 120 minutes: the spec check alone is about 25,000 CPU s
(12,900 s of wall time on two cores at best), and the fault check another 7,000. This is a miss
of the project's, on signoff/pending (ci_time), not a figure of the specification.

## Where the flow's time goes

The detailed router is about three quarters of the flow (12,907 of 17,383 CPU s in the CI run
above). Its six passes took 8.5, 9.9, 6.0, 2.7, 0.2 and 0.0 minutes (10,080, 1,255, 746, 24, 1
and 0 violations left): the first three, which go over the whole design, are nearly all of it,
so its cost follows the design's size; the first pass's violations were about 10,000 at 35 % and
at 45 % utilisation alike (docs/notes/flow-bring-up.md). The OpenROAD flow scripts' published base metrics
for their asap7 ibex design give 20,374 cells at synthesis and 4,743 CPU s of detailed routing:
about 0.23 CPU s a cell, against 0.37 here for 35,283 cells.

Where the cells are (Yosys's generic synthesis of each module alone, `synth -top MODULE`, run by hand
on 2026-12-20; cells before mapping to the kit's library; the flattened vepod_ctrl has 28,714):

| module | cells | instances |
|---|---|---|
| vref_train_bit, its own logic | 2,568 | 8 |
| run_track | 161 | 16 (two a bit) |
| edge_bisect | 193 | 16 (two a bit) |
| prbs7_chk | 388 | 8 |
| regs | 4,073 | 1 |
| seq | 743 | 1 |
| zq_cal | 451 | 1 |

The eight bits' trainers hold about four fifths of the logic, and most of each is its own
sequencing: a 16-bit wait counter and its compares, the phase and position registers, the trial
and settle logic and the next-state multiplexers, the same in all eight bits, which run the same
algorithm from the same start.

## What would cut it (not tried)

- One sequencer for the byte: the eight bits' sweeps run in step (one wait counter, one phase,
  one position, one trial schedule), and each bit keeps only what is its own: its two trackers,
  its two bisections, its windows and its codes. A bit whose early stop has come freezes its
  trackers while the others sweep on, so that each bit finds the same codes as now; the training
  takes the slowest bit's time in each step (vref_training_time, a stretch row at 1.80 to 1.86
  us against 2 us, would grow). A byte-wide training engine is commonly built so; by the table
  above it would leave about half of vepod_ctrl's cells, and the flow about half its time.
- With the flow at a fraction of its cost, the layout fault (a second run of the flow) could be
  planted in CI and not only at a release.

## The run on the byte's training engine

The clean-clone run of commit 16e767b (`bash .ci/run` with an empty HOME, CI=true, no standard
input, ../shared beside it; 2026-12-20, started 21:42:53 UTC, 8 cores): exit 0 in 4,186 s (70
minutes), `SIGNOFF OPEN`, `make test` 505 passed, spec check 29 of 31 items in 2,848 s (the same two
missed, both pending), fault check 3 of 3 in 1,203 s. CPU seconds from the run's own logs (each
bench's printed figure: flow_cpu_s, blocks_cpu_s, lane_cpu_s with the lane's blocks_blocks_cpu_s,
mismatch_cpu_s; the simulators and the flow, not the benches' own Python, which no figure counts;
the logic bench prints none, and about 190 CPU s is its hand-run figure on the same RTL):

| part | CPU s | wall |
|---|---|---|
| make test (505 cases, RTL lint) | | about 2 min |
| flow (the flow bench's flow_cpu_s and flow_wall_s) | 12,708 | 2,746 s, the spec check's longest bench |
| lane, tt / ss / ff (the blocks' work and the lane deck) | 1,334 / 1,325 / 1,363 | |
| blocks, tt / ss / ff | 702 / 722 / 707 | |
| mismatch, tt / ss / ff | 452 / 450 / 472 | |
| logic | about 190 | |
| spec check in all | about 20,400 | 2,848 s |
| fault check: the lanes' rerun under the DQ termination pasted twice, the blocks' rerun under the CTLE decode slip, the logic's under the boost register's slip | about 3,860 + 2,120 + 190 = 6,170 | 1,203 s |
| CI in all | about 26,600 | 4,186 s |

Against the runs of 45fa65a and e1a4b47 (87 and 94 minutes, about 32,800 CPU s): the flow fell from
17,383 to 12,708 CPU s and from 3,709 to 2,746 s (its aims, 20 minutes and 5,000 CPU s, missed), which brought the spec check from about 63 to 47
minutes; the simulations are as before. Beside the flow the blocks benches took about 700 CPU s
each, where the same bench took 474 at tt side by side on a quieter machine (docs/notes/blocks-cost.md,
second round): the machine's load moves a bench's CPU seconds by a third.

Why the flow fell less than its cells: vepod_ctrl went from 32,025 to 23,477 cells at the flow's
synthesis (docs/notes/logic-byte-engine.md) and the core from 11,804 to 9,458 um^2, and the detailed
router's first pass took 8 minutes on 8 threads in both (its violations 10,080 then, 5,716 now):
that pass goes over the whole die, so its time follows the area, which the flip-flops (3,682 of
them, the largest cells) hold. Its second pass took 8.1 minutes (9.9 before), then 2.6, 0.9 and
0.1 (6.0, 2.7, 0.2 and 0.0 before, six passes then and five now; the flow bench by hand, FLOW2 in
the datasheet, whose router ran as CI's).

On 2 cores: about 26,600 CPU s is more than 13,300 s of wall time at best, past CI's 120 minutes
(ci_time on the pending list). The aims (45 minutes on 8 cores, 14,000 CPU s) are missed; the layout
fault, a second run of the flow, stays planted at a release only.

What would cut it further, not tried: a smaller die (the engine's bank, 1,808 flip-flops, and its
pass registers, 452, are three fifths of the flip-flops; the 16-bit error counts of the checkers, which
the registers read, another 256), a router setting that spends less on the first pass, and the
blocks bench's 400 CPU s a corner (docs/notes/blocks-cost.md says what was left there).

## The run after the review's mends

The clean-clone run of commit 6e5c087 (the same set-up, 2026-12-20, started 23:06:41 UTC, 8
cores): exit 0 in 3,454 s (58 minutes), `SIGNOFF OPEN`, `make test` 516 passed, spec check 29 of
31 in 2,384 s, fault check 3 of 3 in 970 s. Its RTL differs from 16e767b's by a redundant branch
of the bit's step, its post_cts.tcl by a duplicate sourcing of the SDC's helpers; its block, lane,
mismatch and logic figures are 16e767b's, its layout a little different (23,473 cells at
synthesis; router passes 6,236, 524, 238, 13, 0). CPU seconds by the same counts: the flow 10,559
(2,335 s; its detailed router 8,403 CPU s in 1,236 s), the lanes 1,152 / 1,133 / 1,164, the blocks
595 / 602 / 594, mismatch 372 / 377 / 402, the logic about 180; the spec check about 17,100; the
faults' reruns about 3,170 (lanes) + 1,755 (blocks) + 180 (logic) = 5,100; the whole run about
22,200. The same benches took about a sixth fewer CPU seconds than in the run of 16e767b, on the
same code: the machine was less loaded (the CPU seconds of one bench move with the load, as said
above), so the two runs bound what CI costs here, and neither meets the aims.

## The run on the DDR5-range vref DAC and the search whose probes move

The clean-clone run of commit 1811b5e (the same set-up, 2026-12-21, started 03:03:41 UTC, 8 cores,
the machine beside it running one flow by hand on 2 cores for its first 6 minutes): exit 0 in 4,162 s
(69 minutes), `SIGNOFF OPEN`, `make test` 560 passed, spec check 29 of 31 in 2,693 s, fault check
3 of 3 in 1,348 s. CPU seconds by the benches' own counts:

- the flow: 11,442 (2,586 s; its detailed router 8,964 CPU s in 1,314 s). The search's state took
  the cells at synthesis from 23,473 to 25,456 and the core from 9,422 to 10,219 um^2.
- the lanes: 1,241 / 1,214 / 1,275 (each the blocks' work, 629 to 642, and its deck, 572 to 646).
- the blocks: 639 / 644 / 638. Its vref task went from about 8 to 42 CPU s: 128 codes, 283
  transistors.
- mismatch: 697 / 658 / 697, against 372 / 377 / 402. The new measurement's far-pad deck (223 to
  230) and eye decks (37 to 48) are most of the rise: the far pad runs at a 1 ps step, since 2 ps
  moved an eye's centre by up to 3 mV against a row of 12.
- the logic: about 180.

That is about 19,300 for the spec check. The faults' reruns took about 4,320 (lanes) + 2,270
(blocks) + 180 (logic) = 6,770, so the whole run took about 26,100. The run misses the aims of
45 minutes and 14,000 CPU s by more than before, and 2 cores cannot carry it in 120 minutes.
What would cut it stands as in the section above. On this change's part, a far pad shared with
the blocks bench's tx_prbs deck (the same transmitter and channel) was not tried.

A second clean-clone run, of commit 39acb20 (the same code, with this run's docs; 2026-12-21, started
04:19:40 UTC, 8 cores), took 5,257 s (88 minutes): its spec check 3,631 s and its fault check
1,457 s. It gave every figure of the run of 1811b5e, the flow's slacks included. For its first 17
minutes it shared the machine with two mismatch runs and a logic run by hand (the training note's
attempts 5 and 6), which shows how CI's time moves with the load beside it.

## The run on the worst case that bounds, the byte's worst switching and dq_slice

`.ci/run` on a clean clone of 41a9de3 (2026-12-21, started 09:10:18 UTC, 8 cores, empty HOME),
beside a release run of the same commit for its first hour (09:10 to 10:11 UTC, stopped
unfinished then to leave the machine to CI): exit 0 at 10:31:58 UTC, 4,900 s (82 minutes);
`make test` 663 passed in 185 s; spec check 29 of 31 in 3,510 s; fault check 3 of 3 in 1,140 s;
`SIGNOFF OPEN`. By the benches' own counts about 26,900 CPU s: flow 12,252 (3,067 s, beside the
release run's own flow for most of it; 11,442 in the run of 1811b5e), lanes 1,347 / 1,360 / 1,384
(each its blocks' 748 / 751 / 744 and its deck's 599 / 609 / 640), blocks 753 / 751 / 755,
mismatch 758 / 743 / 764, the logic about 180, the faults' reruns about 5,800 (three lanes of
1,225 / 1,204 / 1,251, three blocks runs of 640 / 655 / 646, the logic).

What this change added, by part:
- The blocks bench's slice check (benches/dq_slice_modes.sp at the codes found, beside the legs'
  and the ZQ block's checks): 24.6 / 23.8 / 21.9 CPU s at tt / ss / ff, in each of the twelve
  blocks runs of a CI run (about 280 CPU s).
- The model's worst case over 256 UI, its budget over three neighbours' patterns and the bathtub on
  it: the blocks bench's model figures took 4.2 / 4.0 / 4.2 CPU s and take 12.7 / 9.4 / 9.7 (one
  thread, by hand), about 100 CPU s over a CI run; the lane's choice of its neighbours' pattern
  (the same budget) a few CPU s a lane.
- `make test`: 560 to 663 cases, about 2 to about 3 minutes (the worst case's test at every boost
  code at every corner about 30 s of it).
- The lane deck on the worst neighbours' pattern costs what it did on their own phases (599 / 609 /
  640 CPU s against 607 / 571 / 645 in the run of 1811b5e, 2.37 / 2.23 / 2.52 a compared bit).
Not run in CI: make worst-patterns (five lane runs of 1,128 bits, 1,861 to 2,091 CPU s each).

## The run on the 7-bit trim, the search at one vref and the restructured step

`.ci/run` on a clean clone of f173bca (2026-12-21, started 21:40:55 UTC, 8 cores, empty HOME; a
by-hand model run of at most two ngspice processes beside it): exit 1 in 2,596 s (43 minutes);
`make test` 758 passed; spec check 31 of 31 in 1,737 s; fault check 2 of 3 in 727 s (the CTLE
decode fault uncaught at ss: the note "Loop model: a CTLE kernel too short for the slower boost
codes, and a fault left uncaught"). By the benches' own counts: the flow 6,657 CPU s (1,647 s);
the lanes 645 / 632 / 648 at tt / ss / ff (each its blocks' 327 and its deck's 318 / 305 / 319,
the operating point's probes included: one at tt and ff, three at ss); the blocks 328 / 327 / 329;
mismatch 654 / 621 / 608 (its far pad 314 / 307 / 310, its eye decks 21 / 20 / 21, the CTLE at
14 vref codes 28 / 28 / 28); the logic about 250. That is about 11,700 for the spec check. The
faults' reruns: three lanes of 688 / 660 / 696, three blocks runs of 327 / about 300 (stopped at
its loops) / 329, the logic about 250: about 3,250. About 14,950 CPU s in all.

Against the run of 41a9de3 (82 minutes, about 26,900 CPU s, beside a release run for its first
hour): the flow took 6,657 CPU s against 12,252 (1,647 s against 3,067; the engine's step and the die
changed between them, and which of the changes or the load set the difference was not measured),
the blocks bench 328 against 753, the
lane deck 318 against 599 (1.24 CPU s a compared bit against 2.34), the mismatch bench 654
against 758 with its far pad's run-in of 381 bits and its CTLE at 14 vref codes added. The blocks
and lane figures moved the most; how much of that was the release run beside the earlier one
(both runs' counts are CPU seconds, but a machine with every core busy runs each thread slower)
was not measured. The wall time, 43 minutes, is within the aim of 45 for 8 cores; the CPU
seconds, about 14,950, are past the 14,000 that 2 cores could carry in 120 minutes.

The next clean-clone run, of 9c6c000 (the loop model's CTLE kernel grown until its taps hold its
unit DC gain; 2026-12-21, started 22:30:52 UTC, 8 cores, empty HOME), shared the machine with
by-hand runs of the flow bench (4 cores) and a mismatch bench for most of its length: exit 0 in
3,314 s (55 minutes), `SIGNOFF PASS`; spec check 31 of 31 in 2,253 s, fault check 3 of 3 in 894
s. By the benches' own counts: the flow 6,890 CPU s (1,865 s); the lanes' decks 362 / 352 / 377
CPU s; the blocks 339 / 341 / 337; mismatch 703 / 670 / 669. The same benches took 3 to 16 % more
CPU seconds than in the run of f173bca on the same work, and the run 12 minutes more wall time;
the load beside it is the likely cause of both, not measured apart.

The run of 67750f0 (the same code as 9c6c000; 2026-12-22, started 00:10:35 UTC, 8 cores, empty
HOME, nothing run beside it): exit 0 in 2,605 s (43 minutes), `SIGNOFF PASS`; `make test` 759
passed in 124 s; spec check 31 of 31 in 1,649 s; fault check 3 of 3 in 796 s. By the benches' own
counts: the flow 6,867 CPU s (1,562 s); the lanes 741 / 707 / 731 (each its blocks' 375 to 377 and
its deck's 366 / 332 / 354); the blocks 377 / 374 / 374; mismatch 736 / 689 / 696. The spec
check's benches took about 12,540 CPU s, some 7 % more than in the run of f173bca on the same
work; with the faults' reruns (three lanes, three blocks runs and the logic again, estimated from the spec check's counts, not read from their own), about 16,000.

The boost's two sides (commit e5b6a06 and after; docs/notes/model-ctle-boost-sides.md) add one
deck to the blocks bench: ctle_runs.sp, the transistor CTLE at four codes driven by the model's
far pad, 22.8 / 22.3 / 23.6 CPU s at tt / ss / ff in the figures runs of 2026-12-22 02:39 UTC
(blocks --figures-only, the three corners side by side: the block decks 323.1 / 317.0 / 314.9 CPU
s with it, about 300 without), run after the other decks, so about 23 s of wall time a blocks run
too. The blocks bench's work runs up to 12 times a CI run (the blocks and lane benches at three
corners, and the faults' reruns): about 270 CPU s more a CI run. The model's worst
case, searched one bit at a time at its best phase, took 5.4 / 5.3 / 6.9 s at tt / ss / ff against
5.0 / 2.7 / 3.0 s (scratch script, 03:25 UTC), inside the benches' processes.

The clean-clone run of 8e18438 (the boost's two sides; 2026-12-22, started 03:36:25 UTC, 8 cores,
empty HOME, by-hand lanes, worst-pattern runs and tests beside it for part of it): exit 1 in
3,132 s (52 minutes); spec check 31 of 31 in 2,145 s, fault check 2 of 3 in 796 s. Its blocks
benches: 458.2 / 455.3 / 462.9 CPU s (tt / ss / ff, children only; the ctle_runs deck 24.8 / 24.3
/ 26.6 of it), against 377 / 374 / 374 in the run of 67750f0 on an idle machine: the deck, the load
beside it, or both. The run of 89f8d2b (the neighbours aligned, the budget over 19 runs of the
model's lane; started 04:51:10 UTC, two by-hand lanes beside it): exit 1 in 3,222 s (54 minutes);
spec check 31 of 31 in 1,938 s, fault check 2 of 3 in 1,009 s; blocks 414.6 / 408.0 / 410.7 CPU s
(children only); the lanes' decks 466.8 / 391.1 / 414.5 CPU s. The budget over the skews runs in
the bench's own process (not in those counts): a scratch timing beside that run, on a loaded
machine (load average 6 to 40), gave 21.8 s for the 3 aligned runs and 124.6 s for the 16 skewed
ones at tt; the blocks bench prints model_cpu_s (its process's own seconds on every model figure
at the codes found) from the commit after 89f8d2b, whose lane bench no longer computes the budget
in its own blocks run. The run of 6b362ee (started 05:53:35 UTC, 8 cores, empty HOME, nothing
beside it): spec check 31 of 31 in 2,000 s, fault check 3 of 3 items passed in 857 s (the boost-decode slip, the boost register out of reset and the DQ termination pasted twice, each caught; the layout fault is planted at a release only); exit 0 in 3,147 s (52 minutes); model_cpu_s 29.0 / 30.0 / 31.6
(tt / ss / ff), so the budget over the skews costs tens of seconds a blocks run, not hundreds;
blocks 450.3 / 453.5 / 463.5 CPU s (children), the flow 8,034 CPU s (1,840 s).


## The run on a dq_slice at each end and the slices' pads

The lane with a whole dq_slice at each end (docs/notes/lane-slice-both-ends.md) holds a second
transmit half and a second receive half, which switch nothing but add their devices to every
Newton iteration: the lane deck's ngspice CPU seconds in the clean-clone CI run of 6e2141c
(2026-12-22, started 11:09 UTC, 8 cores, empty HOME, nothing beside it) were 585.6 / 564.2 / 744.9
at tt / ss / ff, against 452.5 / 419.4 / 456.5 in that of b3d19aa (one instance's tx to another's
rx), some 570 CPU s more over the three lanes, and more again in the faults' lane reruns. The
blocks bench gained the pads' task (benches/slice_pad_c.sp, three operating points by gmin
stepping and 28 AC points each): 19.9 / 18.9 CPU s at ss / ff, but 150.7 at tt, where rx idle's
operating point fails without a shunt and is found again on the first shunt (the figures run at tt
by hand: 131.2; at ss and ff 16.7 and 17.3). Trying the lane's first shunt (10 Gohm) first would
save about 130 CPU s a blocks run at tt (its C moves by 0.0002 fF or less where both ran: the note
"The pads' capacitance deck: its operating point"); not done, since the figures would change in
their last digits. The blocks benches took 488.2 / 360.4 / 360.9 CPU s (children) against 450.3
/ 453.5 / 463.5 in the run of 6b362ee. The tests: 906 in 172 s (796 in 207 s in the run of
b3d19aa, on a machine then busier); tests/test_model_lane_worst.py takes about 71 CPU s with the
worst case's check at every corner and boost code (79 before). The flow: 1,399 s and 6,266 CPU s
(the logic with the MODE register and slice_mode; 8,034 CPU s in the run of 6b362ee, beside a
busier spec check). The logic bench gained the slice_mode case, a few seconds.

The run of 8addf5b (the same sources with the pending row under the sign-off's key; started
11:49:46 UTC, 8 cores, empty HOME, nothing beside it): exit 0 in 3,115 s (52 minutes); spec check
30 of 31 items in 1,940 s (logic_failures open), fault check 3 of 3 in 979 s. Against the run of
6b362ee (3,147 s: spec check 2,000 s, faults 857 s) the wall time did not grow: the spec check's
longest chain is still the flow (1,399 s here), and the lanes' extra CPU runs beside it; the fault
check, whose reruns hold a lane, grew by 122 s.

## The run on ZQ's trim search and the ZQ mismatch bench

The clean-clone run of 18e6917 (2026-12-23, started 01:59:03 UTC, 8 cores, empty HOME, nothing
beside it): exit 0 in 3,745 s (62 minutes); `make test` 1006 in 175 s; spec check 35 of 36 items
in 2,416 s (logic_failures open), fault check 3 of 3 in 1,128 s. Against the run of 8addf5b
(3,115 s: spec check 1,940 s, faults 979 s) it took 630 s more. New in it: the ZQ mismatch bench
(benches/zq_mismatch/zq_mismatch.py: 13 loops of the logic around the transistor ZQ block a
corner, four at once), 472 / 805 / 861 CPU s at tt / ss / ff (its loops take 0.25 to 0.45 CPU s a
word clock, 78 word clocks at tt and 138 to 148 at ss and ff: docs/notes/zq-loop-cosim.md); and in
every blocks run the ZQ task's auto-zero phase and the trim step's deck, 67.6 / 67.9 / 69.6 CPU s
for the whole ZQ task against about 50 before. The flow: 1,643 s and 6,640 CPU s (the logic with
the trim search; 1,399 s and 6,266 CPU s in the run of 6e2141c). The lanes: 1,252 / 1,116 / 1,225
CPU s (their blocks' work 600 / 433 / 437, their decks 652 / 683 / 788); the mismatch runs 716 /
681 / 697; the blocks benches 591 / 435 / 440. With nothing else changed, the spec check's longest
chain is still the flow, so the ZQ mismatch bench's CPU lengthened the wall time by sharing the
cores: the flow took 244 s more than in 6e2141c's run. What would cut the new bench's share: fewer
word clocks a loop (the power-up wait and the settle clocks, where the comparator decides for
nothing), a sparser clock-edge grid (the one of benches/zq_cmp.sp is the cheapest whose decisions
were checked), neither tried.

The run of d5d8e0a (the review's mends, the same design; started 03:13:25 UTC, 8 cores, empty
HOME, nothing beside it): exit 0 in 4,282 s (71 minutes); spec check 2,672 s, fault check 1,387 s,
the flow 1,699 s; the ZQ mismatch bench's loops 435 / 885 / 970 CPU s. The same sources' figures,
on the same machine, 537 s longer than the run of 18e6917: how much of it the machine's own load
was is not known.

The run of f18e97d (documents only, the same design; started 05:31:19 UTC, 8 cores, empty HOME,
nothing beside it): exit 0 in 5,059 s (84 minutes); spec check 3,378 s, fault check 1,463 s, the
flow 2,107 s and 8,891 CPU s (6,640 in the run of 18e6917); the ZQ mismatch bench's loops 486 /
1,203 / 1,206 CPU s; `make test` 1013 passed in 191 s; every row of the sign-off's table read
(worst, least and greatest) equal, to the digits shown, to the figures of the run of 18e6917. The same sources took 1,314 s longer than in the run of 18e6917 and
every part of it grew, the flow's CPU by a third: the machine ran slower, for a reason not known;
within the 120 minutes, but on 2 cores such a run would not be.

The trims through the trim's curve and the strobe's tie at the trims' own strobe (the note
"Logic: the offset case's trims a code and a fifth from the model's centre") add no trial, no
word clock and no deck to any bench: the training's reset to done is 2250 / 1788 / 1695 word
clocks as before (KA11). What the benches cost by hand on it, against the clean-clone CI run of
f18e97d (the design before it, 12 jobs at once there, so its CPU seconds run higher on a loaded
machine): the blocks bench 537.5 / 409.1 / 405.1 CPU s at tt / ss / ff (BLK4, three at once beside
the flow; CI 735.2 / 521.8 / 517.6), the lane 726.4 / 683.5 / 796.2 (LANE4; CI 1,064.8 / 1,050.6 /
1,241.8), the mismatch bench 667.6 / 629.5 / 657.5 (MM11; CI 964.6 / 908.2 / 945.4), the logic
bench 220 CPU s of user time (LOG11). The flow grows with the logic: 1,384 cells more at
synthesis (29,298), 1,779 s and 7,650 CPU s by hand (FLOW3, beside the lanes and the blocks
benches), against 1,643 s and 6,640 CPU s in CI 18e6917 and 2,107 s and 8,891 CPU s in CI f18e97d;
how much of that spread is the machine's load was not measured.

The clean-clone CI run of 4ba863a (these sources; 2026-12-23, started 08:11:56 UTC, 8 cores,
empty HOME, nothing beside it): exit 1 in 3,351 s (56 minutes); `make test` 1031 passed in 178 s;
spec check 36 of 36 in 2,215 s, the flow 1,571 s and 6,518 CPU s, the lanes 594.7 / 563.3 /
653.4 CPU s, the mismatch bench 619.7 / 582.2 / 604.2; fault check 2 of 3 in 934 s (the lane at ff
in the planted DQ termination's run found no clean operating point: the note "Lane: the operating
point's singular matrix with the slicer's 7-bit trim"). The same benches took 7 to 18 % less
CPU there than by hand three at a time (the mismatch bench the least, the lanes the most).
