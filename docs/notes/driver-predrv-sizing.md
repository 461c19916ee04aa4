# Pre-driver: first sizing was slow on the release paths and thin on break-before-make

**Seen.** predrv_bbm, first sizing (NOR3 NMOS and NAND3 PMOS 2 fins, stacks 6 fins, output
inverters 12/14 fins), tt: d to ng falling 41 ps and d to pg falling 68 ps; pg fell in 22 ps; the
margin from pg above 90 % to ng above 10 % was 1.5 ps. In driver_tran the pad's falling edge came
17 ps later than its rising edge (duty-cycle distortion of 0.2 UI).

**Cause.** The gate that releases a leg (NAND3 output rising, NOR3 output falling) did so through
2-fin devices into a 26-fin inverter; the sensing inputs (pg into the NAND3, ng into the NOR3) had
thresholds near mid-supply, so the second leg started while the first was only just off.

**Fix.** Parallel devices 8 fins, stacks 8 to 10 fins; the sensing devices are rvt (Nna_a on pg,
Npr_c on ng), so the NAND3 waits for pg nearer VDD and the NOR3 for ng nearer 0: margins 10.6 and
6.8 ps at tt with no loss of speed. Output inverters 20/24 (pg) and 14/26 (ng) fins, the pull-down
leg's turn-on made the faster of the two paths to offset the line's help to the rising edge:
pad delays now 63 ps falling and 57 ps rising (driver_tran, tt).

## Second cut: the enable in a NAND2 input gate (20 devices to 18)

**Seen.** Folding the enable into the input gate (x = NAND2(d, en) replacing the d and en
inverters, p1 = NOR2(x, ng) replacing NOR3(db, enb, ng)) with the first sizes tried (d-side NMOS
4 fins over an en-side 8, NOR2 PMOS 10 fins, as the NOR3's) made the pull-up's turn-on faster
(d to pg falling 55.7 ps against 60.8 at tt, predrv_bbm) but raised d's charge by 12 %, and cut the
margin before the pull-up turns on from 12.5 to 8.5 ps. With the d-side NMOS back at 3 fins and the
NOR2 PMOS at 8, d's load was the old one (0.465 fF a predrv at tt) but the pull-down's release
(d to ng falling) was 2.4 ps slower, 35.6 against 33.1 ps; in benches/driver_tran.sp the pad's
rising delay then grew by 2.1 ps at tt (57.5 to 59.6) and 4.0 ps at ss (63.3 to 67.3).

**Cause.** The pad starts to rise as soon as the pull-down lets go (the line and its termination
lift it), so the release path is part of the pad's rising delay, not only the margin. x now falls
through a two-deep NMOS stack, which slowed that release; the shorter NOR stack sped up the
pull-up's turn-on, which eats into the margin.

**Fix.** The en-side NMOS (static gate, next to vss) 16 fins, so the stack acts nearly as its 3-fin
d-side device alone; the NAND3's parallel PMOS 10 fins, so n1 rises faster. predrv_bbm at tt:
57.6 / 33.2 / 29.7 / 53.1 ps (d to pg fall, ng fall, pg rise, ng rise) against 60.8 / 33.1 / 30.6 /
53.1 before; the smaller margin 9.3 ps against 8.6 (ss 11.4 against 10.3, ff 7.4 against 6.8); d's
charge unchanged at tt, ss and ff. The price is on oe, which is static: each predrv's en now
reaches 35 fins of gate (18 before).
