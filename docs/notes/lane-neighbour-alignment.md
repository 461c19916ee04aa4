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

The budget took 152 CPU s at tt in that script (the machine loaded by a CI run: load average 40
on 8 cores), against 3 runs before; quiet-machine figures are in "Cost" below.
