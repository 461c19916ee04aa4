# Lane: the slicers' sampling margins, and the model at hand-chosen codes

Two things the lane bench (benches/lane/lane.py) lacked:

- A run by hand at chosen codes (`--codes u,w,boost,vref,trim_e,trim_o,strobe`) skips the blocks
  and the logic, so it had no block figures: it built no model and printed no model figure and
  no agreement figure. It now takes a blocks run's figures with `--figures FILE` (the
  figures.json that a blocks run writes in its run folder; tests/cases/model/figures_tt.json at
  tt) and prints the same model and agreement figures as a run inside signoff (model_ctle_eye_*,
  eye_height_err_pct, eye_width_err_pct, model_bounce_*, model_vref_pp_mv), the model's run taking
  the run's own counts (preamble, compared and tail bits). A file that is missing, not JSON, not
  a complete set of block figures, or of another corner (its corner, vdd, temperature, rscale or
  cscale not the run's) stops the run with exit 1 before anything is simulated. Without
  `--figures` a run at `--codes` prints none of these, and says so on stderr. `--figures` is
  refused inside signoff, without `--codes`, and with `--behavioural` or `--lead-bytes-dropped`
  (neither lane is the model's). The run inside signoff takes its figures from its own blocks
  run, as before.
- The eye is read at the CTLE's output, where nothing has a threshold: no figure moved with a
  trim, vref or strobe code except through the waveform. Each slicer's sampling margin now sits
  beside the eye.

## The margins' definition (lane.py's header; vepod/measure/margin.py)

For the even slicer (e) and the odd one (o), at its own sampling instants, over the compared
bits: its input vd = v(xrx.op) - v(xrx.on) (the CTLE's differential output) at each of its clock
pin's rising 50 % crossings plus the block figures' slicer_aperture_s, against its threshold, the
block figures' slicer_trip_v at its trim (printed as slicer_thr_e_mv and slicer_thr_o_mv):

    margin_S_one_mv  = lowest vd over the slicer's compared '1' bits  - threshold
    margin_S_zero_mv = threshold - highest vd over its compared '0' bits

The edges of both slicers, in time order from the edge of the first compared decision, take the
compared bits in turn, as the decisions are compared. The model's model_margin_S_one_mv and
model_margin_S_zero_mv come from the same function on its same-bits run
(LaneModel.margins_same_bits): its CTLE output, its slicers' clock edges (even: DQS's rising
far-pad crossings plus the strobe delay; odd: the falling ones plus the delay and the skew) plus
the same aperture, from the edge that takes the first compared bit, the same thresholds. The
threshold is the block figures' trip point, not one simulated in the lane; a negative margin is a
sample on the wrong side of that threshold, not a counted error. Printed, not judged.

## Runs (transistor schematic, tt, benches/lane/lane.py by hand, 256 bits compared)

| | run a | run b |
|---|---|---|
| folder | build/runs/lane-tt-codes | build/runs/lane-tt-codes-b |
| codes u,w,boost,vref,trim_e,trim_o,strobe | 15,16,3,32,4,4,19 (the logic's at tt) | 15,16,3,32,-4,4,22 |
| simulated (UTC, 2026-12-20) | 19:13 to 19:23, lane_cpu_s 521.2 | 19:28 to 19:36, lane_cpu_s 490.2 |
| bit_errors | 0 | 0 |
| ctle_eye_mv, ctle_eye_ui (lane) | 218.8, 0.881 | 219.5, 0.881 |
| model_ctle_eye_mv, model_ctle_eye_ui | 218.2, 0.878 | 218.2, 0.878 |
| eye_height_err_pct, eye_width_err_pct | 0.26, 0.30 | 0.58, 0.26 |
| slicer_thr_e_mv, slicer_thr_o_mv | 11.4, 11.4 | -11.6, 11.4 |
| margin_e_one_mv / _zero_mv (lane) | 96.6 / 112.4 | 114.1 / 69.7 |
| model_margin_e_one_mv / _zero_mv | 97.6 / 119.6 | 120.1 / 77.0 |
| margin_o_one_mv / _zero_mv (lane) | 97.6 / 111.6 | 91.8 / 90.5 |
| model_margin_o_one_mv / _zero_mv | 98.6 / 119.6 | 98.2 / 100.0 |

Run a was simulated before `--figures` existed and was measured again from its lane.dat with
`--reuse --figures tests/cases/model/figures_tt.json` (19:41 UTC, the committed code); run b ran
with `--figures` from the start. The model figures come from the model (vepod/model) on
tests/cases/model/figures_tt.json (blocks bench at tt, transistor schematic); all other figures
from the transistor lane.

What they show:

- The even slicer's trim moved its margins by the thresholds' difference (23.0 mV): in run b the
  lane's e margins differ from its o margins by +22.4 mV ('1') and -20.8 mV ('0'), the model's
  by +21.9 and -23.1 mV.
- Strobe code 19 to 22 (run a to b, on the odd slicer, whose trim did not move): the lane's
  '0' margin fell 21.1 mV and its '1' margin 5.8 mV; the model's 19.6 and 0.4 mV. The eye
  figures moved by less than 1 mV and 0.001 UI.
- At the logic's codes the threshold lies above the middle of what each slicer sees (the
  midpoint of the lowest '1' and the highest '0'): by 7.9 mV (e) and 7.0 mV (o) in the lane, by
  11.0 and 10.5 mV in the model. The model's '0' margins are 7 to 10 mV above the lane's in both
  runs. A check script (not kept) read run a's lane.dat at instants 5 ps before the slicers' own:
  '0' margins of 120.1 (e) and 119.8 mV (o), beside the model's 119.6, and '1' margins of 98.7
  and 99.7 mV. So part of the difference may be where in the eye each samples (the eyes' best
  phases against the even clock edge, -0.016 UI in the lane and +0.016 UI in the model, differ
  by 2.4 ps); not separated further.

## Tests

tests/test_measure_margin.py (vepod/measure/margin.py on waveforms whose answer is known by
construction: both slicers' thresholds, the aperture, the first compared edge, worst values
first or last, missing and garbled inputs); tests/test_lane_margins.py (lane.py's margins on a
synthetic lane.dat, its odd clock moved half a UI, each trim's threshold and sign; the model's on
the idealised block set, its odd clock moved; a run at `--codes` end to end with `--reuse`, with
and without `--figures`; the figures file missing, garbled, of another corner or of other
conditions, and the option's refusals).

## Not run

The lane at ss and ff, a sign-off run, and the blocks bench: the margins of a run inside
signoff (which prints them too, from its own blocks run's figures) have not been seen yet.
scripts/wire_loads.py's lane at the 1x codes runs `--codes` without `--figures`, so it still
prints no model figure.
