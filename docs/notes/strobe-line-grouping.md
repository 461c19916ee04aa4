# Strobe delay line: how many cells carry each code bit

The line was cut from 34 cells of one step each (31 switched, 3 fixed, 288 devices with the
splitter) to 18 switched cells that carry several steps each (circuits/rx/dly_line.sp). What
failed on the way, all at tt unless named, with scratch copies of benches/dly_sweep.sp (the real
slicers as loads, a subset of the codes).

## Too much load on one cell: a lost strobe pulse

Seen: 9 cells, one for each group of 4 steps (s4 on 4 cells of 20 + 20 fins, s3 on 2, s2 on 1,
s1 one cell of 10 + 10, s0 one of 5 + 5). Code 31 gave 487 ps where about 331 ps was expected,
and the first clk_e edge was as late as the 6th: one whole DQS period more.

Cause: a cell with 20 + 20 fins on a one-fin inverter does not reach the rails within a half
period at 6.4 GHz (0.63 to 0.66 V at the top, 13 to 26 mV at the bottom in the steady state). The
first pulse after the DC state starts from the full rail, is slower, and came out 49 ps wide
after six such cells; the next heavy cell swallowed it, so every later edge was a period late.
The same cells make the delay depend on the history of the strobe (a first edge after a
preamble would see another delay than the tenth).

Fix: at most 10 + 10 fins on a cell (6.3 ps at tt): every node then swings from -12 mV to
0.716 V at code 31. benches/dly_sweep.sp now prints strobe_edges_lost_count (codes whose first
clk_e edge is off the 6th edge's delay by more than a quarter period).

## A bit on one cell: even and odd delays part

Seen: with s1 on one 10 + 10 cell and s0 on one 5 + 5 cell, s1 added 6.09 ps to the even delay (DQS
rising to clk_e rising) and 6.82 ps to the odd one (DQS falling to clk_e falling) at tt, 6.49 and
8.15 ps at ss; s0 3.18 and 2.83 ps at tt, 3.70 and 2.71 ps at ss. The steps of the even delay
spread from 2.79 to 4.58 ps at ss, and clk_e's duty cycle from 48.2 to 51.1 %.

Cause: a cell's output edge in one direction is pulled by its one-fin pmos, in the other by its
one-fin nmos, and the two differ (more at ss). The same capacitor then adds more to one edge than
to the other. Making the N capacitor an lvt one made it worse (s1 7.17 and 9.07 ps at ss), which
points at the inverter, not at the capacitors.

Fix: every bit on an even number of neighbouring cells, whose outputs move in opposite directions:
s1 on two cells of 5 + 5, s0 on two of 3 + 3 and 2 + 2. s1 then added 6.39 and 6.41 ps, s0 3.24
and 3.24 ps (tt). The remaining 1 fin of s0 is odd, and small.

## The cell that drives the splitter is not like the others

Seen: with s4 split in two halves, at the start and at the end of the chain, s4 added 50.8 ps at
tt and 56.7 ps at ss against 52.2 and 58.5 ps with all eight of its cells first; the step from
code 15 to 16 fell to 1.60 ps at ss. With s0's single cell last, it added 0.2 ps less than in the
middle of the chain, and unevenly on the two edges.

Cause: the last cell drives the splitter (a transmission gate into a two-fin inverter, and a
one-fin inverter) instead of one dly_cell input, so its slew reaches the clocks differently.

Fix: the smallest cells last (s0's 2 + 2 fin cell drives the splitter), where the difference
costs a fraction of a step. A fixed cell (load off) in front of the splitter would remove it, but
it needs a second one to keep clk_e in phase with a (below).

## An odd number of inversions: the splitter's outputs swapped

Seen: with 15 cells and the splitter's outputs swapped (clk_e from its complement output),
clk_e's duty cycle was 50.7 to 51.5 % at tt and 51.4 to 55.3 % at ss, and clk_o fell 0.5 to
0.9 ps before clk_e rose.

Cause: the splitter's true path is a transmission gate and two inverters (one nmos and one pmos
pull on each edge); its complement path is three inverters, two pulls of one kind on one edge and
two of the other on the other edge. Only the true path keeps the duty cycle.

Fix: an even number of cells (18), clk_e from the splitter's true output.

## Grouping that was not taken

s4 on 6 cells of 13 or 14 fins (3 steps a cell) saves 8 devices, but a 13-fin cell gives about
2.5 % less delay for each fin than a 10-fin one, so s4 fell short (code 15 to 16: 2.62 ps at tt,
1.12 ps at ss) and the shortfall moves with the corner.
