# vref_dac: from 276 transistors to 24

Seen: the lane evaluates every transistor at every time point (BSIM-CMG through OSDI has no
bypass, so a static device costs as much at each Newton iteration as a switching one), and
vref_dac, all static, held 276 of the lane's ~1400: a 64-tap resistor string, a binary tree of 63 two-way muxes as transmission gates (252
transistors), six complement inverters (12) and six plate drivers for the split decap (12).

Cause: selecting one of 64 taps with switches takes at least 126 of them, one per branch of a
binary tree: a PMOS-only tree with one complement inverter per bit is 138 transistors, still over
120. A tree of higher radix needs one-hot decoders and more devices, and a coarse and a fine string
need a buffer between them (the fine string loads the coarse one). A PMOS-only tree would work
electrically (pmos_lvt passing the lowest tap, 0.55 VDDQ, with its gate at ground: 17.1 kohm a fin
at tt, 24.9 kohm at ss, 0.366 V; pmos_slvt 12.4 and 18.4 kohm; benches/vref_ron.sp), but not in
the count.

Fix: the string and tree gave way to a binary-weighted divider built like the split decap that
was already there. vref has 200 units of admittance, each a conductance 1/ru beside a
capacitance cu: 110 units fixed to vddq, 27 fixed to vssq, and 2^i units on a node d<i> that
bit i's driver holds at vddq (c<i> = 1) or at vssq (c<i> = 0). Each bit costs a complement
inverter (cb<i> from c<i>, 2 fins a side) and a driver (d<i> from cb<i>): 4 transistors a bit, 24 in
all. The decap's plates hang on the same d<i> nodes as the resistors, so the split decap at the
tap's ratio costs no device at all; a fixed split would have been exact at one code only
(docs/notes/vref-tracking.md). A single inverter per bit cannot do: it would put a branch on vddq
when its bit is 0, and the transfer would fall with the code.
What the new form needs that the string did not:
- The drivers carry the divider's current, so their on-resistance is in series with each branch:
  each driver is scaled with its branch (2^i x 2 nmos fins, 2^i x 3 pmos fins), so every unit sees
  the same 2.4 to 2.6 kohm at tt (0.3 % of ru = 800 kohm) and no bit's weight is off against
  another's; the fixed branches carry the same series resistance as resistors (rcp, rcn), which
  keeps the DC transfer on (110 + code)/200 (0.014 LSB at tt, 0.030 LSB at ss) and the capacitive
  split flat up to several GHz.
- Monotonicity now rests on the weights (bit 5's 32 units right to 3 % against the 31 below),
  where the string was monotonic by construction; with ideal matched resistors, as the project
  models them, it is monotonic at every code and corner with a DNL of 0.0002 LSB at most.
- The unit resistor is large (800 kohm; bit 0 is one unit), because all 200 units are in parallel
  where the string's 200 units of 100 ohm were in series; the current from VDDQ stays the same
  (36.7 uA at code 30 against 35.0 uA) and vref's source resistance falls from about 31 kohm to
  4.0 kohm. No layout exists, and the resistor area is not estimated.

Result (schematic): 276 transistors before, 24 after (12 inverter and 12 driver devices). The
benches run faster in proportion: benches/vref_dc.sp 39 s before, 3 s after; benches/vref_track.sp
137 s before, 11 s after (tt, one thread). Figures: the block's header, docs/notes/vref-tracking.md.

Since then: the divider gave way to the string again, with a PMOS-only tap tree and the plate
drivers shared with the tree's gates: 150 transistors, monotonic by construction, and the
specification's resistor string (docs/notes/vref-string-pmos-tree.md). The figures above are the
divider's.
