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
