# Lane: a singular-matrix warning at the operating point with the neighbours held low, boost 1

Seen (benches/lane/lane.py --patterns at tt, codes 15,16,1,74,-1,-1,19, tests/cases/model/
figures_tt.json; transistor schematic). The deck's transient ran to its end (bench_end = 1), but
its operating point's dynamic gmin stepping printed `Warning: singular matrix: check node
n.xrx.xdum.npcap#t` before it completed, and the lane bench counts that line as a failure
(exit 1), as scripts/runspice.py does; the worst-patterns report lists the case among its failed
runs. The same mode at boost 0 and 3 at tt, and at ss and ff, gave no warning.

Checked on scratch copies of the deck (lane.py's write_deck, the transient replaced by `op`, 15 s
each, not kept): at tt, codes 15,16,B,74,-1,-1,19, for B = 0, 1 and 3, the neighbours held low or
sending their own PRBS7 phases, DQ's stream either the worst-case patterns or 40 zeros then PRBS7:

| boost | neighbours low, patterns | low, PRBS7 | own phases, patterns | own phases, PRBS7 |
|---|---|---|---|---|
| 0 | none | none | none | none |
| 1 | n.xrx.xdum.npcap#t | n.xrx.xdum.npcap#t | none | none |
| 3 | none | none | none | none |

So it is not the patterns' stream: at boost 1 the neighbours' DC state alone (all low, as in the
model's worst case) moves the operating point onto the warning.

Cause: the trap of the note "Strobe path: MOS capacitors with source and drain on one node give a
singular first Newton step". xdum is rx's dummy delay cell on the DQS receiver's clkb
(circuits/rx/rx.sp), whose MOS capacitors leave BSIM-CMG's internal thermal node without a
conductance in a Newton step at some circuit states; that note already names this dummy among the
operating points that still warned after its fix. Which instance warns moves with the
circuit's state, here the package supplies' DC through the neighbours.

Not done: no change to the circuit, the check or the stimulus (the neighbours stay low, as the
model's worst case has them). The case stays a failed run in the generated report "Worst-case
patterns through the transistor lane" until the dummy cell's capacitors are fixed as that note's
code-line inverters' were.

Later (the bench's worst-case mode with the neighbours held high, at their terminations' level,
and 264-bit leads; make worst-patterns, 2026-12-21 from 08:30 UTC): boost 1 at tt gives the same
warning at the same node, so the neighbours' DC level does not move it off; the case stays a
failed run.
