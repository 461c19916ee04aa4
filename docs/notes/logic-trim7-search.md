# Logic: the search of the 7-bit trim, both edges of each slicer at one vref code

Rows: logic_failures (logic.failures, none) and vref_training_time (stretch, at most 2 us).
Before this: the training case's trims lay 0.5 to 8 codes above the loop model's centre, and the
offset case's -150 mV bit failed with reason 10 (docs/notes/training-reach.md,
docs/notes/logic-offset-upper-edge.md). The sections up to "What was not run" are the search as
first built; the last section, "The probes' reach, and the upper probe following the lower one",
changes its probes' moves and time-out and adds the upper probe's following.

## What changed

The slicer's trim is 7-bit two's complement, s = -64..+63 on pins t6:t0, linear, about
(2 s + 1) x 1.0 mV at tt (circuits/rx/slicer.sp); the former one was 6-bit sign-magnitude,
+-31, about +-75 mV. Every trim field, register, port and window of the logic is now that 7-bit
code, and vref_train passes it to the pins as it is (its sign-magnitude conversion is gone). The
model states the range once (vepod/model/figures.py, TRIM_MIN and TRIM_MAX; the trip table has
128 entries, index trim + 64).

With a trim that reaches past the eye's edges, the search measures both edges of each slicer with
its own trim at one vref code, at the slicer's own input, where the specification's slicer
offset after training is defined. rtl/vref_train_bit.sv's header has the search step by step; in
short:

- Lock, strobe centring and the coarse vref sweep as before (V*, and H as a readback only).
- Both probes start at V*. The upper probe's sweep runs upward from -64 to +63 in steps of 2
  codes (the last step 62 to 63) and its longest run holds both edges of each slicer: its upper
  end is the upper edge, its lower end is kept as the lower edge.
- Each edge is verified by bisection with long trials between out, the sweep's next code past
  the edge (one beyond the range, +64 or -65, when the run reached the range's end), and in,
  16 codes inward of out: four halvings.
- A probe moves (2 vref codes, at most 8 moves) only when the verified edge lies at the end of the
  trims' range, that is when the range's end code passed a long trial.
- A sweep of a moved upper probe runs from -64 again. When both of its lower ends lie above -64,
  they replace the lower edges, and the lower probe takes the upper probe's code. So a bit whose
  upper edges alone lay beyond the range at V* has all its edges at one code.
- The lower probe's step begins with no sweep: it verifies the lower edges kept. When one lies at
  -64, the lower probe moves down by 2 and sweeps from trim 0 downward.
- vref is the probes' midpoint. Each trim is the midpoint of its two edges, with halves rounded
  away from trim 0.

Where this departs from the search's first version (both probes at V*, each sweep at every code
from its end of the range, a probe moved on the sweep's edge, halves rounded up), and why:

| choice | reason, and the run that showed it |
|---|---|
| a probe moves on the verified edge, not on the sweep's | a 4-word trial can pass up to 8 codes beyond the true edge at tt (table below), so a run that reaches the range's end in the sweep may end inside it. On the scratch tables below, deciding on the sweep moved the training case's lower probes 8 times in all (bits 0, 1, 4, 6); deciding on the verified edge, 4 times (bits 1, 4, 6) |
| the lower probe follows a moved upper probe when that code's sweep holds its edges | the offset case's -150 mV bit needs five moves of its upper probe. On the scratch tables, with the lower probe left at V*, its trims landed 1.09 and 1.26 codes above the model's centre: edges met 10 codes apart, through the CTLE's compression. With both edges at the upper probe's code, -0.02 and +0.15 (LOG7 below: -0.12 and +0.03) |
| the sweeps every second code; a moved lower probe's sweep from trim 0 | each sweep's trial is 8 word clocks; a full sweep of 128 codes is 1.3 us. The sweep's edge then lies within 2 codes, and the bisection takes the codes between. A moved lower probe's run, which reached -64 from above the middle a move before, still holds the middle |
| out - in = 16 in the bisection | four halvings, as the former span of 8 at single-code sweeps took; it holds a short trial's miss of up to 14 codes (table below); a larger miss costs one long trial a code of the stepwise walk |
| halves rounded away from 0 | the trip table's steps are smaller near code 0 than at the range's ends at every corner (the committed tables: 1.75 against 2.0 mV at tt, 1.25 to 1.75 against 1.69 at ss, 1.75 to 2.25 against 2.41 at ff). So the midpoint in codes of two edges either side of 0 lies nearer 0 than the code of their midpoint in volts: about half a code for an eye centred 5 codes off 0 (table below) |
| at most 8 moves | 16 vref codes, 56 mV at the pad, about 35 mV at the slicer. At tt the eye's half height at the slicer is about 110 mV, 92 at ss, against the trims' +-120 and +-100 mV. A slicer's offset against its bit's V* has sigma 12 mV (the pair's 17 mV over sqrt(2)), so 8 moves cover 3 sigma beyond the trims; the offset case's -150 mV bit needed 5 |
| TRAIN_TIMEOUT 16000 word clocks (was 8000) | the longest training: twelve lock tries, 8 moves of one bit's upper probe (about 700 word clocks each: a sweep from -64 and a verification) and 8 of another's lower probe (about 400 each), on about 1600 without a move. About 11,000 word clocks; the offset case takes 6747 |

Not kept from the former search: an inward move of a probe for a slicer with no error-free trim.
Both probes start at V* and move outward only, so an inward move could never be made: such a
slicer fails the bit (reason 6 or 7) as before.

The first version was run by hand before the regenerated figures landed. It used scratch copies of
the committed block figures whose trip tables were 128-entry estimates, not simulations (tt: through
the cell's trips -121.1, +0.56 and +120.9 mV at -64, 0 and +63; ss and ff: (2 s + 1) x 0.787 and
x 1.181 mV), in build/, not kept. In that version every sweep ran at single codes, moves were
decided on the sweep, and a moved probe's sweep was a full one. The training took 6725 word
clocks, and the offset case ran into the 8000-word-clock time-out. With a moved probe's sweep from
trim 0: 3361 and 7325. With the sweeps every second code: 2763 and 4813. With the decision on the
verified edge and the lower probe following the upper one: 2489 and 6299, every trim within 0.78
codes of the model's centre in the training case. All those runs were RTL on the model, on the
scratch tables, with halves rounded up.

## Figures

Runs, all RTL on the model (vepod_ctrl under Verilator with cocotb, the loops closed around the
loop model), by hand on 2026-12-21:

- LOG7: `benches/logic/logic.py --run build/runs/logic --jobs 2`, started 15:52 UTC, on the
  committed block figures of the 7-bit trim (tests/cases/model/figures_tt.json of commit b2d85f7:
  make figures, 15:21 to 15:30 UTC, schematic).
- KA7: `benches/logic/known_answers.py --jobs 2`, 15:51 UTC, tt, ss and ff
  (benches/mismatch/figures of b2d85f7), the model as it is and the phase-free oracle.
- DBL7: `benches/logic/logic.py --model double --run build/runs/logic-double`, 15:58 UTC, the
  test double (tests/logic_double.py: 2.0 mV a trim code, 128 codes). Not a simulation.

LOG7: 10 cases, 1 failure, offset_bits, a listed miss. The known answers are KA7's own, so they
match by construction. The training case passes: every bit locked at the reset vref, trained by
the search's own arithmetic, each trim within one code of the model's centre, each strobe within
one code of its window's middle, and 256 mission words error-free.

Training case (LOG7), each trim less the loop model's centre at the trained vref and strobe, in
codes and, through the tt trip table, in mV at the slicer's input:

| bit | vref (V*, probes, moves up/down) | even | odd |
|---|---|---|---|
| 0 | 74 (75; 75, 73; 0/1) | -0.09 (-0.16 mV) | -0.04 (-0.08 mV) |
| 1 | 67 (68; 68, 66; 0/1) | +0.84 (+1.58 mV) | +0.44 (+0.82 mV) |
| 2 | 74 (74; 74, 74; 0/0) | **+0.85 (+1.60 mV)** | -0.26 (-0.48 mV) |
| 3 | 72 (72; 72, 72; 0/0) | -0.25 (-0.48 mV) | -0.17 (-0.32 mV) |
| 4 | 70 (71; 71, 69; 0/1) | -0.05 (-0.09 mV) | +0.69 (+1.29 mV) |
| 5 | 76 (76; 76, 76; 0/0) | -0.21 (-0.40 mV) | +0.80 (+1.39 mV) |
| 6 | 72 (73; 73, 71; 0/1) | +0.17 (+0.32 mV) | +0.21 (+0.39 mV) |
| 7 | 75 (75; 75, 75; 0/0) | -0.66 (-1.15 mV) | -0.10 (-0.19 mV) |

The largest distance is 0.85 codes, 1.60 mV. Strobe 18 on every bit, the model's window 9..27
(8..27 on bits 5 and 7). The former search left 0.5 to 8 codes on the former figures.

Offset case (LOG7), bit 2 offset by +150 mV and bit 5 by -150 mV at the pad. Every bit trains, and
bits 2 and 5 lock at tries 4 and 8. Bit 2 (vref 30, no move) lands -0.54 / -0.70 codes from the
model's centre. Bit 5 lands -0.12 / +0.03: V* is 105, cut by the coarse sweep's range. Its upper
probe moved five times to 115, and its lower probe followed it there, so vref is 115. The mission
is error-free. The case fails on bit 1, which has no offset: its even trim lies +1.01 codes
(+1.90 mV) from the model's centre. Its lower probe moved once (V* 69, probes 69 and 67), so its
edges were met 2 vref codes apart. Its even slicer's edges, +48 and -62, have the midpoint -7
exactly; the model's centre, in volts through the trip table, is -8.01. In the training case, on
which V* came out 68, the same slicer lands +0.84. It stays a listed miss with that reason
(benches/logic/logic.py).

Time, reset to done (power-up 16 and ZQ 26 word clocks at tt included; one word clock 1.25 ns):

| run | tt | ss | ff |
|---|---|---|---|
| the model as it is (KA7; LOG7's training case at tt) | 2100 (2.625 us), lower probe moved once on 4 bits | 1714 (2.14 us), no move | 1665 (2.08 us), no move |
| the phase-free oracle (KA7) | 2489 (3.11 us), up to 2 lower moves | 1714 | 1619 |
| the offset case (LOG7) | 6747 (8.43 us): five upper moves on bit 5 | | |
| the test double (DBL7): training, offset case | 1562 (1.95 us); 2027 | | |

vref_train_us at tt, as the lane bench's blocks part would print it (the same loops on the same
tt figures, the model as it is): 2.625 us, against 2.325 us before and the stretch row's 2 us.
That run was not made: the figure is KA7's. Without a move, training takes about 1500 to 1600 word
clocks (ss and ff), about 2.1 us from reset with power-up and ZQ. A round of the lower probe's
moves costs about 400 word clocks at tt: a sweep from trim 0 of 33 trials of 8 word clocks, and a
verification of about 5 long trials of 30.

A short trial's miss (the span's reason). A sweep's trial counts 4 words, 32 of PRBS7's 127
phases at a slicer. On the loop model of the committed figures, how far beyond a slicer's true
edge such a trial can pass: over the 8 bits, both slicers, vref 66, 72, 78, strobes 14, 17, 20,
and every trial phase. Computed by hand at 15:40 UTC with the loop model's levels at each PRBS7
window (LoopModel._prbs and _y); the script was not kept:

| | tt | ss | ff |
|---|---|---|---|
| beyond the upper edge | 14.8 mV (7.7 codes) | 16.8 mV (10.3 codes) | 13.7 mV (6.0 codes) |
| beyond the lower edge | 15.5 mV (8.1 codes) | 34.0 mV (20.8 codes) | 11.0 mV (4.8 codes) |

The rounding, on KA7's edges (each bit's verified edges, WIN_TRIM, at its trained codes), each
trim less the model's centre, worst and mean over 16 slicers:

| | tt, model | tt, phase-free | ss, model | ss, phase-free | ff, model | ff, phase-free |
|---|---|---|---|---|---|---|
| halves up (the former rule), from the same edges | +1.21, +0.82 | +1.21, +0.71 | +1.15, +0.38 | +1.04, +0.28 | +1.46, +0.84 | +1.46, +0.97 |
| halves away from 0 (kept) | +0.85, +0.14 | +0.85, +0.09 | -0.74, -0.24 | +0.74, -0.16 | +0.73, +0.22 | +0.64, +0.16 |

With halves up, a run of the same bench at about 15:33 UTC (the logic otherwise the same) failed
the training case on bit 6 (+1.17 and +1.21 codes).

Halves away from 0 has since been replaced: each trim is its edges' midpoint taken through the
trim's trip curve (rtl/trim_mid.sv), and the final strobe at a tie is the one at which the trims'
edges were verified (the note [Logic: the offset case's trims a code and a fifth from the model's
centre](logic-offset-trim-centre.md)); the table above is of the former rule.

The test double (DBL7): 9 cases, 1 failure, the training case. Bit 5's odd trim is -3 against the
double's centre -2.00, exactly one code to the last digit of the floating point. The double's
figures are whole mV and its trim has no steps of its own, so an eye edge can fall exactly on a
trim's threshold. The rounded midpoint then lies one code away, which halves away from 0 reach
for a centre below 0 (halves up would have made it 0.0). Its offset case passes: both offset
bits lock at tries 4 and 8 and train. LOG7 is the bench's figure, and the double is not.

## What was not run

- The mismatch bench (slicer_offset: each sample's training on this logic, residuals on the
  transistors), the lane, the blocks bench's loops (its vref_train_us), and the flow on this logic
  (its cells, area and timing: the search's state grew by 8-bit run lengths, 8-bit bisection codes,
  7-bit trims and edges, and 4-bit move counts, and lost two flags). No CI run.
- No transistor run of the trained codes.
- The upper probe following a moved lower probe (the mirror of the rule above) was not built
  here; it was later, without a sweep (the last section).

## The probes' reach, and the upper probe following the lower one

Later on 2026-12-21 (the logic of commit da6e9fa). Two things fell short of the search above.

1. The mismatch bench, run by hand at tt, ss and ff at 16:09 UTC (MM1 below), had 2 bits of 20
   fail training at tt and at ss with reason 10 (seeds 2 and 20: an upper edge beyond vref and
   trims after 8 moves). Seed 2's CTLE has a high gain (0.71 at tt against 0.61 for the
   mismatch-free circuit) and a low output common mode (0.518 V against 0.570 V at tt, where the
   trim reaches +-108 mV, not +-121), and its slicers' offsets lie 62 mV apart at their input
   (-37.5 and +24.5 mV). On its model at V* = 76 its even slicer's upper edge lies at trim +89 and
   its odd slicer's lower edge at -107: its eye at the slicer is 161 trim codes tall, against the
   trims' 128, so no vref code holds its four edges, and each probe must go where its own edges
   come within the range: 23 codes up and 22 down at tt, 26 up at ss. Eight moves of 2 reach 16.
2. The logic bench's offset case (offset_bits, a listed miss): bit 1, with no offset, landed
   1.01 codes (1.90 mV) from the model's centre, its lower probe moved once and its upper one not,
   so its edges were met 2 vref codes apart (LOG7 above).

### What changed

rtl/vref_train_bit.sv's header has the search step by step; in short:

- A probe moves 2 codes a move for its first 4 moves, then 4, at most 12 moves: 40 codes, 140 mV
  at the pad, about 86 mV at the slicer. 40 codes hold 1.5 times the farthest need of the
  samples (26 codes). More than half the probes that move need 8 codes or less (27 of the
  samples' 46 moved probes in MMR) and still take the first code of 2 that holds their edges;
  beyond that a step of 4 halves the count of moves (26 codes: 9 moves, not 13) and lands at most
  2 codes further out. A probe that jumps by its measured need
  was not built: an edge beyond the range is not measured, only that the range's end passed, and
  the rate at which an edge moves with vref differs between the upper and the lower edges (on
  seed 2's model at tt, between vref 52 and 100: 0.95 trim codes a vref code for its upper
  edges, 1.6 for its lower ones) and between corners.
- Step 3b, the mirror of the lower probe following the upper one: a bit whose upper probe never
  moved and whose lower probe did verifies its upper edges again at the lower probe, with long
  trials and no sweep: a bisection between the upper edge verified at V* (at a lower vref the eye
  sits higher, so that code passes there too) and +64. When both lie below +63 the upper probe
  takes the lower one's code, and both edges of each slicer are met there. This costs about 5
  long trials once (144 word clocks in the training case below), where a sweep holding the upper
  edges at each lower move would take 32 more trials (260 word clocks) a move. A first version
  did take that sweep (from +63 down at each lower move, the upper edges its runs' starts): the
  same codes in the training and offset cases, 2501 and 7658 word clocks against 2244 and 6891.
- A repeated upward sweep starts at trim 0 once no bit whose upper probe moved may still have its
  lower probe follow (a bit's flag fol: every upward sweep it made held both lower edges), and at
  -64 otherwise: 33 trials, not 65, for the bits whose upward sweeps reached -64. The lower
  probe now follows a moved upper probe only while every upward sweep of the bit held its lower
  edges, not just the last one.
- TRAIN_TIMEOUT's reset 32000 word clocks (was 16000). The longest training: the twelve lock
  tries (about 570 word clocks beyond the first), about 1600 without a move, twelve rounds of the
  upper probe from -64 (about 690 each: the offset case's five) and twelve of the lower probe
  (about 410 each: 33 trials of 8 word clocks and about 5 long trials of 30), and step 3b: about
  15,500 word clocks; at ss, where a short trial can pass 20.8 codes beyond a lower edge, each
  lower verification may take 7 long trials more, about 18,000. 32000 is 1.8 times that. The
  longest training seen, on the samples below, took 8576 (ss).
- refs.search_errors and refs.probe_code (benches/logic/refs.py) check the probes' codes by the
  new steps, and the upper probe at a moved lower probe's code when it followed.

So a bit's edges are met at one vref code whenever one code of the probes' path holds all four,
but for two cases, not built: the lower probe follows the upper one on the sweep's lower ends
(short trials), so a lower edge within a short trial's miss of -64 there leaves the probes apart;
and a move of 4 steps over one code, which may be the one that holds them.

### Runs

- MM1: the mismatch bench by hand (benches/mismatch/mismatch.py, run folders build/runs/mm1-C),
  tt, ss and ff, 2026-12-21 16:09 UTC, on the logic of commit ab33755 (MMR on that logic found
  every bit as MM1 had) and the block figures FIG7: the transistors for the samples, the RTL on
  each sample's model for the training. Its folders keep each sample's model
  (training/groups.json) and what the logic found (training/group_G.json).
- MMR: benches/mismatch/retrain.py (new: the bench's training step alone on a run's saved
  models, no transistor) on MM1's saved models with --figures benches/mismatch/figures/C.json
  (FIG7's, the files MM1 read, which its recorded path no longer holds) and --compare, the RTL
  on each sample's model. On the logic of ab33755 (16:24 UTC, tt and ss) it found every bit as
  MM1 had (saved_differ_bits 0). On the logic of da6e9fa (commit fe2d723): 16:59 UTC (tt, ss),
  17:03 UTC (ff).
- The model's need (the probes' distance to the first code whose edges all lie inside the range,
  on each sample's model at its V*): computed by hand, 16:19 UTC, with SampleLoop.levels and
  receiver.trim_of; the script was not kept.
- LOG8: `benches/logic/logic.py --run build/runs/logic --jobs 2`, 17:11 UTC on commit 85e8193
  (the logic of da6e9fa; the commits after it changed header text only), FIG7's tt figures; RTL
  on the model. KA8: its known answers regenerated, `benches/logic/known_answers.py --jobs 2`,
  17:10 UTC (tt, ss, ff, both oracles; the same answers as its first regeneration at 16:49 UTC,
  before those header edits). DBL8: `logic.py --model double --run build/runs/logic-double`,
  17:03 UTC on the logic of da6e9fa, the test double (not a simulation). Before them, 16:27 UTC,
  the training and offset cases alone on the first version of step 3b (above), not kept.
- MMR, the logic bench and the known answers all ran on the logic of da6e9fa: MMR's figures are
  that logic's, which the later commits did not change.

### Figures

The mismatch bench's samples (MM1 before, MMR after; RTL on each sample's model; 32 bits a corner:
the 20 samples and 12 of the mismatch-free circuit; moves over all bits; the distance is each
trained slicer's trim less its sample model's centre at its trained codes, train_case's
model_centre):

| | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bits failed | 2 (seeds 2, 20: reason 10) | 0 | 2 (seeds 2, 20: reason 10) | 0 | 0 | 0 |
| probe moves in all; most up / down | 66; 8 / 6 | 76; 8 / 8 | 69; 8 / 5 | 78; 9 / 7 | 28; 7 / 7 | 26; 6 / 6 |
| longest training run, reset to done (word clocks) | 8717 | 8514 | 8807 | 8576 | 9296 | 7098 |
| largest distance from the model's centre (codes) | 2.31 | 9.84 (seed 2) | 3.41 | 9.71 (seed 2) | 8.15 (seed 2) | 8.15 (seed 2) |
| the same without seeds 2 and 20 | 2.31 | 2.31 | 3.41 | 3.69 | 1.36 | 1.36 |

The need on the samples' models, and the moves made (codes up / down from V*):

| sample | model's need | before (MM1) | after (MMR) | vref, trims' distance (even, odd) after |
|---|---|---|---|---|
| seed 2 at tt | 23 / 22 | 16 / 0, failed | 24 / 24 (8 / 8 moves) | 76; +8.41, +9.84 |
| seed 20 at tt | 19 / 15 | 16 / 0, failed | 20 / 16 (7 / 6) | 77; +5.21, +4.51 |
| seed 2 at ss | 26 / 19 | 16 / 0, failed | 28 / 20 (9 / 7) | 84; +9.65, +9.71 |
| seed 20 at ss | 20 / 13 | 16 / 0, failed | 20 / 16 (7 / 6) | 83; +5.94, +5.51 |
| seed 2 at ff | 14 / 14 | 14 / 14 (7 / 7) | 16 / 16 (6 / 6) | 75; +6.51, +8.15 |

Every bit of the 20 samples trains at tt, ss and ff. Seeds 2 and 20 train with their probes apart,
since no code holds their four edges, and their trims land 4.5 to 9.8 codes above their model's
centre: the upper edges, met at vup, move more slowly with vref than the lower ones, met at vdn,
so the midpoint lies above the centre by about half the rates' difference times half the probes'
distance ((1.6 - 0.95) / 2 x 24 = 8 codes for seed 2 at tt). At about 2 mV a code at tt (1.6 at
ss) that is 9 to 20 mV at the slicer, past the slicer_offset row's 12 mV; those residuals were
not measured (the
transistor steps of the mismatch bench were not run on these codes). Seed 2 at ff already trained
that way in MM1, to the same trims. The other samples whose probes end apart (seeds 3, 5, 10,
11, 14, 17, 19 at tt and ss; 20 at ff) lie within 2.3 codes of their centre at tt, 3.7 at ss and
4.2 at ff. The step of 4 costs something there: it put seed 14's lower probe at ss and seed 20's at
ff 2 codes further out than steps of 2 would have, and their trims 0.6 codes further from the
centre (+3.69 and +2.43 against +3.01 and +1.76; +4.19 and +2.85 against +3.61 and +2.27), and
seed 17's upper probe at ss (0.45 codes); it brought seed 5's even trim at tt from +1.73 to
+0.90. Where one code holds the edges it costs nothing of the centring (the offset case's bit 5
below). Seed 1 at tt, whose lower probe moved once, now has its upper probe follow: +0.01 and
-0.11 codes, against -0.01 and +0.87; so do seeds 5 and 14 at ff (+1.02 / -0.18 and +0.70 /
+0.29, against +1.10 / -0.11 and +1.18 / +0.81). The training runs take less time than before,
though two more bits move farther: the upper probe's repeated sweeps start at the middle once
their lower probe cannot follow.

The logic bench (LOG8): 10 cases, 0 failures; offset_bits passes and leaves LISTED_MISSES. The
known answers are KA8's own, so they match by construction. The training case passes: every bit
locks at the reset vref and trains; the trims, each less the loop model's centre at the trained
codes, in codes and through the tt trip table in mV:

| bit | vref (V*; probes; moves up/down) | even | odd |
|---|---|---|---|
| 0 | 73 (75; 73, 73; 0/1) | -0.31 (-0.58 mV) | -0.26 (-0.49 mV) |
| 1 | 66 (68; 66, 66; 0/1) | -0.32 (-0.61 mV) | +0.22 (+0.39 mV) |
| 2 | 74 (74; 74, 74; 0/0) | **+0.85 (+1.60 mV)** | -0.26 (-0.48 mV) |
| 3 | 72 (72; 72, 72; 0/0) | -0.25 (-0.48 mV) | -0.17 (-0.32 mV) |
| 4 | 69 (71; 69, 69; 0/1) | -0.27 (-0.47 mV) | +0.48 (+0.91 mV) |
| 5 | 76 (76; 76, 76; 0/0) | -0.21 (-0.40 mV) | +0.80 (+1.39 mV) |
| 6 | 71 (73; 71, 71; 0/1) | -0.04 (-0.08 mV) | -0.00 (-0.01 mV) |
| 7 | 75 (75; 75, 75; 0/0) | -0.66 (-1.15 mV) | -0.10 (-0.19 mV) |

The largest distance is 0.85 codes (1.60 mV, bit 2's even slicer, which did not move), as in LOG7.
The four bits whose lower probe moved once now have their upper probe follow, and their trims lie
within 0.48 codes (LOG7: up to 0.84). Strobe 18 on every bit.

The offset case (LOG8): every bit trains, every slicer lies within 0.84 codes of the model's
centre, and the mission is error-free. Bit 1 lands +0.84 / +0.44 codes (+1.58 / +0.82 mV): its
lower probe moved once (V* 69) and its upper probe followed, so both edges were met at 67 (LOG7:
+1.01 codes, its edges at 69 and 67). Bit 2 (+150 mV, lock try 4): vref 30, -0.54 / -0.70. Bit 4
(lower probe moved three times, V* 74, the upper one followed): vref 68, -0.56 / -0.72. Bit 5
(-150 mV, lock try 8): V* 105, its upper probe moved five times (2, 2, 2, 2, 4: to 117) and its
lower probe followed; +0.41 / -0.53.

Time, reset to done (power-up 16 and ZQ 26 word clocks at tt included; KA8, the model as it is):

| run | tt | ss | ff |
|---|---|---|---|
| the model as it is (KA8; LOG8's training case at tt) | 2244 (2.805 us): the lower probe moved once on 4 bits, their upper probe followed | 1714 (2.1425 us), no move | 1665 (2.08125 us), no move |
| the phase-free oracle (KA8) | 2633 (3.29 us), up to 2 lower moves | 1714 | 1619 |
| the offset case (LOG8) | 6891 (8.61 us) | | |
| the test double (DBL8): training, offset case | 1562 (1.95 us); 2027 | | |

vref_train_us at tt, as the lane bench's blocks part would print it (the same loops on the same
tt figures, the model as it is): 2.805 us, against 2.625 us in KA7 and the stretch row's 2 us;
step 3b costs the 144 word clocks between them. That run was not made: the figure is KA8's. At ss
and ff no probe moves on the committed figures, and the time is KA7's.

The test double (DBL8): 9 cases, 1 failure, the training case, as in DBL7 (bit 5's odd trim -3
against the double's centre -2.00, one code to the last digit); its offset case passes.

### What was not run

- The mismatch bench's transistor steps on the new codes (slicer_offset: the residuals of the
  trims found), the lane, the blocks bench's loops (its vref_train_us), the flow on this logic
  (the state grew by two flags a bit, the engine by two; the bit's step by a phase and a mux
  of the probes' steps) and CI.
- A lower probe that follows on verified edges (it would take a long verification at each moved
  upper probe's code), and a measure of the rates to correct the midpoint of a bit whose probes
  are apart.

## Timing of the search's step

**Seen.** The clean-clone CI run of the search above (2026-12-21, 8 cores) missed
flow_setup_slow by 118.6 ps: the worst setup slack at the slow Liberty on the final layout was
-0.1186 ns. A flow run by hand on the same RTL (build/runs/flow1, 2026-12-21 afternoon, stopped
after the clock trees) had -154 ps there, on the path from the engine's read register
(u_train.r_st_q) through one bit's step (vref_train_bit and its two edge_bisect instances) to the
third stage's register (w_st_q). The step's depth came from the bisection: its next code, done
and lost were made from its next state (d_o), which itself waited for the trial's result and for
the comparisons of in, out and the trial's code that chose each outcome.

**Fix** (the step's logic, the same next state for every input):
- edge_bisect makes its next code, done, lost and whether its edge lies at the range's end
  (at_end_o, new) from the state and the trial's code directly, each outcome's in parallel, the
  trial's result selecting late. What they need of in, out and the code (whether in and out, the
  code and out, and in and the code lie more than one code apart, and whether out lies above in:
  vref_train_pkg's eb_widths) comes in with the state.
- The engine makes those widths when it writes a bit's state to its bank (bit_state_t's w_e,
  w_o, made in the write stage), so the step's word clock starts from them.
- vref_train_bit makes a verification's load (in, out, first code) beside the updates, each
  direction and step 3b in parallel.

**Checks.**
- A SAT miter (Yosys `miter -equiv`, then `sat -prove`) of the new edge_bisect and
  vref_train_bit against those before the change, with the widths made from the state as the
  engine makes them: both proved equal for every input and state (a scratch script, not
  committed; run again by hand on 2026-12-21 at 21:41 UTC). With one term of the new
  edge_bisect planted wrong (the update's `lost` condition negated) both proofs failed, so the
  proof is not vacuous. The engine's own change (the widths written with the state) is outside
  the miter; the known answers (benches/logic/known_answers.py, regenerated on the new RTL:
  every answer as before, only the RTL files' SHA-256 moved) and the logic bench cover it.
- bisect_tb checks at_end_o against the edge it stands for, each word clock.
- The flow bench by hand (`benches/flow/flow.py --run build/runs/flow2 --cores 6`, 2026-12-21
  21:08 to 21:37 UTC, beside other runs): setup +37.4 ps at the slow Liberty and +205.7 ps at
  the fast, hold +46.0 ps (slow) and +17.9 ps (fast), 0 route violations, period 1.25 ns;
  27,879 cells, 4,286 flip-flops and 3,910 um^2 at synthesis (27,221 cells before), 32,199
  cells and a core of 11,116.5 um^2 on the final layout; 1,732 s and 6,482 CPU s. The global
  router's repair had left +7.7 ps at the slow corner with its 20 ps margin asked for.

**What it leaves.** 37.4 ps of setup margin at the slow corner is 3 % of the word clock; the
next change to the step meets the same path.

## The sweeps every fourth code (tried, not kept)

**Outcome.** The change below trained every bit to the same codes as before in the known answers
and the logic bench and met vref_training_time in the clean-clone CI run of its commit (93688e9,
2026-12-21, started 23:30:04 UTC, 8 cores: the blocks benches' loops 1.7825 / 1.8875 / 1.78125 us
at tt / ss / ff), but that run's mismatch bench stopped at tt: `the mismatch-free circuit trained
to different codes on bit 5 in runs 0 and 3` (its even trim -3 in one run, -2 in the other, the
loop model's centre at -2.47, and all else alike), so slicer_offset and slicer_offset_samples gave
no value at tt and the spec check failed (29 of 31). The mismatch bench trains the mismatch-free
circuit beside other samples in four runs of 8 bits, and with one copy of the search logic a bit's
trials fall at times that the other bits set; with the step of 4 one of its edges came out a code
apart between two runs. Why a long verification trial did not give the same edge in both was not
found in the time there was. The change was taken out again; the engine sweeps every second code
as before. It stands as a recorded attempt on vref_training_time, with its figures.


**Why.** vref_training_time (a stretch row, at most 2 us) was missed in the clean-clone CI run of
f173bca: 2.1025 / 2.20625 / 2.09 us at tt / ss / ff (the blocks benches' loops), 1682 word clocks
at tt on the logic bench. Each trim sweep trial takes 8 word clocks and the first upward sweep
65 of them (every second code from -64, then +63): about 520 word clocks of the 1682.

**Change** (not kept). TrimStep 4 (vref_train_pkg): the sweeps take -64, -60, .., +60, +63 upward (33
trials) and 0, -4, .., -64 downward (17 from the middle). A verification's out, the code after the
run's edge that the sweep tried and failed, was edge + 2 (+1 from +62 and +63) in eb_first
(vref_train_bit), written for the step of 2; it is now the sweep's next code for any step: edge +
TrimStep, +63 from +60 to +62, +64 from +63, mirrored downward. With TrimStep 4 and the former out
(edge + 2, a code the sweep never tried), the known answers moved trims by one code on 17 of the 48
slicers on the model oracle and 25 of 48 on the phase-free one (a first try, not kept); with out as the sweep's next code every
trained code is as before. The bisection's span (EdgeSpan, 16) is unchanged: from out it now holds a
short trial's miss of up to 12 codes (14 with the step of 2), and a larger one costs a long trial a
code of the stepwise walk, as before.

**Runs** (by hand, 2026-12-21, the RTL on the model; beside a CI run):
- Known answers (benches/logic/known_answers.py --jobs 4, 22:38 UTC, on the committed block
  figures at tt, ss and ff): every bit's vref, trims, strobe and status as recorded before at every
  corner on both oracles; the windows' words and the word clocks moved. Reset to done on the model
  oracle 1682 -> 1426 (tt), 1765 -> 1510 (ss), 1672 -> 1425 (ff); on the phase-free oracle 2215 ->
  1831, 2260 -> 1876, 1627 -> 1388.
- Logic bench (benches/logic/logic.py --jobs 1, 22:39 UTC, loop model on the tt block figures): 10
  cases, 0 failures; training 1426 word clocks (1.78 us), the offset case 7415 (10615 before), 8 of
  8 bits trained.
- The mismatch bench at ss (`signoff sim signoff/vepod.toml mismatch --corner ss`, started 22:39
  UTC, transistor schematic, training on each sample's model): slicer_offset 9.10003 mV, as on the
  step of 2 in the CI run of f173bca to every digit; residual mean -2.708 mV against -2.720; no
  bit failed to train; 641 CPU s. tt and ff were not run by hand (CI runs them).
- The flow bench (`benches/flow/flow.py --cores 4`, 22:39 to 23:23 UTC, beside a CI run and the
  mismatch run): 0 violations; setup +6.5 ps at the slow Liberty (the register interface's read
  path, reg_addr_i[4] to u_regs.rdata_o[2], an input port's budget; +37.4 ps on the step of 2,
  whose worst was elsewhere), +205.0 ps at the fast; hold +49.3 ps (slow) and +19.2 ps (fast);
  27,917 cells at synthesis (27,879), 32,316 on the final layout (32,199); 2,653 s and 6,773
  CPU s. Why the register read path's slack moved by some 30 ps (the layout changed as a whole:
  placement, trees and routes) was not analysed; 6.5 ps is 0.5 % of the word clock, and the next
  change to the logic may take it.
