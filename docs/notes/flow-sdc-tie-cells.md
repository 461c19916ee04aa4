# The flow's tie cells take their registers' names

Met in the flow bench's first run on the byte engine (benches/flow/flow.py by hand, 2026-12-20,
started 19:37 UTC): the clock tree step stopped in flow/post_cts.tcl with "256 gearbox word
registers found, not 8 x 16" from flow/vepod_ctrl.sdc.

Cause: the SDC finds the gearboxes' word registers by name (`g_tx*u_gear.word_q*`) for the hold
multicycle of their crossing. After placement the flow has added a TIEHI cell for each of those
registers' set pins, named after the register with a suffix (`..._DFF_PN0__19`), so the pattern
found 128 registers and 128 tie cells (on the synthesised netlist, before the ties, 128).

Fix: the SDC keeps only the registers (`-filter "ref_name =~ DFF*"`); the check of the count,
which caught this, stays, so that a pattern that finds too many or too few cells fails the flow
instead of timing the crossing wrongly.
