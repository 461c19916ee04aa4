# Strobe delay line: the shared code lines carry signal current

Seen: with the code inverters taken out of dly_cell, the P capacitors' channels hung on the
port s of dly_line and the N capacitors' on a complement made by one two-fin inverter for each
bit. The same scratch sweep (tt, slicers as loads) with each port s behind 5 kohm instead of an
ideal source moved the delay at code 15 by -1.6 ps and at code 16 by -0.3 ps: the step from 15 to
16 went from 4.1 to 5.4 ps.

Cause: each clock edge of a cell moves the inversion charge of its capacitors through the code
line. Behind a resistance, the line moves with the edge (plus or minus 20 to 40 mV with two-fin
inverters on the single-cell lines) and the capacitor holds less charge. A line that feeds many
cells (s4, eight of them) is hardly touched: its cells' edges alternate in direction and trade the
charge among themselves. The lines that feed one or two cells lose the most, so the error is
between bits, and the steps at the carries move.

Tried: a 10-fin MOS capacitor on each line as decoupling (the code inverter's own capacitors,
channels to the rails): no change (code 15 - code 0: 46.75 ps against 46.63 ps without it), since
a decoupling capacitor of the same size as the load halves the ripple at best. Stronger
inverters: 2, 4 and 8 fins gave 46.63, 47.73 and 48.42 ps, against 48.67 ps with an ideal true
line; 16 fins added 0.5 ps more at ss (54.60 against 54.12 ps).

Fix: dly_line makes both lines of each bit itself: sb from the port (Xc) and st from sb (Xt),
both dly_cells used as 8-fin inverters. The ports see only gates, so the register that holds the
code sets no delay, and the 8-fin lines cost about 0.25 ps at code 15 against ideal lines. Price:
10 cells of 4 devices (40 of the line's 128).
