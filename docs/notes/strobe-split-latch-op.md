# Strobe splitter: a stronger cross-coupled pair stopped the lane's operating point

Seen: to take out the splitter's share of the even/odd skew (docs/notes/strobe-dqs-pair.md),
dly_split's cross-coupled pair Nxe/Nxo went from one to two fins (rvt). In the splitter's scratch
bench (four one-fin dly_cells into dly_split, the real slicers as loads) the rising-edge
difference fell from +1.09 / +1.03 ps to +0.25 / -0.20 ps at tt / ss, and benches/strobe_path.sp
and benches/dly_sweep.sp reached their operating points. The lane at tt
(`benches/lane/lane.py --corner tt`, transistor schematic) did not: dynamic gmin stepping, true
gmin stepping and source stepping all failed, then "Transient op failed, timestep too small",
trouble with node `xtx.xser.xl0.ni` (a serialiser latch, far from the splitter). The same deck run
as an operating point alone, with only the pair put back to one fin, finished dynamic gmin stepping
in its first pass.

Cause (probable; only the one-parameter change was tried): a two-fin rvt pair has as many fins as
the inverters Ne1/No1 that it joins, so e1 and o1 form a latch with a bistable region while gmin
stepping walks the whole lane's circuit through intermediate levels; the continuation then folds.
The small benches start from a simpler circuit and do not meet it. The node ngspice names is where
the Newton step failed, not where the trouble began.

Fix: the pair stays at one fin, and the splitter's skew is taken out by sizing instead: No2's pmos
(yc's rising edge, the odd clock's sampling edge) has five fins against four (+0.42 / +0.14 ps in
the scratch bench at tt / ss, no added delay). The lane at tt then reached its operating point by
dynamic gmin stepping. Rule kept: a change to a latch-like structure in a block is checked in the
lane's deck, not only in the block's benches.
