# Training that reaches the eye: the DDR5 vref range, probes that move, the lock's vref tries (slicer offset and training, attempts 4 to 6)

Rows: slicer_offset (mismatch.slicer_offset_mv, at most 12 mV) and logic_failures
(logic.failures, none). Before this: three recorded attempts each (docs/notes/mismatch-bench.md,
slicer-offset-attempt-2.md, slicer-offset-attempt-3.md; logic-training-compression.md,
logic-training-attempt-2.md, logic-training-attempt-3.md): 40.0 / 43.6 / 28.6 mV, and the training
case's trims 3.7 to 6.4 codes above the model's centre.

## What was wrong

The eye at the far pad is about +-180 mV tall around its centre (about 0.31 to 0.67 V at tt),
while the 6-bit vref DAC spanned 55 % to 86.5 % of VDDQ, about -105 / +115 mV around it. Every
bit's coarse vref window was cut by the DAC's range, mismatch-free bits too, so H was the DAC's,
not the eye's; the trim sweeps at the probes V* +- H then looked for edges beyond what vref and
trim could reach, and an edge cut by the end of a sweep was averaged as if it were the eye's
(seed 3's even slicer was trimmed to +18 where +24 to +31 centre it).

## What was built

- The vref DAC: 7 bits, vref = VDDQ (70 + code) / 200, 35 % to 98.5 % of VDDQ in 0.5 % steps;
  DDR5's VrefDQ range, 35 % to 97.5 %, is codes 0 to 125 (circuits/rx/vref_dac.sp and the note
  "vref_dac: 7 bits, 35 % to 98.5 % of VDDQ" for the circuit).
- The search (rtl/vref_train_bit.sv's header):
  - the coarse sweep over codes 0, 4, .., 124 (32 trials, as before);
  - a probe whose sweep ends at the trims' range moves outward by 8 codes, and its sweep is
    repeated for that bit (the others wait); a slicer with no error-free trim moves it inward;
    a probe moves one way only, four times at most, the upper one to code 126 (127) at most;
  - a move that cannot be made fails the bit with its reason (10: an upper edge beyond the
    reach of vref and trims, 11: a lower one);
  - the trained vref is the probes' midpoint (their sum kept even), so the trims' midpoints still
    centre the threshold whatever the probes' distance.
- The lock: twelve tries, vref 70, 30 and 110 (each 140 mV apart at 0.7 V), each with strobes 16,
  24, 8 and 0, so that a receive path offset by about 150 mV at the pad locks.
- TRAIN_TIMEOUT's reset 4000 -> 8000 word clocks (the extra tries and moves).
- The CTLE's tails degenerated (the note "Mismatch: what each device group adds"), which takes the
  tails' share of the offset at the pad from 38.1 to 24.7 mV sigma at tt.
- The mismatch bench measures the residual as the measurement page defines it (the note
  "Mismatch bench: the residual against the eye each slicer sees").

## How it was found to work, before the lane

On the test double (tests/logic_double.py with a 180 mV eye, a 2.8 mV trim step and the new law;
a scratch cocotb module on benches/logic/tb.py, not kept; 2026-12-21, 01:17 to 01:22 UTC):

- nominal bits trained with every trim within a code of the double's centre (1788 word clocks);
- bits with +130 and +150 mV of common offset locked (at vref 70 and 30) and trained within a code;
- -150 mV locked (try 8, vref 110) and failed with reason 10;
- slicers about 150 mV apart failed quickly.

Before the rule that a probe moves one way only, two slicers that each wanted the probe moved the
other way made it oscillate to its seventh move. Bits still training then hit the 8000-word-clock
time-out (a design failure, fixed by the rule).

## Figures

Each figure is from a run by hand before the CI run, on 2026-12-21:

- `benches/mismatch/mismatch.py --corner C --run build/runs/mm-C`: tt 02:27, ff 02:36 and ss
  02:46 UTC (the last with the probes' top at 126).
- `benches/logic/logic.py --run build/runs/logic` at 02:31 UTC.
- `benches/lane/lane.py --corner tt` at 02:27 UTC.

Offsets and residuals are from the transistor schematic. The training is the RTL on each sample's
model.

| figure | tt | ss | ff |
|---|---|---|---|
| slicer_offset_mv (at most 12 mV) | **9.78** | **12.58** (seed 13, even) | **9.70** |
| residuals within 12 mV, of 40 | 40 | 38 | 40 |
| residual mean, sigma (mV) | -4.4, 3.7 | -6.2, 4.1 | -3.9, 4.7 |
| mismatch-free circuit's even residual, per trained code set (mV) | -4.5, -5.5 | -8.1 | -4.2, -7.3 |
| bits whose training failed, of 20 | 0 | 0 (1 with the probes' top at 124) | 0 |
| probe moves over the 20 samples | 0 | 1 | 0 |
| bits that locked at a later try | 0 | 0 | 0 |
| trim-0 offset at the pad, sigma / largest (mV) | 50.0 / 93.8 | 50.4 / 101.9 | 50.4 / 92.8 |
| pad_threshold_vs_nominal_mv (the former figure) | 9.56 | 14.06 | 15.75 |

- ss, first run (probes' top at 124): 64.5 mV. Seed 2's even slicer (pad offset -73.5 mV, the
  odd one +24.9 mV) had its upper edge beyond +31 at code 124, so the bit failed with reason 10
  and kept its reset codes. On that sample's model, the edge is at trim +28 to +29 at codes 125 to
  127. So an upper probe may now move to 126 (127 when odd); a trained code, the probes'
  midpoint, is still 125 at most. The same run then gave 12.58 mV, with one move.
- What is left at ss is mostly a bias: the mismatch-free circuit is -8 mV off its own centre. The
  transistor far pad lies above the model's (its lows 13 mV, its highs 10 mV higher at tt: the
  note "Mismatch bench: the residual against the eye each slicer sees"). The training, on the
  model, places the slicers below the transistor eye's centre.
- Against that, the training lands its trims above the model's own centre (below). At tt and ff
  the two partly cancel; at ss two slicers of 40 end 12.3 and 12.6 mV below their centres.

## The training case (logic_failures): attempts 4 and 5

The logic bench on the tt block figures (model): the training case still fails. Every bit trains,
the mission is error-free and the search's arithmetic checks. But the trims lie 0.5 to 8 codes
above the model's centre (bit 1 at vref 68: +8 / +8; bit 5 at vref 76: +0.5 / +0.6), more the
lower the bit's vref sits.

This is attempt 4: the search above, which measures every edge it uses. The search centres the
threshold in the pad's domain (edges found near the threshold, where the stage is linear), while
the model's centre is the centre of the compressed eye at the slicer's input. The two differ by
the even part of the CTLE's curve at the eye's extremes, and by more when a bit's vref sits off
the eye's centre (the note "Training: the trims land several codes from the model's centre").

Attempt 5 tried to put each bit's vref nearer the eye's centre: the coarse sweep's trials 16 words
long, not 4 (each slicer then sees all 127 phases; `logic.py --cases training` on a scratch copy,
02:42 UTC). The trims still lay 2 to 6 codes above the centre, and the training took 2229 word
clocks against 1860. Not kept.

The offset case (offset_bits, a listed miss among the failures):

- the +150 mV bit locks at try 4 and trains;
- the -150 mV bit locks at try 8 and fails with reason 10: with its threshold 150 mV low, no vref
  code and trim reach the eye's upper edge (the note "Logic: a bit offset by -150 mV has an upper
  edge beyond vref and trims").

## Attempts 5 and 6: a nearer vref, not kept

Both put each bit's coarse vref nearer its eye's centre, so that less of the centre is left to the
trims. Each was run on a scratch copy of commit 39acb20's logic:

- `benches/mismatch/mismatch.py --corner ss`, 2026-12-21, from 04:19 UTC, beside the second CI run;
- `benches/logic/logic.py --cases training`, at 02:42 (attempt 5) and 04:36 UTC (attempt 6).

Offsets and residuals are from the transistor schematic. The training is the RTL on the models.

| | kept (attempt 4) | attempt 5: coarse trials of 16 words, not 4 | attempt 6: coarse sweep every 2nd code (63 trials), not every 4th |
|---|---|---|---|
| slicer_offset_mv at ss (at most 12) | 12.58 | 12.28 | 13.15 |
| residuals within 12 mV at ss, of 40 | 38 | 39 | 38 |
| residual mean, sigma at ss (mV) | -6.2, 4.1 | -6.4, 3.9 | -6.3, 4.1 |
| training case: trims above the loop model's centre (codes) | 0.5 to 8.0 | 2 to 6 | 0.5 to 6.7 |
| training case: reset to done (word clocks) | 1860 | 2229 | 2019 |

Neither meets the row. The mean residual, the model's bias, is the same in all three; the better
V* only moves which slicer is worst. The longer trials cost 369 word clocks (0.46 us) of training
for 0.3 mV; the finer sweep is worse. Neither is kept. What would move the row is the model's
far-pad eye, which lies 8 to 16 mV below the transistors' at the slicers: the training runs on it.

## What the mismatch bench says about the two centres

On each sample the bench prints three things at the slicer's input: its trip on the transistors,
the centre of its eye on the transistors, and the centre of the eye that the sample's model gives.
Over the 40 slicers of the runs above (tt / ss / ff, in mV):

| | tt | ss | ff |
|---|---|---|---|
| trip less the model's centre: mean, least, largest | +7.4, -0.4, +22.6 | +5.9, +0.4, +15.8 | +9.5, +0.8, +30.2 |
| the transistors' centre less the model's: mean, least, largest | +11.8, +9.0, +19.1 | +12.1, +7.8, +16.4 | +13.4, +10.2, +22.4 |
| the residual, trip less the transistors' centre: largest magnitude | 9.78 | 12.58 | 9.70 |

The samples whose trips lie furthest above the model's centre are the ones whose transistor eye
lies furthest above the model's eye, so the residual against the transistors is smaller than the
trips' distance from the model's centre. The same holds in the lane at tt, on bit 0's trained codes
(vref 74, trims -1 / -1; lane run above). The lowest '1' lies 105.0 mV above the even slicer's
threshold and the highest '0' 101.8 mV below it (odd: 105.9 and 101.0 mV). So on the transistors
that slicer sits 1.6 mV below the centre of its eye (the odd one 2.4 mV). The training case, on the
loop model, puts the same trims 2.5 codes above that model's centre.

Part of what the training case judges is therefore the loop model's centre, not the search. That
centre is the midpoint of the loop model's lowest '1' and highest '0' over PRBS7 at the slicer's
instant; the lane's margins measure the same on the transistors over its 256 bits. These figures were read from the runs above; no run was made on another model to
separate the two.

## Training time

vref_train_us at tt: 2.325 us, in the lane bench's blocks part, against 2.35 before. The coarse
sweep still has 32 trials. The moves and the extra lock tries are taken only by the bits that
need them. The offset case takes 2469 word clocks with the upper probe's top at 124, and 2975 in the
CI run, where the -150 mV bit's probe moves once more, to 126, before it fails. The CI run of commit
1811b5e (2026-12-21, started 03:03:41 UTC) printed the same slicer_offset, logic and lane figures as
the runs by hand above. It gave 2.325 / 2.4325 / 2.25875 us at tt / ss / ff.

## The logic's cost

The search's added state (each bit's probes, their moves and two flags, the 7-bit vref fields) and
its moves' arithmetic took vepod_ctrl from 23,473 to 25,752 cells at the flow's synthesis (4,017
flip-flops, 3,630 um^2; synth_stat.txt). That is the flow bench by hand on the search before the
upper probe's top moved from 124 to 126, a constant: `benches/flow/flow.py --run <scratch
folder> --cores 2`, 2026-12-21 01:22 to 03:09 UTC, beside the other runs on 2 cores. Its figures: 29,816
cells placed in a core of 10,328 um^2 (9,422 before), the router's passes ending at 0 violations
(6,485, 612, 270, 4, 0), setup +45.3 ps (slow) and +214.1 ps (fast), hold +38.2 ps (slow) and
+19.3 ps (fast), 11,556 CPU s. The CI run's flow bench gives the figures of record.

## Since

The slicer's trim is now 7-bit (about +-120 mV at tt), and the search measures both edges of each
slicer with its own trim at one vref code: docs/notes/logic-trim7-search.md.
