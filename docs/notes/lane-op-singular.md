# Lane: the operating point's singular matrix with the slicer's 7-bit trim

**Seen.** The clean-clone CI run of the wide trim (8 cores, empty HOME) stopped the lane at tt in
its operating point: `Warning: singular matrix: check node n.xrx.xslo.nvar_p0#t`, then gmin and
source stepping failed ("Transient op failed, timestep too small"), so no lane figure came out at
tt. The deck then held `.option rshunt=1e12`, added because the lane at ss had printed `singular
matrix: check node n.xrx.xslo.nvar_n6#t` (the note on the wide trim, "A third: a trim varactor's
thermal node in the lane at ss"); the lane at tt by hand had run through before that line was
added (18:29 UTC, same codes: vref 73, trims -3 and -3, strobe 17).

**Runs** (2026-12-21, 21:00 to 22:40 UTC, by hand, transistor schematic): copies of the lane decks
of the by-hand runs at tt, ss and ff (their codes), the transient stopped 100 ps in, the even and
odd trims replaced by six to ten pairs (-3/-3, 0/0, -64/+63, +63/-64, -1/+1, +21/-42, +10/+10,
-20/+5, +40/-1, -50/-50). Each row: the pairs whose operating point printed a singular-matrix
line or failed, of those run.

| deck's numerics | tt | ss | ff |
| --- | --- | --- | --- |
| no shunt | 1/6 | 3/6 | 2/6 |
| rshunt 1 Tohm (the deck as it was) | 2/6, -3/-3 failed outright | 0/6 | 3/6 |
| rshunt 10 Gohm | 4/10 | | |
| rshunt 3 Gohm | 1/6 | | |
| rshunt 1 Gohm | 1/6 | 1/6 | 0/6 |
| 1 Tohm and `.option sparse` | 2/6 | 0/6 | 3/6 |
| 1 Tohm, pivtol 1e-20, pivrel 1e-6 | 2/6 | 2/6 | 0/6 |
| `.option sparse`, no shunt | 1/6 | 3/6 | 2/6 |
| direct Newton first (no noopiter), 1 Tohm | 2/6 | | |
| `.nodeset` of both slicers' outputs, with and without 1 Tohm | 4/6, 1/6 | 1/6, 2/6 | 5/6, 2/6 |
| the varactors' 5th (thermal) terminal wired, 1 Tohm | 0/6 | 2/6 | 3/6 |
| the same, 1 Gohm / 10 Gohm | 3/10, 1/10 | 2/10, 2/10 | 3/10, 1/10 |
| `optran 0 0 0 100n 10u 0` | 8/8 failed (timestep too small) | | |
| `optran 0 0 0 1p 300p 0` (as the driver's transient benches) | 0/10, but not the DC point | | |

The nodes named are always internal nodes (#t, #di, #si) of devices that carry no DC current: the
slicers' trim varactors, the dummy delay cell's MOS capacitors (`xdum.npcap`), once a varactor
driver's pmos. No variant was clean at every pair and corner, and the pairs that failed differ
from variant to variant (tt: -3/-3 on 1 Tohm, -1/+1 on 1 Tohm and on 1 Gohm, +21/-42 with no shunt
and on 10 Gohm, +63/-64 on 10 Gohm, 0/0 on 3 Gohm).

The short operating point by transient ran clean, but it starts the run from where 300 ps of
transient from 0 V left the circuit, not from its DC point: at -3/-3, tt, vref 465.4 mV against
500.5 mV and the CTLE's outputs 0.696 and 0.700 V against 0.636 and 0.520 V on the plain operating
point; the lane reads its codes and its first bits against the DC point, so it was not kept.

**Cause** (read from the kit's model source and cards, not proved): the cards set rshs = rshd = 0,
so the model clamps each source and drain resistance at 1 mohm: 1000 S between a terminal and its
internal node. A MOS capacitor has no DC current, and where it is off (in the slicer that
evaluates at time 0, the gate at 0 V against a channel at VDD) its channel conductance is some
1e-18 S; eliminating such a node leaves a pivot of 1000 + g - 1000, which rounds to zero in double
precision, or not, as the ordering and the values fall. With shmod = 0 the unwired thermal terminal
is held by the model's `Temp(t) <+ 0` alone. Which device, and whether, turns on the trims and the
corner, which is why one code set ran and the next did not. The 7-bit trim put 254 varactors in
each slicer, against 30 with the 4-bit trim, and with them the chances.

**Fix.** The lane looks for its shunt before it runs (benches/lane/lane.py, probe_op): the deck is
written on each of lane.toml's op_shunts_ohm in turn (10, 3, 1, 30, 100 and 0.3 Gohm; 30, 100 and 0.3 Gohm were not run in these probes) and a copy of
it, stopped 100 ps in with no data written, is run; the first shunt whose probe ends with no
error, singular-matrix or step-collapse line is the run's. The full run then applies the same
strict reading of its log as before. The lane prints lane_rshunt_ohm and lane_op_probes. A probe
costs 10 to 30 CPU s; six that all fail stop the lane with each probe's lines. At 0.7 V the
shunts draw 0.07 to 2.3 nA a node, which moves no figure the lane prints.

**Not done.** The varactors' thermal terminal wired to its own node (the last rows) cleared the #t
cases but not the #di and #si ones, and would have changed the slicer and its blocks-bench decks
for a numerical reason; it was not kept. A varactor structure with a DC path through its channel
in both states, which would remove the cause, was not tried (it changes the trim's steps and needs
the slicer's trim figures again).

## Again: the planted DQ termination at ff, every shunt of six

**Seen.** The clean-clone CI run of 4ba863a (the trims through the trim's curve and the strobe's
tie; 2026-12-23, started 08:11 UTC) passed its spec check (36 of 36) but failed its fault check:
in the fault run of the DQ termination pasted twice (tests/faults/rx_dq_odt_pasted_twice.patch,
judged by model_eye_height) the lane at ff, on that run's codes (u, w 9, 9, boost 3, vref 77,
trims -6 and -6, strobe 11), found no clean operating point on any of the six shunts: each probe
printed `singular matrix` at internal nodes of the DRAM slice's slicers' trim varactors or its
dummy delay cell's MOS capacitor (xdram.xrx.xsle.nvar_p5#di, xdram.xrx.xslo.nvar_n6#t,
xdram.xrx.xdum.npcap#t), and the one on 30 Gohm failed outright. The fault's lanes at tt and ss
gave 41.7 and 44.6 % against the row's 20 %, but a run that gives no value is an error, not a
catch, so the fault was not caught.

**Runs** (by hand, 2026-12-23 09:25 UTC: that fault run's own probe deck, lane_op.sp, on the patched
circuits, the shunt line changed, ngspice as the bench runs it): 10 Gohm printed three
singular-matrix lines and 30 Gohm failed, as in CI; of eight other settings, 5 Gohm, 300 Gohm and
100 Mohm ran clean, and no shunt, 1 Tohm, 20 Gohm, 2 Gohm and 30 Mohm each printed one or two
lines.

**Fix.** lane.toml's op_shunts_ohm takes 5 Gohm, 300 Gohm and 100 Mohm after the six it held, in
that order (100 Mohm last: 7 nA a node at 0.7 V, the most of the list). A lane whose first six
probes are clean runs as before; nothing else in the bench changed. Checked by hand on a copy of
the sources with the fault's patch applied, `signoff run signoff/vepod.toml --only =spec
--items=model_eye_height -j 3 --seed 0` (the fault run's own command; 2026-12-23 09:27 to 09:48
UTC): the lane at ff ran on its seventh probe, 5 Gohm, 0 bit errors, and model_eye_height came
out 41.7 / 44.6 / 44.7 % at tt / ss / ff against the row's 20 %, so the fault's run fails the row
at every corner. The cause stands as read
above, and so does what would remove it (a varactor with a DC path in both states, not tried).
