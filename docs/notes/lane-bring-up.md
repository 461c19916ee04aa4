# Lane: closing it on behavioural blocks, then swapping in the transistors

The lane (benches/lane/lane.py) was first closed with every block of the data path replaced by its
behavioural stand-in (benches/behavioural/), then the blocks were swapped for their transistors and
the lane rerun at tt after each swap. Runs 1 to 8 are the lane deck of benches/lane/lane.py at tt
by hand (`--behavioural LIST`, `--compared N`), schematic; the figures are the script's own.

| run | blocks still behavioural | bits compared | errors | CTLE eye | note |
|---|---|---|---|---|---|
| 1 | all nine | 256 | 0 | 300 mV, 0.85 UI | the bench, RTL stimulus, latency search and eye code work |
| 2 | all but ctle, bias, vref_dac (first 276-device DAC) | 256 | 0 | 307 mV, 0.85 UI | 14 min: see "cost" below |
| 3 | all but driver (trapezoidal rule) | 32 | - | - | "timestep too small" at 5.47 ns |
| 4 | all but driver (Gear rule) | 32 | 0 | - | Gear integration taken for the lane |
| 5 | all but drv_pu_leg; all but slicer; all but dqs_rx; all but bias + ctle | 32 each | 0 each | - | each block alone in the behavioural lane |
| 6 | ser8, vref_dac, dly_line | 32 | 0 | 325 mV, 0.93 UI | the receiver's and driver's transistors together |
| 7 | none | 32 | 0 | 312 mV, 0.94 UI | the whole transistor lane, 9 min |
| 8 | none, at tt, ss, ff | 256 | 0 / 21 / 0 | 308 / 233 / 296 mV; 0.83 / 0.80 / 0.85 UI | ss: the tt strobe timing samples 0.34 UI late |
| 9 | none, in `signoff run` (CI), after the strobe line's regrouping | 256 | 3 / 8 / 0 | - | tt: the DQS phase left stale, sampling 0.03 UI inside the eye's edge (docs/notes/lane-strobe-phase.md) |
| 10 | none, `signoff run`, DQS 28.1 ps later | 256 | 0 / 0 / - | 297 / 236 / - mV | ff: no latency locked; the odd slicer sampled late from the DQS duty cycle (docs/notes/lane-ff-strobe-duty.md) |
| 11 | none, `signoff run`, ZQ codes per corner (tt 15, ss 24, ff 9) | 256 | 0 / 0 / 12 | 297 / 236 / 289 mV; 0.84 / 0.81 / 0.85 UI | ff: both clocks sample late with the typical strobe code |

## Failures met and their fixes

- **The behavioural vref_dac's code decode stopped the step control** ("timestep too small",
  trouble at its code node) once transistor blocks loaded its supply. Cause: an expression of the
  code pins against the bouncing VSSQ. Fix: the stand-in takes the code as the deck's .param
  vref_code; the transistor DAC reads its pins as it should.
- **The transistor driver under the trapezoidal rule**: "timestep too small" at 5.47 ns, with the
  rest behavioural. Gear integration (`.option method=gear`) ran it through, as it did the
  driver's own bench (docs/notes/driver-tran-timestep.md). The lane deck sets it.
- **Cost**: run 2 took 14 minutes against 2 for run 1. At 32 bits compared the all-behavioural
  lane and run 2's set took nearly the same time points (40310 and 40442) and 72 against 371 s, so
  the cost was per point: BSIM-CMG through OSDI costs about 7 us a device a Newton iteration, and a
  static device costs as much as a switching one (a 100-stage inverter chain, 200 devices, with 400
  more devices held static took 3.0 times as long at the same 3237 time points, ngspice 45 at tt).
  So the static devices were cut: the first vref_dac held 276 transistors (now 150, a PMOS-only
  tap tree: docs/notes/vref-string-pmos-tree.md), each pull-up leg five code inverters (now an
  active-low code: docs/notes/driver-code-coupling.md), each delay cell its code inverters
  (docs/notes/strobe-*.md).
- **Time points**: the neighbours first ran over channel_nb, a lossless T line; its breakpoints
  cost more time points than the full RLGC ladder adds (docs/notes/channel-tran-points.md). All nine
  channels were then the ladder, at the 1 ps step floor; later DQ and DQS kept the full ladder and
  the neighbours took channel_nbl, a shorter ladder of the same law (docs/notes/lane-cost.md).
- **The even/odd decisions at ss**: 21 errors of 256 with the typical corner's strobe timing.
  The tx path is 19 ps slower at ss (the DQ edge at the tx pad moves from 22 to 41 ps after the data
  grid) while the bench's DQS is not, and the strobe path's own delay grows; the eye (233 mV,
  0.80 UI) is open, but the tt strobe code and DQS phase sample it 0.34 UI off its centre. The
  strobe code is trained per corner by the logic on the model, which is not built yet. Since run
  10 (the strobe line regrouped, DQS 28.1 ps later) ss makes no errors; ff makes 12 in run 11,
  and the row stays in signoff/pending for ff with that reason.
