# Strobe sweep: the slicer draft as the clock load did not reach an operating point

Seen: benches/dly_sweep.sp with two instances of circuits/rx/slicer.sp (the slicer block's draft
at the time, inputs at rest, trim 0) on clk_e and clk_o: every one of the 32 transients stopped at
`Transient op failed, timestep too small` after gmin and source stepping, 7 minutes of run for
nothing. The same draft gave singular-matrix warnings at its varactors (drain and source on one
node, see strobe-moscap-singular.md).

Cause: in the slicer's netlist, not in the strobe path: without the slicers the same deck reached
its operating point at every code.

Fix for now: the sweep loads each clock with a stated load of kit devices, the draft slicer's
clock devices: an nmos_lvt nfin=8 tail gate and pmos_lvt precharge gates, 8 fins, with their
drains joined as an inverter (so the pin also sees a moving drain's Miller charge). The sweep
should move to the real slicer once its netlist reaches an operating point; the range and steps
move little with the load, since they are differences between codes, but the clock edges do.

Later: the slicer's netlist (circuits/rx/slicer.sp, with its varactors' sources on nets of their
own) reaches its operating point, and benches/dly_sweep.sp now loads clk_e and clk_o with two real
slicers (inputs at 0.45 V common mode, 10 mV apart through 1 kohm, trim 0). The stated load of
kit devices is gone.
