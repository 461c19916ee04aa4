# Model: the boost's two sides (attempt 3 on the worst case's bound; built and kept in the lane model)

**Outcome.** The transistor CTLE gives a falling edge's boosted excursion 12 to 19 % less than the
model's filter did, and a rising edge's 1.5 to 5 % less. The model now carries that as two cuts of
the boost's excursion over code 0's response (vepod/model/ctle.py, "The boost's two sides"),
fitted by the blocks bench at every corner and boost code (sim_ctle_runs, about 23 CPU s a
corner). On the transistor CTLE driven by the model's own far pad the error of the model's CTLE
output falls from 5.8 to 2.3 mV rms at tt, code 3 (5.5 to 2.5 at ss, 4.2 to 2.1 at ff), and the
model's 0 after a 1 from 15.6 mV below the transistors' to 1.6 mV. The lane model's waveforms and
its worst case carry the cuts; the loops' model (the training's) does not, for the reasons in
"The training on it". The worst case now bounds the transistors at tt for boost 1 and 3, at ss and at ff ("The worst
case through the transistors"), but not at tt for boost 0, where no cut acts:
the worst_case_bound row stays unmet after its third recorded attempt (the first two: the notes
"Model: the peak-distortion eye was not a bound; the double-edge worst case of the linear part"
and "Model: the CTLE's large-signal edges by run class").

## What was seen first

The deck of attempt 2 (the transistor CTLE, circuits/rx/ctle.sp, driven through 25 ohm by the
model's own far pad for a fixed pattern of 277 bits: 8 zeros, PRBS7, 64 ones, a single 0, 8 ones,
64 zeros, a single 1, 4 zeros; every boost code; the slicers' stand-in load) found the single 0
after 64 ones 15.1 mV shallower on the transistors than in the model at tt, code 3. Its waveforms
(the branch's runs of 2026-12-21, kept outside the project) were read again sample by sample at
the model's own best phase, each sample's error (transistors less model) sorted by the bit and
the one before it (PRBS7's bits 9 to 134, 31 or 32 a class; by a scratch script, not kept):

| corner, code 3 | 0 after 0 | 1 after 0 | 0 after 1 | 1 after 1 |
|---|---|---|---|---|
| tt (phase 806.9 ps) | +4.81 mV | -3.54 | +15.59 | -0.02 |
| ff (798.3 ps) | +3.25 | -1.50 | +10.32 | +0.18 |
| tt, code 0 (796 ps) | +2.24 | +0.54 | +2.06 | +0.65 |

So the error is by the direction of the excursion, not by the level a step leaves: every 0 that
a fall has just reached sits 10 to 16 mV higher on the transistors whatever came before the 1,
the 1s within a few mV, and code 0 (no boost branch) within 2.3 mV. The long runs' levels agree
within 0.7 mV (the static curve holds them).

## The forms tried (scratch scripts on those waveforms, tt, code 3; not kept)

On the samples at 796 ps after each bit's grid time (6.11 mV rms, 17.7 mV at most, with the
Hammerstein form):

| form | its parameters | rms, largest |
|---|---|---|
| the boost's increments weighted by the level the step leaves, w = 1 + w1 u + w2 u^2 with u the input low-passed (0 to 300 ps) | w1, w2 fitted at each time constant | 3.56, 10.4 mV (20 ps) at best |
| the degenerated pair as a state model: Rs0 between the sources beside Rc + Cs, the pair's own curve taken from g less the degeneration's drop, T1 = Rc Cs and T2 = (Rs0 + Rc) Cs fitted to the AC response | T1, T2 (15.3 and 138.3 ps at code 3) | worse: 7.5 mV rms over the waveform against 5.4 |
| the boost's excursion over code 0's response scaled on each side (kept) | cut_fall, cut_rise | 1.10, 3.7 mV |

The state model fails because it gives the pair's own curve the whole of g's shape, and g expands
below vref (the pad-side tail near its knee: circuits/rx/ctle.sp's header): the falls then dip
further, not less. The two-sided cut is what the table shows: a fall's boosted excursion is
smaller than the filter's, a rise's nearly not. A form with a cut and a square term fitted
slightly better (0.97 mV rms) but its square term grew from 0.46 to 1.24 V^-1 between codes 3 and
1, so the piecewise-linear pair was kept.

## The form and its fit

    y = y_0 + c(y - y_0),  y_0 = H_n,0 * g(u),  c(x) = (1 - cut_fall) x for x < 0, (1 - cut_rise) x for x >= 0

H_n - H_n,0 has no DC gain, so the levels stay g's. The blocks bench (benches/blocks/blocks.py,
sim_ctle_runs and ctle_cut_fit) writes the deck above into its run folder once every other block
figure of the corner is in (it drives the CTLE with this corner's model far pad, vref at the code
nearest the far pad's DC mid level: 71 at every corner), and fits the two cuts of each code by
least squares over the transistor waveform within a quarter UI of each eye's centre (the model's
best phase on its own waveform, from bit 8 on): the error is linear in the two cuts. A waveform
that ends early or is not finite, a window whose excursion has one sign, or a cut beyond +-0.9
fails the bench. Code 0's cuts are 0 (its own response is the reference). Figures and rows:
ctle_cut_fall[4], ctle_cut_rise[4] (vepod/model/figures.py; optional, absent from files made
before, when the model is as it was), ctle_cut_fall_codeC, ctle_cut_rise_codeC and the fit's
rms error before and after (ctle_cut_fit_rms_before_codeC_mv, _after_).

The fits (blocks bench --figures-only at tt, ss and ff, 2026-12-22 from 02:39 UTC, side by side,
the code of commit e5b6a06; transistor schematic against the model; the committed figure files
are these runs'):

| corner | code 1: fall / rise, rms before -> after | code 2 | code 3 |
|---|---|---|---|
| tt | 0.171 / 0.015, 2.16 -> 1.36 mV | 0.140 / 0.035, 3.58 -> 1.84 | 0.155 / 0.040, 5.80 -> 2.33 |
| ss | 0.194 / 0.022, 2.11 -> 1.39 | 0.155 / 0.044, 3.43 -> 1.97 | 0.169 / 0.049, 5.49 -> 2.54 |
| ff | 0.164 / 0.020, 2.15 -> 1.28 | 0.120 / 0.029, 3.15 -> 1.63 | 0.121 / 0.022, 4.21 -> 2.13 |

Every other figure of those runs equals the former committed files' to every digit. The task
cost 22.8 / 22.3 / 23.6 CPU s (tt / ss / ff), the bench's block decks 323.1 / 317.0 / 314.9 CPU s
with it (about 7 % more).

On the same deck and at each corner's own best phase, code 3 (by the scratch script, the fitted
cuts; the transistors / the Hammerstein form / with the cuts):

| corner | mean error of a 0 after a 1 | PRBS7 eye | single 0 after 64 ones | single 1 after 64 zeros |
|---|---|---|---|---|
| tt | +15.59 -> +1.60 mV | 215.8 / 217.1 / 215.4 mV | -119.7 / -134.6 / -117.4 | 150.9 / 155.3 / 150.6 |
| ss | +9.96 -> -1.08 | 174.9 / 180.4 / 170.5 | -78.7 / -86.2 / -71.7 | 136.9 / 142.5 / 137.2 |
| ff | +10.32 -> +0.12 | 217.3 / 219.6 / 216.8 | -122.0 / -130.3 / -118.7 | 137.0 / 139.1 / 136.9 |

At ss the fit over all samples cuts the single 0 after a long run 7 mV too much, and the eye at
ss comes out 4.4 mV below the transistors' (it was 5.5 mV above).

## A planted fault that the fit stopped (CI run of 8e18438)

The clean-clone CI run of 8e18438 (2026-12-22, started 03:36:25 UTC, 8 cores, empty HOME, by-hand
runs beside it) passed its spec check (31 of 31 in 2,145 s) and failed its fault check (2 of 3 in
796 s): under the planted slip in the CTLE's boost decode (tests/faults/ctle_boost_decode_inverter.patch:
code 0 boosts about as much as code 3 should), the blocks bench stopped in sim_ctle_runs ("cuts
21.707 / 5.804 beyond +-0.9: not this form") before it printed its rows, so the row that catches
the slip, ctle_boost_lowest, had no value at any corner. Cause: the form measures a code's
excursion over code 0's response, and with code 0 boosting as much as the others that excursion is
next to nothing, and a fit of its share ill-posed. Fix: the form's premise is checked first
(blocks.py, cut_premise): a code whose boost at 6.4 GHz (ctle_boost_db) is not at least 1 dB over
code 0's has cuts of 0 (the plain form) and prints ctle_cut_premise_codeC = 0; a fit out of form
where the premise holds still stops the bench. The design's codes lie 1.85, 4.34 and 6.67 dB over
code 0 at tt. By hand (2026-12-22 04:40 UTC), `blocks.py --corner tt --figures-only` with that
patch on a copy of the tree ran to its end: codes 1, 2 and 3 boost 7.19, 7.27 and 4.94 dB against
code 0's 7.16 dB, so every cut is 0 and ctle_boost_code0_db prints 7.16 dB, the value that fails
ctle_boost_lowest (at most 1 dB); the whole bench and the fault check were not run by hand (the
next CI run's fault check is the test). tests/test_model_ctle_cut.py checks cut_premise on the
design's boosts, on the slipped decode's, and on a code 0.95 dB over code 0.

## The worst case

The worst case's dynamic programme runs on the chain's linear part, which has no cut. With the
cuts its highest 0 at tt, code 3 came after a 1, while the whole chain put the same 0 after a 0
about 10 mV higher, and tests/test_model_lane_worst.py's check failed (no one bit changed in the
worst sequences may push their level further by more than 0.5 mV). So the worst case now
searches both sequences at its best phase one bit at a time through the whole chain (the 16 bits
before the sampled one and every one after it, three passes at most; a new best phase is searched
again, four at most): the search of attempt 2's branch, taken over. eye_pda took 5.4 s at tt with
it (5.0 s before), 6.9 s at ff (3.0 s).

The model's figures at the codes of CI 9c6c000's lanes (tt 15,16,3,73,-3,-3,17; ss
24,25,3,80,-3,-3,17; ff 9,9,3,71,-1,-1,9), on the committed figures without and with the cuts
(LaneModel, by a scratch script, 2026-12-22 03:25 UTC):

| corner | worst case (eye_pda) | less the bounce budget (eye_worst) | same-bits eye | timing margin |
|---|---|---|---|---|
| tt | 209.4 -> 206.3 mV, 0.914 -> 0.913 UI | 197.3 -> 197.1 mV | 221.4 -> 219.7 mV | 0.450 -> 0.444 UI |
| ss | 168.9 -> 161.5 mV, 0.828 -> 0.829 UI | 131.3 -> 125.6 mV | 185.2 -> 175.0 mV | 0.264 -> 0.261 UI |
| ff | 205.4 -> 203.0 mV, 0.921 -> 0.916 UI | 145.8 -> 171.3 mV | 222.4 -> 221.0 mV | 0.576 -> 0.564 UI |

The budget at ff halves (dv1 27.7 -> 14.3 mV, dv0 31.2 -> 17.4 mV, all neighbours inverted), and
not through the cuts' own size: the cuts move the model's timing reference (the pulse's eye
centre) 4.9 ps later there (786.1 -> 791.0 ps), and the budget, read at that phase, is steep in
it: on the plain form, 4 ps earlier and later give dv1 39.2 and 16.7 mV (dv0 42.6 and 20.5). The
bounce that sets it came from neighbours launched five bits off DQ at the pads, and rings at
4 GHz; the budget of a phase so near an edge is not a robust figure. The neighbours are since
aligned at the pads and the budget taken over their skews (the note "Lane and model: the byte's
switching aligned at the pads"), which replaces these figures.

## The worst case through the transistors (make worst-patterns)

`make worst-patterns JOBS=4` (benches/lane/worst_patterns.py: the model's worst patterns of each
case through the transistor lane), 2026-12-22 from 02:49 UTC, commit e5b6a06, transistor
schematic; docs/worst-patterns.md (generated) holds the run:

| case | model's worst case | transistors, best phase / model's phase | bound |
|---|---|---|---|
| tt, boost 0 | 56.6 mV | 52.1 / 50.3 mV | no: 4.5 mV short |
| tt, boost 1 | 118.6 mV | 124.4 / 123.9 mV | yes (its run failed before, on a singular matrix at its operating point: the lane's probe of its operating point, the note "Lane: the operating point's singular matrix", now serves it) |
| tt, boost 3 | 206.6 mV | 213.2 / 206.7 mV | yes, by 0.1 mV at the model's phase |
| ss | 160.8 mV | 173.7 / 173.7 mV | yes |
| ff | 204.0 mV | 208.3 / 203.1 mV | yes at its best phase (0.9 mV short at the model's) |

The run before this change (2026-12-21, commit 71bdd28, the model before its far pad changed)
missed at tt by 1.4 mV (boost 0: 51.8 against 50.4) and 2.9 mV (boost 3: 210.4 against 207.5).
Boost 0 now misses by more, since the model's worst case there moved from 51.8 to 56.6 mV between
the two runs with the far pad's change (docs/notes/model-far-pad.md), which this change does not
touch (code 0 has no cut). What would move it: code 0's own excursion (it boosts 0.6 dB through
the source nodes' capacitance) against a reference without any boost, which this form cannot
take, since its reference is code 0.

## The training on it

The loops' model (vepod/model/loop.py) was built with the cuts first (code 0's taps over the same
span, the cut at each grid point) and the logic trained on it; that was measured, then taken out:

- The known answers moved at every corner (benches/logic/known_answers.py, 02:46 UTC): at tt the
  training took 2244 word clocks (2.81 us) against 1682, three bits' lower probes moving; ss 1706
  against 1765.
- The logic bench failed one case of 10 (benches/logic/logic.py, 02:49 UTC): the offset case's
  +150 mV bit 2 trained trims -7 / -3 against the model's centre -8.08 / -4.01. The search takes
  its trims' edges at the centring strobe (19 there), and on the model at vref 35 the even and odd
  slicers' error-free trims span -62..49 and -58..53 at strobe 19 but -64..49 and -61..53 at the
  final strobe 18: the eye's lower edge moves 2 to 3 codes with one strobe code, and the search
  does not take its edges again at the final strobe.
- The lanes at tt, ss and ff on those codes (lane.py --corner C by hand, 02:45 UTC, transistor
  schematic, 256 bits compared): 0 errors each; each slicer's threshold less its eye's centre
  -4.87 / -5.36 mV at tt (CI 9c6c000: -5.0 / -5.5), +5.04 / +4.85 at ss (-0.7 / -0.9), -9.91 /
  -9.60 at ff (-10.0 / -9.7); on the model -2.08 / -1.44, +2.50 / +4.24, -5.94 / -5.64. So
  training on the cuts did not bring the transistors' thresholds nearer their eyes' centres at tt
  or ff, and put them 5 mV above it at ss, where the fit over-cuts the single 0 after a long run
  (the table above). The model's eye against the lane's: 4.18 / 0.96 / 3.44 % (height) and 2.05 /
  2.01 / 2.60 % (width), against 4.8 / 3.2 / 3.5 and 2.1 / 2.5 / 3.0 % in CI 9c6c000.

So the loops keep the plain form: the known answers are as before (benches/logic/known_answers.py
again at 03:19 UTC: every code, status and window word as before; the figures' SHA-256 moved), and
the logic bench's ten cases pass (03:21 UTC: 0 failures, 1682 word clocks, the offset case 10615).
Training on the cuts would need the search to take its edges again at the final strobe, and a fit
that holds the eye's edges (the single bits after long runs) rather than every sample; neither is
built.

## Tests

tests/test_model_ctle_cut.py: the cuts are optional, read by code, and a garbled set fails (one
side alone, three codes, code 0 not 0, a share of 1 or beyond, a NaN); c scales each side by its
own share, and the swapped shares give another curve; on the committed tt figures a cut of the
fall side only raises the model's output, most after the fall, and one of the rise side only
lowers it, most after the rise, while the settled levels stay the plain form's; the bench's fit
finds known cuts (0.2 / 0.05, swapped, and a negative one) on a synthetic waveform made with them,
its eye phase finds a known delay, and a garbled, short, one-signed or out-of-form waveform fails.
tests/test_model_loop.py's check of the loops' levels and decisions against the model's own
waveform now takes that waveform in the plain form (the loops' own).

## Not done

- The loops on the cuts (above); the search's edges again at the final strobe.
- Code 0's own excursion; the fit weighted to the eye's edges; the stand-in load of the deck (the
  slicers' own load moved attempt 2's edges by 0.25 ps; its effect on the cuts not measured).
- The bounce budget's phase sensitivity at ff (above).
