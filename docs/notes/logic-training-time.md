# Logic: training too slow with long trials over whole sweeps

Seen: the logic bench's training case (benches/logic/logic.py --model double: RTL under
Verilator, loops around the test double of tests/logic_double.py) took 1725 word clocks (2.16 us)
from reset to done, training 1667 of them, against the specification's stretch row of 2 us and
the aim of about 1600. Settings then: settle 2, 8-word trials in the trim and strobe sweeps, early
stop after 4 failing codes.

Cause: every trial of a sweep was long (8 words = 64 bits a slicer), though only the codes at an
edge need a long trial: inside the eye every trial passes and outside it errors come at once. The
slowest bit set the time: its lower probe swept 53 codes (from +31 to its edge at -17, and 4
more) at 11 word clocks each. A short trial alone is not enough either: at the code just past an
edge only the worst pattern fails, and 32 bits a slicer see it about once in two.

Fix: short trials for the sweeps (TRIAL_TRIM, TRIAL_STROBE, TRIAL_VREF: 4 words), then each edge
that a trim or strobe sweep found is verified with one long trial (TRIAL_EDGE: 16 words = 256
bits, every phase of PRBS7 at each slicer); a code that fails steps inward and is tried again
(rtl/vref_train_bit.sv, StEval with vf_q). Same bench and double: 1276 word clocks, every trim
within one code of the double's centre (the largest difference 0.83 code) and every strobe window
equal to the double's. After the lock and strobe-centring changes (logic-lock-strobe-edge.md):
1373 word clocks (1.72 us).

Seen next: the loop model (vepod.model.loop) on the development figures of
benches/logic/dev_figures.py (not a simulation), same bench: 1643 word clocks (2.05 us). A trace
of each bit's steps showed bit 3's upper probe sweeping 49 codes (344 word clocks) and verifying
for 134 (7 long trials). The model's edges are soft: past the edge a 4-word trial sees 1 to 5
errors, and often none, so stray passes beyond the edge reset the early stop's count of
consecutive failures, and the sweep's edge ran up to 6 codes past the true one, each code a long
trial to step back.

Fix: the early stop counts the failures since the longest run last grew (run_track), so stray
passes after the run no longer hold it off; and the trim edges are verified by bisection
(edge_bisect) between a code 8 inward of the sweep's edge and the failing code next to it, about
4 long trials whatever the overshoot. Same run: 1461 word clocks, the same codes; with one word
clock more after each verification trial (to keep the bisection's adders out of the trim
register's path, StVerify): 1482 word clocks (1.85 us), 1470 on the double.
