# ser benches: ngspice control-block traps met while writing the sweeps

Seen, in benches/ser_latch_tran.sp and the ser8 benches (ngspice 45, batch mode):
- `meas tran ... val={vdd/2}` inside `.control` fails ("cannot evaluate right hand side"): braces
  are netlist parameter syntax and the control block does not see .params. Fix: compute the level
  from the run, `let vh = v(vdd)[0]/2`, and pass it as `val=$&vh`.
- A vector made with `let` before `reset` and `run` is gone after them: each run makes a new
  current plot, and the old vectors stay in the old plot. A loop counter or a running result kept
  in a vector silently disappears ("vector ... is not available"). Fix: keep what must outlive a
  run in shell variables (`set lo = $&x`), and index lists with `$list[$i]` inside `foreach`.
- `>` in a `let` expression is taken as output redirection (`let b = (x > y)` fails with a syntax
  error). Fix: the word operators `gt`, `lt`, `ge`, `le`.
- A failed `meas` keeps no new value; each figure here is taken from a meas that the log shows
  with its trig/targ times, and the bench is read only when runspice reports that it reached
  bench_end.
