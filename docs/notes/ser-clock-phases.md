# ser8: choosing the clock phases (c2 after c1, c3 after c2)

Seen: the first phase set for ser8 (with six inverters standing for the pre-drivers, before
circuits/tx/predrv.sp existed), c2 rising dt2 = 120 ps after c1 and c3 rising dt3 = 80 ps after
c2 (estimated from a mux delay of about 25 ps plus half the bit a latch samples), passed with no
wrong bit, but benches/ser8_skew.sp at corner tt (schematic) then showed that c3 alone passes for
dt3 = 40 to 100 ps (35 and 105 ps fail) and c2 and c3 moved together pass for dt2 = 40 to 180 ps
(20 and 200 ps fail). The first set sat 10 ps off the middle of both windows.

Cause: the estimate took the latch's sampling instant at its clock edge. ser_latch samples earlier:
benches/ser_latch_tran.sp (tt) gives a setup of 12 to 20 ps and a hold of -14 ps or less (data
may change 14 ps before the closing edge and still be rejected), so the latch decides about 15 ps
before the edge at its clk pin; the 12 ps clock edges, the latch's own clock inverter and its
input stage's delay all sit in that figure.

Fix: the phases are set to the middle of the measured windows: dt2 = 110 ps, dt3 = 70 ps (c3
rises 180 ps after c1, that is 23.75 ps after a c3 period boundary counted from c1). The data
change tdx = 470 ps after a c1 rising edge, inside its zero-error window of 310 to 600 ps
(benches/ser8_window.sp, tt; 300 and 610 ps fail). A phase set is a bench choice here: the clocks
come from the bench, and the clock generator that will drive ser8 must meet the same relation,
within the skews in docs/notes/ser-tree.md.
