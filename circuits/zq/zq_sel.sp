* zq_sel: the ZQ comparator's input selector: one of the two replica nodes onto the comparator's
*   inp, and mid onto its inn through a matching always-on switch, each output with a filter cap
*
* Ports: pu (in, the zq pad: the pull-up replica against the board's 240 ohm)
*        pd (in, zin: the pull-down replica against the second pull-up replica)
*        mid (in, VDDQ/2 from zq_div)
*        yp (out, to the comparator's inp: pu when sel = 0, pd when sel = 1)
*        yn (out, to the comparator's inn: mid, always)
*        sel (in, static for a calibration phase, CMOS on vdd: 0 = pull-up phase, 1 = pull-down)
*        vdd vss (core rails: the switches' gate drive; vss is the local ground of the wires and
*        of the filter caps, as it is the comparator's)
*
* Topology (8 devices, 2 capacitors):
*   Nsb_n/Nsb_p   inverter, selb = not sel
*   Ntgu_n/_p     transmission gate pu to yp, on when sel = 0 (NMOS gate selb, PMOS gate sel)
*   Ntgd_n/_p     transmission gate pd to yp, on when sel = 1 (NMOS gate sel, PMOS gate selb)
*   Ntgm_n/_p     transmission gate mid to yn, always on (NMOS gate vdd, PMOS gate vss): the same
*                 device as the selecting gates, so the comparator sees the same source impedance
*                 on both inputs
*   Cf_p, Cf_n    cf from yp and from yn to vss
* Why one comparator and a selector, not two comparators: the pull-down phase then compares zin
*   against mid through the very comparator (and mid) that set the pull-up code. If that
*   comparator's trip point is mid + Vos, the pull-up phase settles where
*   240/(Rpu + 240) = 1/2 + Vos/VDDQ and the pull-down phase where Rpd/(Rpu + Rpd) = 1/2 + Vos/VDDQ,
*   so Rpu = 240 (1/2 - x)/(1/2 + x), about 240 (1 - 4x), and Rpd = Rpu (1/2 + x)/(1/2 - x) =
*   240 ohm (x = Vos/VDDQ): the pull-down code carries none of the comparator's offset or of mid's
*   error, as long as the trip point is the same in both phases (benches/zq_trip.sp: within
*   0.08 mV of each other at every corner) and the legs are near linear about VDDQ/2; only the
*   pull-up code carries it. Two comparators would put the difference of two offsets into the
*   pull-down code. The selector costs 8 devices and two capacitors; a second slicer would be 85
*   devices and a second clock load.
* Why the always-on switch and the caps (docs/notes/zq-comparator-kickback.md): with the selecting
*   gate on inp alone and mid straight on inn, the slicer's clock-edge kickback (a few mV common
*   mode) reached inp through the switch's resistance and inn not at all, a differential error
*   during the decision: the trip point sat 6.29 mV above mid on the zq pad's path and 6.69 mV on
*   zin's (benches/zq_trip.sp with that selector, tt), more than a code step. With the matching
*   switch on inn and no caps: 0.24 mV and 0.51 mV (zin has no pad capacitance, so the kickback
*   still moves it). With cf = 20 fF on both outputs the kickback charge stays on two equal caps:
*   -0.007 mV and -0.033 mV (the same bench as committed, tt; Figures for ss and ff).
*
* Sizing:
*   ntg = 4 (slvt, NMOS and PMOS): the inputs sit at VDDQ/2 (0.33 to 0.37 V), where each half has
*     only 0.33 to 0.37 V of drive; slvt gives the lowest on-resistance there. The switches carry
*     no DC current (the comparator's inputs are gates), so their resistance sets only the filter's
*     time constant: on-resistance 1356 ohm at tt, 1960 ohm at ss, 980 ohm at ff (inputs at
*     VDDQ/2, benches/zq_ac.sp, 1 MHz), so with cf and the slicer's input a time constant of
*     28 ps tt, 48 ps ss, 16 ps ff, 25 of them or more before the decision that follows a code
*     change. Off, the unselected gate sees at most 0.25 V across it; its leakage into yp is part
*     of zq_sel_err in benches/zq_cmp.sp (at most 13 uV, ss).
*   ninv = 2 (lvt): drives four gates, static during a phase.
*   cf = 20 fF (times cscale): 40 times the comparator's input capacitance (0.5 fF with the clock
*     high, circuits/rx/slicer.sp), so its kickback charge moves yp and yn alike; the time constant
*     stays under a tenth of the 1.2 ns between a code change and the next decision.
*
* Assumes: pu, pd and mid are low-impedance nodes (the zq pad and zin: about 120 ohm; mid: 5 kohm
*   with 2 pF); yp and yn loaded by one slicer's inputs; sel static while the comparator runs.
*
* Figures (schematic, no layout; benches named; the zq parent's codes of each corner):
*   benches/zq_ac.sp: on-resistance of the selected switch and of the always-on one (the two agree
*     to 0.1 ohm): 1356 / 1960 / 980 ohm (tt / ss / ff)
*   benches/zq_cmp.sp, mode 0: inp and inn within 6.9 uV (tt), 13 uV (ss), 4.5 uV (ff) of the
*     selected node and of mid, 30 ps before each of the 128 read edges
*   benches/zq_trip.sp, the comparator's trip point against mid through this selector: zq pad path
*     -0.007 / -0.107 / +0.067 mV, zin path -0.033 / -0.103 / -0.006 mV (tt / ss / ff), at a ramp
*     step of 0.25 to 0.30 mV a cycle
*
.subckt zq_sel pu pd mid yp yn sel vdd vss
.param aj=7.29e-16 pj=27e-9
.param ninv=2 ntg=4 cf=20f
Nsb_n selb sel vss vss nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Nsb_p selb sel vdd vdd pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ntgu_n yp selb pu vss nmos_slvt l=20n nfin={ntg} asej={ntg*aj} adej={ntg*aj} psej={(2*ntg+2)*pj} pdej={(2*ntg+2)*pj}
Ntgu_p yp sel pu vdd pmos_slvt l=20n nfin={ntg} asej={ntg*aj} adej={ntg*aj} psej={(2*ntg+2)*pj} pdej={(2*ntg+2)*pj}
Ntgd_n yp sel pd vss nmos_slvt l=20n nfin={ntg} asej={ntg*aj} adej={ntg*aj} psej={(2*ntg+2)*pj} pdej={(2*ntg+2)*pj}
Ntgd_p yp selb pd vdd pmos_slvt l=20n nfin={ntg} asej={ntg*aj} adej={ntg*aj} psej={(2*ntg+2)*pj} pdej={(2*ntg+2)*pj}
Ntgm_n yn vdd mid vss nmos_slvt l=20n nfin={ntg} asej={ntg*aj} adej={ntg*aj} psej={(2*ntg+2)*pj} pdej={(2*ntg+2)*pj}
Ntgm_p yn vss mid vdd pmos_slvt l=20n nfin={ntg} asej={ntg*aj} adej={ntg*aj} psej={(2*ntg+2)*pj} pdej={(2*ntg+2)*pj}
Cf_p yp vss {cf*cscale}
Cf_n yn vss {cf*cscale}
Cw_selb selb vss {cwire}
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
.ends zq_sel
