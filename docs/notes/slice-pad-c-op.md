# The pads' capacitance deck: its operating point (a short transient is not the DC point; gmin stepping fails now and then)

benches/slice_pad_c.sp measures the pad's admittance of the slice in read mode and of rx alone
(ODT off, ODT on) by an AC sweep, so it needs the DC operating point of a circuit that holds the
CTLE, the slicers and the strobe path. Runs by hand on 2026-12-22 from 08:30 to 08:56 UTC through
vepod/bench.py's run_text (the corner headers that scripts/runspice.py writes), transistor
schematic; ngspice-45, one thread.

## A short transient is not the DC point

Seen: with the operating point by a 50 ps transient (`optran 0 0 0 1p 50p 0`, as
benches/dq_slice_modes.sp takes it) the deck ran in 5.5 CPU s at tt against 39 s by gmin stepping
(three DUTs in one circuit), but C at 6.4 GHz came out 0.8 fF lower at each DUT (303.0 against
303.8 fF in read mode, 25.3 against 26.1 fF for rx with its ODT on), and with a 300 ps transient
the curve C(f) of rx with its ODT on changed its shape (flat at 25.2 to 25.3 fF, where the DC point
gives 24.4 rising to 26.1 fF).

Cause: the CTLE's degeneration nodes y_p and y_n reach their DC level only through Rby (50 kohm)
beside 2 Cs (240 fF): 12 ns. After 50 ps its output common mode sat at 0.69 V, not at its DC 0.58 V
(tt), and its input capacitance, Miller and source bootstrapping included, moved with it.

Fix: the deck takes the DC point by gmin stepping from the start (`.option noopiter`; without it
the direct Newton step printed "singular matrix" at a slicer's node at ss for the slice and at ff
for rx idle). Its cost was cut by one DUT a run instead of three in one circuit: gmin stepping took
about as many Newton iterations for one DUT as for three (1200 to 1500 at tt), each costing the
whole circuit: 29.5 CPU s for the three in one run at tt, 7.3 + 3.3 + 3.1 = 13.6 CPU s in three runs
(the same C within 0.001 fF).

## Gmin stepping fails at some corners and codes

Seen: at ss on the tx decks' codes (u = w = 24), rx idle and rx with its ODT on: dynamic and true
gmin stepping failed, then source stepping printed `singular matrix: check node
n.xr.xdly.xd11.npcap#t` (a delay cell's MOS capacitor). The same deck at ss on u = 15, w = 16 had
run clean. With a 10 Gohm shunt from every node to ground (`.option rshunt=1e10`) both ran clean
at ss, but at tt the same shunt gave "singular matrix" for the slice (`n.xs.xrx.xslo.nvar_n5#t`, a
trim varactor) and for rx with its ODT on, where no shunt had run clean.

Cause: the one that docs/notes/lane-op-singular.md gives for the lane: devices that carry no DC
current (MOS capacitors, the slicers' trim varactors) leave internal nodes whose pivots round to
zero or not as the ordering and the values fall; no one setting was clean everywhere there either.

Fix: the blocks bench (benches/blocks/blocks.py, pad_c_run) runs the deck as written first and, on a
failed or singular operating point only, again with each shunt of the lane's list in turn (10, 3,
1, 30, 100 and 0.3 Gohm); the first clean run is taken and its shunt printed
(slice_pad_c_<dut>_rshunt_ohm, 0 for none) and named in the figures' sources. A shunt moves no
figure: with 10 Gohm and without, C at 6.4 GHz agreed within 0.0002 fF (rx idle at tt and ff, the
slice at ff). A failed try costs its operating point again (at ss 37 CPU s in all, against 20 for
the runs taken).
