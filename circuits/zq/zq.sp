* zq: ZQ calibration's analog half: replica driver legs, the VDDQ/2 reference and a slicer as the
*   comparator, deciding for the logic (zq_cal) against the board's 240 ohm resistor
*
* Ports: zqpad (inout, the zq pad; the board's 240 ohm to VSSQ, benches/parts/zq_res.sp, sits on it)
*        un0 un1 un2 un3 un4 (in, pull-up code, active-low as the driver takes it: un = 31 - u,
*                 un_i = 0 adds finger i; static rail levels from the code register)
*        w0 w1 w2 w3 w4 (in, pull-down code, active-high, static)
*        sel (in, phase select, static during a phase, CMOS on vdd: 0 = pull-up phase, the zq pad
*                 on the comparator; 1 = pull-down phase, the inner node zin)
*        cmp (out, the comparator's decision, CMOS on vdd: 1 when the selected node was above mid
*                 at the last rising clk edge; at its rail within 0.4 ns of that edge, the latch
*                 having resolved within 51 ps at worst, and held until the next edge)
*        clk (in, the comparator's clock from the logic, the 800 MHz word clock; rising edge:
*                 decide)
*        vdd vss (core: the comparator and the selector) vddq vssq (I/O: the legs and zq_div)
* Port changes from docs/blocks.md (zqpad codes... cmp_out clk ...): the codes are un0..un4 and
*   w0..w4 as the driver takes them, sel is added (one comparator serves both phases), and the
*   output is named cmp.
* Holds (leaf instances only; every net is a leaf's output, which carries {cwire} there):
*   xpu   drv_pu_leg, zqpad to VDDQ, data gate g at vssq (on), code un: the pull-up replica that
*         the board's 240 ohm pulls down
*   xpur  drv_pu_leg, zin to VDDQ, g at vssq, the same code un: the second pull-up replica
*   xpdr  drv_pd_leg, zin to VSSQ, g at vdd (on), code w: the pull-down replica, against xpur
*   xdiv  zq_div: mid = VDDQ/2
*   xsel  zq_sel: inp = zqpad (sel = 0) or zin (sel = 1), inn = mid, each through an equal switch
*   xcmp  slicer, trim t6..t0 held at vss (code 0, the middle of its two's complement range: one fin more
*         on dp than on dn, about +1 mV): q is cmp, qb (cmpb) unloaded
* Decision sense (cmp = 1 when the selected node is above mid):
*   pull-up phase (sel = 0): zqpad = VDDQ 240/(Rpu + 240); cmp = 1 means Rpu < 240 ohm, the leg
*     stronger than the board's resistor (u too high); cmp goes from 0 to 1 as u rises.
*   pull-down phase (sel = 1, u held at the pull-up result): zin = VDDQ Rpd/(Rpu + Rpd); cmp = 1
*     means Rpd > Rpu, the pull-down leg WEAKER than the pull-up replica (w too low); cmp goes from
*     1 to 0 as w rises.
*   Both replica nodes sit at VDDQ/2 at their crossing, as the driver's pad does in benches/
*   driver_ron.sp, so each leg is calibrated at the voltage its 40 ohm is specified at.
* Why one comparator and a selector: see circuits/zq/zq_sel.sp (the pull-down code then carries
*   none of the comparator's offset).
* Comparator common mode: VDDQ/2, 0.35 V at tt, 0.3325 V at ss, 0.3675 V at ff, at and below the
*   bottom of the slicer's stated range (0.35 to 0.6 V). The slicer's slvt pair still decides
*   there: benches/zq_cmp.sp decides every code of both phases on the side of the sign of
*   vsense - vmid at all three corners, down to the smallest inputs the codes give (0.40 mV at
*   ss), and the latch has resolved 51 ps after the edge at worst (ss); benches/zq_trip.sp puts
*   the trip point within 0.11 mV of mid (Figures).
* Current: each replica pair (xpu with the board's resistor, xpur with xpdr) draws about
*   VDDQ/480 near its crossing, both pairs at once: 2.97 mA from VDDQ at tt in all, with zq_div's
*   35 uA (benches/zq_ac.sp), whenever codes are applied. The legs' data gates are held on (no
*   enable in this block): the logic's idle state can park un at 31 (u = 0) and w at 0, the legs'
*   weakest codes.
* Devices: 105 transistors (18 in the three legs, 8 in zq_sel, 79 in the slicer); 34 resistors
*   (18 in the legs, 2 in zq_div, 14 in the slicer's trim) and 4 capacitors (2 in zq_div, 2 in
*   zq_sel), besides each leaf's {cwire}.
* Figures (schematic, no layout; benches named; the pull-down phase at U = the corner's pull-up
*   crossing; tt, ss and ff as in signoff/vepod.limits.toml):
*   benches/zq_cmp.sp, mode 0 (u = 0..31 then w = 0..31, two decisions a code at 800 MHz):
*                                 tt (U = 15)     ss (U = 24)     ff (U = 9)
*     pull-up: first u, cmp = 1      15              24              9
*       zq pad = mid at u            15.00           23.90           8.81
*       code step there              5.92 mV         3.84 mV         8.39 mV
*     pull-down: first w, cmp = 0    16              25              9
*       zin = mid at w               15.10           24.22           8.90
*       code step there              5.34 mV         3.57 mV         7.73 mV
*     decision changes (each phase)  1, 1            1, 1            1, 1
*     decisions against the sign of vsense - vmid: none, except tt's u = 15, where the zq pad
*       stood 9 uV from mid; smallest |vsense - vmid| otherwise 0.51 mV (tt, w = 15), 0.40 mV
*       (ss, u = 24), 0.78 mV (ss, w = 24), 1.56 mV (ff, u = 9), 0.80 mV (ff, w = 9); the two
*       decisions of every slot agree; cmp at a rail 0.4 ns after every edge
*     resolve (clk at vdd/2 to the latch's ap + an at vdd/2), largest of the 64 decisions of a
*       phase, at the codes beside the change: 44.1 / 38.9 ps tt, 51.3 / 49.2 ps ss, 27.5 /
*       29.0 ps ff (pull-up / pull-down phase), against 1.25 ns to the logic's next edge
*     settling: the selected node moves at most 0.7 uV between a slot's two decisions (1.2 ns
*       and 2.45 ns after the code changed); inp and inn within 13 uV of their nodes 30 ps
*       before each edge
*     the pull-up crossings are the driver's six-leg codes of docs/sweeps/zq_tt.csv, zq_ss.csv and
*       zq_ff.csv (tt 15, ss 24, ff 9): one leg there is 240.1, 239.5 and 238.0 ohm at VDDQ/2.
*       The first u with cmp = 1 and the first w with cmp = 0 are the codes that the logic's zq_cal
*       keeps (the leg at or below 240 ohm; the pull-down at or below the pull-up)
*   benches/zq_cmp.sp, mode 1 (the check): u = U and U - 1, w = W and W - 1, with (U, W) = tt
*     (15, 16), ss (24, 25), ff (9, 9): cmp = 1, 0 at u = U, U - 1 and 0, 1 at w = W, W - 1 at
*     each corner (the change lies between each code and its neighbour); with the board's
*     resistor open (zq_res open = 1, tt) cmp = 1 at u = 0 and at u = 31 (the zq pad at 0.700 V)
*   benches/zq_trip.sp, the comparator's trip point against mid in place (each path's node ramped
*     by +-4 mV over 32 cycles and back, 0.25 to 0.30 mV a cycle; mean of the two ramps' changes):
*     zq pad path -0.007 mV tt, -0.107 mV ss, +0.067 mV ff; zin path -0.033, -0.103, -0.006 mV;
*     the rising and falling ramps' changes within 0.03 mV of each other (no hysteresis to speak
*     of): the trip point is mid to within half the ramp's step at every corner
*   benches/zq_ac.sp (operating point at the codes of mode 1): 2.97 mA from VDDQ at tt, 2.81 mA
*     ss, 3.13 mA ff, zq_div's 35 / 28 / 46 uA included
*   VDDQ ripple (benches/zq_ac.sp): the replica nodes are fractions of VDDQ that depend on VDDQ a
*     little (the legs' devices are driven by it, the board's resistor is not), so a slow ripple
*     reaches inp - inn at 0.052 V/V (pull-up path) and 0.054 V/V (pull-down) at tt, 0.091 and
*     0.105 at ss, 0.033 and 0.034 at ff (1 MHz); the zq pad's RC (pad and package) raises the
*     pull-up path's to 0.23 V/V at 1 GHz (tt). 10 mV of VDDQ ripple below 100 MHz is thus 0.5 to
*     1 mV at the comparator (0.1 to 0.3 of a code step): calibrate with the bus quiet. mid itself
*     follows VDDQ/2 to 0.005 V/V (circuits/zq/zq_div.sp).
*   CPU: benches/zq_cmp.sp mode 0 took 78 s (tt), 81 s (ss), 81 s (ff) on one thread; mode 1 7 to
*     9 s.
*   Not run: mismatch (the slicer's offset from delvtrand, which the pull-up code carries and
*     the pull-down code does not, see circuits/zq/zq_sel.sp), temperature ends at tt process,
*     a VDDQ step during a decision, the logic (zq_cal) driving the codes.
*
.subckt zq zqpad un0 un1 un2 un3 un4 w0 w1 w2 w3 w4 sel cmp clk vdd vddq vss vssq
xpu zqpad vssq un0 un1 un2 un3 un4 vddq drv_pu_leg
xpur zin vssq un0 un1 un2 un3 un4 vddq drv_pu_leg
xpdr zin vdd w0 w1 w2 w3 w4 vssq drv_pd_leg
xdiv mid vddq vssq zq_div
xsel zqpad zin mid inp inn sel vdd vss zq_sel
xcmp inp inn clk cmp cmpb vss vss vss vss vss vss vss vdd vss slicer
.ends zq
