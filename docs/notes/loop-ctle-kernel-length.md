# Loop model: a CTLE kernel too short for the slower boost codes, and a fault left uncaught

**Seen.** The clean-clone CI run of commit f173bca (2026-12-21, started 21:40:55 UTC, 8 cores)
passed its spec check (31 of 31) but failed its fault check: the planted CTLE decode fault (the
largest degeneration switch driven by the decode's NAND instead of its AND) was not caught. Under
it the blocks bench gave ctle_boost_code0_db 7.16 dB at tt and 6.78 dB at ff, both far past the
ctle_boost_lowest row's 1 dB, but at ss it stopped in its loops case: `the CTLE's taps sum to
1.0127, not its unit DC gain` (vepod/model/loop.py, ctle_weights). One corner with no value left
the row without a clean fail, so signoff counted no catch.

**Cause.** The loop model's CTLE output is a sum of taps of its impulse response over a fixed 8 UI
before the instant and 1 UI after it, each tap taking an equal share of what the taps leave of
the unit DC gain, and the model refuses a rest above 2e-3. Boost 3 settles within 8 UI at every
corner (rest 8.6e-4 at tt), but the codes whose response settles more slowly do not: run by hand
on the committed block figures (the same day, about 22:20 UTC, the model alone), the loop model
could not be built at boost 1 at tt, ss or ff (taps summing to 1.0256, 1.0526, 1.0058) nor at
boost 2 at ss (1.0127). The fault turns code 3 into about code 2, which at ss is one of those.
The logic's loops run at boost 3, so no run of the design had met it.

**Fix.** ctle_weights lengthens the kernel a UI at a time, from 8 UI up to 64, until the rest is
within 2e-3, and fails past 64. The kernels it takes on the committed figures: boost 3 8 UI at tt,
ss and ff (the taps as before, so every figure of the loops at boost 3 is unchanged); boost 0 8
UI; boost 1 16 UI at tt, 24 at ss and 10 at ff; boost 2 8 UI at tt and ff and 12 at ss; under the
fault at ss boost 3 12 UI. tests/test_model_loop.py checks the lengths at tt, the unit sum, and
that a kernel held at 8 UI fails at boost 1 instead of truncating.

**Check.** The blocks bench at ss on a copy with the fault's patch applied (`signoff sim
signoff/vepod.toml blocks --corner ss`, by hand, 2026-12-21 from 22:24 to 22:28 UTC, schematic): it ran
to its end, ctle_boost_lowest 6.70 dB (missed, as the fault should make it) and
ctle_boost_highest 4.48 dB. The fault check itself is judged by the next CI run.
