# CTLE DC bench: a `reset` in the code loop dropped the saved Vdsat vectors

Seen: benches/ctle_dc.sp printed the smallest Vds - Vdsat of the pad-side upper input device over
vref +-150 mV as -55 mV at tt, -69 mV at ss and -73 mV at ff (circuits/rx/ctle.sp's header until
2026-12-21), and -60 / -72 / -80 mV on the cell without the tails' source resistors, where the
"After" table of the note "CTLE: the upper half of the eye compressed (headroom)" had +40 / +18 /
+35 mV for that cell. Nothing failed: every figure was a number and the run reached `bench_end = 1`.
An operating point of the same circuit at vref + 150 mV (tt, code 3) gives +48.4 mV.

Cause: the deck saved its node voltages and the four devices' `@n.xctle.<dev>[vdssat]` once,
before its loop over the boost codes, and each code's `reset` (which takes up its alterparam)
drops every earlier `save`. After it ngspice keeps all node voltages by default, so those still
held the sweep's 401 values, but a device quantity that is not saved again reads as one value:
the device's Vdsat at the last point solved, vref + 400 mV (0.206 V for the input device at tt,
against 0.066 V at vref - 400 mV). Each margin was then the point's Vds less that constant. The
error grows with the sweep's reach: the same deck swept to vref + 200 mV only gives the "After"
table's +40 mV (tt, cell without Rt; run by hand 2026-12-21, 15:08 UTC), against +46 mV point by
point. The tails' Vdsat hardly moves with the pad, so their figures were off by 1.2 mV or less
(the pad-side tail at vref - 150 mV before Rt, 20 / -0.3 / 34 mV at tt / ss / ff in the note
"Mismatch: what each device group adds to the offset at the pad, and the CTLE's tails
degenerated", is 21.2 / 0.5 / 35.0 mV point by point, code 3; that note is not changed); the
pad-side input device's by 7 mV (sweep to + 200 mV) and 104 mV (to + 400 mV, tt).

Fix: the deck keeps the vectors that its figures read in one list, saves that list after each
code's `reset`, and checks after each sweep that every vector in it holds one value a sweep point
(401): a vector of another length, or a sweep that solved fewer points, prints
`ctle_dc: error: ...` and ends ngspice with `quit 1`, so no figure of that code is printed and
`bench_end` never is. tests/test_ctle_dc_deck.py checks the order of reset and save and that the
list covers every vector read; runs the deck at code 3 against operating points at vref +-150 mV
(the input device's margin at + 150 mV and the tail's at - 150 mV, within 0.1 mV); and runs the
deck with its save moved back before the loop, which must exit 1 with the error line.

Corrected figures (benches/ctle_dc.sp through scripts/runspice.py by hand at tt, ss and ff,
2026-12-21 from 15:02 to 15:03 UTC; schematic; code 3): circuits/rx/ctle.sp's header, "Figures",
and the headroom note's section of 2026-12-21. No other figure of the deck moved: the gains, the
1 dB points, the outputs and the offset never read a device quantity.
