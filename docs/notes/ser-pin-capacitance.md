# ser8 bench: pin capacitance from source power reads near zero

Seen: benches/ser8_tran.sp first took a pin's capacitance as the average power its ideal clock or
data source delivers, over vdd^2 and the pin's rising edges a second (C V^2 f). At corner tt this
gave 0.02 to 0.09 fF for the clock pins and a negative value for one data pin, against about 1 fF
from the charge one edge draws.

Cause: the sources ramp over 20 to 25 ps, while the pin's RC (75 or 100 ohm, about 1 fF) is a
fraction of a picosecond, so the pin follows the ramp and the charge flows while the source voltage
is mid-way. The source gives about C V^2/2 on a rising edge and takes about the same back on the
falling edge: a ramped source charges nearly adiabatically, and its net energy says nothing about
the pin's capacitance. (A real clock buffer would spend C V^2 an edge pair; the bench's sources
do not model that.)

Fix: the bench takes the charge a pin draws per edge, over vdd: the mean of |i| through the source
over 13 c1 periods, over 2 vdd f, for the clocks; the integral of |i| over the run, over vdd and
the pin's number of edges, for the data pins. The clock pins' energy per bit is then written from
those capacitances as sum(C vdd^2 f)/12.8 Gb/s, as a clock buffer would spend it, and the bench
sources' own energy is not used.

A second effect seen on the way: the charge a clock pin draws on its rising edge differs from the
charge it returns on its falling edge (c1: 1.39 fC in, 0.89 fC back, in the cycle where the data
changed), because a clocked device that switches its latch node under the edge couples charge
through its gate overlap (Miller), and that charge leaves through the latch's rails. The mean over
many edges (the fix above) counts both.
