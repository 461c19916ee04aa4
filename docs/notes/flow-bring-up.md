# The logic's flow: first runs of vepod_ctrl through the stock OpenROAD flow on asap7

What was seen in the first four runs of the flow (flow/config.mk, flow/vepod_ctrl.sdc,
flow/post_cts.tcl through `make -C $FLOW_HOME`, by hand, 2026-12-20, in scratch folders outside
the project), what caused each miss, and what was changed. Figures are the flow's own (its
metrics files and logs: placement and global-route parasitic estimates, slow corner), not the
flow bench's timing of the final layout, except where said.

| run | started (UTC) | what differed | reached | figures |
|---|---|---|---|---|
| 1 | about 01:45 | the kit's adder map (stock), 45 % utilisation, density 0.60 | CTS (stopped) | after placement: setup WNS -494 ps, TNS -539 ns over about 2,300 endpoints |
| 2 | about 01:57 | no adder map | detailed routing, first two passes (stopped) | after placement WNS -37 ps; after global routing and its repair -25 ps; router's first pass 20 min on 4 threads, 10,427 violations |
| 3 | about 03:02 | port budgets (below), 35 %, density 0.50, 20 ps setup margin | detailed routing, first pass (stopped) | after placement +8 ps; after CTS and repair, -10.7 ps; after global routing and its repair -19.2 ps (TNS -1.5 ns); global routing with its repair 16 min, 2,571 CPU s |
| 4 | about 03:15 | as 3, 25 % and density 0.40, 2 threads | placement (stopped for want of cores) | none |

## 1. Every counter a ripple of half adders

Cause: the kit's platform maps every adder to its half- and full-adder cells before ABC sees the
logic (ADDER_MAP_FILE), so each increment of a 16- or 32-bit counter is a ripple of 16 or 32
half adders, about 45 ps a stage at the slow corner. The 32-bit mission-word counter took
1.7 ns, and the sequencer's 16-bit cycle counters sat at the head of paths that fan out to every
bit's training logic (-301 ps). Fix: ADDER_MAP_FILE left empty in flow/config.mk, so that Yosys
maps adders to generic gates and ABC optimises them for delay with the rest. Cells 27,786 to
32,025 at synthesis; WNS after placement -494 to -37 ps (runs 1 and 2).

## 2. The word clock's tree arrives 256 to 270 ps after the serialiser clock's

Cause: clk_i (about 3,400 registers) and clk2x_i (72, the gearboxes' output stage) are one timing
domain but each port gets its own tree; at the slow corner clk_i's latency was 327 to 419 ps and
clk2x_i's 101 to 128 ps after CTS (run 3). The reset's release, timed from clk_i's falling edge at
clk_i's mean arrival, must reach the clk2x_i registers before clk2x_i's next rising edge: the
recovery checks of gear16to8's output registers were the worst paths at every stage (-193 ps right
after CTS, -19 ps after repair). Fix: flow/post_cts.tcl balances the trees by hand before any
repair: BUFx4 buffers one at a time between the port clk2x_i and its tree until its mean arrival
at the registers is within half a buffer of clk_i's at the slow corner. Tried on run 3's placed
design (a session by hand: CTS as the flow runs it, then the balancing): 255.6 ps before, 9 buffers
of 31.4 ps each (the first 18.5 ps), -13.9 ps after.

## 3. Port budgets

The first SDC gave the outside 500 ps (40 %) of each clk_i input and the reset 200 ps after clk_i's
falling edge. The register bus's read path (address to the read-data register through the read
multiplexer of every register) missed by 15 ps after global routing. The budgets now stated in
the SDC's header: inputs 375 ps (30 %) and at least 40 ps; the reset 40 to 120 ps after the falling
edge (the outside's reset synchroniser's last register, about 90 ps clock-to-output at the slow
corner, and a short wire); outputs 500 ps before the next edge; tx_data_o 190 ps of clk2x_i's
625 ps.

## 4. The release run's flow

The flow bench in the sign-off's release run (a clean clone, 2026-12-20, the flow from 04:16 to
05:17 UTC on 8 threads, its first 25 minutes beside the other benches), with the balance of
section 2: the clock-tree step's repair ended at +0.7 ps of setup (margin 20 ps), the global
route's at +4.7 ps; the router's five passes left 9,976, 1,282, 793, 7 and 0 violations. Timed on
the routed, extracted layout (the bench, one corner at a time): setup +13.3 ps slow, +225.4 ps
fast; hold -10.9 ps slow and -11.0 ps fast, both on the gearboxes' crossing word_q (clk_i) to
data_q (clk2x_i). The balance was made on the clock-tree step's placement estimates, where
clk_i's mean arrival was about 370 ps at the slow corner; on the routed layout it is 292.9 ps and
clk2x_i's 375.7 ps (a timing session by hand on the run's final database and parasitics), so the
nine buffers overshoot by 83 ps and the crossing's capture comes late. The flow's own hold repair
(20 ps margin) saw the crossing on its global-route estimates and left it at +20 ps. Not fixed in
this run: the balance wants a target nearer the routed trees (for example one buffer fewer, or
the gap measured after global routing), or the crossing's hold left to a repair on the routed
layout. Stage times (wall s, CPU s): synthesis 181, 170; floorplan 69, 76; placement 492, 924;
clock trees with the balance and repair 300, 806; global routing with repair 565, 2,418; detailed
routing 1,762, 12,695; final report with extraction 193, 285; in all 3,608 s and 17,415 CPU s.

## 5. Cost

The detailed router's first pass took 20 minutes on 4 threads (76 CPU minutes, 9 to 10 GB of
memory) at both 45 % and 35 % utilisation in runs 2 and 3, and about 10 minutes on 8 threads in
the release run; the repair after global routing took 551 s in run 3, when the clock-tree step
ended with misses, and far less once the trees were balanced. A whole flow is about an hour and
17,400 CPU s. CI carries it once, for the flow bench, which the configuration lists first so
that it starts first; the layout fault (tests/faults/flow_router_one_pass.patch, which stops the
router after its passes 0 and 1) would carry it again (past 60 minutes in the release run, where the fault check's time-out stopped it), and is planted at a release
only. The flow bench takes every core of the machine (--cores).

## 6. Hold, attempt 2: the balance aimed ahead of the routed trees

Cause (section 4): the hand balance made the two trees' mean arrivals equal on the clock-tree
step's placement estimates, and the routed, extracted layout moved clk_i's tree 69 ps nearer to
clk2x_i's than those estimates had it, so clk2x_i's capture of the crossing word_q to data_q came
83 ps late and its hold missed by 11 ps. The crossings between the two clocks all run from clk_i
to clk2x_i (word_q to data_q, and the reset's release into the clk2x_i registers, which is timed
from clk_i's falling edge); none runs back. A clk2x_i tree somewhat ahead of clk_i's adds to the
crossing's hold and takes from the crossing's setup (625 ps less a two-input multiplexer) and from
the reset's recovery, which the flow's repair sees and fixes on its estimates.

Fix: flow/post_cts.tcl now stops adding buffers when the estimated gap is within half a buffer of
a target of 110 ps (clk2x_i ahead), which the 69 ps seen in section 4 should leave at about 40 ps
on the routed layout. Run by hand, `benches/flow/flow.py --run <scratch folder> --cores 8`,
2026-12-20 from 09:08 to 10:21 UTC on 8 cores (beside three blocks-bench figure runs and a lane
for part of the time), on this tree's rtl/ and flow/:

- the balance: 255.6 ps before, five buffers (18.5, then 31.4 ps each), 111.6 ps after, on the
  estimates (the first four buffers as in section 2, so the runs agree up to there);
- the clock-tree step's repair ended at -17.8 ps of setup on the reset's recovery into
  gear16to8's output registers (margin 20 ps, 42 endpoints short of it), hold +20.0 ps; after
  global routing and its repair setup +0.6 ps, hold +20.0 ps (both with the 20 ps margin);
- the router's six passes: 10,080, 1,255, 746, 24, 1 and 0 violations;
- timed by the bench on the routed, extracted layout: setup +5.3 ps slow (reg_addr_i through the
  register bus's read multiplexer to rdata_o[12]), +221.0 ps fast; hold +41.1 ps slow (zq_cmp_i
  to the ZQ comparator's register), +18.3 ps fast (the PRBS generator to gear16to8's word_q,
  inside clk_i); the crossing word_q to data_q is no longer among the worst;
- the mean arrivals at the slow corner on the routed layout (a timing session by hand on the
  run's final database and parasitics, the project's SDC, mean_clock_arrival): clk_i 292.9 ps,
  clk2x_i 249.8 ps, so clk2x_i 43.1 ps ahead, as aimed;
- 35,283 cells with a signal pin, 4,404.7 um^2 of them, core 11,804.4 um^2.

flow_hold_slow and flow_hold_fast are met in this run (attempt 2). The slow corner's setup slack
fell from +13.3 to +5.3 ps, on the register bus's read path, which no clock balance touches: the
placement moved with the five buffers. Stage times (wall, CPU s): synthesis 156 s, 161; floorplan
65 s, 74; placement 411 s, 904; clock trees with the balance and repair 298 s, 734; global
routing with repair 636 s, 2,652; detailed routing 2,397 s, 15,103 (slowed by the runs beside
it); fill, merge and final report 172 s, 238; about 71 minutes in all.
