# Strobe path: MOS capacitors with source and drain on one node give a singular first Newton step

Seen: the delay cell's load is a MOS capacitor (gate on the stage output, channel on a switched
node). With its source and drain on the same node, ngspice printed `Warning: singular matrix:
check node n.<inst>.ncap#di` (or `#t`) at the operating point, then converged by gmin stepping.
scripts/runspice.py counts that line as a failure, rightly: the bench did not reach its operating
point by the ordinary route. The same warning came from a bench load made of nmos_lvt gates with
drain and source tied to vss, and from the slicer's draft varactors.

Cause: the BSIM-CMG OSDI model's internal drain, source and thermal nodes are left without a
conductance in the first Newton iteration when a device sits at exactly Vds = 0 with no current
path through it (a capacitor carries none at DC). Which instance is named changes with the circuit
state; it is not the device's operating point as such (each capacitor alone, at every gate and
channel level, reached its operating point cleanly).

Tried and not enough:
- a 10 ohm strap between source and drain: cleared the NMOS-only cell in an 8-cell chain, but the
  PMOS capacitors of the full line still gave the warning;
- `.option rshunt=1e12`: does not reach the model's internal nodes;
- `.nodeset` of every chain node to its logic level: more warnings (other devices then start at
  Vds = 0 exactly).

Fix, in two parts:
- circuit: each capacitor's drain is the switched node and its source is held at the drain's DC
  level through a 1 Mohm bleed resistor (Rbleed_n, Rbleed_p in circuits/rx/dly_cell.sp). The
  channel's charge reaches the 20 nm channel from the drain side, so the capacitance is unchanged
  (the line's range at tt moved from 115.8 to 116.0 ps with the 5+5-fin lvt cell). This cleared
  the quick runs (codes 0, 1, 2, 31 at tt, ss, ff), but the full 32-code sweep at tt still printed
  one warning (`n.xdl.xd07.npcap#di`, at code 16), so the bleed alone is not enough;
- benches: benches/dly_sweep.sp and benches/dqs_rx_tran.sp set `.option noopiter`, which skips the
  direct Newton step and goes straight to gmin stepping (the same remedy as
  docs/notes/vref-singular-thermal-node.md). The operating point that gmin stepping reaches is the
  one the runs reached before; the figures did not move.
For the bench's slicer clock-pin load, a stated load shaped as an inverter (drains joined on their
own node) replaced gates with drain and source tied to vss. The slicer's draft varactors (drain and
source on one node) give the same warning. Any block that uses MOS capacitors inherits this: the
deck that includes it (the lane, a signoff bench) needs `.option noopiter` too, or the warning
comes back there.

Seen again with the line of shared code lines (circuits/rx/dly_line.sp): dly_cells used as the
code-line inverters printed `singular matrix` during gmin stepping even with noopiter, each time
naming an inverter's capacitor (`n.xdl.xc1.npcap#di`, `n.xdl.xt1.ncap#t`, ...) whose channel sat
on a rail or on a port held by a source. Scratch decks of 32 operating points (one a code):
- the ten inverters alone, their one-fin capacitors at load off (channels on vss and vdd): 10, 27
  and 8 warnings at tt, ss and ff; with a 1 kohm bleed 12, 23 and 2; with 1 ohm 36 and 30 at tt
  and ss; with 4-fin capacitors 17, 1 and 7; at load on (channels on vdd and vss the other way):
  none;
- the whole sweep deck (`op` for `tran`), inverters at load on: 4, 1 and 7 warnings; with the
  inverters as in the fix below but a 100 ohm bleed in every cell: 6 (a switched cell) and 3
  (the dummy on dqs_rx's clkb) at tt and ff.

Fix: each code-line inverter's capacitors take their channel from the bit's other code line
(Xc's from st, Xt's from sb), so their gate-to-channel bias is always plus or minus vdd and their
channel is on a driven net of the block: one warning left in the 96 scratch operating points
(a switched cell's 2-fin capacitor, `n.xdl.xd18.npcap#t`, at one code at tt), and none in the
32-code transient sweeps of benches/dly_sweep.sp at tt, ss and ff.
