# Slicer offset, attempt 3: the model of a sample evaluated as its Hammerstein model at each sampling instant (40.0 / 39.4 / 28.6 mV; what is left is the trims' range at the training's probes)

Row: slicer_offset (mismatch.slicer_offset_mv, at most 12 mV). Before it: attempt 1, the note
"Mismatch bench: 20 seeded samples at tt, ss and ff; 46 to 48 mV left after training, against
12 mV" (48.2 / 45.9 / 48.2 mV at tt / ss / ff), and attempt 2, the note "Slicer offset, attempt 2:
each sample's own CTLE transfer and trim reach in its model" (137.7 / 130.4 / 157.2 mV: a model of
each sample that is faithful at DC, but whose eye, made by LoopModel's superposition of pulses
through the sample's curve, closed the '0' side of a mismatched stage by up to 122 mV, so that
three samples did not lock). This attempt is the bench as it now stands.

## What was changed

vepod/mismatch.py, SampleLoop (the training case benches/mismatch/train_case.py builds it; the
bench's header, step 5, says the same): each bit is still the model of its own sample (its CTLE's
transistor DC transfer in place of the figures' curve, its slicers' trim-0 trips, the trim's
reach at its common mode: attempt 2), but each decision is that Hammerstein model itself at the
slicer's sampling instant t, not a superposition of pulses taken through its curve:

- the far pad by superposition of its own rise and fall (the channel is linear, so this is exact
  but for the driver's run-dependent edges, which LoopModel's pulses leave out as well);
- the sample's curve g applied to pad - vref at a set of instants from one UI after t to 16 UI
  before it;
- the CTLE's filter H(f)/H(0) as weights on those instants: its impulse response on the model's
  grid (ui/64) point by point from one UI before t (the measured response's kernel is not
  causal: a lobe of about -0.34 in the 20 ps before 0, which the model's own FFT convolution
  applies too) to 2 UI after it, then summed over blocks of 8 a UI to 16 UI; the weights sum to
  the filter's unit DC gain within 2e-3, else the model refuses to build.

Checks of the evaluation (by hand, a scratch script, not kept; tt, 2026-12-20 about 02:36 UTC,
model only): against the Hammerstein waveform that the model's own FFT convolution gives for the
same superposed pad (vepod/model/grid.py), for 127 bits of cyclic PRBS7, at vref codes 30 and 50
and strobe codes 16, 19 and 24, seeds 0 and 2: the highest '0' and the lowest '1' at the
sampling instants agree within 0.5 mV. The mismatch-free circuit's transistor transfer lies within
0.013 mV of the figures' curve over the whole +-400 mV at all three corners, so its model is the
figures' model evaluated this way. The tests (tests/test_mismatch.py) give it known answers on the
idealised block set: the base model's decisions for a linear stage, the centre trims of shifted,
scaled stages, and the levels of a stage compressed on one side.

The transistors against the sample's Hammerstein model of its CTLE, on the same far-pad waveform
(attempt 2's by-hand check, tt, vref code 30, even slicer's instants at strobe 19; highest '0',
lowest '1', mV): seed 0: model -102.0, 115.5, transistors -101.2, 116.6; seed 2: -124.2, 135.1
against -109.5, 133.8; seed 3: -57.1, 175.2 against -55.1, 177.3; seed 13: -115.9, 76.5 against
-113.0, 76.8; seed 20: -125.0, 129.2 against -108.5, 128.2. The '1' levels within 3 mV, the '0'
levels within 17 mV (the model's eye more open on that side for the mismatched stages; its filter
is the mismatch-free stage's: a sample's own AC response is not measured).

## Runs

By hand, `taskset -c 4,5 .venv/bin/python benches/mismatch/mismatch.py --corner C --run
build/runs/offset2-a3-C`, on two cores, 2026-12-20: tt started 02:40:39 UTC, ss 02:45:46 UTC, ff
02:50:20 UTC; and `taskset -c 4,5 signoff sim signoff/vepod.toml mismatch --corner tt`, started
02:55:40 UTC, which printed the same figures (slicer_offset_mv 39.977, row missed at tt; 434 CPU s,
289 s of wall time). Offsets and residuals: transistor schematic (no layout); the training: the
RTL on the models of the samples.

| figure | tt | ss | ff |
|---|---|---|---|
| slicer_offset_mv: largest residual after training (at most 12 mV) | **40.0** (seed 3, even) | **39.4** (seed 3, even) | **28.6** (seed 3, even) |
| residuals within 12 mV, of 40 | 32 | 31 | 36 |
| residual sigma, mean (mV) | 10.5, -7.6 | 11.8, -7.2 | 7.9, -1.9 |
| bits whose training failed, of 20 | 0 | 0 | 0 |
| residual on the model alone, largest (within 12 mV, of 40) | 38.7 (34) | 38.3 (31) | 26.6 (39) |
| transistors against the model at the trained codes: largest, rms | 6.4, 2.2 | 5.1, 1.9 | 6.1, 2.3 |
| transistors' trip at the trim found against the sample model's table, largest | 3.9 | 2.9 | 3.9 |
| trims found against the model's own centre, largest (codes) | 19.9 | 11.6 | 17.6 |
| mismatch-free circuit: vref, trims even/odd, strobe (every bit) | 31, 0/0, 19 | 31, +4/+4, 19 | 31, -1/-1, 10 |
| the same against the model's own centre (codes) | +1.4 | +0.8, +1.1 | +0.4 |
| trim range left at the best vref code, smallest (codes) | 16.0 | 13.0 | 19.2 |
| CPU s (bench and its children), wall s; the training's wall s | 410, 271; 118 | 383, 273; 125 | 462, 303; 117 |

The offsets before training are attempt 1's (same seeds, draws and decks). docs/img/mismatch_tt.png
shows this tt run (`python scripts/plot_mismatch.py build/runs/offset2-a3-tt/mismatch.json`).

## What it shows

1. With the sample's eye evaluated as its Hammerstein model, every bit trains at every corner,
   and the row moves from 48.2 / 45.9 / 48.2 mV (attempt 1) to 40.0 / 39.4 / 28.6 mV, 31 to 36
   of the 40 slicers within 12 mV (12 to 26 in attempt 1). The model now stands for the
   transistors at the trained codes within 5.1 to 6.4 mV (32 to 41 mV in attempt 1). The row is
   not met.
2. What is left is the training's search where an edge at one of its probes lies beyond the trims'
   range. Of the slicers beyond 12 mV (8 at tt, 9 at ss, 4 at ff), all but one at each corner
   had the edge of its trim sweep at the upper probe (vref V* + H) cut at +31 (the status's cut
   bits): the true edge lies further up, the mean of the two edges comes out low, and so does the
   threshold (each of those residuals is negative: -13.0 to -40.0 mV at tt). They are the slicers
   whose pad-referred offset at trim 0 is the most negative (-69 to -116 mV at tt, -59 to -101 at
   ss, -75 to -129 at ff), which puts the '1' edge at the upper probe at +41 to +65 trim codes at
   tt (the sample's model; up to +70 at ss, +54 at ff). The one other at each corner lies 12.4 to
   14.4 mV off with no edge cut (tt: seed 18 even, -14.4 mV, of which the model's own -11.0).
3. The search itself is accurate when it sees its edges. The same step 4 (the mean of the two
   probes' edges, halves up), at the V*, H and strobe the logic found, with each edge read from
   the sample's model beyond +-31 where it lies there (a scratch script on these runs' models;
   model only, emulated, not the RTL, and within a code of the RTL's own edges where they are not
   cut), leaves at most 11.0 / 9.6 / 15.3 mV on the model, 40 / 40 / 37 of the 40 within 12 mV.
   Setting each trim at the sample model's own centre at the trained vref would leave more, up to
   48.4 / 27.4 / 40.8 mV (28 / 30 / 30 within 12 mV): the residual is judged at the pad, and a
   CTLE with another gain or compression (seed 2: 0.84 V/V against 0.62) maps the centre of the
   eye at its slicer to another pad level.
4. The mismatch-free circuit trains to trims 0.4 to 1.4 codes from its model's centre here, where
   LoopModel's superposition of the same figures gave 4.7 (tt) and 4.9 (ff) codes (attempts 1
   and 2). The superposition's error on the mismatch-free stage is small near the centre and grows
   toward the lower probe: at strobe 19, tt, its highest '0' lies 2.7 mV above this evaluation's
   at vref code 30 (-110.4 against -113.1 mV) and 28.5 mV above it at code 10 (-40.0 against
   -68.5 mV; 0.9 mV at code 50), so its lower edge, and with it the trims, come out high (the
   same scratch check as above, rerun on this run's models at 03:10 UTC).

## What would move the row

Nothing left in the bench or its model: the model stands for the transistors at the trained codes
within 6.4 mV, and the rest is where the logic's search meets the trims' range. Either of:

- The logic: probes whose edges lie within the trims' range. The cut bits already flag the
  slicers concerned; a search that, for a cut edge, moves that probe toward V* until the edge
  comes inside the range (and carries it to the probe's place the way step 4's mean assumes)
  would see the edges that item 3's emulation reads beyond the range. Not tried: the RTL is not
  this task's. The logic-training notes' attempts ("Training, attempt 2" and "attempt 3") were
  judged on LoopModel's superposition, which places the '0' side of a compressing stage's eye
  wrongly (attempt 2's table, and item 4 above for the mismatch-free stage).
- The circuits: a trim reach of about +-65 codes of today's step at the slicer (about +-200 mV;
  +-70 at ss) would hold every upper-probe edge of these samples; or a CTLE whose two tails'
  currents are held together, which takes most of the pad-referred spread away (attempt 1's
  by-hand split: the tails alone give 38.6 of the CTLE's 43 mV sigma at tt). A by-hand run of the
  bench as it stands with the two tails' draws set to zero (below) measures how far that goes.

## By hand: the CTLE's two tails without mismatch

The bench as it stands, run through a scratch wrapper (not kept) that draws the CTLE's two tail
devices (Ntail_p, Ntail_n) with no threshold shift and every other device as before: a stand-in
for a CTLE whose two tails' currents are held together, not a circuit that exists. `taskset -c 4,5
.venv/bin/python <wrapper> tt build/runs/offset2-notails-tt`, 2026-12-20, started 03:02:10 UTC,
transistor schematic, the training on the samples' models as above; tt only.

- The CTLE's input offset: sigma 11.7 mV, largest 27.4 mV (attempt 1's split: 11.9 mV from the
  input devices alone); pad-referred offsets at trim 0: sigma 40.3 mV, largest 104.7 mV (from
  57.9 and 116.4).
- slicer_offset_mv 19.6 mV (seed 2, even), 37 of 40 within 12 mV; on the model 20.9 mV;
  transistors against the model 7.1 mV at most; every bit trained.
- The two largest again have a probe's edge cut at the trims' range (seed 2 even at +31, seed 7
  odd at -31; the third, seed 18 odd at -12.9 mV, has none); with the edges read beyond the range
  (item 3's emulation) the search leaves 10.5 mV on the model.

So the tails alone take the row from 40.0 to 19.6 mV at tt, and do not meet it: the slicers' own
offsets (21.8 mV sigma at their inputs, about 35 mV at the pad) still put some probe edges past the
trims' range. The probes' edges are what meets the row on the model, with or without the tails.
