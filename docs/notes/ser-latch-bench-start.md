# ser_latch bench: an opaque latch at the operating point starts in either state

Seen: benches/ser_latch_tran.sp, in its first form, gave sensible delays at corner tt but at ss
and ff t_dq_rise = 209 ps and 201 ps and t_cq_rise = -156 ps (rise and fall of d inverted,
pol=1), figures that cannot be a latch's delay.

Cause: c3 is low from 0 until its first rise at 50 ps, so the latch is opaque at the operating
point, and the operating point may settle its keeper loop in either state; d moved 20 ps into the
first transparent phase, before q had followed the low d, so at ss and ff the first edge of q
that a meas counted was a later one.

Fix: d stays at its starting level through the whole first transparent phase (50 to 128 ps) and
every event of d moves one c3 period later, so q is known before the first measured edge at every
corner. That alone was not enough: at ss and ff q then still made its settling edge inside the
first transparent phase, and t_cq read -278 ps and -292 ps, because `fall=1` counted that edge.
Each meas on q now also carries td=200p, so it counts only edges after the first phase.

The same holds for ser8: its latches are set by the first clock phases before any checked word
(words 1..13 are checked, word 0 is the start).
