# Model: the peak-distortion eye was not a bound; the double-edge worst case of the linear part

Seen. The model's peak-distortion eye, which its timing margin and its worst-case eye rest on,
opened more than its own same-bits eye of the lane's PRBS7 at tt, boost 1 (135.4 mV against
133.3 mV; model only, the committed block figures of each corner, benches/mismatch/figures, at
the lane's codes of the CI run of 1811b5e with the boost changed, by a scratch script on the
model), and above what the transistor lane showed for the worst bit patterns found on its own
step responses at tt (hand runs of the lane before this change, transistor schematic: step
responses with the neighbours and the strobe quiet, a peak-distortion search on them, and each
pattern found run through the lane: 56.2 / 124.5 / 213.3 mV at boost 0 / 1 / 3, against the
model's 73.3 / 135.4 / 216.5 mV).

Cause. That eye superposed each transition's response taken through the whole chain, the CTLE's
static curve included, with the difference of the rising and falling responses cut off 3 UI
after the pulse's peak; the tx's edges did not depend on the bits before them there, though the
model's same-bits waveform has that dependence (docs/notes/model-tx-data-dependence.md: a rise
after a single bit leaves 10.4 ps sooner than after five or more at tt, a fall 3.8 ps). The cut
was chosen, not derived. Kept in full, the difference carries the curve's compression into every
past transition's slow tail: the curve's slope is 0.61 at the low pad level and 0.50 at the high
(tt, code 3), so a rising response's tail is compressed as though the line stayed high and a
falling one's as though it stayed low, whatever level the line sits at when the bit is sampled,
and the dynamic programming adds those terms over some 60 bits. Tried on the model, the whole
difference through the curve gave 27.1 / 90.0 / 172.0 mV at tt, boost 0 / 1 / 3, and with the
run-dependent edges 11.9 / 72.0 / 171.1 mV: bounds, far below the transistors' 56.2 / 124.5 /
213.3 mV.

Fix (vepod/model/pda.py worst_runs, vepod/model/lane.py eye_pda). The double-edge responses of
the chain's linear part (the curve's slope at 0, then the CTLE's filter), where superposition is
exact, so their whole difference is kept with no window; each edge moved by the run before it
(the tx's fitted shifts, classes 1 to 5+). At each phase, dynamic programming over the state (last
bit, its run's class) finds the sequence with the least 1 and the one with the largest 0, checked
against enumeration of every sequence in tests/test_model_pda.py. Each sequence is then run
through the whole chain (curve, then filter), and its output at that phase is the worst case's
level. No bit changed in those sequences lowers the opening through the whole chain by more than
0.5 mV (tests/test_model_lane_worst.py, tt, boost 0 and 3; by the scratch script: 0.2 mV at tt,
boost 0, 1 and 3). The former superposition stays as eye_pulse: the logic's loop model decides on
it and its centre is the model's timing reference, so the trained codes, the sampling instants
and the same-bits eye did not move.

A first version kept the 64 UI of the loop model's pulse and took a level held long as the
responses' last values there; run through the transistor lane (make worst-patterns, below) its
patterns opened less than it at ff, and in the model's own waveform a pattern's opening moved by
up to 6 mV with the bits sent 70 to 300 UI before it. The channel's skin-effect tail is long: at
tt, code 0, the CTLE output's step is 2.2 % (5.4 mV) short of its DC swing at 64 UI and 0.6 % at
256 UI. So the worst case's responses run over 256 UI (WORST_UI) and the levels held before its
window are the DC ones (pda.RunEdges swing_dc); that took ff, code 3, from 223.5 to 206.0 mV and
ss, code 3, from 172.6 to 165.3 mV.

Figures (model only, ideal rails, the same codes and figures as above; mV and UI):

| corner, boost | worst case (new) | former peak-distortion eye | same-bits eye, ideal rails |
|---|---|---|---|
| tt, 0 | 51.8, 0.589 | 73.3, 0.737 | 78.1, 0.717 |
| tt, 1 | 116.6, 0.778 | 135.4, 0.882 | 132.5, 0.832 |
| tt, 2 | 181.5, 0.860 | 194.7, 0.916 | 200.0, 0.906 |
| tt, 3 | 210.4, 0.903 | 216.5, 0.896 | 227.6, 0.944 |
| ss, 0 | 28.1, 0.486 | 55.0, 0.718 | 51.1, 0.645 |
| ss, 1 | 67.1, 0.667 | 96.3, 0.848 | 83.0, 0.738 |
| ss, 2 | 116.0, 0.771 | 138.6, 0.893 | 134.5, 0.823 |
| ss, 3 | 165.3, 0.832 | 176.0, 0.860 | 181.5, 0.873 |
| ff, 0 | 65.4, 0.626 | 78.8, 0.716 | 95.0, 0.748 |
| ff, 1 | 145.0, 0.825 | 146.3, 0.863 | 164.3, 0.881 |
| ff, 2 | 211.0, 0.896 | 201.1, 0.912 | 232.6, 0.944 |
| ff, 3 | 206.0, 0.914 | 210.2, 0.919 | 227.8, 0.952 |

The worst case now lies at or below the same-bits eye with the same ideal rails, in height and
width, at every boost code and corner (a test in CI, tests/test_model_lane_worst.py), and the
worst case less the bounce budget below the same-bits eye with bounce for each of the neighbours'
patterns. At ff, code 2, it lies above the former eye: the 3 UI cut there took more than the
edges' real difference.

What moved with it (model only, the lane's codes of the CI run of 1811b5e, by the scratch script;
the budget is now each term's worst over the neighbours' patterns, docs/notes/model-budget-byte-switching.md):

| figure | tt | ss | ff |
|---|---|---|---|
| worst case less the budget, before | 202.2 mV, 0.794 UI | 160.1 mV, 0.706 UI | 174.9 mV, 0.889 UI |
| worst case less the budget, now | 182.9 mV, 0.719 UI | 138.6 mV, 0.618 UI | 151.3 mV, 0.838 UI |
| timing margin at 1e-12 (stretch row, at least 0.25 UI), before | 0.556 UI | 0.378 UI | 0.661 UI |
| timing margin, now | 0.438 UI | 0.228 UI | 0.621 UI |

The stretch row's estimate now misses at ss by 0.022 UI: its bathtub's width at 1e-12 fell from
about 0.57 to 0.477 UI on the bound, and its bounce term from 0.154 to 0.215 UI (16.8 ps, the
neighbours all in phase with DQ). The worst case's eye at ss is wider at a higher threshold than
the one the training finds (its 1 level flat for 0.4 UI, its 0 level a narrow V): at the trained
vref 77 the bathtub is 0.477 UI wide, at vref 81 0.516 UI (model, by the scratch script). It is
listed in signoff/pending (timing_margin). The CI figures are those of the run recorded in the
README.

Cost. The blocks bench's model figures (timing margin, worst case, budget, best strobe, bounce)
took 4.2 / 4.0 / 4.2 CPU s at tt / ss / ff and take 12.7 / 9.4 / 9.7 (one thread, the same
script), about 100 CPU s more over the 12 blocks runs of a CI run.

Left: the logic's loop model still decides on the pulse's superposition with the 3 UI cut (its
PRBS7 windows, not a worst case); moving it would move every trained code.

## The check against the transistors (make worst-patterns)

Each case's two worst-case patterns, sent on DQ through the transistor lane (benches/lane/lane.py
--patterns: the one starting high first, each after 264 bits of its initial bit, the neighbours
held high, DQS running; its CTLE output read over the sampled bit's UI), on commit 71bdd28's
bench and model, 2026-12-21 from 08:30 to 09:06 UTC, five runs side by side (transistor schematic;
the generated report docs/worst-patterns.md has every figure):

| case | model's worst case | transistors, best phase in the bit | at the model's phase | the model's own waveform of the same stream |
|---|---|---|---|---|
| tt, boost 0 | 51.8 mV | 50.4 mV (miss, 1.4 mV) | 50.4 mV | 54.3 mV |
| tt, boost 1 | 116.6 mV | run failed: a singular-matrix warning at its operating point (the note "Lane: a singular-matrix warning at the operating point with the neighbours held low, boost 1"; held high, the same) | | |
| tt, boost 3 | 210.4 mV | 207.5 mV (miss, 2.9 mV) | 206.6 mV | 212.8 mV |
| ss, the trained codes | 165.3 mV | 180.5 mV | 169.1 mV | 167.5 mV |
| ff, the trained codes | 206.0 mV | 207.0 mV | 204.0 mV | 208.6 mV |

So the worst case bounds what the transistors show for its patterns at ss and ff, and misses at
tt by 1.4 and 2.9 mV (2.7 and 1.4 %). Where it errs: on these patterns the model's own waveform of
the very stream the lane was sent lies 3.9 mV (boost 0) and 5.3 mV (boost 3) above the
transistors' at tt, 1.6 mV at ff, and 13.0 mV below them at ss; the worst case inherits that. The
causes measured before this change and not yet worked on: at the CTLE output the model's fall
lags its rise by 7 to 8 ps against 12 to 13 ps on the transistors, and its code 3 main cursor is
268.7 mV against 253.9 mV (tt). The first version of the check (16-bit leads, the neighbours held
low, the opening searched over 1.5 UI) passed every case but one; it measured the bits beside the
sampled one and a stream whose earlier bits lifted the patterns' opening by up to 8 mV in the
model, so it is not counted. The runs cost 1,861 to 2,091 CPU s each (1,128 bits simulated).

Which side errs (the same runs' waveforms read again at the model's phase beside the model's own
waveform of the same stream, ideal rails, by a scratch script; mV at the CTLE output):

| case | the 1: transistors / model | the 0: transistors / model |
|---|---|---|
| tt, boost 0 | 28.9 / 27.9 | -21.5 / -26.4 |
| tt, boost 3 | 97.0 / 96.6 | -109.7 / -116.2 |
| ss | 87.5 / 86.2 | -81.5 / -81.3 |
| ff | 96.6 / 95.7 | -107.4 / -112.9 |

The 1 agrees within 1.3 mV at every case. The error is the 0: the worst-case 0 is a single 0 after a
long run of 1s (then a 1), and the transistors' sits 4.9 to 6.5 mV higher than the model's at tt
and ff (0.2 mV at ss). That is the single 0 made narrower on the transistors than in the model:
a fall after a long run that leaves later against the rise after it (the fall's lag behind the
rise at the CTLE output, 12 to 13 ps on the transistors against 7 to 8 in the model). The next
step is a measured rise and fall delay of the CTLE itself (its output's edges against its input's,
by run class) in the block figures and in the model's chain; not done here.
