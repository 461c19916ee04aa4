# Slicer: an SR latch on the latch nodes made the decision follow the previous one

Seen (first draft of circuits/rx/slicer.sp, scratch transient at tt, cm 0.45 V, +-5 mV alternating):
every decision came out 1. dp and dn split the right way at first, then lp fell although dn was the
lower drain node.

Cause: the SR latch was two NAND2 gates driven straight from the StrongARM nodes lp and ln. The
capacitance a NAND input presents depends on the state the SR latch holds (with q high the NMOS
under lp has its drain at vdd and its source floating; the one under ln has drain and source at 0 V,
a full channel), so the two latch nodes carried unequal loads that favoured the last decision by
more than 5 mV.

Fix: one inverter on each latch node (Nbufn/Nbufp, equal loads whatever the outputs hold), and the SR
latch made of two NOR2 gates driven by the inverter outputs ap and an. The same bench then decided
every cycle right; benches/slicer_trip.sp measures what is left of the memory (trip point at code 0
after a cycle decided low and after one decided high).
