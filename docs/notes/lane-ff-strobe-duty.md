# Lane at ff: the odd slicer sampled late, from the DQS duty cycle

Seen: `signoff run signoff/vepod.toml` (transistor schematic, DQS phase 16.5 ps, ZQ code 15 at
every corner) gave 0 errors at tt and ss, and at ff the lane stopped with "no latency in 0..59
makes the first 16 bits agree". Read again from that run's ff waveforms with the latency of the
fewest mismatches over 200 bits (39 decisions; the next best had 68): 33 errors of 256, every one
a sent 0 decided 1, every one by the same slicer, while the CTLE-output eye was open (287 mV,
0.87 UI, best phase 0.17 UI before the even clock edge, 260 mV open at that edge).

The two clocks, from the same waveforms (clk_o rising minus clk_e rising, mean over 3 to 20 ns,
against the half period of 78.1 ps):

| corner | clk_o - clk_e (ps) | offset from 78.1 ps | clk_e high (ps) |
|---|---|---|---|
| ss | 71.2 | -6.9 | 70.2 |
| tt | 83.7 | +5.6 | 83.0 |
| ff | 95.0 | +16.8 | 94.4 |

So at ff the odd slicer sampled 0.21 UI after the point the even one's timing puts it at, where
the eye is nearly shut (opening +160 mV at +0.125 UI and -49 mV at +0.25 UI after the even edge).

Cause: the ZQ code. With the typical corner's code 15 at every corner, the ODT's four legs are
47.3 ohm at ff and 75.9 ohm at ss (docs/sweeps/zq_ff.csv, zq_ss.csv), while the bench's DQS
driver is 40 ohm at every corner. The DQS low level is VDDQ x 40 / (40 + R_odt), so the DQS
mid-level sits at 72.9 % of VDDQ at ff and 67.3 % at ss, against vref at 70 %: about 21 mV above
vref at ff and 18 mV below at ss. The single-ended DQS receiver crosses vref on a slow, lossy
edge, so an offset of the mid-level turns into duty cycle: DQS stays above vref longer at ff, so
clk_e is high longer and the falling DQS edge (the odd clock) comes late. DQ does not see it,
since its driver and the ODT move together and VOL keeps its ratio to VDDQ. What sets the +5.6 ps
at tt, where the mid-level is at vref, was not separated.

Fix: the ZQ codes are chosen at each corner by the typical corner's rule, the code whose six legs
are nearest 40 ohm in that corner's recorded sweep (benches/lane/lane.toml [zq]: tt 15, ss 24,
ff 9; ODT 60.0, 59.9 and 59.5 ohm), which is what the ZQ loop is for; until the loop stands on the
model, the sweep stands in for it (signoff/pending, lane_codes_from_logic). The figures after the
change are in the README's results table.

Left open: if all of the skew's change from ss to ff came from the mid-level, the strobe path's
even/odd skew moves by about 0.6 ps a millivolt of DQS mid-level against vref (23.7 ps over
39.5 mV); the corners' device speeds are in that figure too, and were not separated. A receiver
that set the DQS threshold from DQS's own mean, or a duty-cycle trim on the strobe, would remove
that dependence; neither is in the specification's blocks, and neither is built.

## After the fix: ff still samples late

The next `signoff run signoff/vepod.toml` (ZQ codes per corner, DQS phase 16.5 ps, strobe code 16
at every corner) gave 0 errors at tt and ss and 12 of 256 at ff. The even/odd skew at ff was
+5.4 ps (clk_o rising 83.5 ps after clk_e; tt +5.6 ps), so the duty cycle was mended; the 12
errors are again all by the odd slicer, all a sent 0 decided 1. The CTLE-output eye at ff
(289 mV, 0.85 UI) is open from 0.69 UI before the even clock edge to 0.16 UI after it (opening
219 mV at the edge, 143 mV at +0.06 UI, 53 mV at +0.125 UI, -52 mV at +0.19 UI; best phase
-0.25 UI): at ff the tx path is faster (DQ's edge at the tx pad 10.9 ps after the data grid
against 21.9 ps at tt) while the bench's DQS launch is fixed, so both clocks sample late, and the
odd one 5.4 ps later still, near the eye's right edge. The slicer's aperture (where after its
clock's mid point it takes its sample) was not measured in the lane.

Not fixed here: the strobe code is the one that the model places at the eye centre at each corner
(the specification's lane), and the model is not built; at ff about 6 codes less (97.3 ps over 31 steps, 3.1 ps a step on average)
would centre it. The row stays in signoff/pending with that reason.
