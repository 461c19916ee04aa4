# The blocks bench: three traps met while bringing it up

The blocks bench (benches/blocks/blocks.py) runs the block decks at one corner, builds the model's
figures from them and runs the logic on that model. Bringing it up by hand at tt, ss and ff
(transistor schematic) met these.

## The slicer's trim ran out of its search bracket at ff

Seen: at ff the bench stopped with "slicer_trim: the trip point is not monotonic in the trim code",
the trip at codes -31 and -24 both -63.875 mV and at +24 and +31 both +63.875 mV.
Cause: benches/slicer_trim.sp searched [-64, +64] mV. The trim's range grows with the input common
mode (the slicer's header), and the CTLE's headroom revision raised its output common mode to
0.597 V at ff, where the trim reaches past 64 mV. The bench's own monotonicity check caught it.
Fix: the bracket is [-128, +128] mV with one more halving (10), the same 0.25 mV resolution.

## The slicer's clock to q was negative at ss

Seen: the figures file was refused at ss: "slicer_clk_q_s must be positive, got -9.09653e-11".
Cause: benches/slicer_aperture.sp timed q's first rising crossing from a start with every node at
0 V (uic). The SR latch starts with both outputs low, and at ss (cm 0.556 V) q rose out of that
state during the first precharge, 91 ps before the clock's first edge, so no later rising edge was
timed.
Fix: a first cycle decides the opposite sign, so that the latch holds the other state; the input
then steps between the first falling and the second rising clock edge, and the crossing is taken
from 230 ps, after the second edge; an output edge before its clock edge now fails the run.
Figures after the fix (cm 0.57 V): 37.5 ps tt, 48.3 ps ss.

## The strobe sweep set the bench's time

Seen: one blocks run took about 20 CPU minutes at tt, of which benches/dly_sweep.sp took 8 to 11
(32 runs of 1.3 ns on a 1 ps step, the 5th DQS edge) and the two tx decks 5.5. The lane bench
runs all of it again before its own deck, so it stood on the sign-off's longest path three times.
Fix: dly_sweep.sp times the 3rd edge in runs of 1.0 ns with an internal step of at most 2 ps (its
header gives the comparison at ss: delays within 0.48 ps, steps within 0.04 ps, 339 s against
695 s), the tx decks step at most 2 ps (model_tx.sp's header: delays within 0.4 ps), driver_ron.sp
at most 5 ps (the same readings), and the bench runs its decks side by side, at most three at a
time, each on one thread.
