# The wire-load report's first run: the strobe sweep at ss stops, and ff on its 1x codes makes errors

What was run (`scripts/wire_loads.py`, the target `make wire-loads`, 2026-12-19 from 23:20 UTC,
commit 9c4b939, by hand at nice 19 beside the CI run of the same commit, transistor schematic):
the lane bench (all of blocks, the logic on the model, the transistor lane) at tt, ss and ff with
0.30 fF on every local net; the block figures at 0.30 fF for the mismatch bench's model; then the
lane at 0.30 fF on the codes of the 1x run, and the mismatch bench at 0.30 fF. Its 1x lane and
mismatch runs were stopped part-way and taken instead from that CI run's own bench output (the
same commit and benches at 0.15 fF: `--one-x-from`), to leave the machine to CI.

Seen: at ss the lane bench at 0.30 fF, and the block figures at 0.30 fF, both stopped in
benches/dly_sweep.sp: "measure te1 when(WHEN): out of interval" (and tef, tof) at one of the
later strobe codes, after every code before it had been measured (te1 rising from 0.767 to
0.858 ns over the codes). The deck's transient ends at 0.97 ns; te1 is the even clock's third
rising edge, and its fall (tef) and the odd clock's edges come up to about 80 ps after it. With
the wire load doubled the strobe path at ss (the slowest corner) is slow enough that, at the
slowest codes, those edges fall past the deck's end.

Cause: a bench limit, not a circuit failure: the deck's stop time holds the strobe's slowest
codes at 1x with some tens of ps to spare, and no more. The strobe rows at ss with 0.30 fF are
not measured, and neither is anything after the strobe in that run (the model, the logic's codes,
the lane and the mismatch bench at ss 2x). At tt and ff the same deck ran through at 0.30 fF.

Fix (not made in this run): end dly_sweep.sp's transient later, with its current windows moved
with it (the deck's header says how they are placed), and run the report again. The failure is
written down in docs/wire-loads.md as the report's result at ss. The lane at ss with 0.30 fF on
the 1x codes did run (it needs no blocks run): 0 errors.

## ff on the 1x codes: 3 bit errors

Seen (docs/wire-loads.md, ff): with 0.30 fF the lane on the codes that the logic found at 0.15 fF
(strobe 11) made 3 errors of 256; with the codes found again at 0.30 fF (vref 34, strobe 21) it
made none, and its CTLE-output eye was 224.0 mV and 0.889 UI against 213.1 mV and 0.904 UI at
1x. At tt the strobe code moved from 19 to 25 and both runs were error-free.

Cause: the doubled load slows the data path (serialiser, driver, CTLE) and the strobe path
(dqs_rx, the delay line) by different amounts, so the sampling point that the strobe code gives
moves against the eye: 10 codes at ff (about 30 ps, 0.4 UI), 6 at tt. Training again puts it back;
a lane trained at one wire load and run at another is what the report's third column shows.

What it means for the design: the strobe code is not a fixed setting but a trained one, as the
logic already does at each corner; a layout whose wires are heavier than the schematic's estimate
needs the training to run on the real part (as it would), and the margin that a fixed strobe
code would keep is under 10 codes at ff. Every other judged row kept a positive margin at 2x at
tt and ff, and slicer_offset, unmet at 1x (docs/notes/mismatch-bench.md), stayed unmet: 43.5 mV
at tt and 55.7 mV at ff.

Later (hand runs of a changed benches/dly_sweep.sp at ss with 0.30 fF, 2026-12-20, transistor
schematic; the change is not in the project yet): the stop time was only part of the cause. At
codes 28 to 31 the first DQS pulse after the deck's DC start does not reach clk_e at all, so a
deck that ran longer would have read each of those codes' delays a whole period late, and the
deck's lost-pulse check, which looks at the count of edges and not at which pulse each edge
belongs to, would not have seen it. A deck that finds each code's edge from the previous code's
delay and counts a lost first pulse ran through there (4 lost pulses; range 103.32 ps, largest
step 4.01 ps, smallest 1.75 ps). Whether the lane's preamble covers such a lost first pulse at
doubled wire load has not been checked.
