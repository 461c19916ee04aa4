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

**Later.** With the pull-up code active-low (no code inverters in drv_pu_leg) and the predrv's
NAND2 input, the same deck failed again: at ff at 14.372 ns, the PWL's last point (a redundant
point at 14371.875 ps, after the last edge); with that point removed, at tt and ss at the stop
time itself (`time = 1.5e-08, timestep = 1.25e-24: trouble with node "vvssq#branch"`), also with
tstop 15100 ps, `itl4=100`, `abstol=1e-10`, or vssq behind 10 mohm (the node named then moved
to vvss#branch). A stop time of 15000.3 ps, off the 1 ps grid, ran to its end at tt, ss and ff;
every figure matched the aborted runs to the printed digits (the windows end at 13.9 ns). The
deck now ends its PWL at the last edge and stops at 15000.3 ps. The cause at the stop time is
still not found; the pattern (a failure at a breakpoint, at the branch of an ideal source that
feeds only a quiet node) is the one above.
