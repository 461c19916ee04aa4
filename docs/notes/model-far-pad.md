# Model: the far pad's channel, the tx's edges and the start; within 0.7 mV mean of the transistors

Seen: the model's far pad (LinkModel.dq_far, which the loop model's pulses, the worst case, the
mismatch bench's sample models and the lane's model eyes rest on) did not match the transistors'
far pad on the mismatch bench's eye stream (184 bits of cyclic PRBS7: a 40-bit run-in, the 127
bits read, 17 more). At tt, the model of commit ec66820 on its committed figures against the
mismatch bench's far-pad deck (ser8 and the driver at u = w = 15 into benches/parts/channel.sp,
60.02 ohm of ODT and the CTLE's 4.9 fF, ideal supplies, 1 ps steps): model minus transistors
-8.74 mV mean and 11.7 mV rms over the eye's window; at the even slicer's sampling instants
(strobe 19) the lowest 1 553.4 mV against 567.7 mV and the highest 0 447.1 against 458.7 mV, 14.2
and 11.6 mV low. At the tx pad the model sat 7.0 mV above the transistors on average.

## Taking it apart

Each step below is a run by hand on 2026-12-21 (ngspice on one thread through scripts/runspice.py,
transistor schematic where it says transistors; the model where it says model).

1. The start. The deck starts with the pad high (the serialiser's state before its first bit) and
   the model's dq_far held bit 0's level, a 0, before the stream. The channel's skin-effect tail
   keeps that for tens of nanoseconds (model, tt: the far pad is 10.9 mV above its DC low level
   64 UI after a fall and 3.7 mV 400 UI after it), and 40 bits of run-in do not clear it. The
   committed model started as the deck (the pad high before bit 0) gives, at tt, +0.04 mV mean,
   7.3 mV rms, the lowest 1 2.9 mV and the highest 0 4.8 mV low: most of the mean, and 11 and 7 mV
   of the two levels, were the start, which is a difference of the two runs, not of the model.
   dq_far now takes `initial` (the level held before t0); the comparisons below start as the deck.
2. The channel alone. channel.sp in ngspice (gear, 1 ps) from an ideal source, the committed
   model's own v_s for the eye stream on a 1 ps PWL behind 40.13 ohm, into 60.02 ohm and 4.91 fF
   (tt header, 15:03 UTC, 8 CPU s), against the model's channel on the same source: the model's
   analytic RLGC line gave +0.25 mV mean, 1.74 mV rms, the lowest 1 +0.2 and the highest 0
   -0.9 mV; the ladder's own ABCD (vepod/channel.py, element for element as channel.sp) +0.90,
   0.95, +1.0 and +0.2 mV; the ladder with the FFT period 100 ns longer than the run (the model's
   grid had 20 ns) +0.09, 0.32, +0.2 and -0.6 mV (+0.00 mV mean at 800 ns), all at the committed
   model's instants. So the law's line is not the netlist by a millivolt or two (their group
   delays part by up to 10 ps at 20 GHz, channel.sp's header; their DC resistances are 1.346 and
   1.533 ohm), and the tail's wrap on a 20 ns margin is worth 0.8 mV of mean.
3. The driver alone (circuits/tx/driver.sp at u = w = 15, d from an ideal 12 ps source, 15:04 UTC,
   tt, 152 CPU s): into 61.55 ohm to VDDQ the pad sits at 275.3 mV from 0.2 ns after the edge on
   (39.90 ohm), into 61.55 ohm to VSSQ at 424.8 mV (39.88 ohm), into 40 ohm to VDDQ/2 at 174.3
   and 525.6 mV (39.68 and 39.73 ohm): no memory, and pull-up and pull-down within 0.1 ohm of each
   other at these levels. Into the channel and the ODT, after a fall held 4 ns, the near pad read
   266.0, 262.9 and 266.7 mV 1, 2 and 3.9 ns after it, the far pad 321.8, 306.4 and 299.5 mV; the
   model (R_s 40.13 ohm, the analytic line) 267.4, 264.5, 268.1 and 321.9, 306.6, 300.0 mV. The
   long-run levels and the channel's slow tail agree within 1.6 mV; one R_s for both sides is
   not the cause.
4. The tx's own source. The far-pad deck again with a 0 V source at the tx pad (its current
   i_pad saved; the far pad the same as the deck without it within 0.03 mV at tt), tt and ss from
   15:16 UTC, ff from 15:20 UTC (168, 173 and 145 CPU s). v_s = v_pad + R_s i_pad is the tx's
   Thevenin source for that load, exactly, whatever R_s is. Driven from it behind R_s, the
   model's channel gives the transistors' far pad within 0.1 mV mean at every corner, on the
   ladder (100 ns margin) with 1.2 mV rms over the window and the lowest 1 and highest 0 within
   -0.2 / +1.5 / -0.6 mV and -2.7 / -0.5 / -2.0 mV at tt / ss / ff, on the analytic line with 2.6
   to 3.1 mV rms and within +0.9 / +1.8 / -0.2 and -4.1 / +3.5 / -1.3 mV (the after model's
   instants, below). That is the floor of a Thevenin model on each channel: with the law's line
   even the transistors' own source misses the highest 0 by 4.1 mV at tt.
5. The edges. What the model missed beyond that floor is the tx's edges. Its source's falling
   edge ends in a slow foot (v_s from 20 to 80 % in 12, 14 and 11 ps at tt, ss and ff, the last
   20 % in 25 ps more at each) and its rising edge has a shoulder near half swing; the model's
   raised cosines, fitted to the pad's 20-80 % time and 50 % crossing, have neither. On the
   ladder (100 ns margin, the pad high first, the after model's instants) the committed edges
   gave at tt / ss / ff +0.6 / +2.1 / -1.2 mV mean, the lowest 1 -1.9 / +5.9 / -1.0 mV and the
   highest 0 -3.4 / +2.2 / -9.2 mV. A low-pass far end responds to an edge's centroid, not to one
   level's crossing: the tx's own edge shapes placed by their v_s 50 % crossings by run class
   left the far pad +7.5 / +6.2 / +2.3 mV high on average and the highest 0 +9.5 / +13.6 /
   -2.2 mV off (the rising shoulder sits on the 50 % level, so that crossing moves by several ps
   from one stream to another); the committed cosines with their run shifts fitted at the far pad
   instead (to model_tx_prbs.sp's v(far)) reached +0.1 / -2.4 / -0.1 mV mean but missed ss's
   highest 0, a single 0 after a long run of 1s, by 10.8 mV. (The tx decks with the pad's
   current, by hand at tt, ss and ff, 15:31 to 15:40 UTC; the model's trials in scripts not kept.)

Cause: three, each of a few mV: the comparison's start (1), the model's channel, the analytic
line and a 20 ns FFT margin against channel.sp (2, 4), and the tx's edges as raised cosines placed
by one level's crossing at the near pad (5). The far-end load, the pad capacitances, one R_s for
both sides and the driver's levels are not it (2, 3).

## Fix

- The model's channel is channel.sp's ladder (vepod/model/channel.py: ChannelSpec's default kind
  "ladder"; abcd() multiplies the parts' ABCD matrices, which stay finite above the ladder's cut-off
  where its S-parameters overflow; H_near_t is written R_s / (R_t delta), by AD - BC = 1, not as
  the difference of two terms that reach 1e90 above the cut-off, which left only rounding there
  and made the bounce's GMRES diverge on the ladder, residual 4e4 V). The analytic line stays as
  kind "rlgc".
- dq_far's FFT period outlasts its run by FAR_MEMORY_S, 100 ns (vepod/model/link.py).
- The DQ driver is the tx's own Thevenin source (vepod/model/driver.py, measured_source): the tx
  decks save the pad's current (benches/model_tx.sp, model_tx_prbs.sp: a 0 V source Vi_pad, the
  figures they print move in their sixth digit at most), and the blocks bench writes v_s =
  v_pad + Ron_pd(w) i_pad as new block figures (vepod/model/figures.py, tx_vs_*): the long-run
  rising and falling edges' shapes on -60 to +100 ps from their centroids (model_tx.sp's bits 24
  and 56), and for model_tx_prbs.sp's edges between 4 and 12.5 ns the mean delay from the bit's
  grid time to the edge's centroid by the run before it (1, 2, 3, 4, 5 or more bits). The
  centroid is the mean of the edge's crossing times of 2.5, 7.5 .. 97.5 % of VDDQ (benches/blocks/
  blocks.py, edge_crossings, centroid_delays; each level's crossings are taken for the edge whose
  long-run crossing of that level they lie nearest, so the foot's late crossings of the lowest
  levels keep to their own edge). No fit is left: the model's source is the tx's, each edge
  placed at its class's centroid. Figures without tx_vs_* (the development file, the idealised
  one) keep the fitted cosines.
- The figures at tt, ss and ff were made again with their generators (`make mismatch-figures`,
  started 15:55 UTC, 363 / 456 / 440 CPU s; `make figures` after it, 16:06 UTC, the same file as
  tt's): the new fields, and the tx figures that were there moved by 0.001 ps and 1e-5 of the
  step at most (the probe). The logic's known answers on the model were made again with their
  generator (benches/logic/known_answers.py, 16:16 UTC): on most bits at every corner the vref,
  trim and strobe codes found moved by one to three codes, as the model's far pad moved.

## Figures before and after

The transistors' far pad: the runs of step 4. The model: before, commit ec66820 on its committed
figures (its dq_far as it was, bit 0 held, and with the pad high before the stream); after, this
change on the figures made again. The instants: the even slicer's at strobe 19 (tt, ss) and 10
(ff), the codes that the mismatch bench's mismatch-free circuit trained to in its runs by hand of
2026-12-21, from each model's own strobe timing: after, they lie 0.84 ps later at every corner
(DQS through the ladder), which moves the transistors' levels read there by up to 1.1 mV (after:
the transistors' lowest 1 and highest 0 568.8 and 458.0 mV at tt, 545.0 and 473.9 at ss, 593.4
and 472.8 at ff). Command: `python3 scripts/far_pad_check.py --corner C --strobe S --far FAR_TXT`
(FAR_TXT the far pad of step 4); without --far the script runs the mismatch bench's own deck
(at tt, 16:14 UTC, 131 CPU s: the same figures within 0.01 mV). Model minus transistors, mV:

| figure | tt before (bit 0 / pad high) | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| mean over the window | -8.74 / +0.04 | **+0.31** | -6.77 / +1.58 | **+0.65** | -11.24 / -1.94 | **+0.23** |
| rms over the window | 11.74 / 7.32 | 2.91 | 10.68 / 8.10 | 4.58 | 13.30 / 6.88 | 2.23 |
| lowest 1 | -14.2 / -2.9 | **-1.3** | -6.4 / +4.4 | **+3.4** | -14.2 / -2.2 | **-1.1** |
| highest 0 | -11.6 / -4.8 | **-3.2** | -2.8 / +3.7 | **-1.1** | -23.2 / -10.7 | **-2.7** |
| largest 1 | -6.9 / -1.0 | +0.8 | -7.6 / -2.1 | +1.3 | -6.9 / -0.7 | +0.7 |
| lowest 0 | -13.8 / -2.3 | -0.5 | -12.0 / -1.0 | +0.1 | -16.0 / -3.8 | -1.0 |
| rms / largest at the 127 instants | 9.39 / 23.3; 3.58 / 10.2 | 1.98 / 8.3 | 8.62 / 22.0; 8.24 / 27.6 | 4.40 / 18.9 | 11.99 / 24.6; 4.41 / 11.7 | 1.61 / 4.9 |

## Cost

The model: at tt LoopModel.from_figures took 1.0 CPU s before and after, the worst-case eye 1.3 s
before and 1.0 s after (the ladder's ABCD product is cheaper than scikit-rf's line; the far pad's
FFTs are four times longer with the 100 ns margin). The blocks bench: no deck and no run added;
with the 0 V source model_tx.sp in the bench's mode took 34.9 and 33.4 CPU s at tt against 46.6
and 31.8 s without it, model_tx_prbs.sp 89.8 against 92.2 s (by hand, one core each, 15:50 to
15:54 UTC): within the shared machine's spread. The whole blocks bench was not run (its figures
only: 363 / 456 / 440 CPU s at tt / ss / ff).

## What it leaves

- The superposition that the loop model and the mismatch bench's sample models take (LaneModel's
  pulses of the long-run edges over PULSE_UI = 64 UI; SampleLoop's cursors of the same) is not
  the far pad's cyclic steady state (model, the figures made again, dq_far over 12 periods of
  PRBS7, the same instants): at tt / ss / ff its mean lies 7.6 / 10.2 / 7.0 mV below it, its
  lowest 1 14.3 / 18.0 / 13.0 mV and its highest 0 10.5 / 32.0 / 8.7 mV. Of that, the channel's
  tail beyond 64 UI is 5.7 / 5.7 / 5.9 mV at every level (the same pulses over 1024 UI), and the
  rest is the tx's edges after short runs, which the pulses leave out (the worst case takes them:
  pda.RunEdges): 8.6 / 12.3 / 7.1 mV on the lowest 1 and 4.8 / 26.2 / 2.7 mV on the highest 0.
  Not changed here.
- The mismatch bench's far-pad deck (40 bits of run-in after the pad high) is not the cyclic
  steady state either: on the model its eye stream lies 4.9 / 4.5 / 5.3 mV above it on average,
  the lowest 1 6.3 / 5.7 / 6.8 mV and the highest 0 4.2 / 3.8 / 7.6 mV above. With the item
  before, the bench's transistor eyes stand above its sample models' at the pad by about 20.6 /
  23.7 / 19.8 mV on the lowest 1 and 14.7 / 35.8 / 16.3 mV on the highest 0 for reasons that are
  neither mismatch nor dq_far (its note, "Mismatch bench: the residual against the eye each slicer
  sees", found the eye centres 8 to 24 mV apart at the CTLE's output); not measured at the CTLE's
  output here, and not changed.
- At ss the transistors' lowest 1 is a single 1 after four 0s (the stream's bit 58, 0000 1 0),
  which the model puts 14.3 mV higher; the model's own lowest 1 is another bit (52, a 1 after
  five 0s, as at tt and ff), so the eye's lowest 1 differs by 3.4 mV. The tx's edges about a
  single bit depend on more than the run before each edge (its falling edge after a one-bit run
  moves by 2.6 ps with the run before that at ss), and a rising edge's delay on its place in the
  serialiser's byte (up to 5 ps at tt), which one delay a run class does not hold
  (vepod/model/driver.py, "Not modelled"). The highest 0 is a single 0 after four 1s at tt
  (bit 127) and the first 0 after six 1s at ff (bit 40), 3.2 and 2.7 mV low in the model, of
  which the floor (step 4) is 2.7 and 2.0 mV.
- Not run: the lane bench and the worst-pattern runs (docs/worst-patterns.md, generated from
  transistor lanes against the model's worst case, is now out of date with the model), the
  mismatch bench, `make plots` (docs/img's bathtubs are of the model before), the blocks bench's
  whole run (its figures only), signoff, CI. The README's and the datasheet's model figures are
  those of the CI run they name. The CTLE's output was not compared (the far pad only).
