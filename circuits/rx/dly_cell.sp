* dly_cell: one inverting delay stage whose load, a pair of MOS capacitors, is switched in by s
* Ports: a (in, CMOS) y (out, CMOS, the inverse of a) s (in, static rail level: 1 = load on,
*        slower; 0 = load off) vdd vss (core rails)
* Topology: a minimum inverter (Ninv_n, Ninv_p) drives y. Two MOS capacitors hang on y: Ncap
*   (nmos_rvt, gate on y, channel on kn) and Npcap (pmos_rvt, gate on y, channel on kp). An inverter
*   on s (Nswn_n, Nswn_p) drives kn, and an inverter on kn (Nswp_n, Nswp_p) drives kp:
*     s = 1: kn = vss, kp = vdd. Ncap inverts while y is above its threshold and Npcap while y is
*            below vdd less its threshold, so both edges of y carry the inversion charge.
*     s = 0: kn = vdd, kp = vss. Neither capacitor can invert (Vgs <= 0 on both); only overlap
*            and fringe capacitance stay on y.
*   kn and kp are always driven to a rail (never floating), and the code line s sees only two
*   gates: no signal current flows in it.
*   Each capacitor's drain is on the switched node and its source is held at the drain's DC level
*   by a 1 Mohm bleed (Rbleed_n, Rbleed_p): with source and drain on one node the OSDI model's
*   first Newton step is singular (docs/notes/strobe-moscap-singular.md). The channel's charge
*   reaches the 20 nm channel from the drain, so the bleed does not change the capacitance.
* Sizing: Ninv one fin each: the weakest drive gives the most delay per fin of capacitor.
*   Ncap = Npcap = 5 fins, rvt: 3.0 to 3.2 ps of added delay per cell at tt, the same on both
*   edges, so 31 cells give a strobe range near 95 ps. Equal N and P capacitors because an NMOS
*   capacitor alone loads falling edges about twice as much as rising ones (the steps alternated
*   2.2 and 4.1 ps; docs/notes/strobe-cap-polarity.md). rvt rather than lvt: a little less
*   capacitance per fin (five fins give the range that lvt needs four for, with finer rounding) and
*   slightly less spread over the corners. MOS capacitors rather than ideal capacitors scaled by
*   {cscale}: their capacitance follows the corner's oxide (thicker at ss, thinner at ff) and so
*   tracks the inverter's drive; an ideal capacitor would add the 20 % passive spread to the
*   drive's spread. Nswn_n two fins, the rest one (Nswp_p two: kp charges Npcap's channel).
* Assumes: driven by another dly_cell (or an inverter of similar strength), loaded by one dly_cell
*   input; the added delay per cell depends on both.
* Input capacitance at a: two fins of gate, about 0.1 fF.
* Figures (schematic; benches/dly_sweep.sp, 31 of these in circuits/rx/dly_line.sp): added delay
*   per cell (neighbouring-code steps) 2.94 to 3.20 ps at tt, 3.33 to 3.88 ps at ss, 2.85 to
*   3.02 ps at ff; see circuits/rx/dly_line.sp for the line's figures.
.subckt dly_cell a y s vdd vss
.param aj=7.29e-16 pj=27e-9
.param ninv=1 ncap=5 pcap=5 nswn=2 nswp=1 nkpn=1 nkpp=2 rbleed=1e6
Ninv_n y a vss vss nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv_p y a vdd vdd pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ncap kn y knx vss nmos_rvt l=20n nfin={ncap} asej={ncap*aj} adej={ncap*aj} psej={(2*ncap+2)*pj} pdej={(2*ncap+2)*pj}
Rbleed_n kn knx {rbleed*rscale}
Npcap kp y kpx vdd pmos_rvt l=20n nfin={pcap} asej={pcap*aj} adej={pcap*aj} psej={(2*pcap+2)*pj} pdej={(2*pcap+2)*pj}
Rbleed_p kp kpx {rbleed*rscale}
Nswn_n kn s vss vss nmos_lvt l=20n nfin={nswn} asej={nswn*aj} adej={nswn*aj} psej={(2*nswn+2)*pj} pdej={(2*nswn+2)*pj}
Nswn_p kn s vdd vdd pmos_lvt l=20n nfin={nswp} asej={nswp*aj} adej={nswp*aj} psej={(2*nswp+2)*pj} pdej={(2*nswp+2)*pj}
Nswp_n kp kn vss vss nmos_lvt l=20n nfin={nkpn} asej={nkpn*aj} adej={nkpn*aj} psej={(2*nkpn+2)*pj} pdej={(2*nkpn+2)*pj}
Nswp_p kp kn vdd vdd pmos_lvt l=20n nfin={nkpp} asej={nkpp*aj} adej={nkpp*aj} psej={(2*nkpp+2)*pj} pdej={(2*nkpp+2)*pj}
Cw_y y vss {cwire}
Cw_kn kn vss {cwire}
Cw_knx knx vss {cwire}
Cw_kp kp vss {cwire}
Cw_kpx kpx vss {cwire}
.ends dly_cell
