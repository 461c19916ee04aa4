# vref_dac: keeping vref a fixed fraction of VDDQ above the string's slow pole

Seen: the plain arrangement, a resistive source with its decoupling all from vref to vssq, fails
the point of the design. With a source resistance of tens of kohm (vref_dac's string and PMOS
tap tree: 51 to 105 kohm at tt; 4.0 kohm for the binary-weighted divider it was for a while;
about 31 kohm for the string with a transmission-gate tree) and 1 pF, the resistors stop setting
vref above a few MHz. Above that the decap holds vref still while VDDQ moves, and when the byte's
switching rings the package supply the far-end high level (VDDQ, through the termination) moves
while vref does not: the slicing point moves by (1 - k) of the ring, with k = vref/VDDQ.
benches/vref_track.sp keeps that arrangement as a bench-only reference node (vnaive: a divider
of ratio 0.70 whose source resistance is set in the run to vref's own at code 30, with 1 pF to
vssq alone): at tt its vref/VDDQ, over the DC ratio, is 0.023 at 100 MHz and 0.0023 at 1 GHz
(AC), 0.024 and 0.0023 in 20 mV peak-to-peak rings; after a 20 mV step of VDDQ it is still
13.5 mV off 3 ns later.

Cause: a divider is a divider only while its resistance, not the decap, sets the node.

Fix: split the decap between vddq and vssq in the ratio of the tap, at every code. The decap is
200 units of cu = 5 fF from vref: 110 fixed to vddq, 27 fixed to vssq, and 63 switched in binary
weights (1, 2, ... 32 units on the plates p0..p5), each plate held at vddq when its code bit is 1
and at vssq when it is 0 by an inverter on vddq/vssq. So (110 + code) of the 200 units go to
vddq, the same fraction as the string's tap, (110 + code)/200: the capacitive divider and the
resistive one agree, and vref/VDDQ stays flat across the pole between them. A fixed split at the
nominal tap (70 : 30) would be exact at code 30 only, off by (k - 0.70) of VDDQ's ring at the
ends of the range (up to 0.165 of it at code 63).

A second finding, made on the divider and kept: the switched units reach their rail through the
bit's driver (about 2.4 to 2.6 kohm a unit at tt), the fixed ones at first straight. At high
frequency the plates then lag the fixed capacitors (about 12 ps), vref/VDDQ rose to 1.040 of the
DC ratio at 10 GHz, and a 20 mV step of VDDQ with a 20 ps edge put vref 0.81 mV off during the
edge (tt, code 30). Giving each fixed part a series resistor of the driver's on-resistance per
unit (rcp/110 on the vddq side, rcn/27 on the vssq side) makes every unit the same impedance:
1.011 at 10 GHz and 0.17 mV during the edge, on the divider then and on the string now.

Result (schematic, benches/vref_track.sp, string and PMOS tree; vref/VDDQ over the DC ratio,
1 = exact tracking; rout = vref's DC source resistance, pole = where vref's impedance falls 3 dB):

| corner | code | rout | pole | 100 MHz | 300 MHz | 1 GHz | 3 GHz | phase at 1 GHz | 10 kHz - 10 GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 105 k | 1.52 MHz | 0.9983 | 0.9984 | 0.9991 | 1.0031 | 0.30 deg | 0.9983 - 1.024 |
| tt | 30 | 68 k | 2.32 MHz | 0.9978 | 0.9978 | 0.9983 | 1.0006 | 0.15 deg | 0.9978 - 1.011 |
| tt | 63 | 51 k | 3.09 MHz | 0.9978 | 0.9978 | 0.9980 | 0.9983 | 0.00 deg | 0.9978 - 1.000 |
| ss | 0 | 151 k | 0.88 MHz | 0.9988 | 0.9990 | 1.0008 | 1.0120 | 0.66 deg | 0.9988 - 1.057 |
| ss | 30 | 103 k | 1.29 MHz | 0.9985 | 0.9985 | 0.9994 | 1.0037 | 0.24 deg | 0.9984 - 1.020 |
| ss | 63 | 77 k | 1.73 MHz | 0.9985 | 0.9985 | 0.9985 | 0.9977 | -0.07 deg | 0.9949 - 1.000 |
| ff | 0 | 73 k | 2.73 MHz | 0.9974 | 0.9975 | 0.9980 | 1.0007 | 0.24 deg | 0.9974 - 1.015 |
| ff | 30 | 49 k | 4.07 MHz | 0.9966 | 0.9966 | 0.9971 | 0.9989 | 0.12 deg | 0.9966 - 1.006 |
| ff | 63 | 38 k | 5.26 MHz | 0.9967 | 0.9968 | 0.9969 | 0.9972 | 0.00 deg | 0.9967 - 1.000 |

Transients at code 30 (20 mV step of VDDQ with a 20 ps edge; 20 mV peak-to-peak rings; the error
is |vref - k VDDQ|; the reference node's figure in brackets):

| corner | step: worst error | after 0.5 ns | reference node at 3 ns | ring 100 MHz | ring 1 GHz | ring error 100 MHz / 1 GHz |
|---|---|---|---|---|---|---|
| tt | 0.17 mV | 0.031 mV | 13.5 mV | 0.9978 (0.024) | 0.9984 (0.0023) | 0.016 / 0.021 mV |
| ss | 0.27 mV | 0.022 mV | 13.7 mV | 0.9985 (0.013) | 0.9994 (0.0013) | 0.012 / 0.030 mV |
| ff | 0.14 mV | 0.046 mV | 13.1 mV | 0.9966 (0.042) | 0.9971 (0.0042) | 0.025 / 0.026 mV |

Against the binary-weighted divider (same bench, tt, code 30): 0.9989 at 100 MHz and 0.9990 at
1 GHz then, 0.9978 and 0.9983 now; step error 0.17 mV during the edge both, 0.017 mV after
0.5 ns then, 0.031 mV now (the 0.2 % shortfall below, held until the slow pole); peak 1.011 both.

What is left: vref falls 0.15 % (ss) to 0.34 % (ff) short of exact tracking from 100 MHz up,
because about 2 to 3 fF of the node's capacitance (the two load gates, wire, and the tree path's
junctions, overlap and wire, reached through the on switches) goes to ground rather than to the
split. On a 20 mV ring that is 0.03 mV at most, against an LSB of 3.5 mV; it could be trimmed off
the fixed vssq part once the real loads (ctle, dqs_rx) are known.

Since then: the block became 7-bit (vref = VDDQ (70 + code)/200); its tracking figures at codes 0,
32, 70 and 127 are in the block's header and docs/notes/vref-7bit-range.md. The tables above are the
6-bit block's (codes 0, 30 and 63).
