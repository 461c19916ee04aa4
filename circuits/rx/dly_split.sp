* dly_split: phase splitter at the end of the strobe delay line: yt follows a, yc is its complement
* Ports: a (in, CMOS, from the delay chain) yt (out, true copy of a) yc (out, inverse of a)
*        vdd vss (core rails). In dly_line, yt is clk_e and yc is clk_o.
* Topology: true path a -> always-on transmission gate (Ntg_n, Ntg_p) -> e0 -> inverter Ne1 -> e1
*   -> driver Ne2 -> yt; complement path a -> inverter No0 -> o0 -> inverter No1 -> o1 -> driver
*   No2 -> yc. The transmission gate stands in the true path for the complement path's extra
*   inversion, so that both paths have three stages of about equal delay. Weak cross-coupled
*   inverters (Nxe, Nxo: rvt, one fin) join e1 and o1, which are complements, and pull their
*   crossings together, so yt rising and yc falling (and the reverse) cross within a fraction of a
*   picosecond over the codes.
* What sets the even/odd skew here: yt rises on a's rising edge (transmission gate, Ne1's nmos,
*   Ne2's pmos) and yc on a's falling edge (No0's one-fin pmos, No1's nmos, No2's pmos). The two
*   rising edges' delays differ (the transmission gate passes a's edge sooner than the one-fin
*   inverter makes it), and that difference adds straight to clk_o rising minus clk_e rising.
*   With four pmos fins in No2 (the first netlist) yc rose 1.09 ps later after a's fall than yt
*   after a's rise at tt and 1.03 ps at ss (scratch bench: four one-fin dly_cells into this block,
*   the real slicers as loads); in benches/strobe_path.sp that gave 1.18 ps of the strobe path's
*   even/odd skew at tt, 1.25 at ss, 1.01 at ff (docs/notes/strobe-dqs-pair.md).
* Sizing: drivers Ne2 four fins and No2 four nmos fins, for one slicer clock pin (about 1 fF with
*   its wire) with edges near 10 ps; No2's pmos five fins (n2cp): it makes yc's rising edge, the
*   odd slicer's sampling edge, and the fifth fin gives back what No0's one-fin pmos loses against
*   the transmission gate. Pmos against pmos, so the correction follows the corner: the
*   rising-edge difference above is +0.42 / +0.14 ps (tt / ss) with five pmos fins, +1.09 / +1.03
*   with four, +0.84 / +0.67 with five on both of No2's devices. Tried and not taken (same
*   scratch bench, tt / ss): a two-fin cross-coupled pair, +0.25 / -0.20 ps but 3.4 ps more
*   delay, and the lane's operating point then failed (docs/notes/strobe-split-latch-op.md); a
*   one-fin dummy inverter's gates on e0, +0.16 / -0.32 ps and 1.7 ps more delay; a two-fin pmos
*   in No0, -3.4 ps at tt (too coarse a step); a two-fin transmission gate, +2.1 ps; three fins in
*   Ne1, +2.5 ps. Ne1/No1 two fins (fan-out 2); No0 and the transmission gate one fin, light
*   enough for the one-fin dly_cell that drives a. Cross-coupled pair at half the strength of Ne1
*   and No1 in fins, and rvt, so that it aligns the crossings without holding a state.
* Assumes: a from a one-fin dly_cell (in dly_line the last switched cell, Xd18, with 2 + 2 fins of
*   capacitor on a); each output loaded by one slicer clock pin (circuits/rx/slicer.sp, about 1.1
*   to 1.3 fF).
* Input capacitance at a: No0's two fins of gate and, through the transmission gate, Ne1's four.
* Figures (schematic): benches/strobe_path.sp at code 16, this block's share of the even/odd skew
*   (clk_e high time against a's, plus clk_o rising minus clk_e falling): +0.50 ps at tt, +0.34 ps
*   at ss, +0.42 ps at ff (four pmos fins in No2: +1.18, +1.25, +1.01); benches/dly_sweep.sp at
*   tt, ss and ff, all 32 codes, the real slicers as loads: clk_e duty cycle, the crossing of
*   clk_o falling against clk_e rising and the even/odd skew over the codes; see
*   circuits/rx/dly_line.sp.
.subckt dly_split a yt yc vdd vss
.param aj=7.29e-16 pj=27e-9
.param ntg=1 n0=1 n1=2 n2=4 n2cp=5 nx=1
Ntg_n e0 vdd a vss nmos_lvt l=20n nfin={ntg} asej={ntg*aj} adej={ntg*aj} psej={(2*ntg+2)*pj} pdej={(2*ntg+2)*pj}
Ntg_p e0 vss a vdd pmos_lvt l=20n nfin={ntg} asej={ntg*aj} adej={ntg*aj} psej={(2*ntg+2)*pj} pdej={(2*ntg+2)*pj}
No0_n o0 a vss vss nmos_lvt l=20n nfin={n0} asej={n0*aj} adej={n0*aj} psej={(2*n0+2)*pj} pdej={(2*n0+2)*pj}
No0_p o0 a vdd vdd pmos_lvt l=20n nfin={n0} asej={n0*aj} adej={n0*aj} psej={(2*n0+2)*pj} pdej={(2*n0+2)*pj}
Ne1_n e1 e0 vss vss nmos_lvt l=20n nfin={n1} asej={n1*aj} adej={n1*aj} psej={(2*n1+2)*pj} pdej={(2*n1+2)*pj}
Ne1_p e1 e0 vdd vdd pmos_lvt l=20n nfin={n1} asej={n1*aj} adej={n1*aj} psej={(2*n1+2)*pj} pdej={(2*n1+2)*pj}
No1_n o1 o0 vss vss nmos_lvt l=20n nfin={n1} asej={n1*aj} adej={n1*aj} psej={(2*n1+2)*pj} pdej={(2*n1+2)*pj}
No1_p o1 o0 vdd vdd pmos_lvt l=20n nfin={n1} asej={n1*aj} adej={n1*aj} psej={(2*n1+2)*pj} pdej={(2*n1+2)*pj}
Nxe_n o1 e1 vss vss nmos_rvt l=20n nfin={nx} asej={nx*aj} adej={nx*aj} psej={(2*nx+2)*pj} pdej={(2*nx+2)*pj}
Nxe_p o1 e1 vdd vdd pmos_rvt l=20n nfin={nx} asej={nx*aj} adej={nx*aj} psej={(2*nx+2)*pj} pdej={(2*nx+2)*pj}
Nxo_n e1 o1 vss vss nmos_rvt l=20n nfin={nx} asej={nx*aj} adej={nx*aj} psej={(2*nx+2)*pj} pdej={(2*nx+2)*pj}
Nxo_p e1 o1 vdd vdd pmos_rvt l=20n nfin={nx} asej={nx*aj} adej={nx*aj} psej={(2*nx+2)*pj} pdej={(2*nx+2)*pj}
Ne2_n yt e1 vss vss nmos_lvt l=20n nfin={n2} asej={n2*aj} adej={n2*aj} psej={(2*n2+2)*pj} pdej={(2*n2+2)*pj}
Ne2_p yt e1 vdd vdd pmos_lvt l=20n nfin={n2} asej={n2*aj} adej={n2*aj} psej={(2*n2+2)*pj} pdej={(2*n2+2)*pj}
No2_n yc o1 vss vss nmos_lvt l=20n nfin={n2} asej={n2*aj} adej={n2*aj} psej={(2*n2+2)*pj} pdej={(2*n2+2)*pj}
No2_p yc o1 vdd vdd pmos_lvt l=20n nfin={n2cp} asej={n2cp*aj} adej={n2cp*aj} psej={(2*n2cp+2)*pj} pdej={(2*n2cp+2)*pj}
Cw_e0 e0 vss {cwire}
Cw_o0 o0 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_yt yt vss {cwire}
Cw_yc yc vss {cwire}
.ends dly_split
