* dly_cell: one inverting delay stage whose load, a pair of MOS capacitors, switched by code lines
* Ports: a (in, CMOS) y (out, CMOS, the inverse of a) s (in, code line, static rail level: vdd =
*        load on) sb (in, its complement: vss = load on) vdd vss (core rails)
*   Port change from `a y s vdd vss`: the cell no longer makes its own code levels. s and sb come
*   from the parent, which drives them once for each bit group (dly_line), so the four static code
*   inverters that every cell held are gone: 4 devices a cell instead of 8. The lane simulates
*   every device at every time point (BSIM-CMG through OSDI has no bypass), so a static device
*   costs as much as a switching one.
* Parameters (on the .subckt line, set by the instance): ninv (fins of the inverter, 1), ncap and
*   pcap (fins of the two capacitors, 5 each: one code step, about 3.2 ps at tt).
* Topology: an inverter (Ninv_n, Ninv_p) drives y. Two MOS capacitors hang on y: Ncap (nmos_rvt,
*   gate on y, channel on sb) and Npcap (pmos_rvt, gate on y, channel on s):
*     s = vdd, sb = vss: Ncap inverts while y is above its threshold and Npcap while y is below vdd
*            less its threshold, so both edges of y carry an inversion charge.
*     s = vss, sb = vdd: neither capacitor can invert (Vgs <= 0 on both); only overlap and fringe
*            capacitance stay on y.
*   The channel charge flows in s and sb at each edge of y, so the parent drives them from
*   inverters of its own (a register output behind a long wire would move the delay; see
*   docs/notes/strobe-code-lines.md). Each capacitor's drain is on its code line and its source is
*   held at the same level by a 1 Mohm bleed (Rbleed_n, Rbleed_p): with source and drain on one
*   node the OSDI model's first Newton step is singular (docs/notes/strobe-moscap-singular.md).
*   The channel's charge reaches the 20 nm channel from the drain, so the bleed does not change the
*   capacitance.
* Sizing: Ninv one fin: the weakest drive gives the most delay per fin of capacitor. Equal N and P
*   fins: an NMOS capacitor alone loads falling edges about twice as much as rising ones
*   (docs/notes/strobe-cap-polarity.md); the pair is still not exactly symmetric (the one-fin
*   pmos and nmos drive differ), so dly_line puts each bit's fins on an even number of cells whose
*   edges alternate. rvt rather than lvt capacitors: a little less capacitance per fin (finer
*   rounding) and slightly less spread over the corners. MOS capacitors rather than ideal ones
*   scaled by {cscale}: their capacitance follows the corner's oxide and so tracks the inverter's
*   drive. At most 10 + 10 fins on one cell (about 6.3 ps at tt): with 20 + 20 fins the output no
*   longer reached the rails within a half period at 6.4 GHz and the first strobe pulse was lost
*   (docs/notes/strobe-line-grouping.md).
* As a code-line inverter (dly_line's Xc, Xt, ninv = 8, one-fin capacitors): a drives y, and the
*   capacitors' channels go to the other code line of the same bit, so they sit at -vdd or +vdd of
*   gate bias (never at zero bias on a rail, which gave singular-matrix warnings) and draw nothing.
* Assumes: driven by another dly_cell (or an inverter of similar strength), loaded by one dly_cell
*   input or the phase splitter; s and sb driven by inverters of about 8 fins.
* Input capacitance at a: ninv fins of each gate, about 0.1 fF for ninv = 1.
* Figures (schematic; benches/dly_sweep.sp with 18 of these in circuits/rx/dly_line.sp): see the
*   line's header; one 10 + 10 fin cell adds about 6.4 ps at tt when its load is switched
*   on (s4's eight cells 52.2 ps, s3's four 25.7 ps).
.subckt dly_cell a y s sb vdd vss ninv=1 ncap=5 pcap=5
.param aj=7.29e-16 pj=27e-9 rbleed=1e6
Ninv_n y a vss vss nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv_p y a vdd vdd pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ncap sb y snx vss nmos_rvt l=20n nfin={ncap} asej={ncap*aj} adej={ncap*aj} psej={(2*ncap+2)*pj} pdej={(2*ncap+2)*pj}
Rbleed_n sb snx {rbleed*rscale}
Npcap s y spx vdd pmos_rvt l=20n nfin={pcap} asej={pcap*aj} adej={pcap*aj} psej={(2*pcap+2)*pj} pdej={(2*pcap+2)*pj}
Rbleed_p s spx {rbleed*rscale}
Cw_y y vss {cwire}
Cw_snx snx vss {cwire}
Cw_spx spx vss {cwire}
.ends dly_cell
