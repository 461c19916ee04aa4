# Logic: the search of the 7-bit trim, both edges of each slicer at one vref code

Rows: logic_failures (logic.failures, none) and vref_training_time (stretch, at most 2 us).
Before this: the training case's trims lay 0.5 to 8 codes above the loop model's centre, and the
offset case's -150 mV bit failed with reason 10 (docs/notes/training-reach.md,
docs/notes/logic-offset-upper-edge.md).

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
- The upper probe following a moved lower probe (the mirror of the rule above) was not built: it
  would need a full sweep at each lower move, and the upper edges verified again in the lower
  probe's step. It is what would bring bit 1 of the offset case within a code.
