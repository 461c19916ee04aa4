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

Figures (model only, ideal rails, the same codes and figures as above; mV and UI):

| corner, boost | worst case (new) | former peak-distortion eye | same-bits eye, ideal rails |
|---|---|---|---|
| tt, 0 | 52.0, 0.590 | 73.3, 0.737 | 78.1, 0.717 |
| tt, 1 | 116.9, 0.787 | 135.4, 0.882 | 132.5, 0.832 |
| tt, 2 | 181.7, 0.861 | 194.7, 0.916 | 200.0, 0.906 |
| tt, 3 | 210.6, 0.904 | 216.5, 0.896 | 227.6, 0.944 |
| ss, 0 | 35.1, 0.511 | 55.0, 0.718 | 51.1, 0.645 |
| ss, 1 | 74.3, 0.684 | 96.3, 0.848 | 83.0, 0.738 |
| ss, 2 | 123.2, 0.782 | 138.6, 0.893 | 134.5, 0.823 |
| ss, 3 | 172.6, 0.841 | 176.0, 0.860 | 181.5, 0.873 |
| ff, 0 | 65.6, 0.627 | 78.8, 0.716 | 95.0, 0.748 |
| ff, 1 | 145.2, 0.839 | 146.3, 0.863 | 164.3, 0.881 |
| ff, 2 | 211.2, 0.905 | 201.1, 0.912 | 232.6, 0.944 |
| ff, 3 | 223.5, 0.921 | 210.2, 0.919 | 227.8, 0.952 |

The worst case now lies at or below the same-bits eye with the same ideal rails, in height and
width, at every boost code and corner (a test in CI, tests/test_model_lane_worst.py), and the
worst case less the bounce budget below the same-bits eye with bounce for each of the neighbours'
patterns. At ff, codes 2 and 3, it lies above the former eye: the 3 UI cut there took more than
the edges' real difference.

What moved with it (model only, the lane's codes of the CI run of 1811b5e, by the scratch script;
the budget is now each term's worst over the neighbours' patterns, docs/notes/model-budget-byte-switching.md):

| figure | tt | ss | ff |
|---|---|---|---|
| worst case less the budget, before | 202.2 mV, 0.794 UI | 160.1 mV, 0.706 UI | 174.9 mV, 0.889 UI |
| worst case less the budget, now | 183.1 mV, 0.720 UI | 145.9 mV, 0.626 UI | 168.8 mV, 0.846 UI |
| timing margin at 1e-12 (stretch row, at least 0.25 UI), before | 0.556 UI | 0.378 UI | 0.661 UI |
| timing margin, now | 0.439 UI | 0.242 UI | 0.635 UI |

The stretch row's estimate now misses at ss by 0.008 UI: its bathtub's width at 1e-12 fell from
about 0.57 to 0.491 UI on the bound, and its bounce term from 0.154 to 0.215 UI (16.8 ps, the
neighbours all in phase with DQ). It is listed in signoff/pending (timing_margin). The CI figures
are those of the run recorded in the README.

Cost. The blocks bench's model figures (timing margin, worst case, budget, best strobe, bounce)
took 4.2 / 4.0 / 4.2 CPU s at tt / ss / ff and take 9.2 / 7.6 / 8.9 (one thread, the same
script), about 60 CPU s over the 12 blocks runs of a CI run.

Left: the logic's loop model still decides on the pulse's superposition with the 3 UI cut (its
PRBS7 windows, not a worst case); moving it would move every trained code.
