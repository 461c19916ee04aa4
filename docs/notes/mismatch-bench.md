# Mismatch bench: 20 seeded samples at tt, ss and ff; 46 to 48 mV left after training, against 12 mV

The bench (benches/mismatch/mismatch.py, its header says what each step does and why) draws a
threshold shift from N(0, 12 mV) for every transistor of the CTLE, both slicers and the vref DAC
(delvtrand, seeds 1 to 20, one copy of each cell a sample), measures each slicer's trip point at
trim 0 on the transistors, at its own input and referred to the pad through its own CTLE and DAC,
gives those offsets to the loop model, runs the real logic's training (RTL under cocotb and
Verilator) on it, and measures the trip points again on the transistors at the codes it found. The
residual is the pad-referred trip point at the trained codes less the mismatch-free circuit's at
the codes the same training found for it on the same bit.

That residual is no longer slicer_offset_mv: the bench now prints it as
pad_threshold_vs_nominal_mv, and slicer_offset_mv is each slicer's trip point less the centre of
the eye it sees, both at its own input (the note "Mismatch bench: the residual against the eye
each slicer sees"). The figures below are the former residual's.

## Runs and figures

`taskset -c 3,4 signoff sim signoff/vepod.toml mismatch --corner C`, 2026-12-19, on 2 cores:
tt started 22:26 UTC, ss 22:11 UTC, ff 22:31 UTC. Offsets and residuals: transistor schematic (no
layout); the training: the RTL on the loop model of the committed block figures of that corner.

| figure | tt | ss | ff |
|---|---|---|---|
| samples (row slicer_offset_samples, at least 20) | 20 | 20 | 20 |
| slicer_offset_mv: largest residual after training (row slicer_offset, at most 12 mV) | **48.2** (seed 3, even) | **45.9** (seed 7, odd) | **48.2** (seed 2, even) |
| residuals within 12 mV, of 40 | 25 | 12 | 26 |
| residual sigma, mean (mV) | 15.4, -5.3 | 21.8, +5.2 | 17.0, -5.2 |
| offset at trim 0 at the slicer's input: sigma, largest (mV) | 21.4, 53.0 | 22.1, 56.5 | 20.9, 50.5 |
| offset at trim 0, vref code 30, pad-referred: sigma, largest (mV) | 57.9, 116.4 | 54.9, 101.2 | 61.7, 129.0 |
| residual on the model alone (the training's accuracy), largest (mV) | 35.1 | 46.6 | 33.5 |
| transistors against the model at the trained codes, largest (mV) | 35.9 | 32.0 | 41.3 |
| trim: reach at the slicer's input, largest step at the slicer's input / at the pad (mV) | 74.5, 3.0 / 4.8 | 63.0, 2.75 / 4.7 | 90.3, 3.75 / 5.7 |
| trim range left at the best vref code, smallest over the samples (codes) | 20.3 | 17.6 | 23.1 |
| CPU s (bench and its children), wall s | 446, 278 | 408, 257 | 510, 318 |

docs/img/mismatch_tt.png shows each sample's pad-referred offsets before and after training at
tt, both slicers (`python scripts/plot_mismatch.py mismatch.json` on the tt run's file).

The worst residual is the mismatch that was largest before training: over the 40 slicers the
residual follows about 0.20 (tt), 0.33 (ss) and 0.22 (ff) of the pad-referred offset at trim 0
(correlation 0.77 to 0.84). The training left no bit failed at any corner.

## What sets the residual

1. The CTLE's offset. With 12 mV on every transistor its input offset has a sigma of 43 mV at tt
   (the model's share of each bit: 42.7 mV, the largest 84.7 mV), two to six times the slicers'
   own, and most of it comes from its two tails, which are separate devices (the stage is
   pseudo-differential with Rs0 between the sources) running at 1.2 uA a fin, where 12 mV is a
   large change of current. By hand, the same 20 draws with all but one group of the CTLE's
   devices set to 0 (a scratch script, not kept, calling the bench's own CTLE sweep of step 2:
   tt, vref 0.49 V, boost 3, 2026-12-19 about 22:15 UTC, transistors): tails only 38.6 mV sigma (largest 90.3 mV); input devices only 11.9 mV (27.5);
   the tail reference (Nv, Ndt) and the switches and decode nothing. The reference moves the
   output common mode instead: sigma 30 mV from it alone, 45 mV with everything (0.462 to
   0.636 V over the 20 samples, against 0.582 V).
2. The training on the model removes only part of a large offset. Given the same offsets, the
   model's own thresholds at the codes the logic found lie up to 35 mV (tt), 47 mV (ss) and 34 mV
   (ff) from the mismatch-free bit's, and the trims up to 9.9 (tt), 11.8 (ss) and 7.6 (ff) codes
   from the model's own centre (LoopModel.centre_trim) where the mismatch-free bit is 4.7 codes off
   at tt. Every sample's coarse vref window was cut by the DAC's range (the status's "cut" bit,
   all 20 at each corner, and the mismatch-free bits' too): the vref probes' premise of a linear
   path (docs/notes/logic-training-compression.md) is met less the further a large offset puts
   the probes from the eye's centre. The training's accuracy on the model is what sets this part
   of the residual, and it is the larger part for most slicers (the model's own residual is
   within 12 mV for 30, 16 and 28 of the 40 at tt, ss and ff, the transistors' for 25, 12, 26).
3. The model of a sample holds its offsets (receiver.Offsets), not the rest of what mismatch does
   to the CTLE: its output common mode (above) sets the trim's reach (the mismatch-free slicer's
   span from trim -16 to +16 is 0.77 of itself 120 mV lower at tt, 0.74 at ss, 0.78 at ff), and
   its gain changes too (small-signal gain at its balance point 0.54 to 0.85 V/V over the
   20 samples against 0.62 V/V, the same by-hand sweeps). The training picks a trim for the model's table,
   and the transistors at that trim land up to 36 mV (tt), 32 mV (ss) and 41 mV (ff) from where the
   model put them (rms 9.2, 7.9 and 10.0 mV). A closed loop on silicon would see the real trim; a
   model of the sample that took the CTLE's common mode and gain per bit would be closer (the
   loop model has one CTLE for all bits).
4. The trim's steps: 3.0 mV at the slicer's input, 4.8 mV at the pad at most (tt), so a centred
   slicer can still be 2.4 mV off.

The trim's range is not what fails: at the best vref code each sample's trims need at most 13.4
of the 31 codes (ss; 10.7 at tt, 7.9 at ff, from the model with each sample's offsets), and the
training used at most 18. So no trim redesign is asked for by
these figures. What would move the row is a CTLE whose offset does not grow with its tails'
mismatch (one tail for both sides, or a bias that holds the two tails' currents together), a
training that centres from edges measured near the centre, and a model of each bit's CTLE. None is
made here: the first is a circuit change, the second the logic's, the third the model's.

## Checks of the method

- delvtrand: on one device of each flavour the cells use (nmos and pmos, rvt, lvt, slvt where
  used), delvtrand = -12 mV raised |Vgs| at the current the device draws at 0.35 V (Vds = vdd) by
  12.0 mV, at every corner of every run above (the dvt deck: dvt_shift_*_mv); delvtrand = +12 mV
  lowered it by 12.0 mV in a first trial by hand (a DC sweep of nmos_lvt and pmos_lvt, one fin,
  tt, 2026-12-19 about 20:30 UTC). A positive delvtrand is a lower |Vth| for nmos and pmos alike,
  so the copies carry delvtrand = -shift.
- The committed figures against this run's mismatch-free transistors: vref at code 30 within
  0.001 mV, the trip point at trims -16, 0, +16 within 0.375 mV and the CTLE's DC transfer within
  0.005 mV over +-150 mV, at all three corners.
- Step 4 (the slicer's trip point referred to the pad through the CTLE's DC transfer) against the
  whole path in one deck (vref DAC, CTLE, both slicers, the other on the complementary clock, an
  operating point a trial, 1 ps step), by hand: `mismatch.py --corner tt --samples 3 --check-path
  4` (2026-12-19 22:16 UTC), trim 0, code 30: -0.06 / +0.06 mV (mismatch-free, even / odd), -0.19
  / -1.94 (seed 1), -0.31 / +0.69 (seed 2), -1.31 / +1.06 mV (seed 3). The composition is good to
  about 2 mV; the whole path costs about 5 CPU s a trial, ten times a composed one.
- The trials' largest step: the 86 searches of the bench's first tt run (signoff sim, 2026-12-19,
  started about 21:19 UTC, 1 ps step, 10 halvings: 0.25 mV), run again by hand with a 2 ps step,
  gave trip points within 0.5 mV of those at 1 ps; 2 ps runs a trial in 0.49 CPU s a slicer,
  1 ps in 0.78 s (one sample's deck by hand, tt). A step of 3 ps or more stopped the transients
  early. ff's run fell back to 1 ps on 2 of its decks.
- The windows after training: over the same first tt run, the trip point at the trained trim
  against the sample's trip at trim 0 plus the figures' table step was off by up to 11 mV (seed 2,
  whose CTLE output common mode sits at 0.46 V); with the step scaled for the common mode
  (trim_scale) by up to 2.1 mV (the 31 slicers trimmed 4 codes or more), inside the +-8 mV window.
- The CTLE deck's operating point: with all nets starting at 0 V, a deck of 21 mismatched CTLEs
  printed "singular matrix" (a switch's thermal node Ndeg_a#t with rshunt 1 Tohm and 10 Gohm, a
  decode net ua with 1 Gohm; by hand, tt, 2026-12-19 about 22:10 UTC), so the deck starts from
  the mismatch-free CTLE's own operating point (.nodeset) with rshunt 1 Gohm: no warning since, in
  the runs above and in the 105 CTLEs of the by-hand sweeps.
- The bits are not alike: the mismatch-free circuit trained to vref 32, trims +3 on bits 0 to 6
  and vref 31, trims +5 on bit 7 at tt (ss: 35, +3/+2 on bits 0 to 3 and 36, +1/0 on 4 to 7; ff:
  33, +3 except 32, +4 on bit 1), each bit sending its own phase of PRBS7; so each sample is
  judged against the mismatch-free circuit trained on its own bit, and the bench trains it on all
  8 (and again on spare bits, which must agree).
- At ss a trial near a trip point had q at 0.41 V and qb at 0.03 V at 200 ps (q not yet at the
  rail; the bench's ss run of 2026-12-19 21:59 UTC stopped on it); such a trial now runs again to
  405 ps and is read at 400 ps (1 trial in the ss run above, none at tt and ff).

## Cost

446, 408 and 510 CPU s at tt, ss and ff (the runs above, the bench and its children), above the
300 s aimed at; 257 to 318 s of wall time on 2 cores. In ff's run (from the times of its decks'
logs, wall on 2 cores, 318 s): the delvtrand check and the 21 DACs 11 s, the CTLE 4 s, the slicer
searches before training 120 s (2 decks of them again at 1 ps), the training 103 s (the Verilator
build most of it, then four runs of 8 bits in 20 s), the DACs and the CTLE again 14 s, the
searches after training 65 s. About 680 trials of one slicer at 0.5 CPU s are most of the CPU
time; the Verilator build alone took 53 s by hand at tt (harness.build, 2026-12-19 about
20:15 UTC). Cut on the way: one deck for all 21 DACs took 94 s of wall time (tt run of 21:37
UTC; one deck a DAC now, 11 s for all), and a 1 ps step costs 1.6 times as much. Searches are 9
halvings of +-128 mV before training (0.5 mV) and 6 of +-8 mV around a prediction after it
(0.25 mV). Three corners on 2 cores add about 23 CPU minutes to CI.

## The committed figures

benches/mismatch/figures/tt.json, ss.json and ff.json: `python benches/blocks/blocks.py --corner
C --figures-only` (2026-12-19, started 20:16, 20:39 and 20:47 UTC, 954, 787 and 975 CPU s), the
tree then; tt.json is the same as tests/cases/model/figures_tt.json. The bench checks their
receive side against its own transistors; the transmit side, channel and strobe in them are not
checked, so a change there needs them made again.
