# vref_dac: 7 bits, 35 % to 98.5 % of VDDQ, and a tree of nmos and pmos switches (283 transistors)

Seen: the 6-bit DAC (vref = VDDQ (110 + code)/200, 55 % to 86.5 %) did not span the eye at the far
pad at every corner: the pad's levels are VDDQ and about 0.4 VDDQ (the 40 ohm driver against the
60 ohm ODT) less the ISI, and the training's vref scan has to reach both edges of each slicer's
window. The field's range for a POD receiver is DDR5's VrefDQ, 35 % to 97.5 % of VDDQ in 0.5 %
steps.

Change: vref = VDDQ (70 + code)/200, code 0..127 on c0..c6 (c6 added); 35.0 % at code 0, 70.0 % at
the logic's reset code 70, 97.5 % at code 125 (the top of DDR5's range; 126 and 127 give 98.0 %
and 98.5 %). The string is Rbot (70 units) + 127 unit resistors + Rtop (3 units) = 200 units of
100 ohm, as before; the split decap is 70 units fixed to vddq, 3 to vssq and 2^i on plate i.

The switches. The old tree was pmos_lvt only, which passed 0.55 VDDQ and up. At 0.35 VDDQ a pmos
with its gate at vssq has 0.23 V of Vsg at ss: one fin is 80.0 / 74.9 / 63.4 kohm (tt / ss / ff;
pmos_slvt 31.5 / 38.7 / 23.2), so seven in series would be some 500 kohm. The choices looked at
(one fin each, benches/vref_ron.sp, schematic):
- an NMOS subtree for the lower half (taps 0..63) and the PMOS subtree for the upper half, joined
  by a transmission gate: the nmos is 7.6 / 11.0 / 5.6 kohm at tap 0 but 63.0 / 75.0 / 39.6 kohm at
  tap 63 (0.665 VDDQ), as poor at the lower half's top as the pmos at its bottom;
- taken: nmos_lvt for the lowest quarter (taps 0..31, up to 0.505 VDDQ: 12.7 / 18.8 / 8.8 kohm at
  tap 31), pmos above (pmos_slvt at tap 32: 14.0 / 20.5 / 9.9 kohm), the two kinds crossing near
  0.5 VDDQ; with the most significant bit at the top, only level 6's lower input passes taps on
  both sides of 0.5 VDDQ, and that one is a transmission gate: 12.7 / 18.3 / 8.4 kohm at its worst
  (tap 63). 255 switches (one nmos more than the 254 of a binary tree), 283 transistors with the 7
  inverters and 7 plate drivers (150 before);
- not taken: a one-hot decoded 4:1 first level (c1 c0: four NAND2 for the pmos and four NOR2 for
  the nmos groups) would save 32 transistors (251) and one switch in series, for 16 more static
  gate nets and a decoder's glitches.
The path's resistance sets only the slow pole: vref's DC source resistance is 52 to 97 kohm at tt
(codes 127, 0, 70, 32), 140 kohm at most at ss (code 32, the pmos_slvt quarter's lowest tap; the
largest of the 128 codes in an operating-point sweep by hand at ss), 151 kohm before.

Design failure 1, leakage at the top taps: with pmos_lvt in the whole upper half, benches/vref_dc.sp
at ss put vref 0.072 LSB below (70 + code)/200 at code 127 (0.057 LSB at 125) and 0.043 LSB above
it at code 63; INL 0.079 LSB, DNL 0.042 LSB (0.005 LSB at most on the 6-bit block). Cause: an off
pmos whose higher side is a tap near VDDQ has almost no gate drive against it (Vsg = -0.015 VDDQ at
tap 127): one pmos_lvt fin leaks 1.16 nA at ss with 64 steps across, and each level's off switch
near the selected path pulls it through the on switches. Fix: pmos_rvt for the upper half's level
5 and level 6 (and the transmission gate's pmos), where the off switches see 32 and 64 steps: 0.17
nA a fin, and the transfer is 0.034 LSB off at most at ss (INL 0.040, DNL 0.0097 LSB).

Design failure 2, no operating point at ff: pmos_rvt in all of the upper half's levels took the
error down to 0.014 LSB at ss, but at ff (0 C) the operating point by source stepping
(`gminsteps=0`, the benches' setting) failed at every code tried (0, 70; "timestep too small" in
the transient operating point after it), in benches/vref_dc.sp, vref_track.sp and vref_settle.sp
alike. The same tree with pmos_lvt there converged at once (0.36 s). Cause (inferred): at 0 C an
off rvt fin leaks well under 1 pA, so the upper half's nodes hang on almost nothing while the
supplies ramp. Fix: rvt only at levels 5 and 6 (four devices); all 128 codes converge at tt, ss and
ff. Also met: with gmin stepping, benches/vref_track.sp's operating point at ff, code 32, failed
for the second ac analysis after converging for the first; the bench now solves every operating
point by source stepping, as benches/vref_dc.sp does (benches/vref_settle.sp too).

Tried and not kept: complement inverters scaled with their load (4 2 2 2 4 8 16 fins, on the tree
with rvt in the whole upper half): the glitch where every bit flips (64 to 63) fell from 59 to
26 LSB, but the step ended 0.10 LSB off 2 ns after it (0.03 LSB with 2 fins) and took 2.5 ns to come
within 0.1 LSB (0.24 ns with 2 fins), tt: the faster gate edges leave more of the switches' charge
on vref. Kept at 2 fins.

Result (schematic, hand runs `.venv/bin/python scripts/runspice.py benches/<bench>.sp --corner
<c>`, 2026-12-21 02:01 to 02:07 UTC, one thread; these benches are not in the sign-off
configuration, so `signoff sim` does not run them):

| figure | tt | ss | ff |
|---|---|---|---|
| step (mV), its range | 3.500 (3.4986 - 3.5002) | 3.324 (3.292 - 3.330) | 3.675 (3.6747 - 3.6751) |
| ratio at code 0 / 70 / 125 | 0.349997 / 0.699995 / 0.974993 | 0.349997 / 0.699998 / 0.974870 | 0.349998 / 0.699996 / 0.974997 |
| INL / DNL / worst off the transfer (LSB) | 0.0013 / 0.0004 / 0.0017 | 0.040 / 0.0097 / 0.034 | 0.0003 / 0.0001 / 0.0008 |
| current from VDDQ, code 70 / most (uA) | 35.05 / 35.07 | 28.27 / 28.63 | 45.96 / 45.96 |
| worst switch fin in use (kohm): nmos tap 31, pmos_slvt tap 32, gate tap 63 | 12.7, 14.0, 12.7 | 18.8, 20.5, 18.3 | 8.8, 9.9, 8.4 |
| DC source resistance, codes 0 / 32 / 70 / 127 (kohm) | 58 / 97 / 86 / 52 | 83 / 140 / 129 / 78 | 43 / 69 / 60 / 39 |
| tracking at code 70, 100 MHz / 1 GHz | 0.9974 / 0.9983 | 0.9982 / 0.9993 | 0.9961 / 0.9970 |
| 20 mV VDDQ step: error in the edge / after 0.5 ns (mV) | 0.22 / 0.035 | 0.30 / 0.025 | 0.21 / 0.053 |
| code changes: within 0.1 LSB after (ns) | 0.09 - 0.24 | 0.12 - 0.33 | 0.06 - 0.18 |
| error 2 ns / 155 ns after (LSB, worst) | 0.061 / 0.012 | 0.051 / 0.020 | 0.092 / 0.005 |
| glitch, 64 to 63 / 32 to 31 (LSB) | 59 / 26 | 58 / 25 | 59 / 27 |

CPU seconds (one thread, the 6-bit block's decks of the commit before on the left, 2026-12-21
01:13 to 01:17 UTC; tt / ss / ff): benches/vref_dc.sp 5.2 / 7.1 / 5.8 before, 31.9 / 30.5 / 33.5
after (128 codes for 64, 283 devices for 150); vref_ron.sp 0.1 / 0.1 / 0.1, 0.2 / 0.2 / 0.2;
vref_settle.sp 42.9 / 38.5 / 39.5, 84.2 / 73.2 / 72.9 (the same 805 ns, five code changes for
two); vref_track.sp 72.4 / 71.7 / 81.4, 123.3 / 132.0 / 132.5 (four codes for three). The blocks
bench runs vref_dc.sp once a corner (its vref task, about 8 s before, about 32 s now). Every lane
and mismatch deck holds the DAC: 133 static transistors more, evaluated at every time point; the
lane was not run on the 7-bit DAC.

What is left: the glitch where every bit flips (59 LSB for under 0.33 ns) is larger than the 6-bit
block's (13.6 LSB at tt): fine for a static code, not for a code written while the receiver
samples.
