# Driver: the ZQ code nets are not quiet while the pad moves

**Seen.** benches/driver_tran.sp at tt with the code bits driven through 1 kohm (a small register's
output) instead of 100 ohm: pad fall 15.5 ps instead of 13.4 ps (20-80 %), rise 28.5 ps instead of
27.9 ps, fall delay 63.3 ps instead of 61.9 ps, and the peak current of one pull-down leg's data
switch 2.35 mA instead of 2.69 mA.

**Cause.** A code bit drives only gates: w4 alone reaches 6 x 64 fins of code switches (about
23 fF). When the pad swings, the fingers' internal nodes move and couple into those gates through
the switches' gate capacitance; through 1 kohm the bit takes some 20 ps to recover, so the fingers
are weaker during the very edge they are meant to drive.

**Fix.** None in the legs yet. The bench drives the codes through rcode = 100 ohm (set by
`-D rcode=...`). The code nets need a stiff source at the legs: a buffer of the register near the
driver, or local decoupling on each code net; which one belongs to the logic's and the layout's
interface and is on the pending list.

## The pull-up code's source impedance moves the pad's falling edge

**Seen.** With the pull-up code made active-low (un0..un4 drive the six pull-up legs' code
switches directly, through the bench's rcode = 100 ohm, instead of a 2-fin inverter in each leg),
benches/driver_tran.sp at tt gave a pad fall of 13.93 ps (20-80 %) against 13.42 ps before, rise
28.02 against 27.92 ps; d to pad 62.07 / 57.45 ps against 61.94 / 57.07 ps. DC figures
(driver_ron, driver_leg_rv) did not move (to 0.001 ohm).

**Cause.** While the pad falls the pull-up legs are off, but their on fingers still join pad to y
and couple the pad into the code nets through the switches' gate capacitance. A stiff code source
holds those gates still, so the pad sees that capacitance in full; the old per-leg inverters
(about 3 kohm each, some 500 ohm for the six in parallel) let the gates follow a little. With the
same deck and un0..un4 alone through 500 ohm the pad fall came back to 13.44 ps and the rise to
27.96 ps.

**Fix.** None needed: 0.5 ps on a 14 ps edge, from a stiffer code drive, which is what the legs'
on side wants (docs above). The bench keeps rcode = 100 ohm for every code bit. The code register's
output impedance at the legs is on the pending list with the rest of this note.
