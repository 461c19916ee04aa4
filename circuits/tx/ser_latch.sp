* ser_latch: level-sensitive static latch that retimes one input of a serialiser 2:1 stage
* Ports: d (in, data) q (out, q = d while transparent) clk (in, transparent while clk is high,
*        holds while clk is low) vdd vss (core rails)
*        A latch meant to hold while its mux's clk is high takes the complement clock on its clk
*        pin.
* Topology: static C2MOS latch. An inverter makes the local complement ckb of clk. The input stage
*   is a clocked inverter (d -> x, on while clk high) with the clocked devices next to x; x drives
*   the output inverter (x -> q); a second clocked inverter (q -> x, on while clk low) is the
*   keeper, so the stored state is static and needs no minimum clock rate. q is non-inverted.
* Sizing (lvt, l=20n): the input clocked inverter nin=2 (stacks of 2, so its drive is about that of
*   a 1-fin inverter), enough to flip x (output inverter gate plus keeper drain, about 0.4 fF) in
*   well under a quarter of the 6.4 GHz period; the output inverter nout=2 drives one mux input
*   (two gates of nfin=2) plus wire; the keeper nfb=1 is the weakest device set, since it only holds
*   x and it is switched off while the input stage writes (no contention); the clock inverter nck=1
*   only drives the two clocked gates of nfin 1 and 2.
* Assumes: d from a static CMOS stage (a ser_mux2 output or the RTL's output through its source
*   impedance); q loads one ser_mux2 data input.
* Figures (benches/ser_latch_tran.sp, schematic; clk at 6.4 GHz, q into a ser_mux2 input; rise
*   and fall name the edge of d, for t_cq the edge of q):     tt       ss       ff
*     d to q, transparent (rise / fall)                     20.7/24.8 26.2/33.0 16.8/19.7 ps
*     clk rise to q (fall / rise)                           26.4/17.1 34.9/21.3 20.9/14.2 ps
*     setup to the closing clk edge (rise / fall)           20/12     24/15     17/10 ps
*     hold after the closing clk edge (fall / rise)         -14/-20   -19/-25   -11/-17 ps
*   The latch decides about 15 ps (tt) before its closing edge; inside ser8 it sets the phases
*   (docs/notes/ser-clock-phases.md).
.subckt ser_latch d q clk vdd vss
.param aj=7.29e-16 pj=27e-9
.param nck=1 nin=2 nout=2 nfb=1
* local clock complement
Nck_p ckb clk vdd vdd pmos_lvt l=20n nfin={nck} asej={nck*aj} adej={nck*aj} psej={(2*nck+2)*pj} pdej={(2*nck+2)*pj}
Nck_n ckb clk vss vss nmos_lvt l=20n nfin={nck} asej={nck*aj} adej={nck*aj} psej={(2*nck+2)*pj} pdej={(2*nck+2)*pj}
* input clocked inverter d -> x, on while clk is high
Nin_p pi d vdd vdd pmos_lvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Ninck_p x ckb pi vdd pmos_lvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Ninck_n x clk ni vss nmos_lvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Nin_n ni d vss vss nmos_lvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
* output inverter x -> q
Nout_p q x vdd vdd pmos_lvt l=20n nfin={nout} asej={nout*aj} adej={nout*aj} psej={(2*nout+2)*pj} pdej={(2*nout+2)*pj}
Nout_n q x vss vss nmos_lvt l=20n nfin={nout} asej={nout*aj} adej={nout*aj} psej={(2*nout+2)*pj} pdej={(2*nout+2)*pj}
* keeper: clocked inverter q -> x, on while clk is low
Nfb_p pf q vdd vdd pmos_lvt l=20n nfin={nfb} asej={nfb*aj} adej={nfb*aj} psej={(2*nfb+2)*pj} pdej={(2*nfb+2)*pj}
Nfbck_p x clk pf vdd pmos_lvt l=20n nfin={nfb} asej={nfb*aj} adej={nfb*aj} psej={(2*nfb+2)*pj} pdej={(2*nfb+2)*pj}
Nfbck_n x ckb nf vss nmos_lvt l=20n nfin={nfb} asej={nfb*aj} adej={nfb*aj} psej={(2*nfb+2)*pj} pdej={(2*nfb+2)*pj}
Nfb_n nf q vss vss nmos_lvt l=20n nfin={nfb} asej={nfb*aj} adej={nfb*aj} psej={(2*nfb+2)*pj} pdej={(2*nfb+2)*pj}
* wire load on every local net
Cw_ckb ckb vss {cwire}
Cw_pi pi vss {cwire}
Cw_ni ni vss {cwire}
Cw_x x vss {cwire}
Cw_q q vss {cwire}
Cw_pf pf vss {cwire}
Cw_nf nf vss {cwire}
.ends ser_latch
