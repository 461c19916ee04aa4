# Strobe benches: `{expr}` in a .control block is not a netlist parameter

Seen: `meas tran t when v(clk_e)={vdd/2} rise=6` worked in benches/dqs_rx_tran.sp and failed in
benches/dly_sweep.sp with `RHS "vdd/2" invalid`; the first sweep at tt printed no delay at all.

Cause: ngspice does not substitute netlist .params inside .control. In the receiver bench the
expression read the vector of the node named vdd, so it gave the right number by accident; the
sweep bench has supplies vddr, vddl and vdds and no node vdd. A `{vrefv}` in a meas also failed.

Fix: both benches now carry a bench reference node `vhalf` (a source at {vdd/2} that draws no
current) and measure crossings against `v(vhalf)` and `v(vref)`; the energy uses `2*v(vhalf)`.
