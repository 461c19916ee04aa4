# ZQ comparator bench: "timestep too small" at the decisions, and wrong decisions from long steps

**Seen.** benches/zq_cmp.sp (the zq block clocked at 800 MHz, 64 code slots of 2.5 ns, about
80 ns a phase), schematic, first drafts:

1. With the default trapezoidal method and a 5 ps step the deck ran, but took 92 CPU s for one
   phase at tt (25329 time points; three clock periods a slot then, 120 ns a phase), far over the
   minute or two that a short bench may take.
2. With a 10 or 20 ps step (trapezoidal or Gear), runs stopped with `Timestep too small; ...
   trouble with node "clk"`: at 0.13 to 0.26 ns (before any clock edge in some runs), or 20 to
   40 ps after a rising clock edge (the latch regenerating, its SR latch flipping) at tt, ss or
   ff, at a different slot in each variant. `rshunt`, `reltol=1e-4`, `abstol`, `itl4=100`, KLU
   and `maxord=2` moved the failure or not at all.
3. With Gear, `trtol=1` and a 25 ps step (the fastest setting that ran through at tt), ff decided
   u = 9 as 0 while the zq pad stood 1.56 mV above mid, so the pull-up phase's decision changed at
   u = 10 instead of 9, and the same deck at ss stopped at 50.1 ns.

**Causes.** Three, each found by dumping the slicer's nodes up to the failing instant:

- The comparator's SR latch (two NOR2) has a metastable operating point with q = qb at about
  vdd/2 while the clock is low; the operating point landed there (q = qb = 0.35 V at tt), and
  the first steps of the transient left it with a step sized for a quiet circuit. A `.nodeset`
  did not hold it, with or without `.option noopiter`.
- The bench's load on cmp (an INVx1-sized inverter) had no capacitance on its output: no
  junction geometry and no wire. That node is then algebraic, with a gain of tens around mid
  supply, and Newton failed on it as cmp crossed mid supply (reported against clk). With 0.5 fF on
  it the same failing case ran through.
- Gear's error control lets the step double while the latch is still quiet: in the ff case the
  steps went 1.2, 2.4, 4.8 and 9.7 ps through the regeneration, during which dp and dn crossed
  twice. A near-balanced decision integrated with 10 ps steps is not the circuit's decision.

**Fixes** (benches/zq_cmp.sp and benches/zq_trip.sp as committed):

- `.ic v(cmp)=0 v(xzq.cmpb)={vdd}` (q starts at 0; no singular-matrix warning at tt, ss or ff),
  and a warm-up clock edge at 0.1 ns that is not read.
- The load inverter carries the junction geometry of docs/circuit-conventions.md and {cwire} on its
  output, as the logic's input would.
- The clock is a PWL with points of the same value every 2 ps from the edge to 50 ps after it,
  then at 56, 63, 70, 80, 95 and 115 ps, and at 3 to 15 ps after the falling edge. Each point is
  a breakpoint, after which ngspice restarts from a tenth of the gap, so the regeneration is
  integrated with steps under 1 ps (the slicer's own benches use 1 ps) while the rest of the
  period takes up to 25 ps. `.options method=gear trtol=1`.
- With these, the three corners ran to the end, and every decision of both phases lay on the side
  of the sign of vsense - vmid (zq_wrong = 0 except at tt's u = 15, where the pad stands 9 uV from
  mid). A denser grid (2 ps to 80 ps, then to 130 ps) gave the same decisions and the same
  figures to 0.01 ps and 0.1 uV at tt and ss, at 1.7 times the CPU time; the grid kept is the
  cheaper one.

**Cost as committed** (one thread, the shared machine): benches/zq_cmp.sp in mode 0 took 78 s at
tt, 81 s at ss and 81 s at ff (about 11600 time points a phase), mode 1 7 to 9 s;
benches/zq_trip.sp, which holds two comparators, 81 to 119 s.
