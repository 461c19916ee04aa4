# Slicer: operating-point traps (singular matrix, NaN at ff)

Seen 1: every operating point with the varactor trim printed "Warning: singular matrix: check node
n.x1.nvar_p0#di" (or #t) during gmin stepping; scripts/runspice.py counts that line as a failure.

Cause: drain and source of each varactor on one net (see docs/notes/ctle-slicer-load.md and
docs/notes/vref-singular-thermal-node.md for the same trap elsewhere).

Fix: the varactor's source goes on a net of its own (f..), tied to the drain net through 100 ohm
({rscale}); the capacitance is unchanged and the warnings went away at tt, ss and ff.

Seen 2: at ff with the clock held low the operating point failed outright (gmin and source stepping
both failed, NaN on every node, "trouble with node clk"); the first NaN was on the middle node of
a NAND2 stack of the trim decode. It failed with one varactor of one fin and passed with none.

Cause: with t_i = 0 and the sign bit 0, the node between the two NAND2 NMOS is held by nothing but
leakage; with the varactors present the homotopy went through a point where that node diverged.

Fix: the decode has no stacked node: y = t_i AND sign is a pass gate from t_i (gated by the sign
and its complement) with an NMOS clearing y when the side is not selected, so every decode net is
driven at every code. Operating points at tt, ss and ff then converge with the clock low (gmin
stepping, no warning).

Seen 3: `.ic v(q)=0 v(qb)=vdd` in a bench brought a singular-matrix warning on the SR latch's
internal node; the benches leave the SR latch to its first decision instead (benches/slicer_tran.sp
counts only from the third cycle), and benches/slicer_trip.sp starts each trial with `uic`.

Seen 4: benches/slicer_trip.sp at ff printed "singular matrix: check nodes xs.yn4 and vt5#branch" once,
from the one `op` it ran to read the supply voltage (the direct Newton step; gmin stepping then
converged).

Fix: the bench reads the supply through `.csparam vsupply={vdd}` and solves no operating point at
all (each trial is `tran ... uic`); it then ran clean at ff. A deck that solves the slicer's operating
point can use `.option noopiter` (as docs/notes/vref-singular-thermal-node.md does) to skip the
direct step.

