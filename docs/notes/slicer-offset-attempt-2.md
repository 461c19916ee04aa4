# Slicer offset, attempt 2: each sample's own CTLE transfer and trim reach in its model (faithful at DC; 3 bits fail to lock in the model's superposition; 130 to 157 mV)

Row: slicer_offset (mismatch.slicer_offset_mv, at most 12 mV). Attempt 1 is the note "Mismatch
bench: 20 seeded samples at tt, ss and ff; 46 to 48 mV left after training, against 12 mV"
(48.2 / 45.9 / 48.2 mV at tt / ss / ff). Attempt 3 is the note "Slicer offset, attempt 3: the
model of a sample evaluated as its Hammerstein model at each sampling instant". This attempt's
way of evaluating the model is not kept (attempt 3 replaces it); its model of a sample is kept,
and attempt 3 is built on it.

## Why this attempt

Attempt 1's figures give the transistors against the model at the trained codes as the term next
in size to the training's own accuracy: up to 35.9 / 32.0 / 41.3 mV (tt / ss / ff), against the
model's own residual of 35.1 / 46.6 / 33.5 mV. Its model of a sample held only offsets, added to
the mismatch-free CTLE's output after its static curve (receiver.Offsets), while a sample's CTLE
also moves its gain (0.54 to 0.85 V/V at tt against 0.62), its compression and its output common
mode (0.46 to 0.64 V against 0.58 V), and the common mode sets the trim's reach. The training
picks codes for the model's table, so the transistors land away from where the model put them.
The specification asks for "the trim code found by vref_train (the RTL) on the model of that
sample" (its measurement "mismatch").

## What was changed

The mismatch bench and its model of a sample (benches/mismatch/mismatch.py, its training case
benches/mismatch/train_case.py, vepod/mismatch.py; the RTL, the circuits and vepod/model are as
they were):

- Step 2's CTLE sweep before training runs on the figures' own DC grid (-400 .. +400 mV, 2 mV),
  so that each sample's transfer can stand in for the figures' curve point for point (the
  training's vref probes put the pad up to about 300 mV from vref).
- The model of a sample (SampleRx, sample_figures): the corner's figures with the sample's own
  transistor CTLE DC transfer (inn at its vref at code 30) in place of the figures' curve at the
  boost code, so that its offset, gain and compression act before the CTLE's filter as in the
  stage; its slicers' trim-0 trips (step 3) as their offsets; the figures' trim table scaled for
  the sample's CTLE output common mode (trim_scale, the same scale step 6's windows already
  used); its vref's error at code 30 (0.000 mV for every sample: the DAC's switches carry no DC
  current). The mismatch-free circuit's model is built the same way from its own sweeps.
- The training runs on a model of the byte in which each bit is the LoopModel (vepod/model/loop.py)
  of one sample's figures, its decisions made as LoopModel makes them: by superposition of the
  pulse that the chain, the sample's curve included, gives for one rising and one falling
  transition (the far steps and the strobe's phases shared with the corner's model).
- The model's residual and the trim cover are computed on each sample's own model.

## Runs

By hand, `taskset -c 4,5 .venv/bin/python benches/mismatch/mismatch.py --corner C --run
build/runs/offset2-a2-C` (the bench's mode by hand: the same decks, cells from circuits/), on two
cores, 2026-12-20: tt started 01:59:50 UTC, ss 02:30:33 UTC, ff 02:35:03 UTC. Before the change,
the bench as committed was run the same way at tt (started about 01:52 UTC): 48.16 mV, attempt 1's
figure again. Offsets and residuals: transistor schematic (no layout); the training: the RTL on
the models of the samples.

| figure | tt | ss | ff |
|---|---|---|---|
| slicer_offset_mv: largest residual after training (at most 12 mV) | **137.7** (seed 3, even) | **130.4** (seed 3, even) | **157.2** (seed 3, even) |
| residuals within 12 mV, of 40 | 15 | 17 | 14 |
| bits whose training failed (reason: no lock), of 20 | 3 (seeds 2, 3, 20) | 3 (2, 3, 20) | 3 (2, 3, 20) |
| largest residual among the bits that trained | 44.0 | 46.5 | 38.0 |
| residual on the model alone, largest (within 12 mV, of 40) | 137.4 (15) | 130.4 (16) | 156.9 (16) |
| transistors against the model at the trained codes: largest, rms | **5.4**, 2.1 | **4.7**, 1.3 | **5.8**, 1.7 |
| transistors' trip at the trim found against the sample model's table, largest | 3.2 | 2.1 | 2.7 |
| trims found against the model's own centre, largest (codes) | 13.6 | 12.9 | 11.4 |
| mismatch-free circuit: vref, trims even/odd | 32, +3/+3 (bit 7: 31, +5/+5) | 35, +3/+2 (bits 4 to 7: 36, +1/0) | 33, +3/+3 (bit 1: 32, +4/+4) |
| CPU s (bench and its children), wall s | 340, 222 | 391, 270 | 442, 279 |

The offsets before training are attempt 1's (the same seeds, draws and decks): pad-referred sigma
57.9 / 54.9 / 61.8 mV, largest 116.4 / 101.2 / 129.0 mV. The mismatch-free circuit trained to
attempt 1's codes at every corner (its model equals the figures' within the bench's checks).

## What it shows

1. At DC the model of a sample is now the sample: the transistors at the trained codes lie within
   4.7 to 5.8 mV of where the model puts them (rms 1.3 to 2.1 mV), from 32 to 41 mV in attempt 1.
2. Three samples fail training at every corner: seeds 2, 3 and 20 do not lock at the reset codes
   (vref 30, trims 0, strobe 16, then 24, 8 and 0), and their bits keep those codes; their
   residuals (up to 137.7 / 130.4 / 157.2 mV) are the figure. In the model the sample's eye at
   those codes does not hold its slicer's threshold: seed 2 at tt, strobe 16, even slicer: the
   highest '0' at +9.2 mV, the lowest '1' at +122.2 mV, its threshold at -37.8 mV.
3. That eye is the superposition's, not the stage's. A by-hand check (a scratch script, not kept:
   the far pad's waveform of the corner's model for a cyclic PRBS7 at vref code 30 into each
   sample's transistor CTLE, boost 3, the slicers' stand-in load of benches/ctle_ac.sp, inn at
   vref; against the same waveform through the sample's model; tt, 2026-12-20 02:27 and 02:47
   UTC) gives, at the even slicer's sampling instants (highest '0', lowest '1', mV):

   | seed, strobe | LoopModel superposition | the Hammerstein model's own waveform | transistors |
   |---|---|---|---|
   | 0, 19 | -110.4, 109.2 | -102.0, 115.5 | -101.2, 116.6 |
   | 2, 16 | +9.2, 122.2 | -114.5, 135.4 | -112.3, 134.1 |
   | 2, 19 | -18.0, 123.0 | -124.2, 135.1 | -109.5, 133.8 |
   | 3, 19 | -37.4, 167.3 | -57.1, 175.2 | -55.1, 177.3 |
   | 20, 19 | -53.3, 118.5 | -125.0, 129.2 | -108.5, 128.2 |

   The Hammerstein form (the sample's curve, then the CTLE's filter) follows the transistors
   within 17 mV on each level; the superposition closes the '0' side of a mismatched stage's eye
   by up to 122 mV against the transistors (seed 2, strobe 16). Its cause: LoopModel superposes a
   pulse of the mean of the two transitions' responses and adds their difference D at every
   transition of a pattern. Through a curve that compresses one side (seed 2's CTLE sits 32 mV
   off balance, gain 0.84 V/V) a rising and a falling transition part by 90 mV at the main cursor
   (8 mV for the mismatch-free stage), and a pattern of many transitions adds those differences,
   which the stage's waveform does not.
   Seed 2's transistor eye at strobe 16 holds its even threshold (-37.8 mV) with 75 mV to spare.
4. Among the bits that trained, the training's accuracy on the model is the rest: at tt the
   trims lie -5.5 to +13.6 codes from the model's own centre where the mismatch-free bits lie
   +4.7 codes above it, and that spread, referred to the pad, is most of each residual (a
   scratch script on this run's models: the trim's distance from the centre, against the
   mismatch-free bit's, gives -47.6 to +24.6 mV at the pad; where each sample's centre lies at
   the pad against the mismatch-free one's, -3.9 to +9.6 mV).

Not kept: the superposition of pulses through a sample's curve (the lock failures are the
model's, not the stage's). Attempt 3 keeps this model of a sample and evaluates it as the
Hammerstein model it is.
