# vref_dac: back to a resistor string, with a PMOS-only tap tree (150 transistors)

Seen: the block had become a binary-weighted resistor divider (24 transistors,
docs/notes/vref-device-count.md). It met its figures, but it is not what the specification asks
for: a resistor-string Vref DAC on the receiving VDDQ is this design's distinguishing feature
(docs/blocks.md: "resistor string from RX VDDQ to VSSQ, tap select, decoupling"). The divider's
monotonicity also rested on matching (bit 5's 32 units right to 3 % against the 31 below it),
with units of 800 kohm. The string's earlier form, with a tree of transmission gates, held
276 transistors: too many for the lane, where every static transistor costs a full model
evaluation at every time point.

Cause: of the 276, the nmos halves of the 126 transmission gates (126) and separate plate
drivers were not needed. The taps lie at 0.55 to 0.865 of VDDQ (0.385 to 0.605 V at tt,
0.366 V at ss). An nmos with its gate at VDDQ has only 0.09 to 0.33 V of Vgs there; a pmos with
its gate at vssq has 0.37 to 0.64 V of Vsg and passes every tap on its own: one fin is 17.1 kohm
at tap 0 and 8.2 kohm at tap 63 at tt, 24.9 kohm at tap 0 at ss (pmos_lvt; benches/vref_ron.sp).
With vref loaded by gates only, the switches carry no DC current, so their resistance sets only
the slow pole of the string against the decap, and a few tens of kohm more are harmless.

Fix: the string of 200 units of 100 ohm (Rbot 110 units from vssq to t0, 63 units t0 .. t63,
Rtop 27 units to vddq; vref = VDDQ (110 + code)/200) with a binary tree of 126 pmos_lvt switches,
one fin each (32 + 16 + 8 + 4 + 2 + 1 muxes). Each bit has two inverters on vddq/vssq: cb<i> =
not c<i>, and p<i> = not cb<i>, scaled with its plate of the split decap (2^i x 2 nmos and
2^i x 3 pmos fins). p<i> serves twice: it drives plate i and the gates of the tree's even-input
switches; cb<i> drives the odd-input switches and p<i>'s driver. A single inverter per bit
cannot drive the plates: its output has the wrong polarity (the fraction on vddq would fall
with the code). 126 + 12 + 12 = 150 transistors.
Kept from the divider: the split decap at the tap's ratio (110 units of 5 fF fixed to vddq,
27 to vssq, 2^i units on plate p<i>), and the series resistance under the fixed decap parts
(rcp/110, rcn/27, the drivers' on-resistance per unit), which keeps every unit of the decap the
same impedance and the step error during a 20 ps edge of VDDQ at 0.17 mV (tt). The divider's
series resistance under its fixed resistors has no place in a string (the string draws no
current through switches).
Lost against the divider: vref's DC source resistance is 51 to 105 kohm at tt (4.0 kohm
before), so the slow pole sits at 1.5 to 3.1 MHz (tt), 0.9 MHz at ss, code 0
(benches/vref_track.sp). Fine for a static code: a code change moves the plates, and vref is
within 0.1 LSB of its new value 0.2 ns after the edge at every corner (benches/vref_settle.sp).
Tracking from 100 MHz up is 0.2 % short (0.9978 of the DC ratio at tt, code 30, against 0.9989
before), since the tree path adds some capacitance to the rails that the split does not see;
on a 20 mV ring of VDDQ that is 0.03 mV at most. The operating point is harder to find
(docs/notes/vref-pmos-tree-convergence.md).

Result (schematic): 150 transistors (276 for the transmission-gate tree, 24 for the divider).
Monotonic by construction; benches/vref_dc.sp: INL 0.0001 LSB and at most 0.0004 LSB off the
transfer at tt, 0.0046 and 0.0050 LSB at ss (leakage of the off switches at 95 C), 35.0 uA from
VDDQ at tt, 46.0 uA at ff. Run times, one thread: benches/vref_dc.sp about 37 s, benches/vref_track.sp
about 97 s at tt. Every figure with its corner: the block's header and docs/notes/vref-tracking.md.

Since then: 7 bits, 35 % to 98.5 % of VDDQ, with nmos switches for the lowest quarter of the taps
and a transmission gate at the top (283 transistors; docs/notes/vref-7bit-range.md). The figures
above are the 6-bit block's.
