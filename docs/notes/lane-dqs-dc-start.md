# Lane: DQS starts from a DC state, and the channel's slow tail skews the strobe for tens of ns

Seen: in the lane at tt (`benches/lane/lane.py --corner tt`, transistor schematic, the strobe as a
complementary pair, lane.toml's codes; run with the committed CTLE), the even/odd skew (clk_o
rising minus the clk_e rising before it, minus 78.125 ps) fell through the run, and so did the
mean of DQS_t - DQS_c at the far pads (means over whole DQS periods in each window):

| window | 1 to 3 ns | 3 to 8 ns | 8 to 14 ns | 14 to 20 ns | 20 to 26 ns |
|---|---|---|---|---|---|
| mean of DQS_t - DQS_c | +23.0 mV | +12.1 mV | +8.1 mV | +5.6 mV | +4.8 mV |
| even/odd skew, pair | +6.70 ps | +3.18 ps | +2.20 ps | +1.70 ps | +1.47 ps |
| committed lane (single-ended): DQS mean - 0.49 V | +15.2 mV | +9.7 mV | +7.8 mV | +6.5 mV | +6.1 mV |
| committed lane: even/odd skew | +10.73 ps | +6.61 ps | +5.36 ps | +4.95 ps | +4.72 ps |

benches/strobe_path.sp (the same path without the package supply, both lines starting at the
mid-level) gives +0.32 ps at tt over 2.6 to 3.2 ns.

Cause: the lane's DQS waveforms start from a DC state, DQS_t high and DQS_c low (the committed
lane: DQS high). The toggling strobe's mean is the mid-level, so each line's mean steps by about
0.2 V at the first edge, and the channel's skin-effect tail (a slow, 1/sqrt(t)-like settling)
carries part of that step for tens of nanoseconds. DQS_t's tail is down and DQS_c's up, so the
pair sees it as a differential offset, which it does not reject, and the crossings part. The same
bench started like the lane (DQS_t high, DQS_c low) gave +4.55 ps over 2.6 to 3.2 ns (its input
part +2.98 ps); started with both lines high (the POD idle level, as when the strobe is released
from high impedance with the ODT on) it gave +0.32 ps, the periodic figure: a common-mode tail is
rejected.

Fix: the lane now holds both strobe lines high (at VDDQ, as the POD idle level with the ODT on)
until their first bit (benches/lane/lane.py, the DQS sources' `initial`), and the model's strobe
pair starts the same way (vepod/model/link.py). With the two lines exactly equal at the operating
point, dqs_rx and the delay line sat at their metastable middle there, and the lane at ss stopped
before its first step ("singular matrix" on the dummy dly_cell's capacitor, "timestep too small":
the hand run of all three corners after the change); so DQS_c's control holds 5 % of its swing
below DQS_t's until its first edge (DQS_HOLD_SPLIT), which sets the receiver's state and leaves 5 %
of the complementary start's differential step (the model leaves that 5 % out). The tail is then a common-mode one, which the pair
rejects. The skew that the lane shows after the change is in the sign-off run's figures (README,
"Results"); a real strobe after a static preamble of many UI would meet the differential tail, one
released from the idle level would not.
