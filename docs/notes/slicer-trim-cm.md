# Slicer: the trim range and step follow the input common mode

Seen (benches/slicer_trip.sp, tt): at code 0 the trip point does not move with the common mode
(-0.03 mV at 0.35, 0.45 and 0.60 V), but the trim does:

    cm      range (either way)   first step (code 0 to 1)   largest step
    0.35 V  38.5 mV              1.56 mV                    (not swept)
    0.45 V  54.3 mV              2.16 mV                    2.19 mV (all 63 codes)
    0.60 V  77.3 mV              3.06 mV                    (not swept)

so the wanted +-40 mV range is missed at 0.35 V and the 3 mV step is just exceeded at 0.60 V.
Between the two ends the step and range are met (0.45 V, and the CTLE's output common mode of
0.43 to 0.52 V over its corners, as the header of circuits/rx/ctle.sp gives it).

Cause: a capacitive trim shifts the threshold by about (I/gm) (dC/C) of the input pair, and I/gm of
the slvt pair roughly doubles from 0.35 to 0.60 V (moderate to strong inversion). At one common mode
the range is about 25 first steps (31 fins, compressed as the varactors add to the drain node), so
no single unit size meets +-40 mV at 0.35 V and 3 mV at 0.60 V together (that needs 27 or more with
the factor of 2). A weaker tail (ntail 4 or 6, to let the source follow the input) lowered the trim
at both ends in the same ratio and slowed the latch, so it was not kept.

Fix (not done): a trim that acts as a voltage at the pair's gate or source would not scale with
I/gm; or a sixth magnitude bit (a port change, docs/blocks.md). As built, the code's LSB is 1.6 to
3.1 mV over 0.35 to 0.60 V and the range 38 to 77 mV; training searches the code and does not need
the step in mV.
