# The training's codes depend on when its trials run

Found while recording the known answers of the byte's logic before its training engine was
rebuilt (benches/logic/known_answers.py, tests/cases/logic/known_answers.json).

## What was seen

The logic of commit 380c70e (one trainer a bit), the loops from reset to done on the loop model
of the committed tt block figures (benches/mismatch/figures/tt.json), run by hand on 2026-12-20
between 19:00 and 19:06 UTC in scratch copies of the tree whose only change was the power-up
wait's reset value (PWRUP_WAIT, 16 word clocks), so that the whole training starts that many word
clocks later against the transmitters' PRBS7 streams (which run from reset):

| power-up wait | bits whose codes differ from those at 16 | the differences (vref, trim_e, trim_o) |
|---|---|---|
| 16 (the logic as it is) | | |
| 17 | 1 | bit 3: 31/3/4 against 32/2/3 |
| 19 | 3 | bit 2: 31/4/7 against 32/3/6; bit 3 as at 17; bit 7: 34/5/3 against 33/7/5 |
| 23 | 4 | bit 0: 31/5/5 against 32/4/4; bit 2, bit 4 (32/2/-1 against 31/3/0), bit 5 (34/4/6 against 33/6/8) |
| 30 | 1 | bit 5: 34/4/6 against 33/6/8 |

The strobe codes (19 at every bit) and the ZQ codes did not move.

## Cause

A sweep's trial counts 4 words (TRIAL_VREF, TRIAL_TRIM, TRIAL_STROBE), 32 bits a slicer: a
quarter of PRBS7's 127 phases at that slicer. A code at the edge of the eye fails on one or two
patterns only, so whether its trial sees them depends on where in the sequence the trial's words
fall. The trim edges are verified by long trials (16 words, every phase), but the coarse vref
window is not: its ends move by a step of 2 codes with the trial's phase, the bit's vref V* (the
mean of the four ends) by a code, and the trims (set at V*) by one or two with it.

So the codes that the logic finds on the model are one draw of a phase: any change in when the
trials run (a sweep that ends later, a step of one word clock more) moves a few bits by a code or
two, with no change in the search. A byte engine, whose bits sweep in step and wait for the
slowest, runs its trials at other times than one trainer a bit, so its codes on the model can
differ from today's for this reason alone.

## What the known answers do about it

They are recorded twice at each corner: on the model as it is, and on the model behind
benches/logic/models.py's PhaseFree, which sets each trial's result by the codes alone (a slicer
is error-free in a word when it decides every one of the 127 patterns right at those codes, as a
trial of every phase would find). On PhaseFree two engines that run the same search find the same
codes whatever their timing; on the model as it is, a bit that differs is reported with this
cause. Making the short trials cover every phase, or verifying the vref window's ends as the trim
edges are, would remove the dependence, but it changes the search, which the known answers are
there to hold still.
