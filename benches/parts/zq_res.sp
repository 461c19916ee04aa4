* zq_res: the board's 240 ohm ZQ calibration resistor to VSSQ, with the zq pin's pad and package
*   (a bench part, not IP)
*
* Ports: zq (the die's zq pad), vssq (the I/O ground the resistor returns to; the bench's VSSQ)
* Param: open (default 0): 1 leaves the resistor out (an open or missing ZQ resistor: the case in
*   which calibration cannot succeed; the pull-up phase then sees the pad at VDDQ at every code).
*   The resistor is then 1e12 ohm, not absent, so that the ball keeps a DC path for the operating
*   point. Any value above 0.5 counts as open.
* Holds: zq -- 200 fF pad and ESD to vssq -- 0.1 ohm + 0.75 nH -- ball: 0.475 pF to vssq, and the
*   240 ohm from the ball to vssq.
*   Pad: 200 fF, as the channel part's pads (benches/parts/channel.sp).
*   Package: the channel part's package (substrate route 0.6 nH / 0.375 pF with 0.1 ohm, then ball,
*   via and board pad 0.15 nH / 0.1 pF) lumped into one LC section of the same totals: the ZQ pin
*   carries DC, and the only use of the package here is to give the pad the right load while the
*   code steps and the comparator kicks back (a 19 ps path is short against the 1.2 ns between a
*   code change and the next decision).
*   Board trace: left out. The precision resistor sits at the ball; a few millimetres of trace add
*   tens of milliohms (0.01 % of 240 ohm) and a fraction of a picofarad, which the ball's 0.475 pF
*   already stands for.
* Not scaled: the resistor, the pad and the package are NOT scaled by {rscale} or {cscale}. The
*   240 ohm is the board's precision part (the reference the ZQ loop calibrates against), the same
*   at every corner; the on-die resistors of the legs and of zq_div keep the kit's 20 % spread.
* Figures: benches/zq_cmp.sp, mode 0 (schematic, no layout): the pad, after a code step, moves at
*   most 0.7 uV between 1.2 ns and 2.45 ns after it (ss; 0.4 uV tt, 0.1 uV ff): settled at the
*   first decision; with open = 1 (mode 1, tt) the pad sat at 0.700 V at u = 0 and u = 31.
.subckt zq_res zq vssq open=0
Cpad zq vssq 2e-13
Rpkg zq p1 0.1
Lpkg p1 ball 0.75n
Cball ball vssq 0.475p
Rzq ball vssq {open > 0.5 ? 1e12 : 240}
.ends zq_res
