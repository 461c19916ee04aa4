# Mismatch bench: the residual against the eye each slicer sees; 23 to 30 mV at tt, ss and ff

The specification's measurement "mismatch" sets each slicer's trip point, at its trained trim,
against the centre of the eye it sees, both at its own input (the CTLE's differential output):
that sample's CTLE at its trained vref code, driven by the corner's far-pad PRBS7 waveform, read at
the slicer's own sampling instants, the centre the midpoint between the lowest '1' and the highest
'0'. The bench's former figure compared each slicer's pad-referred trip point with the
mismatch-free circuit's at its own codes; a sample's CTLE moves its own eye's centre, so the two
differ (seed 3's even slicer: -26.6 mV on the new figure, -40.0 mV on the old one at tt).
benches/mismatch/mismatch.py's text (step 7, "The residual") says how the bench measures it now;
the former figure is printed beside as pad_threshold_vs_nominal_mv.

## How

- The far pad, once a run, beside the training: ser8 and the driver (transistors) at the loop
  model's ZQ codes (u 15, w 15 at tt, the codes the figures' tx decks ran at; the bench checks
  that), the lane's serialiser clocks and data timing, the channel, the figures' ODT (60.0 ohm)
  beside the CTLE's input capacitance, ideal supplies; a cyclic PRBS7 stream of 184 bits: a 40-bit
  run-in (the period's end), the 127 bits read, 17 more.
- Each point (20 samples, and the mismatch-free circuit at each distinct set of codes its bits
  trained to): its own CTLE on that far pad, inn at its DAC's value at its trained code, the two
  slicers' input gates as load (benches/ctle_ac.sp's stand-in), 12 UI before the first instant to
  10 ps after the last, one ngspice process.
- The instants: LoopModel.tau at the slicer's trained strobe code (the model's strobe timing: DQS
  through dqs_rx and the delay line, as the blocks' figures give them), after each bit's grid
  time; every bit of the period at the slicer's own instant.
- vepod/mismatch.py eye_centre: the lowest '1' and highest '0' (tests/test_mismatch.py: known
  answers, swapped levels and bits, a closed eye reported, garbled input refused).

## First figures

tt: `taskset -c 6,7 signoff sim signoff/vepod.toml mismatch --corner tt`, 2026-12-21, started
01:41:44 UTC, the same figures by hand before it (`mismatch.py --corner tt --run
build/runs/mm-tt`, 01:30 UTC) and after it (build/runs/mm-new-tt1, 01:51 UTC). ss and ff by hand:
`taskset -c 6 .venv/bin/python benches/mismatch/mismatch.py --corner ss --run build/runs/mm-ss`
(started 01:58:23 UTC) and `--corner ff --run build/runs/mm-ff` on core 7 (02:03:10 UTC). Trip
points, eyes and residuals: transistor schematic (no layout); the training and the sampling
instants: the loop model of the committed block figures of the corner.

| figure | tt | ss | ff |
|---|---|---|---|
| slicer_offset_mv: largest abs(trip - eye centre) at the slicer's input (row: at most 12 mV) | **26.6** | **30.3** | **23.4** |
| worst slicer | seed 3, even | seed 3, even | seed 3, even |
| slicer_offset_pad_mv: the same referred to the pad by each CTLE's DC gain | 40.3 | 49.3 | 34.1 |
| residuals within 12 mV, of 40 | 22 | 22 | 18 |
| residual sigma, mean (mV, at the input) | 7.7, -9.0 | 7.7, -10.7 | 9.2, -8.3 |
| pad_threshold_vs_nominal_mv (the former figure, unchanged) | 40.0 | 43.6 | 28.6 |
| its slicers within 12 mV, of 40 | 31 | 31 | 36 |
| correlation of the residual with the former figure, 40 slicers | 0.63 | 0.77 | 0.67 |
| smallest eye opening at a slicer's instants; eyes closed | 174.9 mV; 0 | 135.2 mV; 0 | 190.4 mV; 0 |
| mismatch-free circuit: residual, even / odd (mV) | -6.1 / -6.1 | -6.1 / -8.0 (-5.8 on bits 3 to 5) | -9.3 / -9.3 |
| transistor eye centre less the sample model's at the same codes: smallest, mean, largest (mV) | 8.0, 11.9, 24.3 | 7.4, 11.6, 14.8 | 10.1, 12.4, 22.5 |
| trip less the model's centre: mean (mV), within 12 mV of 40 | +2.9, 34 | +0.9, 36 | +4.2, 33 |
| train_failed_bits | 0 | 0 | 0 |

## What the figures say

1. The model puts every eye's centre too low. The transistor far pad for the same bits sits
   8.7 mV above the model's on average at tt (its lows 13 mV, its highs 10 mV higher; the model's
   edges lead by about 3 ps; a comparison by hand of far.txt with the model's LinkModel.dq_far on
   the same bits), so each transistor eye's centre lies 7 to 24 mV above where the sample's model
   puts it at the three corners, 12 mV on average, and a training on the model leaves the
   slicers low: the mismatch-free circuit 6 to 9 mV below its centre, the samples 8 to 11 mV on
   average. That part is the model's transmit side (its driver's levels), not mismatch, and it is
   in every residual; a model whose far pad matched the transistors' would move the row's
   figure by about that much, and by more on samples whose gap is larger (seed 3's: 14 mV at tt).
2. Against the model's own centres the trips lie within 12 mV for 33 to 36 of the 40 slicers;
   the rest is the training's placing of a trim (tt, seed 2: odd trim +1 and even +18 on one eye,
   the odd slicer 18 mV above the centre).
3. The former figure's worst slicer is the new one's at every corner (seed 3, even), but over
   the 40 slicers the two correlate at only 0.63 to 0.77.

## Checks of the method (tt, by hand, 2026-12-21 01:15 to 01:45 UTC, transistors)

- The slicers' load: the sample's own two slicers (clock held low, trims at the trained codes) in
  place of the stand-in moved the eye's centre by 0.015 mV (mismatch-free circuit and seed 1) and
  cost 9.6 CPU s a deck against 1.4.
- The eye decks' step: 4 ps against 1 ps moved the centre by 0.02 to 0.03 mV (6 ps: 0.07, 8 ps:
  0.12 mV); the far pad resampled every 2 ps is within 0.24 mV of its 1 ps grid on its edges.
- The far pad's step: the cost is here. Against 0.5 ps, the far pad at 1 ps moved four eyes'
  centres by 0.00, +0.05, -1.34 and -0.77 mV (mismatch-free, seeds 1, 2, 3), at 2 ps (the blocks
  bench's tx decks' step) by +0.28, +0.13, -3.02 and -2.15 mV, at 3 and 4 ps by up to 0.6 and
  4.4 mV (the first three), not in order of the step. The edges move by about a picosecond from one step to the next (up to 9.4 mV on the
  far pad between 1 and 2 ps), and an eye's extreme taken near an edge follows them (seed 2's
  highest '0': -106.7, -109.4, -112.8 mV at 0.5, 1, 2 ps). The bench takes 1 ps: an eye's centre
  is good to about 1.5 mV for it. 0.5 ps costs 325 CPU s, 1 ps 170 s, 2 ps 110 s.
- The run-in: on the model, the line's DC start in place of a cyclic history moves the eye's
  centre by 0.57 mV with 24 bits, 0.29 with 32, 0.08 with 40 (taken), 0.005 with 48. The CTLE's
  own memory: the model's filter keeps 0.0001 of its weight beyond 8 UI (the deck starts 12 UI
  ahead).

## Cost

Before and after, at tt, by hand, run side by side on one core each (2026-12-21, started 01:51:48
UTC, the machine loaded by other work; `mismatch_cpu_s`, the bench and its children): the bench
as it was (commit 463e620's mismatch.py) 378.5 CPU s, 379 s wall; this one 617.8 CPU s, 618 s
wall, of which the far pad's deck 226.3 s and the 21 eye decks 28.9 s. On a lighter machine the
bench before took 293.4 CPU s (01:14 UTC, 2 cores, 208 s wall) and the far pad alone 170 s
(01:26 UTC). ss and ff (above, one core each, side by side): 507.3 and 497.9 CPU s, the far pad
175.6 and 174.6 s, the eye decks 33.6 and 31.0 s. So the addition is about 200 to 255 CPU s a
corner, three quarters of it the far pad at 1 ps; at 2 ps it would be about 60 s less, with an
eye's centre up to 3 mV off (above). The far pad runs beside the training, so on two cores the
wall time grows by less than the CPU time.

Not run: the bench inside `signoff run` or CI; ss and ff through signoff sim (by hand only); the
far pad at 0.5 ps at ss and ff; the eye against a whole transistor lane (the lane bench's deck).

## After: the DDR5-range vref DAC and the search that measures every edge

The figures above are the bench's new measurement on the 6-bit DAC and the former search. On the
7-bit DAC, the search whose probes move and the degenerated CTLE tails, the same bench gives 9.78 /
12.58 / 9.70 mV at tt / ss / ff (by hand, 2026-12-21 02:27 to 02:50 UTC): the note "Training that
reaches the eye".
