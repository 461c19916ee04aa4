# Strobe path: an NMOS-only switched capacitor loads falling edges far more than rising ones

Seen: with one nmos_lvt MOS capacitor a cell (channel switched to vss), the 32-code sweep at tt
(benches/dly_sweep.sp) gave neighbouring-code steps that alternated 2.2 and 4.1 ps: the cell of s0
adds 3.7 to 4.1 ps when its output falls on the rising DQS edge and 2.2 ps when it rises. An
earlier four-cell characterisation showed 3.0 and 3.2 ps for the two input edges, because each
edge there crossed two cells of each output direction and so averaged the two.

Cause: an NMOS capacitor with its channel at vss is inverted only while its gate is above the
threshold (about 0.25 V). A falling output, from vdd to the 50 % point, discharges the full
inversion charge; a rising output reaches 50 % after only 0.1 V of inversion. Moving the s0 cell
one place along the chain swapped which steps were long, which confirmed the edge direction as the
cause and not the cell's place at the end of the chain.

Fix: each cell holds an NMOS capacitor switched to vss and a PMOS capacitor switched to vdd, of
equal fins (circuits/rx/dly_cell.sp): a falling edge meets the NMOS one fully and a rising edge the
PMOS one, so both directions see about the same added charge. With 5 + 5 lvt fins the steps at tt
were 3.6 to 3.9 ps (range 116 ps, more than needed); with 5 + 5 rvt fins they are 2.94 to 3.20 ps
(range 95.3 ps), and 3.33 to 3.88 ps at ss, 2.85 to 3.02 ps at ff (benches/dly_sweep.sp).
Rule kept: characterise a switched load one edge direction at a time, with a single loaded cell.
