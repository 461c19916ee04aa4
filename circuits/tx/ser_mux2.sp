* ser_mux2: half-rate 2:1 selector of the serialiser
* Ports: d0 d1 (in, data) y (out) clk clkb (in, select clock and its complement: y follows d0 while
*        clk is high, d1 while clk is low) vdd vss (core rails)
* Topology: two clocked inverters share the node n (d0 -> n on while clk high, d1 -> n on while clk
*   low, clocked devices next to n), and an inverter n -> y restores the polarity and drives the
*   load.
*   No keeper: n is driven by one of the two stages at every instant except within a clock edge.
* Sizing (lvt, l=20n): clocked inverters nsel=2 (stacks of 2); the output inverter nout=2 drives
*   the next stage's latch input in the tree (two gates of nfin=2, about 0.25 fF, plus wire); the
*   last mux of ser8 overrides nsel and nout on its instance for the pre-driver load (see
*   circuits/tx/ser8.sp).
* Assumes: d0 and d1 from ser_latch outputs held while selected; clk and clkb complementary.
* Figures (benches/ser8_tran.sp, corner tt, schematic): the last mux of ser8 (nsel=3, nout=6) into
*   six pre-driver inputs gives c3 rise to y 25.6 ps, y 20-80 % rise 11.9 ps and 80-20 % fall
*   11.1 ps, all y edges of the run within 4.8 ps of each other on the UI grid (ss: 33.7 ps,
*   16.7 ps, 15.0 ps, 8.0 ps; ff: 20.9 ps, 9.6 ps, 9.2 ps, 3.3 ps). No bench of its
*   own: its delay sets the phase of the stage after it (docs/notes/ser-clock-phases.md).
.subckt ser_mux2 d0 d1 y clk clkb vdd vss
.param aj=7.29e-16 pj=27e-9
.param nsel=2 nout=2
* d0 -> n while clk is high
Ns0_p p0 d0 vdd vdd pmos_lvt l=20n nfin={nsel} asej={nsel*aj} adej={nsel*aj} psej={(2*nsel+2)*pj} pdej={(2*nsel+2)*pj}
Ns0ck_p n clkb p0 vdd pmos_lvt l=20n nfin={nsel} asej={nsel*aj} adej={nsel*aj} psej={(2*nsel+2)*pj} pdej={(2*nsel+2)*pj}
Ns0ck_n n clk m0 vss nmos_lvt l=20n nfin={nsel} asej={nsel*aj} adej={nsel*aj} psej={(2*nsel+2)*pj} pdej={(2*nsel+2)*pj}
Ns0_n m0 d0 vss vss nmos_lvt l=20n nfin={nsel} asej={nsel*aj} adej={nsel*aj} psej={(2*nsel+2)*pj} pdej={(2*nsel+2)*pj}
* d1 -> n while clk is low
Ns1_p p1 d1 vdd vdd pmos_lvt l=20n nfin={nsel} asej={nsel*aj} adej={nsel*aj} psej={(2*nsel+2)*pj} pdej={(2*nsel+2)*pj}
Ns1ck_p n clk p1 vdd pmos_lvt l=20n nfin={nsel} asej={nsel*aj} adej={nsel*aj} psej={(2*nsel+2)*pj} pdej={(2*nsel+2)*pj}
Ns1ck_n n clkb m1 vss nmos_lvt l=20n nfin={nsel} asej={nsel*aj} adej={nsel*aj} psej={(2*nsel+2)*pj} pdej={(2*nsel+2)*pj}
Ns1_n m1 d1 vss vss nmos_lvt l=20n nfin={nsel} asej={nsel*aj} adej={nsel*aj} psej={(2*nsel+2)*pj} pdej={(2*nsel+2)*pj}
* output inverter n -> y
Nout_p y n vdd vdd pmos_lvt l=20n nfin={nout} asej={nout*aj} adej={nout*aj} psej={(2*nout+2)*pj} pdej={(2*nout+2)*pj}
Nout_n y n vss vss nmos_lvt l=20n nfin={nout} asej={nout*aj} adej={nout*aj} psej={(2*nout+2)*pj} pdej={(2*nout+2)*pj}
* wire load on every local net
Cw_p0 p0 vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_n n vss {cwire}
Cw_y y vss {cwire}
.ends ser_mux2
