# One training engine for the byte: what it is, what it cost, what it saved

vepod_ctrl trained its 8 bits with 8 copies of one trainer (vref_train_bit as it stood at commit
380c70e), each with its own wait counter, step, position, trial schedule and search logic. It is
now one engine (rtl/vref_train.sv): one sequencer, a bank of each bit's state
(rtl/vref_train_pkg.sv's bit_state_t: codes, the two slicers' trackers and bisections, windows,
status) and one copy of a bit's search logic (rtl/vref_train_bit.sv, with run_track and
edge_bisect, all three combinational now) that serves the bits in turn, one a word clock, in
passes after each trial and at each step's end. The search is the same (vref_train_bit's header).

## Three designs, by their cells

All by hand on 2026-12-20, in scratch folders outside the project: Yosys 0.69's generic
synthesis of the flattened vepod_ctrl (`synth -flatten`, no Liberty), and the flow's own
synthesis (`make synth` of the kit's stock OpenROAD flow with flow/config.mk: the slow Liberty,
ABC for speed), its report synth_stat.txt.

| design | generic cells | flip-flops | the flow's synthesis: cells |
|---|---|---|---|
| eight trainers (commit 380c70e) | 28,714 | 3,431 | 32,025 (the CI run of 45fa65a) |
| one sequencer, the eight bits' search logic still in parallel (the bits in lock-step, each its own trackers, bisections and calculations), 19:10 UTC | 25,523 | 3,269 | 28,618 |
| one sequencer and one copy of the search logic for the eight (passes over the bank), 19:30 UTC | 19,495 | 3,191 | 22,109 |
| the same with the pass in two stages (a read register between the bank and the logic), 20:10 UTC | | | 22,452 |
| the same in three stages (the next state registered before the bank's write) and the codes' selects registered, 20:51 UTC | | | 23,477 |

The per-bit sequencing that the first step removed was not most of the logic: the eight copies
of the search logic (trackers, bisections, the calculations of V*, H, the trims' and strobes'
middles, and each register's next-state choice) were. Sharing one copy of it is what saved the
most, at the cost of an 8:1 multiplexer on each of the 226 bits of a bit's state and a pass of 8
word clocks after each trial.

Where the cells are (the flow's synthesis of the two-stage row, 22,452; the generic counts of each part
alone, by hand, at about 19:35 UTC): 3,191 flip-flops in all (the kit has no flip-flop with an
enable, so each one that holds its value has a multiplexer beside it), of them 1,808 the bank's
(8 x 226 bits); the 8 PRBS checkers, 406 generic cells each, with the two 16-bit error counts
that the ERR_E and ERR_O registers read; the register interface's read multiplexer, 4,073 for
regs.sv alone (8 bits x 146 readable bits of codes, status, counts and windows); the step logic,
2,613; about 1,650 buffers. The aim of 12,000 cells is not reached: what would move it further
is fewer readable or kept bits (the windows, 70 bits a bit, are read only by the register map's
WIN_* registers), not the sequencing.

## The same answers

On the known answers (tests/cases/logic/known_answers.json, recorded from the eight trainers by
benches/logic/known_answers.py, 2026-12-20 19:08 UTC, and made again at 19:58 UTC with the runs
in processes of their own, the same in every field): on the phase-free oracle every bit's codes,
status word and window words and the ZQ codes equal the recorded ones at tt, ss and ff, for
each of the three designs above. On the model as it is, 6 of the 8 bits differ at each corner
for the two-stage design and 4 to 6 for the three-stage one (vref by a code, trims by one or
two), because their trials run at other times (docs/notes/logic-trial-phase.md): a listed miss, which the logic bench prints.

## Timing: why the pass has three stages

The flow's placement (benches/flow/flow.py's flow by hand, its 3_resizer report, slow corner,
5 % derate) found the one-copy engine's paths too long for the 1.25 ns word clock: -422 ps from
the pass's bit index through the 8:1 multiplexer, the search logic and the decision that the
sweep is over (19:37 UTC); -24 to -108 ps with a read register (20:16 to 20:43 UTC, the
post-clock-tree repair ending at -274 ps on the codes' output ports, whose selects decoded the
step at each bit); +18 ps, met, with the next state registered too and the selects registered
(20:51 UTC). Two changes of the logic's form, not of what it finds, shortened the search logic
on the way: the bisection takes the trial's code from the slicer's trim (which is the
bisection's code) instead of working it out again, and its next code is chosen between the two
outcomes' probes, made in parallel. Every form gave the same known answers on the phase-free
oracle.

## What it costs in training time

Reset to done on the known answers' models (the model as it is; the phase-free oracle in
brackets), word clocks, by hand at about 20:58 UTC (benches/logic/known_answers.py on the last
design):

| corner | eight trainers | one engine, passes in three stages |
|---|---|---|
| tt | 1,442 (1,427) | 1,879 (1,847) |
| ss | 1,502 (1,490) | 1,962 (1,909) |
| ff | 1,436 (1,415) | 1,871 (1,839) |

About 30 % more: a sweep's trial takes 8 word clocks (the pass reads one bit a word clock)
where it took 7, a verification's trial 30 where it took 20, each step's end a pass of 10 or 11
word clocks where it took one, and a sweep ends a trial later than it did (the engine learns that
no bit sweeps from the pass of the trial before). vref_training_time (a stretch row, at most
2 us) was 1.78 to 1.86 us on the blocks benches' models; it is now about 2.3 to 2.5 us, so the
row is missed (signoff/pending). Two copies of the search logic, each serving four bits, would
bring it back near the eight trainers' figure for about another copy's worth of cells (an
estimate from the step logic's 2,613 generic cells); not done.
