# Driver legs: the pull-up's ZQ code at ss sat near the top of the range

**Seen.** With the pull-up leg's data switch at 200 fins and code switches 5 fins a unit (the
pull-down's proportions), the single-leg sweep put 240 ohm at code 29 of 31 at ss (0.665 V, 95 C,
rscale 1.2), against code 25 for the pull-down.

**Cause.** The PMOS spreads more over the corners than the NMOS: on-resistance in deep triode is
1.44x at ss and 0.77x at ff against tt (NMOS 1.37x and 0.80x, device sweep), and the resistors add
their own 20 %. The part of the leg that the transistors carry sets how far the code must move.

**Fix.** Pull-up data switch 280 fins and code switches 7 fins a unit, resistors retuned for 240
ohm at code 15 at tt. benches/driver_ron.sp now finds 40 ohm (six legs) at codes 24 (ss), 15 (tt)
and 9 (ff) for both sides.
