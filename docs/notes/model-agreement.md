# Model against the transistor lane: eye, timing and where the model departed

What was compared. The transistor lane: runs of benches/lane/lane.py on the committed design
(DQS single-ended against vref, before DQS became a pair) at tt, ss and ff, started together on
2026-12-19 at 08:31 UTC, transistor schematic, lane.toml's codes (ZQ tt 15/15, ss 24/24, ff 9/9,
vref 30, boost 3, trims 0, strobe 16), 256 bits compared. The model (vepod/model): LaneModel on
block figures from hand runs of the blocks' benches at the same corners (scripts/runspice.py,
transistor schematic: benches/driver_ron.sp, vref_dc.sp, dly_sweep.sp, model_ctle.sp,
model_slicer.sp, model_tx.sp, model_tx_prbs.sp; the ZQ sense voltages and the strobe skew are
stated estimates, tests/cases/model/figures_tt_dev.json lists each), its same-bits eye: the
model's CTLE-output waveform for the lane's sent bits (the RTL's stream, the neighbours' PRBS7
phases, DQS, the package supplies' bounce), folded by vepod.measure.eye as lane.py folds the
lane's, from the clock edge of the first compared bit. A comparison script in build/ (not kept)
read each run's lane.dat (read only) and measured it with the committed lane.py's own code.

## The eyes (model: same bits, with bounce)

| corner | lane (schematic) | model | height error | width error | best phase, lane / model |
|---|---|---|---|---|---|
| tt | 296.9 mV, 0.840 UI, 0 errors | 302.5 mV, 0.849 UI | +1.9 % | +1.1 % | +0.031 / +0.047 UI |
| ss | 235.9 mV, 0.808 UI, 0 errors | 236.9 mV, 0.808 UI | +0.4 % | +0.1 % | +0.078 / +0.047 UI |
| ff | 289.1 mV, 0.849 UI, 12 errors | 299.7 mV, 0.866 UI | +3.7 % | +2.1 % | -0.250 / -0.172 UI |

The specification's row (within 20 % at each corner) holds on these runs for the same-bits eye.
The model's other eyes, for the record (model only): with ideal rails (no bounce) 317.4 mV /
0.910 UI, 241.5 mV / 0.920 UI, 313.2 mV / 0.886 UI; the peak-distortion (worst pattern) eye
232 mV / 0.82 UI, 127 mV / 0.60 UI, 227 mV / 0.84 UI (tt, ss, ff): PRBS7 over 256 bits does not
hold the worst pattern, and the slow corner's long tails cost the most there.

## Timing (the lane's ctle_eye_phase_ui: the eye's best phase after the even clock edge)

The model's phase lies +1.2 ps (tt), -2.4 ps (ss) and +6.1 ps (ff) from the lane's (the fold's
grid is 1.2 ps). Split into the two paths, model minus lane: the eye's best instant -6.0, -4.1 and
+1.0 ps; the even clock edge (t_cmp0) -7.2, -1.7 and -5.1 ps, of which the DQS far pad's crossing
of vref gives -1.8 to -2.0 ps at every corner (rising and falling alike) and the strobe path the
rest (-2.6 to -5.2 ps in clk_e over the run, clk_o alike). The strobe figure (dly_sweep.sp)
drives dqs_rx with 20 ps linear edges of 200 mV; the lane's DQS arrives through the channel,
slower, and dqs_rx takes longer on a slower edge. A strobe figure taken with DQS through the
channel (the blocks bench's to choose) would remove most of that. The model places the eye's
centre at strobe code 17 (tt), 16 (ss) and 8 (ff), the last against the lane's 16, where the ff
lane's odd slicer erred (docs/notes/lane-ff-strobe-duty.md).

## Where the model departed, and what mended it (each with its note)

1. The CTLE's compression: a linear stage gave eyes 15 % above the CTLE's own transient bench
   and 13 % above the lane at tt; the model now takes the stage's DC transfer before its AC
   response (docs/notes/model-ctle-compression.md).
2. The tx's data-dependent timing: with one rising and one falling edge for the tx, ss came out
   21.2 % high (tt +5.6 %, ff +4.8 %); with the tx's delays by the run before each edge, the
   figures above (docs/notes/model-tx-data-dependence.md).
3. The bounce: the first solution diverged; GMRES solves it (docs/notes/model-bounce-fixed-point.md).
   Its effect on the same-bits eye: -15 mV and -0.06 UI at tt, -5 mV and -0.11 UI at ss, -13 mV
   and -0.02 UI at ff. The model's bounce figures (mV, over the compared window): tt
   bounce_tx_vssq 94.7, bounce_tx_vddq 90.5, bounce_rx_vddq 21.2, bounce_rx_vssq 22.0,
   vref_pp 42.3; ss 90.1, 85.6, 20.2, 20.9, 40.1; ff 99.5, 95.1, 22.3, 23.1, 43.9. The lane's
   runs saved no die rail, so these were not compared with the transistors.

Waveforms, model minus lane, rms over the run after 3 ns (tt / ss / ff): tx pad 13.9 / 15.6 /
13.6 mV, far pad 9.0 / 9.5 / 8.5 mV, DQS far pad 5.4 / 5.0 / 6.0 mV, CTLE output 27.6 / 27.6 /
21.7 mV (edges a few ps apart carry most of it); the far pad at the end of runs of 5 to 7 equal
bits lies within 3 mV of the lane's at tt and ss.

## The timing margin (the specification's stretch row, an estimate of the model)

scripts/plot_bathtub.py on the same hand-run block figures, at the lane's codes with the strobe
code the model places at the eye's centre (docs/img/bathtub_tt.png, bathtub_ss.png,
bathtub_ff.png): width at 1e-12 (worst pattern at every bit, Gaussian jitter 0.01 UI rms, noise
1 mV rms at the slicer's input, the slicers' thresholds at trim 0) less the timing budget (the
bounce's crossing spread, the even/odd skew, half the largest strobe step): tt 0.27 UI, ss
-0.11 UI, ff 0.34 UI, against the row's 0.25 UI. At ss the worst-pattern eye itself is 0.60 UI
wide at its best threshold and the threshold at trim 0 sits off its middle; codes that training
finds were not used here.

## Not done or not run

- The model is not checked against a lane with DQS as a pair (strobe_input "pair" is built and
  untested against transistors), nor against the redesigned CTLE.
- The ZQ comparator's figures are estimates from driver_ron.sp (the ZQ cells were not in the
  committed design); the even/odd strobe skew is estimated from dly_sweep.sp's duty cycle.
- Not modelled: the pre-drivers' gate drive moving with the bounce of VSSQ against the core
  ground, Ron_pu's own dynamics (the driver's source resistance is Ron_pd), the ODT legs'
  nonlinearity and capacitance, the vref DAC's 0.2 to 0.3 % shortfall in tracking, the slicers'
  kickback, noise.
- The model's bounce figures and its timing margin were not compared with transistors (no run
  gives them).

Later: two of the decks named above, model_ctle.sp and model_slicer.sp, were replaced by the
blocks bench's decks for the same figures (benches/ctle_ac.sp and ctle_dc.sp, which write the AC
response and the DC transfer; benches/slicer_trim.sp and slicer_aperture.sp, which measure 17 trim
codes and the aperture in a third of the time), and removed; the development figures file keeps
what they gave. The sign-off runs' agreement figures are the lane bench's
(eye_height_err_pct, eye_width_err_pct; README, "Results").
