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
* Sizing: drivers Ne2/No2 four fins each, for one slicer clock pin (about 1 fF with its wire) with
*   edges near 10 ps; Ne1/No1 two fins (fan-out 2); No0 and the transmission gate one fin, light
*   enough for the one-fin dly_cell that drives a. Cross-coupled pair at half the strength of Ne1
*   and No1 in fins, and rvt, so that it aligns the crossings without holding a state.
* Assumes: a from a one-fin dly_cell (in dly_line the last switched cell, Xd18, with 2 + 2 fins of
*   capacitor on a); each output loaded by one slicer clock pin (circuits/rx/slicer.sp, about 1.1
*   to 1.3 fF).
* Input capacitance at a: No0's two fins of gate and, through the transmission gate, Ne1's four.
* Figures (schematic, benches/dly_sweep.sp at tt, ss and ff, all 32 codes, the real slicers as
*   loads): clk_e duty cycle and the crossing of clk_o falling against clk_e rising; see
*   circuits/rx/dly_line.sp.
.subckt dly_split a yt yc vdd vss
.param aj=7.29e-16 pj=27e-9
.param ntg=1 n0=1 n1=2 n2=4 nx=1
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
No2_p yc o1 vdd vdd pmos_lvt l=20n nfin={n2} asej={n2*aj} adej={n2*aj} psej={(2*n2+2)*pj} pdej={(2*n2+2)*pj}
Cw_e0 e0 vss {cwire}
Cw_o0 o0 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_yt yt vss {cwire}
Cw_yc yc vss {cwire}
.ends dly_split
