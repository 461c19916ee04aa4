* rx: the receive half of the DQ slice (the DRAM side of the lane).
* Ports: pad (in, the DQ pad), dqs_t dqs_c (in, the strobe pair's pads, complementary), q_e q_o
*        (out, even and odd decisions, CMOS), un0..un4 (in, pull-up ZQ code of the ODT legs,
*        active-low: un_i = 0 adds finger i), c0..c6 (in, vref code), b0 b1 (in, CTLE boost code),
*        te0..te6 to0..to6 (in, even and odd slicer trim, two's complement, t6 the sign), s0..s4 (in, strobe delay
*        code), vdd vss (core), vddq vssq (I/O rails of the receiving die: vddq feeds vref_dac),
*        vddq_tdq (in, supply of the DQ pad's four ODT legs), vddq_tdqs (in, supply of the strobe
*        pair's eight ODT legs), odtn (in, the DQ and strobe terminations' enable, static,
*        active-low, rail levels: odtn = 0 holds the four DQ ODT legs on, 60 ohm to VDDQ, and the
*        strobe pair's eight, 60 ohm on each pad; odtn at VDDQ turns all twelve off)
* Port changes from docs/blocks.md (pad dqs q_e q_o ... vdd vddq vss vssq):
*   dqs became the pair dqs_t dqs_c (the specification's blocks page has the pair): dqs_rx reads
*   DQS_t against DQS_c, and vref no longer reaches it. Against vref, each mV of the single-ended
*   strobe's mid-level off vref became about 0.6 ps of even/odd skew, and a trained vref would have
*   moved the skew while both slicers share one strobe code (docs/notes/lane-ff-strobe-duty.md,
*   docs/notes/strobe-dqs-pair.md).
*   vddq_tdq and vddq_tdqs added: the termination legs' supplies, so that a bench can read the DQ
*   termination's and the strobe pair's termination's current apart from vref_dac's. In a chip
*   all three join VDDQ on the die (tie vddq_tdq and vddq_tdqs to vddq); the lane feeds each
*   from the receive die's VDDQ through an ammeter of its own.
*   odtn added, as the last port: the DQ termination's enable. It drives the data gate g of the
*   four DQ ODT legs directly (each leg's data switch is a PMOS from VDDQ, so g = 0 holds it on and
*   g at VDDQ holds it off; no device added; odtn reaches four 280-fin gates, 1120 fins, and
*   wants a static source from a register on the I/O rails). Where the pad only receives (the
*   lane's DRAM side), odtn = 0 keeps the former always-on 60 ohm. dq_slice joins this block and
*   tx on one pad: there a termination always on would load the slice's own driver with 60 ohm to
*   VDDQ while it transmits, so the slice turns it off (odtn at VDDQ) in write and idle. The
*   strobe pair's ODT legs take the same odtn: a slice that writes sends the strobe as well (its
*   byte's strobe transmitter drives those pads), and a termination left on would load that
*   transmitter with 60 ohm to VDDQ on each pad; in idle the strobe pads are off too. With g at
*   vssq (on in every mode) the controller's slice in the lane, whose receive half sits idle
*   while it writes, would have drawn 11.7 mA from VDDQ on a strobe pad held low, or left dqs_rx
*   at balance with both pads held at VDDQ (docs/notes/lane-slice-both-ends.md). odtn now reaches
*   twelve 280-fin gates, 3360 fins.
* Holds: the DQ ODT (four drv_pu_leg, on while odtn = 0: 4 x 240 = 60 ohm to VDDQ), the strobe
*   pair's ODT (four more on each of dqs_t and dqs_c, on while odtn = 0), vref_dac (resistor string on
*   this die's VDDQ), bias (constant-gm, start-up), the CTLE (pad against vref, boost b1:b0),
*   two slicers on the CTLE output (even on clk_e, odd on clk_o, each with its own trim), dqs_rx
*   (DQS_t against DQS_c) and dly_line (the strobe delay, code s).
* Why vref and the ODT share VDDQ: in POD the high level is VDDQ through the ODT, so when the byte's
*   switching moves this die's VDDQ, the high level, the low level (a divider of the same VDDQ) and
*   a vref taken from a string on the same VDDQ move together, and the slicers' threshold follows.
* Each slicer's trim shifts its own threshold, so one search (vref training) centres each slicer
*   in the eye and removes its offset in the same step.
* A parent: instances of leaf blocks and parents only. Every net here is a leaf's output, which
*   carries {cwire} in that leaf.
* The DQ ODT legs and the strobe pair's take their data gate g from odtn: one mode for the pads.
* Figures: the lane's (schematic; benches/lane/lane.py at tt, ss and ff on the codes the logic
*   found) are in the README, "Results", from the CI run of commit 41a9de3 (2026-12-21, started
*   09:10:18 UTC), whose netlist is this one (the 7-bit vref_dac, the CTLE's tails over their
*   source resistors, odtn): bit errors, this block's energy parts (the DQ termination, the strobe
*   pair's termination, the rx core) and the even/odd skew in the lane; the datasheet's "Energy
*   per bit" and "Strobe range and step" give them with the runs they name. The strobe path alone
*   on ideal rails (benches/strobe_path.sp through scripts/runspice.py by hand, 2026-12-21, 15:05
*   to 15:07 UTC, schematic): even/odd skew at the slicers' clock pins +0.32 ps tt, +0.33 ps ss,
*   +0.45 ps ff.
.subckt rx pad dqs_t dqs_c q_e q_o un0 un1 un2 un3 un4 c0 c1 c2 c3 c4 c5 c6 b0 b1
+ te0 te1 te2 te3 te4 te5 te6 to0 to1 to2 to3 to4 to5 to6 s0 s1 s2 s3 s4 vdd vddq vss vssq vddq_tdq vddq_tdqs
+ odtn
* DQ ODT: 60 ohm to VDDQ (its own supply port) while odtn = 0
xodt1 pad odtn un0 un1 un2 un3 un4 vddq_tdq drv_pu_leg
xodt2 pad odtn un0 un1 un2 un3 un4 vddq_tdq drv_pu_leg
xodt3 pad odtn un0 un1 un2 un3 un4 vddq_tdq drv_pu_leg
xodt4 pad odtn un0 un1 un2 un3 un4 vddq_tdq drv_pu_leg
* strobe pair's ODT: 60 ohm to VDDQ on each of dqs_t and dqs_c (their own supply port)
* while odtn = 0, as the DQ pad's
xodst1 dqs_t odtn un0 un1 un2 un3 un4 vddq_tdqs drv_pu_leg
xodst2 dqs_t odtn un0 un1 un2 un3 un4 vddq_tdqs drv_pu_leg
xodst3 dqs_t odtn un0 un1 un2 un3 un4 vddq_tdqs drv_pu_leg
xodst4 dqs_t odtn un0 un1 un2 un3 un4 vddq_tdqs drv_pu_leg
xodsc1 dqs_c odtn un0 un1 un2 un3 un4 vddq_tdqs drv_pu_leg
xodsc2 dqs_c odtn un0 un1 un2 un3 un4 vddq_tdqs drv_pu_leg
xodsc3 dqs_c odtn un0 un1 un2 un3 un4 vddq_tdqs drv_pu_leg
xodsc4 dqs_c odtn un0 un1 un2 un3 un4 vddq_tdqs drv_pu_leg
* reference, bias, equaliser
xvref vref c0 c1 c2 c3 c4 c5 c6 vddq vssq vref_dac
xbias vbn vdd vss bias
xctle pad vref op on b0 b1 vbn vdd vss ctle
* slicers: even on clk_e, odd on clk_o
xsle op on clk_e q_e qb_e te0 te1 te2 te3 te4 te5 te6 vdd vss slicer
xslo op on clk_o q_o qb_o to0 to1 to2 to3 to4 to5 to6 vdd vss slicer
* strobe path
xdqs dqs_t dqs_c dclk dclkb vbn vdd vss dqs_rx
xdly dclk clk_e clk_o s0 s1 s2 s3 s4 vdd vss dly_line
* dqs_rx's complement output carries one dly_cell (load off), as its true output does, so the
* receiver's two sides stay matched
xdum dclkb dumy vss vdd vdd vss dly_cell
.ends rx
