# Slicer benches: ngspice control-language traps

- `let sg = $code > 0` in a .control block is not a comparison: `>` redirects the command's output
  to a file named 0, and sg took the code itself (t5 was driven to -21.7 V). Use `gt`, `lt`, `ge`.
- A `meas` that finds nothing prints "Error: measure ... out of interval", which
  scripts/runspice.py counts as a failed run; a figure named errors_... matched the same rule.
  The transient bench measures only crossings that exist in every counted cycle (q and qb both
  cross when the decision alternates; ap + an crosses vdd/2 once each cycle) and names its counts
  wrong_decisions_...; the meas printouts go to meas.log in the run folder (`meas ... > meas.log`),
  so that only the bench's figures reach the run's output.
- Vectors made by `let` live in the plot that is current; after `tran` they are out of sight. The
  trip search keeps its state in the const plot (`destroy all` after each trial returns there) and
  carries the measured level across with `set qs = "$&qv"`.
- `$&vec[3]` does not expand inside echo; copy the element with let first.
