# channel: the ladder did not set the transient's time points; its size set the cost of each

Seen: the channel was thought to double the lane's transient time points (sub-picosecond cells and
LC sections resonating above 100 GHz). Measured instead, at tt, ngspice 45, one thread, 1 ps maximum
step:
- benches/channel_prbs_cost.sp (a 40 ohm source, PRBS7 of 300 bits at 12.8 Gb/s with 15 ps 20-80 %
  edges, the channel, 60 ohm to a 0.7 V rail; 24.5 ns): the 132-section ladder took 25416 time
  points, exactly as many as a 1.33 ohm resistor in its place, and 8.1 to 9.6 CPU s (1183
  equations). channel_nb in the same deck (benches/channel_prbs_cost_nb.sp) took 34015 points,
  34 % more, and 0.35 s: its T line adds breakpoints.
- The lane (benches/lane/lane.py's deck at tt, its first 4 ns, by hand): 12077 points and 334 CPU s
  with the full channel for DQ and DQS; 14969 points and 392 s with channel_nb in their place.

Cause: at a 1 ps maximum step the ladder's truncation error never asks for a shorter step; the
15 ps edges hardly excite its fast modes. Each time point costs the ladder a sparse solve of its
equations, and that is what the full channel adds: about 0.15 ms a Newton iteration for the old
ladder, against about 10 ms for the lane's devices. The T line of channel_nb, not the ladder,
adds time points.

Fix: a smaller ladder with the same loss: 80 sections of 4.2 ps (not 132 of 2.5 ps), 8 R-L skin
cells with corners to 60 GHz (not 10 to 300 GHz) and 4 R-C dielectric cells (not 6), fitted by
non-negative least squares to the law from 1 MHz to 25 GHz. Coarser sections lose more than their
elements' law (by 1 / sqrt(1 - (pi f tau)^2) for a pi ladder, 6 % at 20 GHz for 4.2 ps), so the
fit's targets are scaled by that factor and then by the ratio of the line's attenuation to the
ladder's (3 passes). The trace now follows the line within 0.06 dB to 20 GHz (0.26 dB before),
with 341 nodes in the trace (694 before) and 608 equations for the whole channel (1183). Its
group delay is up to 10 ps above the line's at 20 GHz (the sections' dispersion; 3.8 ps before).
Cost: 25416 points (unchanged, the floor) and 3.6 to 3.7 CPU s in benches/channel_prbs_cost.sp;
in the lane's first 4 ns 11876 points and 319 s (from 12077 and 334 s): a 4 % cut, not a half.

Not done: halving the lane's time points is not in the channel's gift. The 7 channel_nb are the
channel part that adds points; the full ladder for all nine channels was measured in the lane
(see channel.sp's header) as the way to remove them; the lane's deck (benches/lane/lane.py)
decides which subcircuit each channel uses.
