* ser8: 8:1 serialiser tree, 8 x 1.6 Gb/s in, 12.8 Gb/s out (parent: ser_latch and ser_mux2 only)
* Ports: d0..d7 (in, 1.6 Gb/s from the RTL, all eight change together once per c1 period)
*        y (out, 12.8 Gb/s, serial order d0, d1, ..., d7 in each 625 ps period; to the pre-drivers)
*        c1 c1b (in, 1.6 GHz and complement) c2 c2b (3.2 GHz) c3 c3b (6.4 GHz) vdd vss (core rails)
* Topology: three stages of ser_mux2, each input retimed by one ser_latch that holds while its mux
*   selects it: a mux's d0 input (selected while clk high) has a latch clocked by clkb (transparent
*   while clk is low, captures at the clk rise); its d1 input (selected while clk low) has a latch
*   clocked by clk (captures at the clk fall). Both inputs of a mux change together, during the
*   phase where neither of its latches is being read.
*     stage 1, c1, 8:4   m10 (d0 | d4) -> s0   m11 (d2 | d6) -> s1   m12 (d1 | d5) -> s2
*                        m13 (d3 | d7) -> s3            (high-phase input | low-phase input)
*     stage 2, c2, 4:2   m20 (s0 | s1) -> t0 = d0 d2 d4 d6    m21 (s2 | s3) -> t1 = d1 d3 d5 d7
*     stage 3, c3, 2:1   m30 (t0 | t1) -> y  = d0 d1 ... d7
*   14 latches and 7 muxes; each clock pin and its complement carry the same load.
* Clock phases (a bench choice, docs/notes/ser-clock-phases.md): c2 rises dt2 = 110 ps after a c1
*   rise, c3 rises dt3 = 70 ps after a c2 rise, each latch so sampling the middle of the bit that
*   the stage before launched; the data change tdx = 470 ps after a c1 rise (during c1 low).
* Sizing: the leaves' defaults, except the last mux (nsel=3, nout=6), which drives the six
*   pre-drivers' data inputs with edges near 12 ps, and its two latches (nout=3), which drive its
*   larger clocked inverters.
* Assumes: d0..d7 rail to rail from the RTL's outputs, changing together inside the data window;
*   the six clock phases rail to rail with complements aligned; y loads six predrv inputs.
* Figures (schematic, no layout; benches/ser8_tran.sp at tt unless said; all corners and the
*   sweeps in docs/notes/ser-tree.md): 0 wrong of 104 bits at tt, ss and ff; c1 rise to d0 at y
*   205 ps; y 20-80 % rise 11.9 ps, fall 11.1 ps; 44.9 uA from vdd (2.46 fJ a bit); input C
*   d 0.38-0.42 fF, c1/c1b 1.54/1.57 fF, c2/c2b 0.77/0.77 fF, c3/c3b 0.46/0.46 fF (each with the
*   0.15 fF wire of its driving net).
*   Zero wrong bits (tt, benches/ser8_window.sp, ser8_skew.sp) for a data change 310 to 600 ps
*   after a c1 rise, c3 moved alone by +-30 ps, c2 alone by +-30 ps, c2 and c3 together by +-60 ps.
.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 y c1 c1b c2 c2b c3 c3b vdd vss
* stage 1: 8:4 at 1.6 GHz
Xl0 d0 q0 c1b vdd vss ser_latch
Xl4 d4 q4 c1 vdd vss ser_latch
Xl2 d2 q2 c1b vdd vss ser_latch
Xl6 d6 q6 c1 vdd vss ser_latch
Xl1 d1 q1 c1b vdd vss ser_latch
Xl5 d5 q5 c1 vdd vss ser_latch
Xl3 d3 q3 c1b vdd vss ser_latch
Xl7 d7 q7 c1 vdd vss ser_latch
Xm10 q0 q4 s0 c1 c1b vdd vss ser_mux2
Xm11 q2 q6 s1 c1 c1b vdd vss ser_mux2
Xm12 q1 q5 s2 c1 c1b vdd vss ser_mux2
Xm13 q3 q7 s3 c1 c1b vdd vss ser_mux2
* stage 2: 4:2 at 3.2 GHz
Xls0 s0 r0 c2b vdd vss ser_latch
Xls1 s1 r1 c2 vdd vss ser_latch
Xls2 s2 r2 c2b vdd vss ser_latch
Xls3 s3 r3 c2 vdd vss ser_latch
Xm20 r0 r1 t0 c2 c2b vdd vss ser_mux2
Xm21 r2 r3 t1 c2 c2b vdd vss ser_mux2
* stage 3: 2:1 at 6.4 GHz
Xlt0 t0 u0 c3b vdd vss ser_latch nout=3
Xlt1 t1 u1 c3 vdd vss ser_latch nout=3
Xm30 u0 u1 y c3 c3b vdd vss ser_mux2 nsel=3 nout=6
.ends ser8
