# Lane: the DQS phase left stale by the strobe line's regrouping

Seen: `signoff run signoff/vepod.toml` in CI failed prbs_errors_tt with 3 bit errors of 256 at
tt. The lane at tt by hand (`benches/lane/lane.py --corner tt`, transistor schematic, 27 min)
gave the same: 3 errors, CTLE-output eye 306 mV and 0.83 UI wide, and its best phase
(ctle_eye_phase_ui) 0.36 UI after the even slicer's clock edge. The opening of that run's eye,
read from its waveforms at phases from the clock edge (x, UI):

| x | -0.062 | 0 | +0.125 | +0.250 | +0.375 | +0.500 | +0.625 | +0.750 | +0.812 |
|---|---|---|---|---|---|---|---|---|---|
| opening (mV) | -54 | 27 | 183 | 289 | 306 | 292 | 238 | 107 | -4 |

So the slicers' clock edge fell 0.03 UI inside the eye's left edge, where the CTLE output was
open by 27 mV; the slicer's own aperture and resolution there were not measured.

Cause: the DQS launch time (lane.toml, dqs_phase_ps = -11.6) had been set before the strobe line
was regrouped (docs/notes/strobe-line-grouping.md), which changed the line's delay at code 16,
and the earlier text said the phase had been moved by the best phase's 0.14 UI to centre it; a
best phase after the clock edge asks for a later clock, and -11.6 ps made it earlier. How much of
the 0.36 UI each of the two gave was not separated: the old line was not rerun.

Fix: DQS launched 28.1 ps later (dqs_phase_ps = 16.5), which moves the sampling edge by the
measured best phase. The sign, checked in the bench: t_dqs = data grid + dq_launch + dqs_phase,
so a larger dqs_phase gives a later DQS, a later clk_e and a smaller best phase after it. The
figures after the move are in the README's results table (the signoff run named there).
