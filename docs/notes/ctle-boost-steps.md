# CTLE: boost steps from binary-weighted degeneration segments

Seen (benches/ctle_ac.sp, tt, schematic): with Rs0 = 1 kohm and two triode segments weighted
1:2 (8 and 16 nmos_slvt fins) switched off by b0 and b1 through inverters, the boost at 6.4 GHz
came out 0.61, 1.18, 2.52 and 6.46 dB at codes 0 to 3: three codes crowded near the bottom and one
large jump to the top.

Cause: the boost depends on the total degeneration conductance G roughly as 1 + gm / (2 G), so
equal steps in dB need G in a roughly geometric series (G3 : G2 : G1 : G0 near 1 : 1.8 : 3 : 9).
A fixed part plus two binary segments gives G0 = G1 + G2 - G3, which ties code 0 to codes 1 and 2:
a code 0 low enough (at most 1 dB, at ss too) forces segments so large that codes 1 and 2 also sit
near the bottom.

Fix: a thermometer decode (ta = NOR(b0,b1), tb = NOT b1, tc = NAND(b0,b1), static CMOS inside the
block) drives three segments, each on for codes below its own, so every step is sized alone and
monotonic by construction: Rs0 = 1.2 kohm, 4, 6 and 32 fins. Result at tt: 0.20, 2.42, 4.58,
7.66 dB (ss 0.45 to 7.65 dB, ff 0.07 to 6.36 dB).
