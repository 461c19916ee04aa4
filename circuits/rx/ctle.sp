* ctle: pseudo-differential source-degenerated CTLE, far pad against vref, boost stepped by b1:b0
*
* Ports: inp  (in)  the far pad, 0.28 V to VDDQ at DC, about +-100 to 150 mV of eye around vref
*        inn  (in)  vref, DC (about 0.49 V at tt) from the reference DAC
*        outp outn (out) to both slicers' inp and inn; outp - outn follows inp - inn (outn is the
*                   drain of the inp device)
*        b0 b1 (in) boost code, static rail levels on vdd: code = 2*b1 + b0, 0 = least boost
*        vbn  (in)  tail gate from circuits/rx/bias.sp (gates only, no DC current)
*        vdd vss    core rails
*
* Topology (the family of Ahad's source-coupled stage, section 3.6, equations 3.13 to 3.15: one
* zero and one pole set by a tunable element; here the element is the degeneration):
*   Nin_p, Nin_n  nmos_slvt input pair, a tail each (Ntail_p, Ntail_n, nmos_lvt on vbn)
*   Rl_p, Rl_n    load resistors to vdd
*   between the sources: Rs0 (always there), three triode nmos_slvt segments Ndeg_a/b/c with their
*   gates on static CMOS levels (on = vdd), and Cs beside them. Each half sees Rs/2 and 2 Cs, so
*       DC gain  = gm Rl / (1 + gm Rs / 2),  zero = 1 / (2 pi Rs Cs),  pole = zero x (1 + gm Rs / 2)
*   and above the pole the gain returns to gm Rl; the output pole Rl Cout lies far above both.
*   Decode, thermometer: ta = NOR(b0,b1) (on at code 0), tb = NOT b1 (on at codes 0 and 1),
*   tc = NAND(b0,b1) (on at codes 0 to 2); code 3 leaves Rs0 alone. A binary-weighted pair of
*   segments gave uneven steps (docs/notes/ctle-boost-steps.md); the thermometer is monotonic
*   by construction and lets each step be sized alone.
*
* Sizing (tt estimates; the figures below are the bench's):
*   nin = 64 (slvt): 3.8 uA a fin at 0.24 mA, moderate inversion, gm about 3.5 mS (from the
*          bench's code-0 DC gain); slvt keeps Vgs near 0.26 V, so the sources sit at 0.23 V
*          and the lvt tails stay saturated.
*   ntail = 50 (lvt): 50 fins at vbn's 4.9 uA a fin (drain at 0.25 V) = 0.24 mA a side.
*   rl = 880 ohm: I Rl = 0.21 V, output common mode 0.49 V for the slicers' NMOS inputs;
*          gm Rl about 3.1 (9.8 dB) before degeneration.
*   rs0 = 1.2 kohm: 1 + gm Rs0 / 2 about 3.1 at code 3, DC gain near 0 dB.
*   cs = 85 fF: zero 1 / (2 pi Rs0 Cs) = 1.56 GHz at code 3 (the source nodes' own capacitance
*          adds to Cs), so the gain at 6.4 GHz is near its plateau and corner moves in Rs Cs
*          shift the boost less.
*   nda, ndb, ndc = 32, 6, 4: triode slvt at Vgs about 0.47 V, about 165 uS a fin at tt; Rs
*          falls from 1.2 kohm (code 3) to about 670 ohm (code 2), 400 ohm (code 1) and 130 ohm
*          (code 0), for roughly even steps in dB.
*   nlog = 1: the decode gates drive static gates only.
*   Constant-gm bias: gm follows 1/Rb, and Rl and Rs0 scale with Rb through rscale, so gm Rl and
*          gm Rs0 hold over the corners; the zero moves with rscale x cscale and the triode
*          segments with the process.
*
* Assumes: inp driven by the pad (its 200 fF and the 60 ohm ODT are the channel's); inn held by
*          the DAC's decap (1 pF in the benches); each output loaded by two slicer inputs.
*
* Figures (schematic, no layout), benches/ctle_ac.sp; load: the stand-in of two nmos_lvt nfin=4
* gates in inversion and cwire on each output (with the slicers in its place at tt and ss, the
* boosts move by under 0.01 dB):
*   code          0       1       2       3
*   tt  boost   0.20    2.42    4.58    7.66 dB  at 6.4 GHz over DC
*       DC gain 8.00    5.10    3.08    0.27 dB  peak 8.6 to 9.1 dB at 20 to 17 GHz
*   ss  boost   0.45    3.15    5.12    7.65 dB
*       DC gain 6.89    4.17    2.38    0.04 dB  peak at 16 to 13 GHz
*   ff  boost   0.07    1.47    3.31    6.36 dB
*       DC gain 8.34    5.36    3.28    0.36 dB  peak at 24 to 27 GHz
*   output common mode 0.487 V tt, 0.427 V ss, 0.521 V ff; current (vdd) 0.485 mA tt,
*   0.451 mA ss, 0.608 mA ff; input capacitance at 6.4 GHz: inp 2.4 to 2.5 fF over the codes,
*   inn 2.53 fF (tt; ss 2.35, ff 2.77); output pole (phase of the differential output impedance
*   at -45 degrees) 61 GHz tt, 55 GHz ss, 73 GHz ff.
*   benches/ctle_tran.sp (127 bits of PRBS7 at 12.8 Gb/s through 25 ohm into 2 pF, 7 dB down at
*   6.4 GHz): eye at the pad 213 mV, 0.84 UI; at outp - outn 469 mV, 0.84 UI at code 0 and
*   378 mV, 0.95 UI at code 3 (tt); ss 397 mV / 0.87 UI and 346 mV / 0.92 UI; ff 502 mV /
*   0.84 UI and 393 mV / 0.95 UI.
*   Large signal (DC sweep of inp at tt, not a committed bench): linear within about +-0.1 V
*   of vref; at code 0 the output reaches -0.38 V at inp = 0.28 V and +0.26 V at 0.7 V (the inp
*   device leaves saturation as its drain falls to 0.35 V); at code 3, -0.23 V and +0.15 V.
*   Not run: mismatch (the CTLE's own offset), temperature ends at tt process.
*
.subckt ctle inp inn outp outn b0 b1 vbn vdd vss
.param aj=7.29e-16 pj=27e-9
.param nin=64 ntail=50 nda=32 ndb=6 ndc=4 nlog=1
.param rl=880 rs0=1.2k cs=85f
* input pair: outn is the drain of the inp device, so outp - outn follows inp - inn
Nin_p outn inp sp vss nmos_slvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Nin_n outp inn sn vss nmos_slvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Ntail_p sp vbn vss vss nmos_lvt l=20n nfin={ntail} asej={ntail*aj} adej={ntail*aj} psej={(2*ntail+2)*pj} pdej={(2*ntail+2)*pj}
Ntail_n sn vbn vss vss nmos_lvt l=20n nfin={ntail} asej={ntail*aj} adej={ntail*aj} psej={(2*ntail+2)*pj} pdej={(2*ntail+2)*pj}
Rl_p vdd outn {rl*rscale}
Rl_n vdd outp {rl*rscale}
* degeneration between the sources: fixed Rs0, three triode segments (thermometer), Cs beside them
Rs0 sp sn {rs0*rscale}
Ndeg_a sp ta sn vss nmos_slvt l=20n nfin={nda} asej={nda*aj} adej={nda*aj} psej={(2*nda+2)*pj} pdej={(2*nda+2)*pj}
Ndeg_b sp tb sn vss nmos_slvt l=20n nfin={ndb} asej={ndb*aj} adej={ndb*aj} psej={(2*ndb+2)*pj} pdej={(2*ndb+2)*pj}
Ndeg_c sp tc sn vss nmos_slvt l=20n nfin={ndc} asej={ndc*aj} adej={ndc*aj} psej={(2*ndc+2)*pj} pdej={(2*ndc+2)*pj}
Cs sp sn {cs*cscale}
* code decode, static CMOS: ta = NOR(b0,b1) on at code 0 only; tb = NOT b1 on at codes 0-1;
* tc = NAND(b0,b1) on at codes 0-2
Npnor_a xnor b0 vdd vdd pmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Npnor_b ta b1 xnor vdd pmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nnnor_a ta b0 vss vss nmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nnnor_b ta b1 vss vss nmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Npinv_b tb b1 vdd vdd pmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nninv_b tb b1 vss vss nmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Npnand_a tc b0 vdd vdd pmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Npnand_b tc b1 vdd vdd pmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nnnand_a tc b0 xnand vss nmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nnnand_b xnand b1 vss vss nmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_ta ta vss {cwire}
Cw_tb tb vss {cwire}
Cw_tc tc vss {cwire}
Cw_xnor xnor vss {cwire}
Cw_xnand xnand vss {cwire}
.ends ctle
