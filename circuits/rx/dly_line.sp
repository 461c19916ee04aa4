* dly_line: the strobe delay line, 18 switched dly_cells in binary groups, then a phase splitter
* Ports: a (in, CMOS strobe clock from dqs_rx clk) clk_e (out, even slicer clock, in phase with a)
*        clk_o (out, odd slicer clock, complement of clk_e) s0 s1 s2 s3 s4 (in, delay code, static
*        rail levels, s4 the MSB; code = 16 s4 + 8 s3 + 4 s2 + 2 s1 + s0) vdd vss (core rails)
* Topology: a parent of leaf instances only. No decoder: the code is binary and each bit switches
*   its own cells. Xd01..Xd18 are dly_cells in series, a straight into Xd01, Xd18 into the
*   splitter; their loads (fins of N and of P capacitor each):
*     s4: Xd01..Xd08, 10 + 10 each (16 steps)      s3: Xd09..Xd12, 10 + 10 each (8 steps)
*     s2: Xd13, Xd14, 10 + 10 and 11 + 11 (4)      s1: Xd15, Xd16, 5 + 5 each (2)
*     s0: Xd17, Xd18, 3 + 3 and 2 + 2 (1)
*   Code n puts n steps of load (about 3.2 ps each at tt) on the chain, so the delay grows with the
*   code. Every bit owns an even number of neighbouring cells, whose outputs move in opposite
*   directions on each edge: what a cell adds more to one edge than to the other (its one-fin
*   pmos and nmos differ) its neighbour gives back, so the even delay (a rising to clk_e rising)
*   and the odd delay (a falling to clk_o rising) move together and clk_e's duty cycle holds over
*   the codes. A bit on a single cell moved one of them by 25 % more than the other at ss
*   (docs/notes/strobe-line-grouping.md). The smallest cells are last: the cell that drives the
*   splitter adds less than the others and unevenly, and there that costs the least.
*   Code lines: for each bit, Xc (a dly_cell as an 8-fin inverter) makes sb from the port s, and Xt
*   makes the true line st from sb; the cells' capacitors hang on st (P) and sb (N). The lines
*   carry the capacitors' channel charge at every clock edge, so they are driven here and not by
*   the register behind the ports: with the P capacitors on the port through 5 kohm the step from
*   code 15 to 16 grew from 4.1 to 5.4 ps at tt (an earlier grouping;
*   docs/notes/strobe-code-lines.md). The ports see only the gates of Xc (8 + 8 fins, about
*   0.8 fF); the code is static while the line runs.
*   18 inversions: clk_e (the splitter's true output) is in phase with a. Xsplit (dly_split) makes
*   clk_e and its complement clk_o: even samples on clk_e rising, odd on clk_o rising.
* Devices: 18 cells and 10 code inverters of 4 each, 16 in the splitter: 128 (the line of 34 cells
*   of 8 with their own code inverters held 288).
* Assumes: a driven by dqs_rx's clk (a two-fin CMOS driver); clk_e and clk_o each loaded by one
*   slicer clock pin (circuits/rx/slicer.sp, about 1.1 to 1.3 fF). Input capacitance at a: one
*   dly_cell input, two fins of gate (about 0.1 fF), plus its output's Miller charge.
* Figures (schematic; benches/dly_sweep.sp, from the DQS_t/DQS_c crossing at the inputs of
*   dqs_rx (a pair of 200 mV peak-to-peak each at 6.4 GHz, 20 ps edges, 40 ohm) to clk_e rising
*   at the even slicer's clock pin, with the real slicers (circuits/rx/slicer.sp) as the loads of
*   clk_e and clk_o, 32 codes, 5th edge of each run; dqs_rx with its twelve-fin stage-2 tails and
*   dly_split with its five-fin pmos in No2):
*     tt: range 101.5 ps (263.7 to 365.2 ps), steps 2.77 (code 7 to 8) to 3.66 ps (11 to 12),
*         clk_e duty 49.62 to 50.20 %, clk_o falling 0.76 to 0.83 ps after clk_e rising, even/odd
*         skew (clk_o rising - clk_e rising - 78.125 ps) -0.50 ps (code 0) to +0.36 ps (code 29),
*         clk_e swing at least 0.714 V, no strobe pulse lost, line current 98.0 uA (code 0) to
*         128.4 uA (code 31), with dqs_rx 148.4 uA: 15.1 fJ a bit at 12.8 Gb/s.
*     ss: range 114.0 ps (357.0 to 471.0 ps), steps 2.62 (15 to 16) to 4.14 ps (5 to 6), clk_e
*         duty 48.73 to 50.61 %, clk_o falling 1.08 to 1.15 ps after clk_e rising, even/odd skew
*         -1.86 ps (code 0) to +1.01 ps (code 29), line 88.4 to 110.9 uA, dqs_rx 123.3 uA:
*         12.2 fJ a bit.
*     ff: range 97.3 ps (203.4 to 300.7 ps), steps 2.46 (15 to 16) to 3.52 ps (27 to 28), clk_e
*         duty 50.20 to 50.58 %, clk_o falling 0.61 to 0.68 ps after clk_e rising, even/odd skew
*         +0.30 ps (code 0) to +0.87 ps (code 21), line 111.5 to 154.1 uA, dqs_rx 180.9 uA:
*         19.2 fJ a bit.
*   (The single-ended dqs_rx against vref and the 6th edge gave 101.5 / 114.3 / 97.3 ps of
*   range and the same pattern of steps.) Monotonic at every corner (smallest step positive). The
*   specification's rows (range of at least 78 ps, steps of at most 5 ps) hold at tt, ss and ff.
*   Not met: a largest step under 4 ps at ss (4.14 ps; a retuned set of fins, 9 + 9 on Xd01, Xd02
*   and Xd09, 10 + 10 on Xd14, 4 + 4 on Xd16, gave 3.06 to 4.06 ps at ss for a smaller range, so
*   it was not kept: one fin moves a step by about 0.7 ps at ss, and the cells of neighbouring
*   bits add 0.1 to 0.5 ps to each other when both are loaded). The steps are less even than the
*   34-cell line's (2.94 to 3.20 ps at tt, with a stated clock load) and the duty cycle moves more
*   with the code (0.6 % at tt, 1.9 % at ss, against 0.2 and 0.5 %), both within the rows.
*   The even/odd skew grows with the number of loaded 10 + 10 fin cells, about +0.06 ps a cell at
*   tt, +0.17 at ss and +0.04 at ff (codes 0 to 16: s4's eight cells), which the pairing of cells
*   does not cancel; at code 16 it is
*   +0.32 / +0.33 / +0.45 ps at tt / ss / ff in benches/strobe_path.sp (the lane's path with the
*   channel), so it is not trimmed here (docs/notes/strobe-dqs-pair.md). Not run: a DQS after the
*   channel model in this sweep (benches/strobe_path.sp has it at code 16), supply noise, mismatch,
*   the temperature ends at tt process; the energy counts both blocks at code 31.
.subckt dly_line a clk_e clk_o s0 s1 s2 s3 s4 vdd vss
* code lines: sb = not s (Xc), st = not sb (Xt); each inverter's own capacitors sit between its
* output and the bit's other line (never at zero bias on a rail), and draw no current
Xc0 s0 s0b s0t s0t vdd vss dly_cell ninv=8 ncap=1 pcap=1
Xt0 s0b s0t s0b s0b vdd vss dly_cell ninv=8 ncap=1 pcap=1
Xc1 s1 s1b s1t s1t vdd vss dly_cell ninv=8 ncap=1 pcap=1
Xt1 s1b s1t s1b s1b vdd vss dly_cell ninv=8 ncap=1 pcap=1
Xc2 s2 s2b s2t s2t vdd vss dly_cell ninv=8 ncap=1 pcap=1
Xt2 s2b s2t s2b s2b vdd vss dly_cell ninv=8 ncap=1 pcap=1
Xc3 s3 s3b s3t s3t vdd vss dly_cell ninv=8 ncap=1 pcap=1
Xt3 s3b s3t s3b s3b vdd vss dly_cell ninv=8 ncap=1 pcap=1
Xc4 s4 s4b s4t s4t vdd vss dly_cell ninv=8 ncap=1 pcap=1
Xt4 s4b s4t s4b s4b vdd vss dly_cell ninv=8 ncap=1 pcap=1
* switched cells, in order from a: s4 (8 cells), s3 (4), s2 (2), s1 (2), s0 (2)
Xd01 a n01 s4t s4b vdd vss dly_cell ncap=10 pcap=10
Xd02 n01 n02 s4t s4b vdd vss dly_cell ncap=10 pcap=10
Xd03 n02 n03 s4t s4b vdd vss dly_cell ncap=10 pcap=10
Xd04 n03 n04 s4t s4b vdd vss dly_cell ncap=10 pcap=10
Xd05 n04 n05 s4t s4b vdd vss dly_cell ncap=10 pcap=10
Xd06 n05 n06 s4t s4b vdd vss dly_cell ncap=10 pcap=10
Xd07 n06 n07 s4t s4b vdd vss dly_cell ncap=10 pcap=10
Xd08 n07 n08 s4t s4b vdd vss dly_cell ncap=10 pcap=10
Xd09 n08 n09 s3t s3b vdd vss dly_cell ncap=10 pcap=10
Xd10 n09 n10 s3t s3b vdd vss dly_cell ncap=10 pcap=10
Xd11 n10 n11 s3t s3b vdd vss dly_cell ncap=10 pcap=10
Xd12 n11 n12 s3t s3b vdd vss dly_cell ncap=10 pcap=10
Xd13 n12 n13 s2t s2b vdd vss dly_cell ncap=10 pcap=10
Xd14 n13 n14 s2t s2b vdd vss dly_cell ncap=11 pcap=11
Xd15 n14 n15 s1t s1b vdd vss dly_cell ncap=5 pcap=5
Xd16 n15 n16 s1t s1b vdd vss dly_cell ncap=5 pcap=5
Xd17 n16 n17 s0t s0b vdd vss dly_cell ncap=3 pcap=3
Xd18 n17 n18 s0t s0b vdd vss dly_cell ncap=2 pcap=2
* phase splitter: clk_e follows n18 (and so a), clk_o is its complement
Xsplit n18 clk_e clk_o vdd vss dly_split
.ends dly_line
