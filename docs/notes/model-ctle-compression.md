# Model: a linear CTLE overstates the eye by 15 %; its compression goes before its filter

Seen: the model with the CTLE as its small-signal AC response alone (the stage linear, vepod/model
ctle_form "linear") against benches/ctle_tran.sp, the CTLE's own transient bench (127 bits of
PRBS7 at 12.8 Gb/s from 0.28 to 0.70 V through 25 ohm into 2 pF, its header's figures,
transistor schematic), on block figures from hand runs of benches/model_ctle.sp (AC and DC sweep,
both slicers as load) at each corner; the model's eye of the same source, sampled as that bench
samples (model only, build/ scratch script):

| corner, code | bench (schematic) | linear | Wiener (curve after H) | Hammerstein (curve before H) |
|---|---|---|---|---|
| tt, 0 | 469 mV, 0.84 UI | 552 mV, 0.85 | 475 mV, 0.85 | 478 mV, 0.87 |
| tt, 3 | 378 mV, 0.95 UI | 433 mV, 0.92 | 380 mV, 0.92 | 380 mV, 0.95 |
| ss, 0 | 397 mV, 0.87 UI | 477 mV, 0.85 | 401 mV, 0.85 | 407 mV, 0.87 |
| ss, 3 | 346 mV, 0.92 UI | 402 mV, 0.87 | 348 mV, 0.87 | 348 mV, 0.90 |
| ff, 0 | 502 mV, 0.84 UI | 594 mV, 0.87 | 508 mV, 0.87 | 510 mV, 0.87 |
| ff, 3 | 393 mV, 0.95 UI | 459 mV, 0.97 | 398 mV, 0.97 | 398 mV, 0.97 |

The pad's eye in the same scratch run was 213.5 mV and 0.845 UI at tt, the bench's 213 mV and
0.84 UI, so the source and its RC were reproduced.

Cause: the stage compresses. benches/model_ctle.sp's DC sweep at code 3, tt: a pad 0.21 V above
vref (the POD high level against vref at code 30) gives +0.150 V at outp - outn where the DC
gain (1.03) would give +0.217 V, and 0.21 V below gives -0.230 V (the inp device leaves
saturation as its drain falls; circuits/rx/ctle.sp). A linear model keeps the full swing.

Which order: in the transistor lane at tt (a run of benches/lane/lane.py on the committed design, transistor schematic, its
v(xrx.op) - v(xrx.on)), the CTLE output sits at +0.146 V after a run of seven ones (the DC curve's
+0.147 V for that pad level), yet its boosted edges reach +0.254 V: the degeneration's capacitor
carries an edge past the limit that the tails set at DC. A curve after the filter (Wiener) clips
those edges too; a curve before it (Hammerstein) compresses the levels and lets the filter boost
the compressed steps. Both match the CTLE bench's heights within 2.5 %. Against the lane at tt
(the model's final state: tx figures with their data-dependent delays, docs/notes/model-agreement.md)
the three forms give the same-bits eye 302.5 mV / 0.849 UI (Hammerstein), 302.5 mV / 0.866 UI
(Wiener) and 335.3 mV / 0.866 UI (linear) against the lane's 296.9 mV / 0.840 UI, and the
CTLE-output waveform over the run after 3 ns differs from the lane's by 27.6, 39.5 and 40.5 mV
rms.

Fix: vepod/model/ctle.py and link.py take the Hammerstein form by default, y = H_n * g(v_pad -
v_ref); the peak-distortion pulse is the whole chain's response to one rising and one falling
transition (vepod/model/lane.py, _pulse), so the compression is in the worst case too.

Left: the form is a static curve and one filter; where the transistor stage's edges from a
compressed level differ from that, the difference stays (27.6 mV rms at tt, above). The
isolated 0 after a run of 1s, which first looked like the stage's slow recovery, was the tx's
data-dependent timing (docs/notes/model-tx-data-dependence.md).

(benches/model_ctle.sp and model_slicer.sp, named above, were later removed: the blocks bench measures
the same figures with benches/ctle_ac.sp and ctle_dc.sp, and slicer_trim.sp and slicer_aperture.sp.)
