# Training in the figure's domain: both edges with the trim at one vref, a 7-bit linear trim

Rows: slicer_offset (mismatch.slicer_offset_mv, at most 12 mV) and logic_failures (logic.failures,
none); the design choice of the note "Training that reaches the eye" (its attempts 4 to 6)
replaced here. Cells: circuits/rx/slicer.sp (its trim), and the search in rtl/vref_train_bit.sv.

## What was wrong: the search's edges and the figure in two domains

The specification's figure is each slicer's trip point less the centre of the eye it sees, both
at its own input (the CTLE's output). The search took each slicer's upper edge with its trim at one
vref code, vup = V* + H, and its lower edge at another, vdn = V* - H, H the half-width of the
coarse vref window (about 30 codes, 105 mV of pad voltage at tt). vref acts at the CTLE's input:
moving it moves every sample of the waveform along the CTLE's DC curve, so at each probe the stage
sat at another operating point than at the trained code, with its settled levels 100 mV further
into compression (the 1s at vdn) or into the tail's knee (the 0s at vup).

On the model (the loop model of the committed tt figures, `LoopModel.slicer_clean` and
`centre_trim`, by a scratch emulation of the search in Python, build/scratch, not kept; bit 0,
strobe 19, 2026-12-21 14:55 to 15:05 UTC):

| vref code | 64 | 70 | 76 | 82 | 88 | 94 | 100 | 106 |
|---|---|---|---|---|---|---|---|---|
| lowest 1 at the slicer's input (mV) | 118.7 | 108.0 | 96.1 | 83.7 | 70.9 | 56.1 | 32.6 | -2.3 |
| highest 0 (mV) | -94.7 | -110.3 | -125.8 | -140.7 | -152.4 | -162.1 | -169.3 | -174.3 |

The two edges move at different rates with vref (the lowest 1 at 1.9 mV a code at the centre and
5.8 mV a code at the upper probe; the highest 0 at 2.6 mV a code at the centre), because the
CTLE's boost weighs the levels before each bit against the bit itself (main tap about 2, the taps
before it about -1 in all) and each is taken through the curve's local slope. So the trims'
midpoint of two edges met at two vref codes is not the eye's centre at the midpoint code: the
emulated search put the 16 slicers of the tt model 0.5 to 6.1 codes (1 to 15 mV) above their
model's centre, as the logic bench's training case had seen on the RTL.

How linear the CTLE would have to be, on the same emulation with the committed DC curves moved
toward their tangent at vref (deviation kept: alpha):

| CTLE curve | largest distance from the model's centre, 16 slicers (codes) |
|---|---|
| as simulated (alpha 1) | 6.06 |
| alpha 0.5 | 2.74 |
| alpha 0.25 | 1.05 |
| odd part only (the even part removed, alpha 1) | 3.85 |
| linear (alpha 0) | 0.43 |

A quarter of the stage's deviation from a line over the probes' whole range (the pad up to about
380 mV from vref, since a linear stage widens the coarse window to about 49 codes) is out of reach
here: the pad's high level is VDDQ, which is the core supply, at the input device's gate, so its
drain must stay within a threshold of VDDQ, and the CTLE's own bench puts the gain 2.5 dB down at
vref + 210 mV at tt and 5.7 dB at ff 95 C (the note "CTLE DC bench: a `reset` in the code loop
dropped the saved Vdsat vectors", its figures). Removing only the even part does not do it either.

## The choice: the trim that acts at the slicer's input takes both edges at one vref

At one vref code the eye's shape does not move, and the trim acts after the CTLE: the two edges
it meets are the lowest 1 and the highest 0 at the slicer's own input, the figure's domain. Two
things are needed of the trim:
- reach: the eye's half height at the slicer's input at boost 3 (about 110 mV at tt and ff, 85 mV
  at ss) plus the part of each slicer's own offset that the shared vref cannot take (half the even
  and odd slicers' difference: 15 mV sigma at the slicer's input in the mismatch run of
  ec66820 at tt, 33 mV the largest of 20 samples);
- a linear law: the trained code is the midpoint of two edge codes about 100 codes apart, so a law
  whose step falls toward its ends puts the midpoint off the centre by about trip''(c) w^2 / 2.
  The former trim (31 fins on one node at a time) reached +-74.6 mV at tt with steps of 2.9 mV at
  its middle and 2.1 mV at its ends: on a cubic fit of that law, a slicer 10 codes off its
  trim's middle with edges 40 codes away would land 13 mV off centre.

The cell's trim is now complementary (circuits/rx/slicer.sp): 7 binary groups of varactors, each on
both dp and dn, exactly one copy of each group on, so the nodes always carry 127 fins of varactor
in all and their difference 2 s + 1 moves the threshold in equal steps.

Trim variants measured (scratch copies of the cell's core with the varactors as fixed groups, and
then the cell itself; benches like slicer_trip.sp's and slicer_tran.sp's; 2026-12-21 15:05 to
15:20 UTC, schematic):

| variant | reach at the CTLE's output common mode, tt / ss / ff (mV) | step (mV) | clock to q, ss, 0.55 V, 5 mV |
|---|---|---|---|
| former trim, sign-magnitude, 31 fins a node | +-74.6 / 63.1 / 90.6 | 2.1 to 2.9 | 55.1 ps |
| complementary, 63 fins a node (6 bits) | +-105.7 (tt) | 3.3 | |
| complementary, 127 fins a node (7 bits), the core as it was | +-131 / 110 / 157 | 2.0 | 69.5 ps |
| the same with nin 10, ntail 16, npred 6 | +-128 / 108 / - | 2.0 | 65.1 ps |
| the same with nin 12, ntail 18, npred 6 (kept) | +-121 / 103.6 / 144.9 | 1.6 to 2.3 | 62.4 ps |

The 127 fins a node double the dp and dn nodes' capacitance, which slowed the integration (clock
to q at ss, 0.40 V, 5 mV: 58 to 83 ps, past the 78 ps that the lane leaves before it reads a
decision); the core was made stronger to carry it. The 63-fin variant cannot reach the edges at
tt. The kept cell's figures are in its header.

The search on that law, emulated on the tt loop model (the same scratch emulation, a 2.0 mV a
step law with a 3 % cubic, 128 codes): both probes start at V* and a probe whose edge lies at the
end of the trims' range moves out by 4 codes. With a +-130 mV trim every slicer of the 8 bits,
including a bit offset by +150 mV and one by -150 mV at the pad (which then lock at vref 30 and
110), landed within 1.23 mV of its model's centre; with the kept +-121 mV, within 2.12 mV, four
bits' lower probes moving once (so the RTL moves its probes by 2 codes, not 4).

## The CTLE's tails' source resistors, judged again

The tails' 100 ohm source resistors (circuits/rx/ctle.sp) were added to cut the trim-0 offset at
the pad, which the training removes anyway; they cost the pad-side tail's headroom below vref. On
the CTLE DC bench's corrected figures (the note "CTLE DC bench: a `reset` in the code loop dropped
the saved Vdsat vectors"), the pad-side tail's smallest Vds - Vdsat over vref +-150 mV is -1.7 /
-19.3 / +7.6 mV at tt / ss / ff with them and +21.2 / +0.5 / +35.0 mV without, and over +-210 mV
-34.9 / -47.8 / -28.8 mV with them. Judged on what the training leaves: with both edges taken at
one vref, the CTLE's compression no longer moves the trained slicer off its eye's centre (the
figures below), so the headroom they cost does not reach the figure; judged on the offset they
leave at trim 0, they keep the tails' share of it at the pad at 24.7 mV sigma against 38.1 mV
without (tt, the note "Mismatch: what each device group adds"): about 50 mV of total sigma at the
pad with them and about 58 mV without, so a 4-sigma receive path lies near 200 mV from the reset
code with them and near 230 mV without, against the lock's tries at +-140 mV and the DAC's top at
vref code 127 (the logic bench's offset case trains bits at +-200 mV, none was tried at 230). They
stay; the CTLE was not changed here.

## A design failure met on the way: the decode settling within a trial

With one-fin inverters making the decode's complements, the step from code -1 to code 0 (the
group of 64 fins leaving dn for dp while the six smaller groups go the other way) came out 0.1 mV
at ss against 1.4 to 1.6 mV either side, and the blocks bench's slicer_trim check stopped the run
(not monotonic). Cause: the trim benches start each trial from 0 V and clock at 100 ps; a one-fin
inverter charging the gates of the 64-fin group's driver had not settled by then at ss. A 65-fin
group hid it at ss and overshot at tt and ff (3.2 and 3.8 mV steps); sizing the complement
inverters with their loads (2, 4 and 8 fins for groups 4, 5 and 6) gave 1.39 mV at ss and 1.88 mV
at ff at that step, in line with its neighbours. The codes are static in use; only a start from
0 V needs the speed.

## A second one: the CTLE's AC deck's operating point at ff

benches/ctle_ac.sp, which loads the CTLE with both slicers, ran its operating points by source
stepping alone (gminsteps=0). With the new cell it failed at ff (source stepping failed,
timestep too small). With gmin stepping allowed first, it ran in 3 s; the deck says so.

## A third: a trim varactor's thermal node in the lane at ss

The lane at ss (`benches/lane/lane.py --corner ss`, 2026-12-21 18:30 UTC, on the codes vref 80,
trims -3 and -3, strobe 17) stopped 22.9 ns into its 26.9 ns transient on `singular matrix: check
node n.xrx.xslo.nvar_n6#t`: the thermal node of the odd slicer's 64-fin varactor on dn, which the
kit's cards (shmod = 0) leave all but floating, as the note titled vref_dac benches: "singular matrix"
on a BSIM-CMG thermal node found for the vref benches. The same lane with the codes of an hour
before (vref 79, trims -4) had run through. Fix, as there: `.option rshunt=1e12` in the lane's
deck (1 Tohm from every node to ground). That fix did not hold: the clean-clone CI run then
failed the lane's operating point at tt; the lane now chooses its shunt by a probe of its operating
point (the note titled Lane: the operating point's singular matrix with the slicer's 7-bit trim).

## What the trim does not reach, and the probes' moves

On the mismatch bench's samples the eye at the slicer's input is taller than on the nominal
circuit where the sample's CTLE has more gain (seed 2 at tt: 0.714 against 0.62, a 241 mV eye on
the transistors, 268 mV on its model), and the trims' reach shrinks where its output common mode is
lower (0.518 V: 0.89 of the figures' reach). On such a sample no vref code holds all four edges,
and the probes move apart: the search then meets the two edges at two vref codes again, with the
error of the former search in proportion to their distance. The logic's moves (2 codes for the
first four, then 4, at most 12) are the note "Logic: the search of the 7-bit trim", its section
on the probes' reach.

## Figures

Runs by hand on 2026-12-21 (UTC), `benches/mismatch/mismatch.py --corner C --run build/runs/X`
(transistor schematic for the trips and the eyes; the training the RTL on each sample's model),
`benches/lane/lane.py --corner C`, `benches/logic/logic.py` (the RTL on the tt model):

| run | what it had | slicer_offset_mv tt / ss / ff | mismatch-free circuit's residual (mV) | bits failed |
|---|---|---|---|---|
| the CI run of ec66820 | the former trim and search | 9.78 / 12.58 / 9.70 | -4.5 / -8.1 / -4.2 | 0 / 0 / 0 |
| mm1, 16:09 | the 7-bit trim, both edges at one vref, 8 moves of 2 codes | 48.46 / 60.58 / 23.08 | -10.3 / -10.6 / -10.2 | 2 / 2 / 0 |
| mm2 (tt), 17:03 | with the model's far pad made to match the transistors' (the note "Model: the far pad's channel, the tx's edges and the start") and three periods of run-in in the eye's stream | 46.53 (tt) | -6.8 | 2 |
| mm3, 17:48 | with the moves of 2 then 4 codes (at most 12), the upper probe following a moved lower one, and the loop and sample models on the far pad over the channel's whole tail (the note "Model: the far pad that the loops decide on, and its cyclic steady state") | 12.14 / 9.35 / 16.43 | -3.4 / -3.1 / -3.6 | 0 / 0 / 0 |

In mm3, 39, 40 and 38 of the 40 slicers lie within 12 mV at tt, ss and ff (residual mean -2.8 /
-2.7 / -5.0 mV, sigma 3.5 / 4.9 / 3.9 mV); the largest residuals sit on the samples whose CTLE
offset is largest and whose training moved vref the furthest (seed 3: -55 mV of CTLE offset at tt,
-62 at ff, vref 85: -12.1 mV at tt, -16.4 mV at ff), where the gap between the transistors' eye
centre and the sample model's is largest (10.3 mV at tt, 14.3 at ff, against about 3 mV for the
mismatch-free circuit): the sample models took each sample's CTLE transfer at the DAC's code 70
and moved it along pad - vref, while the transistors' transfer at a vref 60 mV higher is another
curve (seed 3's at its trained vref lies +14.9 and -12.0 mV off the moved curve at u = -0.2 and
+0.2 V). The note "Mismatch bench: the sample's CTLE at its own vref" takes that up.

The logic bench (RTL on the tt model, 17:59 UTC, `logic.py --run build/runs/logic-m4`): 10 cases,
0 failures. The training case's trims within 0.85 codes of the model's centre; the offset case
(bits at +200, +150, -150 and -200 mV at the pad) trains every bit, the +-200 mV bits lock at vref
30 and 110, and every slicer lies within one code of its model's centre (bit 1, +200 mV: -4 and 0
against -4.48 and +0.06; bit 6, -200 mV: -1 and +2 against -0.58 and +2.49). Training from reset
to done: 1682 word clocks (2.10 us) on the training case, 10615 on the offset case.

The lane at tt, ss and ff on the final logic and models (`lane.py --corner C`, 2026-12-21, tt and
ff from 18:29 UTC, ss from 18:45 UTC with the deck's rshunt below; transistor schematic, 256 bits
compared): 0 errors at each corner; the CTLE-output eye 216.0 / 181.2 / 210.0 mV and 0.83 / 0.83 /
0.88 UI; energy 0.66 / 0.58 / 0.76 pJ/bit; model against lane 4.8 / 3.2 / 3.5 % (height) and 2.1
/ 2.5 / 3.0 % (width); each slicer's threshold less its eye's centre at its sampling instants, on
the transistors -5.0 and -5.4 / +0.3 and +0.1 / -10.0 and -9.7 mV (even and odd), on the model -2.1
and -1.7 / -0.3 and +1.5 / -6.2 and -5.9 mV (its own lane waveform, the neighbours on the same
pattern: the section below). The codes: vref 73, trims -3 / -3, strobe 17 at tt; 80, -3 / -3, 17 at
ss; 71, -1 / -1, 9 at ff.

## Which pattern each sees, and what the byte's switching moves

- The training's trials: the loop model (vepod/model/loop.py) has ideal rails and no neighbours,
  so the logic centres each slicer on the eye of a quiet byte, in the blocks and lane benches'
  loops, in the logic bench and, on each sample's model, in the mismatch bench.
- The mismatch bench's figure (slicer_offset): its far pad is DQ alone on ideal supplies, so the
  figure is taken on a quiet byte as well.
- The lane's figures: the transistor lane runs the neighbours' pattern that the model finds worst
  for its stream at that corner (inverted at tt, in phase at ss and ff in the runs above), whose
  bounce moves both the levels and the slicers' instants.

What that moves, on the model (LaneModel.margins_same_bits at the lane's codes of the runs above,
each slicer's threshold less its eye's centre, even / odd, mV; vepod.measure.margin.centre_error;
by a scratch script on the committed block figures, 2026-12-21 19:10 UTC):

| | ideal rails | the neighbours' own phases | all in phase | all inverted |
|---|---|---|---|---|
| tt (vref 73, trims -3, strobe 17) | +0.5 / +0.1 | -1.1 / -1.5 | +1.6 / +1.1 | -2.1 / -1.7 |
| ss (vref 80, trims -3, strobe 17) | -2.1 / -0.3 | -0.5 / +0.4 | -0.3 / +1.5 | -5.1 / -4.5 |
| ff (vref 71, trims -1, strobe 9) | -0.4 / -0.9 | -3.7 / -3.2 | -6.2 / -5.9 | -0.0 / -0.8 |

So on the quiet byte the trained slicers lie within about 2 mV of their eye's centre on the model
at each corner, and the byte's switching moves that centre by up to 6 mV (ff, all in phase). The
transistor lane at ff on that pattern put them 10.0 and 9.7 mV below its centre (the run of 18:30
UTC), at tt on all inverted 5.0 and 5.4 mV, at ss on all in phase 0.3 and 0.1 mV above. A training
that saw the byte's switching (the neighbours sending during the trials) would centre on that eye
instead; it is not built.
