# Driver transient: "timestep too small" at isolated instants

**Seen.** benches/driver_tran.sp (gear or trapezoidal, step 1 ps, 14 ns) stopped with
`Timestep too small; time = 1.31292e-08, timestep = 1.25e-24: trouble with node "vw4#branch"`
(trapezoidal, tt), at 6.59 ns with a 0.5 ps step, at 5.71 ns at ss with gear, and, once those were
gone, at the very last step (time = tstop). The node named was always the branch of an ideal
source: one that drives gates only (a code bit, oe) and, once, vssq. The control block still ran its `meas`
lines on the part that was simulated: the first "energy per bit" at ss came from a window cut short
at 5.7 ns and was a seventh of the true one.

**Cause.** Not found in full. The failures sit at breakpoints (a PWL corner; the T line's delayed
copies of them; tstop), where ngspice takes its smallest step, and a gate-only net held by an ideal
source is where Newton then fails to converge.

**Fix.** `.options method=gear`; the T line with `rel=10` (fewer breakpoints); tstop 15000 ps, past
the last window (13.9 ns) by more than 1 ns (14050 ps still failed at its last step at tt); code
bits and oe through a bench source resistance rcode (100 ohm), so that no ideal source sits directly
on a gate-only net. A run is read only when runspice reports it reached bench_end with no abort.
