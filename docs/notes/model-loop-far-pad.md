# Model: the far pad that the loops decide on, and its cyclic steady state

Seen (the note "Model: the far pad's channel, the tx's edges and the start", "What it leaves"):
the logic trains on the loop model (vepod/model/loop.py, LoopModel) and, in the mismatch bench, on
the sample models (vepod/mismatch.py, SampleLoop), and neither decided on the far pad that the
model's own waveform (LinkModel.dq_far) gives for what training sends, a cyclic PRBS7. Both
superposed the pulses of the long-run rising and falling edges over PULSE_UI = 64 UI: LoopModel
the pulses through the whole chain at the CTLE's output (the edges' difference windowed to 3 UI
after the peak), SampleLoop the far pad's pulses before its own Hammerstein evaluation. Two things
were missing:

1. The channel's tail. A pulse was held at its value 64 UI after the edge, where the far pad's
   step is still 12.4 mV short of its DC swing at tt (2.26 mV at 1024 UI, 0.15 mV at 16384 UI:
   the model on tests/cases/model/figures_tt.json, LaneModel._far_tail), so a level held long sat
   12 mV low and the PRBS7 pattern some 6 mV low at every level.
2. The tx's run-dependent edges. Every edge was the long run's, while the tx's edge after a run of
   one bit is 6.1 ps early rising and 4.9 ps early falling at tt (10.9 and 10.1 ps at ss), which
   the worst case takes (pda.RunEdges) and the pulses left out.

Figures before, against the model's waveform (each a run by hand of 2026-12-21 on commit 2c5d9df's
tree, the model only; the script build/runs/loopfar/before.py, not kept in the tree, output
build/runs/loopfar/before-CORNER.txt, about 20 CPU s a corner). The reference: LinkModel.dq_far
for 130 periods of PRBS7, the line holding the period's last bit before them, read at its last
period but one, and its CTLE output (LinkModel.dq_y) at the reset vref, code 70; the instants:
the even slicer's 127 at strobe 19 at tt and ss and 10 at ff (LoopModel.tau; the codes the
mismatch bench's mismatch-free circuit trained to in its runs by hand of 2026-12-21), on
benches/mismatch/figures/CORNER.json. The far pad is the pulses' superposition that SampleLoop took
(LoopModel's was the same pulses through the chain); the CTLE's output LoopModel's levels and the
mismatch-free sample's (SampleLoop on the figures' own curve and trips). Model less reference, mV
(the odd slicer's within 0.5 mV of these, but its highest 0 at ss: -40.04, -20.43 and -28.95):

| | tt | ss | ff |
|---|---|---|---|
| far pad: mean / lowest 1 / highest 0 | -9.02 / -6.53 / -16.97 | -11.72 / -6.32 / -40.87 | -8.20 / -6.83 / -8.24 |
| CTLE output, LoopModel: mean / lowest 1 / highest 0 | +2.24 / -4.19 / -2.98 | -1.15 / -4.13 / -22.59 | +6.61 / -2.71 / +6.84 |
| CTLE output, SampleLoop: mean / lowest 1 / highest 0 | -5.70 / -3.53 / -6.20 | -8.60 / -2.87 / -29.64 | -5.01 / -4.01 / -6.08 |
| largest difference at an instant: far pad / LoopModel / SampleLoop | 17.6 / 18.9 / 16.7 | 41.7 / 37.6 / 42.5 | 13.7 / 23.4 / 9.9 |

These are not the figures of the far-pad note's "What it leaves" (there the mean, the lowest 1
and the highest 0 lay 7.6 / 14.3 / 10.5 mV low at tt, by a script not kept, its reference 12
periods of dq_far); the two causes are the same. Taken apart at the same instants against the
closed form below (the model by hand, 17:29 UTC, the even slicer): the superposition with the
whole tail but no run shifts lies -2.38 / +0.21 / -10.56 mV off at tt, -5.10 / +0.41 / -34.49 at
ss and -1.31 / +0.14 / -1.55 at ff, so the tail beyond 64 UI was about 6.6 mV at every level at
tt, and the highest 0 (a single 0 after a long run of 1s, whose falling edge after a one-bit run
lands 10 ps early at ss) took most of the run shifts.

## Fix

- The far pad that the loops decide on (vepod/model/farpad.py, FarPad; LaneModel.far_pad): the
  superposition of every bit sent, in the bits' form of pda's module text, exact for the linear
  channel and the tx's Thevenin source:
  v(t) = u0 + sum_n b_n p(t - n ui) + sum_n e_(j_n)(t - n ui), p the mean step's pulse and e_j
  each edge's own response (a rise or a fall, its run class's shift, as pda.RunEdges and
  run_levels take them for the worst case) less the mean step's. Each term on the grid it needs:
  p and e whole at each of the 64 phases of a UI to 24 UI; beyond it each edge's first-order time
  term (its shift and half the long-run edges' difference of first moments, -5.3 ps at tt;
  driver.TableEdge.moment) and p at the row's start and the next row's to 1024 UI; beyond that
  the same without the run shifts, in blocks of 16 bits, on every 32nd row, to 16384 UI; the rest
  of p (0.15 mV at tt) on the oldest 512 bits' share of 1s. The step beyond 200 UI comes from a
  run of the mean step on ui/2 over 16640 UI whose FFT period outlasts it by 32768 UI
  (LaneModel._far_tail: with a period twice the run's, its end would wrap onto its start by the
  step's own tail at those lags, about 0.1 mV at tt).
- The far pad's cyclic steady state in closed form (LinkModel.dq_far_cyclic): one period's source,
  each edge's run class taken cyclically, through H_far at the period's harmonics; the CTLE's
  output the same through H_n (LoopModel.y_cyclic, grid.cyclic).
- LoopModel decides as the sample models did, on that far pad: the CTLE's Hammerstein form at each
  sampling instant, its taps from 1 UI after the instant to 16 UI before it, each with a share of
  the rest of its unit DC gain (8.6e-4 at tt, code 3: ctle_weights), the input offsets before the
  curve and the drawn CTLE offsets after it as before. rx_word on the actual bits (zeros before
  the first); levels (new), centre_trim, slicer_clean and centre_strobe on the closed form.
  SampleLoop takes the loop model's far pad and taps with each sample's curve, vref and trips.
  The interfaces are as they were.

Figures after, the same comparison (scripts/loop_far_pad_check.py --corner C --strobe S, this
change, build/runs/loopfar/after-CORNER.txt, 2026-12-21 17:24 to 17:26 UTC, 23 / 26 / 24 CPU s;
the model only). rx_word's far pad is FarPad.rows on a PRBS7 stream 130 periods long, levels' the
closed form; the CTLE outputs LoopModel.levels and rx_word's (LoopModel.y_word) on the same stream
(SampleLoop on the mismatch-free sample decides as LoopModel's bit 0: tests/test_mismatch.py
holds it on the idealised figures).
Model less reference, mV, even slicer (the odd within 0.01 mV):

| | tt | ss | ff |
|---|---|---|---|
| far pad, rx_word's: mean / lowest 1 / highest 0 / largest | -0.06 / -0.06 / -0.04 / 0.09 | -0.06 / -0.07 / -0.03 / 0.10 | -0.07 / -0.07 / -0.03 / 0.11 |
| far pad, levels' (closed form) | -0.06 / -0.06 / -0.06 / 0.06 | -0.06 / -0.06 / -0.06 / 0.06 | -0.07 / -0.07 / -0.07 / 0.07 |
| CTLE output, rx_word's | -0.02 / -0.01 / +0.01 / 0.15 | -0.01 / -0.03 / -0.10 / 0.14 | -0.03 / -0.02 / -0.01 / 0.21 |
| CTLE output, levels' | -0.02 / -0.02 / -0.02 / 0.03 | -0.01 / -0.01 / -0.02 / 0.02 | -0.03 / -0.03 / -0.04 / 0.04 |

The 0.06 to 0.07 mV that every far-pad row shares is the reference's: dq_far's start from a held
level has not settled after 130 periods (the mean of two runs held at 0 and at 1 over 32 periods
meets the closed form within 0.03 mV at tt, tests/test_model_farpad.py). The reference's levels
(mV): the lowest 1 and the highest 0 at the far pad 569.04 and 450.50 at tt, 549.83 and 477.19 at
ss, 592.91 and 456.58 at ff; at the CTLE's output 113.05 and -100.05, 103.38 and -48.43, 114.33
and -110.10.

Tests: tests/test_model_farpad.py (the edges' kinds against driver.run_lengths; on steps that
settle within 24 UI, the far pad is pda.run_levels' superposition within 1 nV at four phases; an
exponential tail summed by hand over a cyclic 7-bit pattern within 10 uV; bad steps and bits
refused; on the committed tt figures the closed form against dq_far within 0.05 mV and its period's
mean against the DC levels at the source's mean x by hand within 5 uV, rx_word's superposition
against the closed form within 0.1 mV); tests/test_model_loop.py (at tt, levels against dq_y
within 0.05 mV and rx_word's output against levels within 0.25 mV: the taps' rest of the DC gain on
the mean of g over their 17 UI, 0.15 mV at most); tests/test_loop_far_pad_check.py (the script's
comparison: known answers, its sign, bad input).

## The logic

The logic's known answers were made again by their generator (benches/logic/known_answers.py
--jobs 1, 17:23 UTC, 127 CPU s): every bit's codes or words moved at every corner and both oracles;
the ZQ codes did not. Against the same generator on commit 2c5d9df and the same committed figures
(by hand, 17:28 UTC; the file committed before named other figures, its SHA-256 are not those of
benches/mismatch/figures, so it already differed in every bit), on the phase-free oracle: at tt
the strobe 18 to 17 on every bit, vref 1 to 2 codes lower on five bits, trims 1 to 3 codes higher;
at ss the strobe 18 to 17 (16 on bit 0), vref 1 to 5 codes higher on every bit, trims 0 to 5 codes
lower; at ff the strobe as it was, vref 1 to 5 codes lower, trims 1 to 5 codes higher. Word
clocks from reset to done, model / phase-free oracle: tt 2071 / 2489 to 1682 / 2071, ss 1752 /
1714 to 1765 / 2116, ff 1665 / 1619 to 1672 / 1627.

The logic bench (`benches/logic/logic.py --run build/runs/logic --jobs 2`, this change, 17:31
UTC, 239.0 user and 10.5 system CPU s, 218 s wall): cases = 10, failures = 1, listed_misses = 1
(offset_bits), the known answers as recorded at every corner on both oracles (24 bits each,
known_answer_phase_free_differ = 0, known_answer_model_differ = 0), train_word_clocks = 1682,
offset_train_word_clocks = 9187, offset_bits_trained = 7, reset_unknown_bits = 0. The offset
case fails otherwise than its listed cause said: on this far pad its premise fails for bit 2
(+150 mV at the pad), which has error-free strobes 11 to 25 at the reset vref with trims 0, so it
locks at try 0, not 4..7, and sets its trims 1.47 and 1.36 codes above the model's centre; bit 5
(-150 mV) locks at vref 110 but its upper edge lies beyond every vref code and trim (reason 10),
does not train and errs in the mission (53 even and 88 odd errors in 258 words). The listed
cause (benches/logic/logic.py, LISTED_MISSES) and signoff/pending say so now; the case and its
offsets are as they were. On commit 2c5d9df the same bench (17:40 UTC, 169.2 user and 10.9 system
CPU s, 152 s wall) gave cases = 10, failures = 2: offset_bits (bits 4 and 5 with a trim 1.01 to
1.19 codes from the model's centre, which its listed cause did not say either) and known_answers
(every bit differs on both oracles: the recorded file was of other figures), train_word_clocks =
2071, offset_train_word_clocks = 5654, offset_bits_trained = 8.

## Cost

CPU seconds, one core (OPENBLAS_NUM_THREADS=1), commit 2c5d9df against this change, by hand on
2026-12-21 (the machine's speed varies by some 30 % from run to run: the ranges are of three runs
in turn, 17:45 UTC). LoopModel.from_figures at tt: 0.99 to 1.27 against 1.66 to 1.96 (the far
steps over 256 UI that the worst case takes, the slow tail's run on ui/2 at 65537 frequencies,
the closed form's 4065). rx_word: 0.12 to 0.14 against 0.65 to 0.68 ms a call (the far pad's 36
rows of 64 phases a call, its bits 16384 back). One training, `benches/logic/logic.py --cases
training` on a Verilator build already made: 15.65 against 28.85 CPU s (15.07 and 28.29 user,
0.58 and 0.56 system; the case itself 11.7 and 25.1 s wall, 2071 and 1682 word clocks from reset
to done; 16:58 to 17:01 UTC, before this change's last speed-up, commit bd26565); after it,
27.95 CPU s (the case 23.3 s wall, 17:45 UTC). The logic bench as a whole: 180.1 against 249.5
CPU s (above). `make test`: 735 tests (11 of them new here) in 162 s wall, 164 CPU s.

## What it leaves

- rx_word costs several times what it did (above): the superposition reads 16384 bits and 36
  rows of 64 phases for each word; a state kept from one word to the next would not, but
  rx_word is called with the bits sent so far and keeps none.
- Beyond 1024 UI the edges' run shifts are left out (their sum there, 0.01 mV at tt on PRBS7),
  the far bits are taken every 32 rows and along the line between (a bit entering them at 1025
  UI moves the far pad by 1.7 uV at tt), and beyond 16384 UI the rest of p is taken on the
  oldest 512 bits' share of 1s: after a change of pattern (reset zeros, then PRBS7) that share is
  not the older bits' until 16384 bits later (0.15 mV at most at tt).
- Not run: the mismatch bench (its sample models now decide on this far pad: the trained
  slicers' place against the transistors' eye centre, -10.3 / -10.6 / -10.2 mV in its runs by
  hand on main at 16:09 UTC, build/runs/mm1-*, is not measured again here), the lane bench and
  the worst-pattern runs, signoff, CI. The transistors were not run: every figure here is the
  model's. The datasheet's and the register map's logic figures are of the runs they name, before
  this change. The far pad of the mismatch bench's eye stream against the closed form (its 40
  bits of run-in, 4.9 mV above it on average at tt, the far-pad note) is as it was.
