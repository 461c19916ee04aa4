# The lane's cost after DQS became a pair, and a 2 ps internal step

Seen: with DQS as a complementary pair (one more channel and four more ODT legs), the CTLE's
headroom revision and the blocks and the logic run before it, the lane bench at tt took about 34
(the strobe pair's first lane run, shared machine) to over 40 CPU minutes (hand runs of all three
corners side by side, 2026-12-19, about 11:17 to 12:05 UTC) for its 344 simulated bits on a 1 ps
step, against 27 minutes for the first lane. Three lanes and six blocks runs would then not hold
a 2-core machine's 120 minutes with room.

Change (no circuit changed): the lane's transient keeps its 1 ps output step and takes an internal
step of at most 2 ps (benches/lane/lane.toml, max_step_ps). The run at tt on the codes the logic
found (u 15, w 16, boost 3, vref 32, trims 0 and 0, strobe 19; `lane.py --codes ... --max-step-ps
2`, transistor schematic) took 1597 CPU s, 4.6 s a simulated bit, and gave 0 errors of 256, a
CTLE-output eye of 218.3 mV and 0.883 UI, 0.658 pJ a bit and an even/odd skew of +0.45 ps; the
model's same-bits eye at those codes, from the blocks run at tt of the same hour, is 217.9 mV and
0.880 UI.

What was compared and what was not: the block decks' own comparisons of a 1 ps and a 2 ps step
(benches/dly_sweep.sp's header: delays within 0.48 ps, steps within 0.04 ps at ss;
benches/model_tx.sp's: delays within 0.4 ps at tt). The lane itself was not run on both steps
with the same settings: the 1 ps runs of that hour were on the strobe start that was then
replaced (docs/notes/lane-dqs-dc-start.md).

## The longer step collapsed, and ngspice's tolerances

Seen: in the sign-off run of 2026-12-19 (started 12:21 UTC) the lane at tt, on the codes that
run's logic found (u 15, w 16, boost 3, vref 32, trims 3 and 3, strobe 19), stopped at 13.49 ns:
"Timestep too small ... trouble with node xpkg_rx.v1" (the receive package supply's inner node,
between its 7 mohm and 70 pH), with the 2 ps internal step; the run above, on trims of 0, had not.
The project's CI run of that day stopped the same way.

Tried on those tt codes (`lane.py --codes 15,16,3,32,3,3,19 --max-step-ps S --options ...`, by
hand, transistor schematic, 2026-12-19 14:33 to 15:50 UTC, several runs side by side on the shared
machine, so the CPU seconds are loaded ones):

| internal step, .options | end | CPU s | eye (mV, UI) |
|---|---|---|---|
| 1 ps, defaults | ran through, 0 errors | 2308 | 220.0, 0.876 |
| 1.5 ps, defaults | ran through, 0 errors | 1764 | 219.6, 0.879 |
| 1.5 ps, abstol=1e-10 vntol=1e-5 | ran through, 0 errors | 1784 | 219.6, 0.879 |
| 2 ps, defaults | collapsed at 13.49 ns | | |
| 2 ps, abstol=1e-10 vntol=1e-5 | ran through, 0 errors | 1605 | 218.3, 0.883 |
| 2 ps, the same and trtol=30 | ran through, 0 errors | 1593 | 218.2, 0.884 |
| 2 ps, the same and trtol=14 | collapsed at 25.75 ns | | |
| 2 ps, the same and reltol=2e-3 | collapsed at 24.82 ns | | |
| 2 ps, reltol=2e-3 | collapsed at 24.82 ns | | |
| 2.5 ps, defaults; with rshunt=1e12 | collapsed at 4.97 ns, both | | |
| 3 ps, abstol=1e-10 vntol=1e-5; the same and trtol=14 | collapsed at 5.44 ns; 9.19 ns | | |
| 3 ps, rshunt=1e12 | collapsed at 7.94 ns | | |
| 4 ps, abstol=1e-10 vntol=1e-5 | collapsed at 5.05 ns | | |

and at ss and ff on their codes of the sign-off run (ss 24, 25, 3, 35, 3, 2, 19; ff 9, 9, 3, 33,
3, 3, 11), 2 ps with abstol=1e-10 vntol=1e-5: both ran through with 0 errors, ss 179.4 mV and
0.840 UI in 1432 CPU s, ff 211.7 mV and 0.906 UI in 1544 s, the same figures to 0.1 mV and
0.01 UI as the sign-off run's at the default tolerances. The sources made free of breakpoints
(the PWL sources as B sources of pwl(time)) gave about 17 % fewer CPU seconds a ns at 2 ps and
collapsed at 9.97 ns: the breakpoints do not set the lane's cost.

Cause (in part inferred): every collapse names the same node; rshunt (which cleared the vref
tree's singular operating points, docs/notes/vref-singular-thermal-node.md) does not move it
at 2.5 ps, so it is not a floating node. The collapse comes sooner the longer the step, and where
it comes changes with any tolerance, as a Newton failure on a step that is too long for one of
the lane's fast events does; the 1 ps step has run the lane through at every corner in every run.

Fix: the lane keeps the 2 ps step with abstol=1e-10 and vntol=1e-5 (benches/lane/lane.toml,
`options`; 100 pA and 10 uV, still far below the lane's mA and mV), which ran through at all three
corners, and if its step still collapses it runs the deck again on the 1 ps step with the
default tolerances (benches/lane/lane.py; both runs' CPU time counted; lane_max_step_ps prints
the step that gave the figures and lane_step_fell_back whether it fell back). A collapse on the 1
ps step fails the bench, as any unfinished run does. The fallback costs about 2300 CPU s more
than the run: on a 2-core machine a fallback at one corner would take CI near its time limit.

In the CI run of 2026-12-19 (`.ci/run` on a clean clone, started 15:49 UTC, 8 cores) the lanes at
tt, ss and ff ran through on the 2 ps step with these tolerances (lane_step_fell_back 0 at each),
on the same codes as above, in 1613, 1436 and 1609 CPU s, with the figures given above for each.
So did the runs of 16:37 UTC (8 cores, 38 minutes) and 17:18 UTC (held to 2 cores by taskset,
79 minutes, exit 0), with the same figures.

The fallback, run to its end: the lane at tt on the same codes with a 3 ps step by hand (`lane.py
--codes 15,16,3,32,3,3,19 --max-step-ps 3`, 2026-12-19 17:19 to 17:58 UTC, transistor schematic)
collapsed at 5.44 ns, as in the table, and lane.py ran the deck again on the 1 ps step with the
default tolerances: 0 errors of 256, a CTLE-output eye of 220.0 mV and 0.876 UI (the first row's
figures), lane_max_step_ps 1 and lane_step_fell_back 1, 2217 CPU s for both runs. The other
fallbacks started in the hand runs above were stopped before their end.

## Later: the collapse's cause, and the step the lane runs on now

Measured on 2026-12-19 from 20:13 UTC (docs/notes/lane-cost.md, which has the runs): the collapses
above were at the bench's own load inverters on q_e and q_o (benches/lane/lane.py), whose outputs
had no capacitance but their devices': q_o_l fell 0.54 V in one 3 ps step as q_o rose. ngspice's
"trouble with node xpkg_rx.v1" names the first node in its order that had not converged in the
last iteration, not that node, so the cause given above holds only in that the fast event was
there. With {cwire} on those two outputs, the stimulus written as B sources (no breakpoints) and
the trapezoidal rule on a 3 ps step with trtol=14, the lane now runs through at tt, ss and ff in
651 to 805 loaded CPU s for its 332 bits (2.0 to 2.4 s a simulated bit, 2.5 to 3.1 a compared one;
the deck above took 1536 to 1800 s in the same hours), with figures within 1.4 mV and 0.004 UI of
the ones above. The fallback is the former one
(a 1 ps step, Gear, ngspice's default tolerances, and now also the PWL sources' breakpoints), still
about 2300 CPU s at tt on top of the run that collapsed.
