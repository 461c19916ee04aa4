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
