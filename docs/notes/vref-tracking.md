# vref_dac: keeping vref a fixed fraction of VDDQ above the divider's corner

Seen: the plain arrangement, a resistive divider with its decoupling all from vref to vssq, fails
the point of the design. With a source resistance of a few kohm (4.0 kohm for vref_dac's divider;
about 31 kohm for the earlier resistor string through its six tap switches) and 1 pF, the
resistors stop setting vref above a few tens of MHz. Above that the decap holds vref still while
VDDQ moves, and when the byte's switching rings the package supply the far-end high level (VDDQ,
through the termination) moves while vref does not: the slicing point moves by (1 - k) of the
ring, with k = vref/VDDQ.
benches/vref_track.sp keeps that arrangement as a bench-only reference node (vnaive: the DAC's own
divider at code 30 as two plain resistors, 4.0 kohm source resistance, and 1 pF to vssq alone): at
tt its vref/VDDQ, over the DC ratio, is 0.370 at 100 MHz and 0.040 at 1 GHz (AC), 0.373 and 0.042
in 20 mV peak-to-peak rings; after a 20 mV step of VDDQ it is still 7.1 mV off 3 ns later.

Cause: the divider is a divider only while its resistance, not the decap, sets the node.

Fix: split the decap between vddq and vssq in the ratio of the tap, at every code. The decap is
200 units of cu = 5 fF from vref: 110 fixed to vddq, 27 fixed to vssq, and 63 switched in binary
weights (1, 2, ... 32 units on the nodes d0..d5), each node held at vddq when its code bit is 1
and at vssq when it is 0. So (110 + code) of the 200 units go to vddq, the same fraction as the
resistive divider's, (110 + code)/200: the capacitive divider and the resistive one agree, and
vref/VDDQ stays flat across the corner between them. A fixed split at the nominal tap (70 : 30)
would have been exact at code 30 only, off by (k - 0.70) of VDDQ's ring at the ends of the range
(up to 0.165 of it at code 63).

Since the divider became binary-weighted itself (docs/notes/vref-device-count.md), each unit of it
is a conductance 1/ru beside a capacitance cu, and the capacitors of bit i hang on the same node
d<i> as its resistor: the plates need no drivers of their own.

A second finding on the way: the switched units reach their rail through the bit's driver (about
2.4 to 2.6 kohm a unit at tt), the fixed ones at first straight. At high frequency the plates then
lag the fixed capacitors (about 12 ps), vref/VDDQ rose to 1.040 of the DC ratio at 10 GHz, and a
20 mV step of VDDQ with a 20 ps edge put vref 0.81 mV off during the edge (tt, code 30). Giving
each fixed branch, under both its resistor and its capacitor, a series resistor of the driver's
on-resistance per unit (rcp/110 on the vddq side, rcn/27 on the vssq side) makes every unit the
same impedance: 1.011 at 10 GHz and 0.17 mV during the edge.

Result (schematic, benches/vref_track.sp; vref/VDDQ over the DC ratio, 1 = exact tracking):

| corner | code | 100 MHz | 300 MHz | 1 GHz | 3 GHz | phase at 1 GHz |
|---|---|---|---|---|---|---|
| tt | 0 | 0.9986 | 0.9985 | 0.9989 | 1.0022 | 0.26 deg |
| tt | 30 | 0.9989 | 0.9988 | 0.9990 | 1.0007 | 0.11 deg |
| tt | 63 | 0.9991 | 0.9989 | 0.9989 | 0.9990 | -0.02 deg |
| ss | 0 | 0.9985 | 0.9986 | 1.0000 | 1.0107 | 0.63 deg |
| ss | 30 | 0.9991 | 0.9991 | 0.9996 | 1.0036 | 0.22 deg |
| ss | 63 | 0.9994 | 0.9993 | 0.9992 | 0.9983 | -0.08 deg |
| ff | 0 | 0.9985 | 0.9982 | 0.9983 | 1.0001 | 0.19 deg |
| ff | 30 | 0.9986 | 0.9982 | 0.9983 | 0.9992 | 0.08 deg |
| ff | 63 | 0.9988 | 0.9983 | 0.9982 | 0.9981 | -0.02 deg |

Transients at code 30 (20 mV step of VDDQ with a 20 ps edge; 20 mV peak-to-peak rings; the error
is |vref - k VDDQ|; the reference node's figure in brackets), and the largest vref/VDDQ over the
DC ratio from 1 MHz to 10 GHz:

| corner | step: worst error | after 0.5 ns | reference node at 3 ns | ring 100 MHz | ring 1 GHz | ring error 100 MHz / 1 GHz | peak, 1 MHz - 10 GHz |
|---|---|---|---|---|---|---|---|
| tt | 0.17 mV | 0.017 mV | 7.15 mV | 0.9989 (0.373) | 0.9990 (0.042) | 0.008 / 0.016 mV | 1.011 |
| ss | 0.26 mV | 0.013 mV | 8.78 mV | 0.9991 (0.272) | 0.9996 (0.029) | 0.007 / 0.027 mV | 1.020 |
| ff | 0.13 mV | 0.024 mV | 4.90 mV | 0.9986 (0.529) | 0.9983 (0.066) | 0.011 / 0.016 mV | 1.006 |

Against the earlier string-and-tree design (same bench, tt, code 30): 0.9938 at 100 MHz and
0.9965 at 1 GHz then, 0.9989 and 0.9990 now; step error 0.68 mV during the edge and 0.085 mV after
0.5 ns then, 0.17 and 0.017 mV now; peak 1.024 then, 1.011 now.

What is left: vref falls 0.1 % (tt) to 0.2 % (ff, cscale 0.8) short of exact tracking from
100 MHz up, because 1 to 2 fF of the node's capacitance (the two load gates, wire) goes to ground
rather than to the divider. On a 20 mV ring that is under 0.03 mV, against an LSB of 3.5 mV; it
could be trimmed off the fixed vssq part once the real loads (ctle, dqs_rx) are known.
