* dly_line: the strobe delay line, 31 switched dly_cells in binary groups, then a phase splitter
* Ports: a (in, CMOS strobe clock from dqs_rx clk) clk_e (out, even slicer clock, in phase with a)
*        clk_o (out, odd slicer clock, complement of clk_e) s0 s1 s2 s3 s4 (in, delay code, static
*        rail levels, s4 the MSB; code = 16 s4 + 8 s3 + 4 s2 + 2 s1 + s0) vdd vss (core rails)
* Topology: a parent of leaf instances only, no decoder. Xd01..Xd31 are identical dly_cells in
*   series; bit s4 switches the load of cells 01..16, s3 of 17..24, s2 of 25..28, s1 of 29..30 and
*   s0 of 31, so code n loads exactly n identical cells and the delay grows by one cell's step per
*   code: monotonic by construction. Xf1 (in front) and Xf2, Xf3 (behind) are dly_cells with their
*   load off (s at vss): every switched cell is then driven by a dly_cell and drives one, so all 31
*   see the same edges, and the chain has 34 inversions (clk_e in phase with a). Xsplit (dly_split)
*   makes clk_e and its complement clk_o: even samples on clk_e rising, odd on clk_o rising.
*   Each cell's step is the same on rising and falling edges (N and P capacitors), so the even
*   delay (a rising to clk_e rising) and the odd delay (a falling to clk_o rising) move together
*   and clk_e's duty cycle holds over the codes.
* Assumes: a driven by dqs_rx's clk (a two-fin CMOS driver); clk_e and clk_o each loaded by one
*   slicer clock pin (the benches use a stated load of eight fins of kit gates per pin, shaped as
*   the draft slicer's tail and precharge devices). Input capacitance at a: one dly_cell, two fins
*   of gate (about 0.1 fF).
* Figures (schematic; benches/dly_sweep.sp, from the DQS input of dqs_rx, 200 mV peak-to-peak at
*   6.4 GHz, to clk_e rising at the even slicer's clock pin, 32 codes, 6th edge of each run):
*     tt: range 95.3 ps (377.8 to 473.2 ps), steps 2.94 to 3.20 ps, clk_e duty 49.5 to 49.7 %,
*         clk_o falling 0.30 to 0.32 ps after clk_e rising, line current 129 uA (code 0) to
*         158 uA (code 31), with dqs_rx 148 uA: 16.7 fJ a bit at 12.8 Gb/s.
*     ss: range 112.1 ps (513.8 to 625.8 ps), steps 3.33 to 3.88 ps, clk_e duty 47.8 to 48.3 %,
*         skew 0.46 to 0.47 ps, line 117 to 140 uA, dqs_rx 124 uA: 13.7 fJ a bit.
*     ff: range 90.8 ps (291.1 to 381.9 ps), steps 2.85 to 3.02 ps, clk_e duty 50.9 to 51.0 %,
*         skew 0.24 to 0.26 ps, line 145 to 187 uA, dqs_rx 174 uA: 20.7 fJ a bit.
*   Monotonic at every corner (smallest step positive). Not run: the real slicer as the load, a
*   DQS after the channel model, supply noise, mismatch; the energy counts both blocks at code 31.
.subckt dly_line a clk_e clk_o s0 s1 s2 s3 s4 vdd vss
* front cell, load off: gives cell 01 the same input edge as every other switched cell
Xf1 a n00 vss vdd vss dly_cell
* switched cells: code bit s4 loads 01..16, s3 17..24, s2 25..28, s1 29..30, s0 31
Xd01 n00 n01 s4 vdd vss dly_cell
Xd02 n01 n02 s4 vdd vss dly_cell
Xd03 n02 n03 s4 vdd vss dly_cell
Xd04 n03 n04 s4 vdd vss dly_cell
Xd05 n04 n05 s4 vdd vss dly_cell
Xd06 n05 n06 s4 vdd vss dly_cell
Xd07 n06 n07 s4 vdd vss dly_cell
Xd08 n07 n08 s4 vdd vss dly_cell
Xd09 n08 n09 s4 vdd vss dly_cell
Xd10 n09 n10 s4 vdd vss dly_cell
Xd11 n10 n11 s4 vdd vss dly_cell
Xd12 n11 n12 s4 vdd vss dly_cell
Xd13 n12 n13 s4 vdd vss dly_cell
Xd14 n13 n14 s4 vdd vss dly_cell
Xd15 n14 n15 s4 vdd vss dly_cell
Xd16 n15 n16 s4 vdd vss dly_cell
Xd17 n16 n17 s3 vdd vss dly_cell
Xd18 n17 n18 s3 vdd vss dly_cell
Xd19 n18 n19 s3 vdd vss dly_cell
Xd20 n19 n20 s3 vdd vss dly_cell
Xd21 n20 n21 s3 vdd vss dly_cell
Xd22 n21 n22 s3 vdd vss dly_cell
Xd23 n22 n23 s3 vdd vss dly_cell
Xd24 n23 n24 s3 vdd vss dly_cell
Xd25 n24 n25 s2 vdd vss dly_cell
Xd26 n25 n26 s2 vdd vss dly_cell
Xd27 n26 n27 s2 vdd vss dly_cell
Xd28 n27 n28 s2 vdd vss dly_cell
Xd29 n28 n29 s1 vdd vss dly_cell
Xd30 n29 n30 s1 vdd vss dly_cell
Xd31 n30 n31 s0 vdd vss dly_cell
* two tail cells, load off: cell 31 sees the same load and the same next stage as the others
Xf2 n31 n32 vss vdd vss dly_cell
Xf3 n32 n33 vss vdd vss dly_cell
* phase splitter: clk_e follows n33 (and so a), clk_o is its complement
Xsplit n33 clk_e clk_o vdd vss dly_split
.ends dly_line
