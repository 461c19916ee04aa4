# Lane and model: the byte's switching aligned at the pads

**What was wrong.** The lane's seven neighbour bench drivers launched bit n at the grid time of
bit n, while DQ's bit n enters the serialiser there and leaves its pad 393.6 ps (5.04 UI) later
at tt (the tx figures' delay). So "all in phase with DQ" and "all inverted", in the lane, in the
model and in the README, were five bits apart at the pads, and the byte's worst switching had not
been simulated. The model launched its neighbours the same way, so the two agreed with each other
and not with the byte.

## What changed

- The neighbours' bit n now starts at its bench driver's control DQ's transmit latency after DQ's
  grid time of bit n, less a bench driver's own delay to its pad:
  d_nb = (tx_delay_s + tx_delay_fall_s) / 2 - bench_pad_delay_s (vepod/model/link.py,
  LinkModel.neighbour_delay_s). A bench driver's pad follows its control at once but for the
  pad's own RC: bench_pad_delay_s, the model's own step of a bench driver into the neighbours'
  channel and 60 ohm, is 7.0 ps at tt, so d_nb is 389.0 ps at tt (the committed figures of each
  corner give 396.0 - 7.0 at tt, 417.0 less its own at ss, 382.2 less its own at ff). The lane
  deck (benches/lane/lane.py, write_deck) and the model (LinkModel.run) take the same d_nb: a run
  with block figures takes its corner's and prints neighbour_delay_ps; a run by hand without
  them takes lane.toml's neighbour_delay_ps (389.0, tt's).
- The model's bounce budget (LaneModel.bounce_budget) is the worst over the three patterns
  aligned and over in_phase and inverted at the skews SKEWS_UI against DQ, -1 to +1 UI in quarter
  UI (19 runs of the model's lane with its bounce); the blocks bench prints the skew that set
  each term (model_budget_skew_dv1_ui, _dv0_ui, _dt_ui) beside its pattern. The lane runs the
  pattern whose timing term is the largest aligned (skew 0: LaneModel.worst_neighbours, three
  runs), and with in_phase or inverted prints nb_align_ps, the first neighbour's tx pad crossing
  of its mid level less DQ's (the median over DQ's crossings in the compared window).

## A fault that the start stopped (CI run of 89f8d2b)

The clean-clone CI run of 89f8d2b (2026-12-22, started 04:51:10 UTC, 8 cores, empty HOME, two
by-hand lanes beside it) passed its spec check (31 of 31 in 1,938 s) and failed its fault check (2
of 3 in 1,009 s): under the DQ termination pasted twice (tests/faults/rx_dq_odt_pasted_twice.patch)
the lane at tt found no clean operating point on any of its six shunts ("singular matrix" on the
slicers' trim varactors' internal nodes: the note "Lane: the operating point's singular matrix"),
so model_eye_height had no value at tt. The same fault at the same codes had run in every CI run
before. Cause: the operating point is taken at time 0, and with the aligned pattern the lane now
runs (the neighbours' own phases) the neighbours' drivers there sat at their streams' first bits,
some low, drawing current through their terminations, where before (all inverted, DQ's first bits
the reset zeros) they all sat high; the matrix of that operating point is the one whose
conditioning the shunts cannot mend. Fix: each neighbour is held high (the bus's idle level, no
current into its termination) until its first bit, in the deck (bits_source's initial level) and
in the model (source_x's). By hand, that faulty lane at tt (its CI run's block figures and codes,
`lane.py --codes 15,16,3,73,-3,-3,17 --figures <the fault run's figures.json>` on a copy of the
tree with the patch, 05:52 UTC) found a clean operating point on its second shunt (3 Gohm); its
transient was stopped there, unfinished, to leave the machine to the next CI run, which checks
the fault.

## Checks

- tests/test_model_lane_worst.py: on the committed tt figures, a neighbour sending DQ's bits
  crosses its tx pad's mid level within 3 ps of DQ in the model, inverted at the same time the
  other way, and a quarter-UI skew moves it a quarter UI later (within 1 ps); a skew beyond 4 UI
  fails. The budget's rule on given terms: a skewed case that is worse sets the term and is
  named, in either order of two skews, and the lane's pattern is still the worst aligned one.
- tests/test_lane_deck.py: the deck's neighbour streams start nb_delay_s after DQ's grid (two
  delays), and read a UI early they are DQ's a bit later. tests/test_lane_align.py: pad_alignment
  on waveforms of a known lag, either sign, in phase and inverted, swapped; a neighbour that does
  not switch and a window too short fail.

## The model's budget over the skews (tt)

LaneModel.bounce_budget on the committed tt figures at the codes of CI 9c6c000's lane at tt
(15,16,3,73,-3,-3,17), by a scratch script on commit f5a876f's model, 2026-12-22 03:44 UTC
(dv1, dv0 in mV; dt in ps):

| skew (UI) | in_phase dv1 / dv0 / dt | inverted dv1 / dv0 / dt |
|---|---|---|
| -1 | 2.93 / 1.87 / 6.13 | 6.06 / 3.66 / 8.60 |
| -0.75 | 0.00 / 2.41 / 2.33 | 16.98 / 17.13 / 3.55 |
| -0.5 | 0.00 / 2.37 / 1.01 | 49.56 / 49.00 / 1.50 |
| -0.25 | 0.07 / 3.35 / 4.09 | 21.15 / 18.83 / 7.11 |
| 0 | 1.72 / 4.32 / 3.40 | 5.10 / 1.68 / 1.79 |
| +0.25 | 17.23 / 18.13 / 3.10 | 3.65 / 1.41 / 1.60 |
| +0.5 | 49.12 / 49.00 / 2.08 | 4.70 / 2.69 / 1.51 |
| +0.75 | 21.72 / 20.03 / 9.92 | 3.07 / 1.12 / 6.17 |
| +1 | 5.68 / 3.92 / 5.83 | 3.05 / 2.90 / 8.72 |

Their own phases, aligned: 2.05 / 1.80 / 7.90. So at tt the budget is 49.6 mV (dv1, inverted at
-0.5 UI), 49.0 mV (dv0) and 9.9 ps (dt, in_phase at +0.75 UI), against 4.5 mV, 7.6 mV and 13.3 ps
before (CI 9c6c000, the neighbours five bits off). Aligned, the byte's switching moves the levels
by no more than 5 mV at the eye's centre: the rails' bounce rings at about 4 GHz and its largest
swing comes with the edges, which aligned neighbours put at DQ's own edges, half a UI from the
sampling instant; half a UI of skew puts them on the sampling instant itself, where a 1 falls and
a 0 rises by about 49 mV. The lane runs the aligned pattern whose timing term is the largest: at
tt their own phases (7.9 ps).

## The lane on the aligned neighbours

`benches/lane/lane.py --corner C` by hand at tt, ss and ff side by side, 2026-12-22 from 04:35 UTC,
on commit f5a876f with main's 90ba37a merged (89f8d2b's code), transistor schematic, 256 bits
compared, each its own blocks run (the logic on each corner's model: the codes of CI 9c6c000 at
every corner). The model picks the neighbours' own phases, aligned, at every corner (their
timing term the largest aligned: 7.9 ps at tt); before, inverted at tt and in phase at ss and ff,
five bits off. Beside each, CI 8e18438's lane (the neighbours five bits off; its transistor
figures equal CI 9c6c000's):

| figure | tt | ss | ff |
|---|---|---|---|
| neighbour_delay_ps (d_nb) | 388.96 | 410.03 | 375.21 |
| bit errors of 256 | 0 (0) | 0 (0) | 0 (0) |
| CTLE-output eye, transistors | 216.8 mV, 0.907 UI (216.0, 0.827) | 173.4 mV, 0.815 UI (181.2, 0.828) | 220.8 mV, 0.898 UI (210.0, 0.875) |
| the model's same-bits eye | 224.3 mV, 0.900 UI | 172.6 mV, 0.810 UI | 223.9 mV, 0.904 UI |
| model against lane, height / width | 3.48 / 0.74 % (3.93 / 2.02) | 0.47 / 0.61 % (1.36 / 2.10) | 1.38 / 0.75 % (2.95 / 2.57) |
| each slicer's threshold less its eye's centre, even / odd, transistors | -4.01 / -4.57 mV (-5.04 / -5.54) | -3.78 / -3.88 (-0.68 / -0.88) | -5.47 / -5.43 (-10.03 / -9.73) |
| the same on the model | +0.02 / -0.46 mV (-2.34 / -1.73) | -5.65 / -5.43 (-2.79 / -1.02) | -1.17 / -1.58 (-6.31 / -6.00) |
| tx VSSQ / tx VDDQ / rx VDDQ bounce, transistors (model) | 93.6 (90.2) / 88.7 (85.6) / 20.6 (20.4) mV | 89.6 (86.5) / 83.5 (80.5) / 19.6 (19.5) | 98.9 (94.7) / 98.7 (91.5) / 22.2 (21.5) |
| vref peak-to-peak, transistors (model) | 41.4 (40.7) mV | 38.7 (38.4) | 44.2 (43.2) |
| energy per bit | 0.662 pJ | 0.576 | 0.761 |
| timing margin (the lane's blocks run, model) | 0.487 UI (0.444) | 0.335 (0.261) | 0.543 (0.564) |
| the budget dv1 / dv0 / dt, and the pattern and skew that set each | 49.6 inverted -0.5 / 49.0 inverted -0.5 / 9.9 ps in phase +0.75 | 41.7 inverted -0.5 / 41.9 in phase +0.5 / 11.5 inverted -1 | 48.4 inverted -0.5 / 50.7 inverted -0.5 / 8.5 in phase +0.75 |
| the worst case less the budget (model_eye_worst) | 107.7 mV, 0.787 UI (197.1, 0.743) | 77.9 mV, 0.682 UI (125.6, 0.608) | 103.8 mV, 0.806 UI (171.3, 0.827) |
| lane deck CPU s (ngspice) | 429.4 | 350.5 | 392.5 |

Every row of the specification that the lane judges is met at each corner. The rails' bounce on
the pattern that the lane runs now agrees within 7.4 % (tx VDDQ at ff) and within 4 % elsewhere. The thresholds' distance from their eye's centre on the
transistors is 3.8 to 5.5 mV at every corner (it was 0.7 to 10.0): the lane's eye and the
training's (a quiet byte) now differ by the neighbours' own phases, aligned, which move the
levels less than the former patterns did at tt and ff and more at ss.

The other two aligned patterns at tt, by hand (`lane.py --corner tt --codes 15,16,3,73,-3,-3,17
--figures tests/cases/model/figures_tt.json --neighbours NAME`, 2026-12-22 from 04:51 UTC beside
a CI run, at nice 15; commit 89f8d2b's code; transistor schematic, 256 bits compared):

| figure | in_phase | inverted |
|---|---|---|
| nb_align_ps (the first neighbour's tx pad crossing less DQ's) | +0.47 | +6.39 |
| bit errors of 256 | 0 | 0 |
| CTLE-output eye, transistors (model) | 219.2 mV, 0.926 UI (225.0, 0.954) | 222.8 mV, 0.943 UI (225.7, 0.966) |
| model against lane, height / width | 2.64 / 3.08 % | 1.30 / 2.45 % |
| tx VSSQ / tx VDDQ / rx VDDQ bounce, transistors (model) | 147.7 (143.6) / 142.1 (137.3) / 29.1 (28.8) mV | 107.0 (103.7) / 101.6 (100.9) / 23.0 (22.7) mV |
| vref peak-to-peak, transistors (model) | 57.2 (56.5) mV | 43.4 (43.7) mV |
| threshold less the eye's centre, even / odd, transistors (model) | -4.84 / -5.48 (-1.35 / -1.69) mV | -2.61 / -3.15 (+1.20 / +0.89) mV |
| lane deck CPU s | 424.1 | 427.5 |

In phase, the neighbour crosses its pad 0.47 ps after DQ on the transistors; inverted, 6.4 ps
after (DQ's falls lag its rises at the pad by 4.7 ps in the tx figures, and the inverted
neighbour's edges pair each of DQ's rises with a fall of its own). With the neighbours aligned the
model's rails bounce within 3.4 % of the transistors' on all three patterns at tt; ss and ff were
run on their own phases only (within 7.4 %, above). The former factor of 1.4 to 2.1 was seen on
the inverted pattern five bits off, which was not run again, so its cause (the bench drivers'
current, the die's decoupling or the package branch) was not found
here: aligned, the factor is gone on every pattern run.

The budget's voltage terms come from a half-UI skew that puts the neighbours' edges (and the
rails' ring) on DQ's sampling instant; aligned (skew 0) they are 1.7 to 5.1 mV at tt. The eye
less the budget is a figure that no row judges; the timing margin takes dt alone.
