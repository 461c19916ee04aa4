* rx: the receive half of the DQ slice (the DRAM side of the lane).
* Ports: pad (in, the DQ pad), dqs (in, the DQS pad), q_e q_o (out, even and odd decisions, CMOS),
*        un0..un4 (in, pull-up ZQ code of the ODT legs, active-low: un_i = 0 adds finger i), c0..c5 (in, vref code), b0 b1 (in, CTLE boost
*        code), te0..te5 to0..to5 (in, even and odd slicer trim, t5 the sign), s0..s4 (in, strobe
*        delay code), vdd vss (core), vddq vssq (I/O rails of the receiving die)
* Holds: the DQ ODT (four drv_pu_leg held on: 4 x 240 = 60 ohm to VDDQ), the DQS ODT (four more),
*   vref_dac (resistor string on this die's VDDQ), bias (constant-gm, start-up), the CTLE (pad
*   against vref, boost b1:b0), two slicers on the CTLE output (even on clk_e, odd on clk_o, each
*   with its own trim), dqs_rx (DQS against vref) and dly_line (the strobe delay, code s).
* Why vref and the ODT share VDDQ: in POD the high level is VDDQ through the ODT, so when the byte's
*   switching moves this die's VDDQ, the high level, the low level (a divider of the same VDDQ) and
*   a vref taken from a string on the same VDDQ move together, and the slicers' threshold follows.
* Each slicer's trim shifts its own threshold, so one search (vref training) centres each slicer
*   in the eye and removes its offset in the same step.
* A parent: instances of leaf blocks and parents only. Every net here is a leaf's output, which
*   carries {cwire} in that leaf.
* ODT legs hold their data gate g at vssq (on).
.subckt rx pad dqs q_e q_o un0 un1 un2 un3 un4 c0 c1 c2 c3 c4 c5 b0 b1
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 s0 s1 s2 s3 s4 vdd vddq vss vssq
* DQ ODT: 60 ohm to VDDQ
xodt1 pad vssq un0 un1 un2 un3 un4 vddq drv_pu_leg
xodt2 pad vssq un0 un1 un2 un3 un4 vddq drv_pu_leg
xodt3 pad vssq un0 un1 un2 un3 un4 vddq drv_pu_leg
xodt4 pad vssq un0 un1 un2 un3 un4 vddq drv_pu_leg
* DQS ODT: 60 ohm to VDDQ
xodts1 dqs vssq un0 un1 un2 un3 un4 vddq drv_pu_leg
xodts2 dqs vssq un0 un1 un2 un3 un4 vddq drv_pu_leg
xodts3 dqs vssq un0 un1 un2 un3 un4 vddq drv_pu_leg
xodts4 dqs vssq un0 un1 un2 un3 un4 vddq drv_pu_leg
* reference, bias, equaliser
xvref vref c0 c1 c2 c3 c4 c5 vddq vssq vref_dac
xbias vbn vdd vss bias
xctle pad vref op on b0 b1 vbn vdd vss ctle
* slicers: even on clk_e, odd on clk_o
xsle op on clk_e q_e qb_e te0 te1 te2 te3 te4 te5 vdd vss slicer
xslo op on clk_o q_o qb_o to0 to1 to2 to3 to4 to5 vdd vss slicer
* strobe path
xdqs dqs vref dclk dclkb vbn vdd vss dqs_rx
xdly dclk clk_e clk_o s0 s1 s2 s3 s4 vdd vss dly_line
* dqs_rx's complement output carries one dly_cell (load off), as its true output does, so the
* receiver's two sides stay matched
xdum dclkb dumy vss vdd vdd vss dly_cell
.ends rx
