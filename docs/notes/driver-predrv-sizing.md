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
