# Model: the CTLE's large-signal edges by run class (attempt 2 on the worst case's bound; built, measured, not kept)

**Outcome.** The measurement and the model change below were built and run on a branch
that was not merged (its deck, bench task and model code are not in this tree): the transistor CTLE's edges lag the
model's by only 0.2 to 3.6 ps, taking them into the model moves its worst-case 0 0.3 mV further
from the transistors' (5.6 mV off, against the 1.5 mV aimed at), and the model trained with them
takes 2.77 us at tt against 2.10 (the stretch row vref_training_time moves the wrong way), for
about 20 CPU s more in each of the twelve blocks runs of a CI run. What the same deck found
instead, an error of amplitude in the model's form, is what the next attempt has to address. The
worst_case_bound row stays unmet; this is its second recorded attempt (the first: the note
"Model: the peak-distortion eye was not a bound; the double-edge worst case of the linear part").


Seen (the note "Model: the peak-distortion eye was not a bound; the double-edge worst case of the
linear part"): the model's worst-case 0, a 0 after a long run of 1s, sat 4.9 to 6.5 mV below the
transistor lane's at tt and ff (6.5 mV at tt, boost 3: -116.2 against -109.7 mV), and at the CTLE
output its fall lagged its rise by 7 to 8 ps against 12 to 13 ps on the transistors. The model
takes the CTLE as its DC curve followed by its AC response at vref (the Hammerstein form), so every
edge gets the same delay; the question was whether the transistor CTLE's own large-signal edges
depend on the run before them beyond that.

## What was measured, and how

A new task of the blocks bench, on the branch (benches/blocks/blocks.py, sim_ctle_runs; its deck ctle_runs.sp is
written by the bench into the run folder), run once every other block figure of the corner is in:

- The input: the model's own far pad (LinkModel.dq_far: the tx's Thevenin source with its
  run-dependent edges, the channel, the ODT at the codes nearest 40 ohm, the CTLE's input
  capacitance) for a fixed pattern of 277 bits: 8 zeros, PRBS7 (127 bits: runs of 1 to 7 each
  way), 64 ones, a single 0, 8 ones, 64 zeros, a single 1, 4 zeros, the run lasting 12 UI past the
  last bit. It drives circuits/rx/ctle.sp's inp through 25 ohm (the far pad's Thevenin resistance,
  as benches/ctle_ac.sp takes it) from the open-circuit voltage v + R C dv/dt, so that into the
  model's linear input capacitance the pad is the model's far pad; the PWL keeps the points of a
  1 ps grid where a chord would miss by more than 0.2 mV (about 2,050 points). vref: the code
  nearest the far pad's DC mid level (code 71 at tt), through 5 kohm with 1 pF, as the CTLE decks
  take it. The load: the slicers' stand-in of benches/ctle_ac.sp (two nmos_lvt nfin=6 gates and
  cwire on each output). A transient at each boost code 0..3, 3 ps steps, one thread.
- The figure: for each direction and run class (1, 2, 3, 4, 5 to 63 equal bits before the edge,
  and 64 or more as its own figure), the mean over the pattern's edges of the transistor CTLE
  output's crossing of its own mid level less the model's own CTLE output's (the same far pad
  through vepod/model/ctle.py's form) crossing of its mid level; each mid level the mean of the
  output's levels 40 to 64 bits into the long runs. Each crossing is paired with the nearest edge
  of its direction at the lag (0 to 24 UI) that puts the most crossings within a quarter UI of an
  edge. An edge that crosses in one waveform and not within a quarter UI in the other fails the
  bench, as does a transient that does not reach its stop time; an edge that crosses in neither
  is left out (the first version required every edge in both, and failed at ss, code 0, where
  the single 0 after 64 ones does not reach the mid level: the eye of the single bits is closed
  there at boost 0), and a class left with no edge takes the next shorter class's value, as the
  bench takes the tx's run classes (printed: ctle_runs_classes_borrowed_codeC_count, and the edges
  taken, ctle_runs_edges_codeC_count, of the pattern's ctle_runs_pattern_edges_count). Stored as
  ctle_run_rise_s[4][5], ctle_run_fall_s[4][5], ctle_long_rise_s[4], ctle_long_fall_s[4]
  (vepod/model/figures.py), and printed in ps.
- Checked by hand on that deck at tt, code 3: 1 ps and 2 ps steps moved no figure by more than
  0.02 ps; an ideal source at the pad in place of the 25 ohm one, 0.01 ps; the two slicers (clock
  held low, the load that the model's AC response was measured with) in place of the stand-in
  moved every class 0.24 to 0.27 ps earlier (the stand-in is the heavier load), for 30 CPU s at
  code 3 alone against 19 CPU s for all four codes with the stand-in, which is kept.

## The figures (ps; the transistor schematic less the model, on the model's far pad)

From the blocks bench at tt by hand, 2026-12-21, started 22:06 UTC (commit dffda76, run folder
outside the project, two cores beside a CI run); the CTLE deck is the transistor schematic, the
reference is the model:

| corner, boost | rise after 1 / 2 / 3 / 4 / 5-63 / 64+ bits | fall after 1 / 2 / 3 / 4 / 5-63 / 64+ bits |
|---|---|---|
| tt, 0 | +0.27 / +0.29 / +0.25 / +0.31 / +0.31 / +0.30 | +0.43 / +0.61 / +0.70 / +0.72 / +0.81 / +0.98 |
| tt, 1 | +0.30 / +0.39 / +0.48 / +0.66 / +1.05 / +1.33 | +0.31 / +0.51 / +0.64 / +0.65 / +0.77 / +0.84 |
| tt, 2 | +0.43 / +0.80 / +1.05 / +1.31 / +1.84 / +2.13 | +0.24 / +0.53 / +0.64 / +0.63 / +0.71 / +0.73 |
| tt, 3 | +0.94 / +1.60 / +1.83 / +1.98 / +2.55 / +2.80 | +0.19 / +0.42 / +0.44 / +0.42 / +0.54 / +0.65 |

At ss and ff, from the blocks bench by hand with --figures-only, 2026-12-21, started 22:17 UTC
(ss) and 22:20 UTC (ff), commit ecee800 (the same block figures as the committed files to every
digit but the new fields); at ss, code 0, the long class's fall is class 5's (no edge of its own
crosses the mid level there):

| corner, boost | rise after 1 / 2 / 3 / 4 / 5-63 / 64+ bits | fall after 1 / 2 / 3 / 4 / 5-63 / 64+ bits |
|---|---|---|
| ss, 0 | +0.38 / +0.27 / +0.29 / +0.31 / +0.39 / +0.43 | +0.54 / +0.74 / +0.86 / +0.93 / +1.04 / +1.04 |
| ss, 1 | +0.41 / +0.34 / +0.45 / +0.64 / +1.23 / +1.55 | +0.39 / +0.62 / +0.77 / +0.75 / +0.92 / +1.03 |
| ss, 2 | +0.47 / +0.68 / +1.05 / +1.39 / +2.16 / +2.71 | +0.29 / +0.62 / +0.78 / +0.78 / +0.86 / +0.84 |
| ss, 3 | +0.81 / +1.75 / +2.32 / +2.59 / +3.22 / +3.61 | +0.16 / +0.50 / +0.60 / +0.55 / +0.63 / +0.70 |
| ff, 0 | +0.24 / +0.31 / +0.31 / +0.33 / +0.36 / +0.36 | +0.39 / +0.52 / +0.56 / +0.58 / +0.67 / +0.72 |
| ff, 1 | +0.31 / +0.44 / +0.55 / +0.72 / +1.10 / +1.38 | +0.25 / +0.43 / +0.56 / +0.58 / +0.63 / +0.69 |
| ff, 2 | +0.47 / +0.79 / +1.04 / +1.30 / +1.87 / +2.10 | +0.25 / +0.46 / +0.51 / +0.52 / +0.60 / +0.63 |
| ff, 3 | +0.87 / +1.20 / +1.51 / +1.76 / +2.43 / +2.64 | +0.20 / +0.33 / +0.38 / +0.41 / +0.52 / +0.62 |

The new task cost 18.3 CPU s at ss and 22.4 CPU s at ff in those runs.

So the transistor CTLE's edges are later than the model's by 0.2 to 2.8 ps at tt (0.2 to 3.6 ps at
ss, 0.2 to 2.6 ps at ff), the more the longer the run before them and the more boost, and its rises
more than its falls at the boosting codes. That does not make the single 0 after a long run of 1s
narrower, as the lane suggested: its fall (after 64+ bits, +0.65 ps at code 3) and its rise (after
one bit, +0.94 ps) both come later, and the 0 is 0.3 ps wider. On the same far pad the single 0's
fall lags its rise at the CTLE output by 12.5 ps in the model and 12.2 ps on the transistors (by
hand at code 3, vref 0.504 V, each at its mid level), so the lane's 7 to 8 ps in the model against
12 to 13 on the transistors is not the CTLE's form: it lies in what the lane's CTLE sees beside it
(its far pad, vref, the clocked slicers) or in where it was read; not sorted out here.

What the same deck shows instead is an error of amplitude. The extremes of the single bits after
the 64-bit runs (mV at the CTLE output, the same run, transistors / the model without the delays /
with them):

| boost | single 0 after 64 ones | single 1 after 64 zeros |
|---|---|---|
| 0 | -22.42 / -23.51 / -22.87 | 45.23 / 44.41 / 44.51 |
| 1 | -53.50 / -55.93 / -55.27 | 82.40 / 84.15 / 83.64 |
| 2 | -90.48 / -96.83 / -96.36 | 122.25 / 126.28 / 125.37 |
| 3 | -119.78 / -134.87 / -135.53 | 152.70 / 157.07 / 156.45 |

At the lane's vref code 74 (0.504 V) in place of code 71, code 3 alone, by hand (2026-12-21,
22:26 UTC, the same deck and far pad, 5.3 CPU s): the excess delays within 0.25 ps of code 71's;
the single 0 after 64 ones -125.23 mV on the transistors against -142.18 / -142.84 mV in the model
(without / with the delays), and at the model's best phase there (794.68 ps after the bit's grid
time) -111.35 against -129.35 / -128.40 mV; the single 1 after 64 zeros 146.62 against 150.99 /
150.37 mV, and 137.12 against 141.66 / 138.20 mV at that phase.

At code 3 the transistor CTLE's single 0 after a long run of 1s dips 15.1 mV less than the model's,
and its single 1 after long 0s rises 4.4 mV less: the boost that the model's filter gives a large
step taken from a compressed level (the static curve before the filter) is more than the stage
gives. The long runs' own levels agree within 2 mV (at code 3, vref 0.504 V, by hand: high 0.9 mV
below the model's, low 1.7 mV above). This, not the edges' timing, is the likelier source of the
lane's 0 error (the lane's CTLE sees another far pad, vref and load, so the two figures are not
the same one), and no delay can remove it.

## The model change (on the branch; not kept)

- vepod/model/figures.py: the four fields, optional as tx_vs_* are (absent from files made
  before; all four or none; each value within 20 ps); BlockFigures.ctle_excess(boost).
- vepod/model/driver.py, with_delays: a source with each edge moved by its run class's delay
  (the long-run class moves the edge, the others add their difference from it to the run
  shifts).
- vepod/model/link.py: dq_source(u, w, boost) is the tx's source (tx_source) with the CTLE's
  excess delays at that code added by run class, when the figures hold them; the far pad that
  the CTLE takes (dq_far and dq_far_cyclic with ctle=True, and in run() the pad plus H_far on the
  moved source less the tx's) has those edges, while the pad itself, the drivers' currents and
  the bounce keep the tx's. So the same-bits waveform, the worst case (pda.RunEdges: the steps
  and the run shifts), the pulse and the timing reference (its centre moves 1.44 ps later at tt,
  code 3), and the loops' far pad and levels (vepod/model/loop.py) all see them. Figures without
  them keep the model as it was (the documented convention of optional figures; a partial set
  fails).
- vepod/model/lane.py, the worst case: with the delays, the linear part's highest 0 at tt, code 3
  (the fifth 0 after a run of 1s, then a 1) lay 0.1 mV above the same with a 1 just before the
  sampled 0, which the whole chain puts 2.9 mV higher; tests/test_model_lane_worst.py's check (no
  one bit may push the worst sequences' level by more than 0.5 mV) failed. The worst case now
  searches its two sequences at the best phase one bit at a time through the whole chain (the 16
  bits before the sampled one and all after it, three passes at most, each new best phase again,
  four at most), which the check now passes; eye_pda takes about 3 s in place of 1.3 s at tt.

## The figures before and after (model, tt; on the branch)

The blocks bench at tt by hand, 2026-12-21, both runs on two cores beside a CI run: before, the
parent commit f173bca (an exported copy outside the project, started 21:59 UTC); after, dffda76
(started 22:06 UTC). The block figures of the two runs are the same to every digit but the new
fields; the logic trained on each model:

| figure (model) | before | after |
|---|---|---|
| codes found (bit 0): vref, trim_e, trim_o, strobe | 73, -3, -3, 17 | 73, -3, -3, 18 |
| worst-case eye (model_eye_pda_mv, _ui) | 209.655 mV, 0.9144 UI | 209.635 mV, 0.9207 UI |
| less the bounce budget (model_eye_worst_mv, _ui) | 197.543 mV, 0.7447 UI | 198.181 mV, 0.7458 UI |
| budget dv1, dv0, dt | 4.55 mV, 7.56 mV, 13.26 ps | 4.59 mV, 6.87 mV, 13.66 ps |
| timing_margin_ui | 0.4497 | 0.4624 |
| model_best_strobe | 18 | 19 |
| vref_train_us | 2.10 | 2.77 |
| same-bits eye at 73, -3, -3, 18 (by hand on the after run's figures) | 221.44 mV, 0.8753 UI | 222.90 mV, 0.8764 UI |

(No model_centre figure is printed.) At the worst-pattern runs' codes (15, 16, 3, 74, -1, -1, 19;
docs/worst-patterns.md), on the after run's figures: before (no delays, no local search)
209.97 mV with its 0 at -114.95 mV; after 209.97 mV with its 0 at -115.28 mV, against the
transistor lane's 207.5 mV and -109.7 mV (that note's runs, not run again). So the model's 0 does
not come within 1.5 mV of the transistors': it moves 0.3 mV further off (5.6 mV), and the
opening stays 2.5 mV above the transistors'. A single 0 after 264 ones through the model's whole
chain at its best phase moves from -127.49 to -126.53 mV.

The logic's known answers (tests/cases/logic/known_answers.json, regenerated by
benches/logic/known_answers.py, by hand: at 22:06 UTC on dffda76 with the new tt figures, and at
22:22 UTC on ecee800 with the new ss and ff figures as well; the file is the second run's). Every
bit of every corner trained on both oracles. What moved:
- tt: every bit's strobe code 17 -> 18 on both oracles; on the model oracle bit 1's vref 68 -> 67
  and trims -6/-2 -> -5/-1, bit 2's trim_o 1 -> 0, bit 3's vref 74 -> 72 and trims -6/-4 ->
  -4/-2, bit 4's vref 70 -> 68 and trims -1/-6 -> 1/-4, bit 5's trim_o 2 -> 3, bit 7's trim_e
  1 -> 0, the status words of bits 3 and 4 now with a lower probe's trim cut at -64 (bit 3 the
  even slicer's, bit 4 the odd one's), training 1,682 -> 2,215 word clocks; on the phase-free
  oracle bit 1's vref 68 -> 66 and trims -6/-2 -> -5/0 (its status word with the even slicer's
  lower-probe cut at -64), bits 4, 5 and 7 trims by one code.
- ss: model oracle, bit 1's vref 76 -> 75 and trim_e -8 -> -7, bit 4's trim_e -1 -> -2, bit 5's
  trims 0/3 -> 1/4, bit 6's vref 79 -> 78 and trims -6/-3 -> -5/-2, 1,765 -> 1,735 word clocks;
  phase-free oracle, bit 0's strobe 16 -> 17, vref 82 -> 80 and trims -5/-5 -> -3/-3, bit 5's vref
  84 -> 83 and trims -2/2 -> -1/3, 2,260 -> 2,268 word clocks.
- ff: every bit's strobe code 9 -> 10 on both oracles, bit 2's trim_e -2 -> -3 on both and bit
  1's trim_o -1 -> -2 on the phase-free one; 1,672 -> 1,643 and 1,627 -> 1,635 word clocks.
- and with them the window words, the figures' SHA-256 and the run's commit and time.

Tests changed with the model: tests/test_model_farpad.py's and tests/test_model_loop.py's checks
of the loops' far pad and levels against the model's own waveform now take that waveform as the
CTLE takes the far pad (ctle=True), as the loops do; their limits are as they were.

## Cost

The new task: 19.1 CPU s at tt in the after run (18.8 and 18.9 s alone by hand, 24.2 s in an
earlier run of the bench under more load). The bench at tt: 308.1 CPU s before, 312.1 s after
(the after run's tasks less the new one: 293.0 s; the same decks' figures moved by up to 9.6 s
between the two runs with the machine's load), 186.6 and 192.9 s wall. The model's own time is
not in these (the bench's process): its worst case now takes about twice as long. A last run of the whole bench at tt on the final commit
(95670c8, by hand, started 22:28 UTC) printed every figure as the after run did, and its figures
file is the committed one; there the new task took 21.2 CPU s and the bench 318.2 CPU s (196.5 s
wall): the task costs 18 to 24 CPU s a corner with the machine's load, about 6 % of the bench.

## Not done

- ss and ff by the blocks bench whole (figures only, above, by hand); the lane bench, the
  worst-pattern runs (docs/worst-patterns.md is of the model before), the mismatch bench, the
  logic bench, signoff, CI. The README's and the datasheet's model figures are those of the CI
  run they name.
- The amplitude error above: a form whose boost depends on the level a step leaves (a second
  curve after the filter's high-frequency part, or the filter's zero taken from the operating
  point) is the next step; it is not a delay.
- The slicers as the deck's load (0.25 ps; 30 CPU s a code), the clocked slicers' kickback and
  the vref DAC's own impedance, which the lane has and this deck does not.
- The edge's centroid as its time (the mid level's crossing is taken: on the single bits the
  two waveforms differ in height, which a centroid would read as time).
