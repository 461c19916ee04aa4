# The two circuit faults: what each plants, and the hand runs that showed the catch

Both are patches that the sign-off's fault check applies to a copy of the project
(signoff/vepod.toml, [[fault]]); their first lines say that they are deliberate test bugs.

## rx_dq_odt_pasted_twice (tests/faults/, fails spec:model_eye_height)

The slip: rx's netlist holds the DQ termination's four leg lines twice, so the DQ pad sees 30 ohm
to VDDQ, not 60. The ODT row and the model take the termination from the legs alone
(benches/driver_ron.sp), so neither sees it; only the lane runs rx's netlist with its data.

First try, not kept: the strobe-true termination's four lines with their net left as `pad` (DQ 30
ohm, DQS_t unterminated). The lane's operating point then failed at tt ("Transient op failed,
timestep too small", node xpkg_tx.g1, after gmin and source stepping), on the 2 ps step and on
the fallback's 1 ps step alike: a crash, which a fault check does not count as a catch. The
pasted-twice form keeps every pad terminated, and its operating point converged by dynamic gmin
stepping.

Hand run: the patch applied to a copy of commit 0144964, `lane.py --corner tt --codes
15,16,3,32,3,3,19` (the codes CI's logic found at tt), 2026-12-19 20:28 to 21:08 UTC, transistor
schematic, shared machine: 0 bit errors of 256, CTLE-output eye 151.4 mV and 0.884 UI (against
218.3 mV and 0.883 UI without the slip), 0.69 pJ a bit, 1757 CPU s on the 2 ps step (no fallback).
The model's same-bits eye at tt is about 218 mV (CI's runs of 2026-12-19 on these codes: height
error 0.1 % against the lane's 218.3 mV; the CTLE-output eye does not depend on the trims), so
eye_height_err_pct is about 44 %, against the row's 20 % (an estimate from these two runs; the
fault check prints the figure itself). The eye's width did not move, and the
bits were all right: only the model's row sees the slip. The same at ss (codes 24, 25, 3, 35, 3,
2, 19) and ff (9, 9, 3, 33, 3, 3, 11), 2026-12-19 21:10 to 22:20 UTC, shared cores: ss 0 errors,
123.4 mV and 0.847 UI (without the slip 179.4 mV, 0.840 UI), 0.60 pJ a bit; ff 0 errors, 146.6 mV
and 0.929 UI (211.7 mV, 0.906 UI), 0.79 pJ a bit; neither fell back to the short step. With the
model's eyes of CI's runs (within 2.3 % and 6.0 % of the lane's), about 45 % at ss and 36 % or
more at ff. The sign-off's fault check runs all three corners and prints the figures itself.

## ctle_boost_decode_inverter (tests/faults/, fails spec:ctle_boost_lowest)

The slip: the CTLE's segment c switch (Ndeg_c, 43 ohm, the largest) takes its gate from the
boost decode's NAND (tc) instead of the inverter after it (uc = AND(b0, b1)).

Hand run: the patch applied to a copy of commit 0144964, `blocks.py --corner tt`, 2026-12-19
20:16 to 20:45 UTC, transistor schematic: ctle_boost_code0_db 7.03 dB (row: at most 1 dB; 0.57 dB
without the slip), code 1 7.06, code 2 7.14, code 3 4.83 dB (row ctle_boost_highest: at least
5 dB; 7.14 dB without it). The bench ran to its end (the logic's loops closed on the changed
model: vref 34, trims +1 and +1, strobe 20), so the catch is a failed figure, not a crash.
Not run by hand at ss and ff.

## In the sign-off's fault check

CI run of commit 9c4b939 (`.ci/run` on a clean clone, 2026-12-19 23:20 UTC, 8 cores): faults 3 of
3 passed in 2249 s. rx_dq_odt_pasted_twice: lane eye 151.7 / 124.6 / 145.6 mV and
eye_height_err_pct 43.7 / 47.3 / 54.2 % at tt / ss / ff (none fell back to the short step);
ctle_boost_decode_inverter: ctle_boost_code0_db 7.03 / 6.62 / 6.60 dB.
