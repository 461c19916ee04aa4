# CTLE bench: the slicer as load, and a device with drain and source on one node

Seen 1 (benches/ctle_ac.sp with use_slicer = 1): at ff the operating point failed (gmin and
source stepping both failed), so every figure of the run was lost; at tt and ss the run completed
and the boosts moved by under 0.01 dB against the stand-in load. A slicer alone (both inputs at
0.5 V from sources, clock low, trim code 0) fails its operating point at ff the same way, with
"trouble with node" at its tail node t. An earlier state of the slicer file also gave "singular
matrix" warnings at tt inside its trim capacitors, which scripts/runspice.py counts as a failure.

Cause: with the clock low the slicer's tail node is held only by off devices. It is not in the
CTLE, and the slicer file is not changed from here.

Fix (for the CTLE bench): the load is a switch, use_slicer; the default 0 is the stand-in of
two nmos_lvt nfin=4 gates and cwire on each output, which is the
heavier of the two (output pole 61 GHz with it, 64 GHz with the slicers, tt). Set 1 once the
slicer converges at every corner with its clock low.

Seen 2: the first stand-in, nmos_lvt with drain, source and body all on vss and the gate on the
output, gave "singular matrix: check node nld_ne#di" at tt.

Cause (as far as the runs show): BSIM-CMG through OSDI keeps internal drain and source nodes
behind its series resistances, and the warning named the internal drain node; with drain and
source on one net the direct Newton step of the operating point found that node singular (gmin
stepping then went on). docs/notes/vref-singular-thermal-node.md describes a relative of this
trap on the thermal node.

Fix: the drain goes on a node of its own (xl_pe and so on), which the inverted channel holds at
vss; the gate capacitance is the same and the warning is gone.
