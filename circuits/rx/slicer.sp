* slicer: StrongARM latch with output SR latch and a signed offset trim t5:t0 (one of the two receive slicers)
*
* Ports (order of docs/blocks.md):
*   inp inn  (in)  differential input from the CTLE outputs; q decides v(inp) - v(inn) against the trip point.
*                  Common mode 0.35 to 0.6 V (NMOS input pair). Gates only: no DC current.
*   clk      (in)  CMOS clock, 0 to vdd, from the strobe delay line. Rising edge: sample and decide;
*                  clk high: evaluate; clk low: reset (precharge). One decision a clock period.
*   q qb     (out) CMOS decision from the SR latch: q = 1 when v(inp) - v(inn) was above the trip point at
*                  the last rising clk edge. Each changes about 45 ps (5 mV input, tt) after the edge and then
*                  holds through the reset phase until the next decision: valid for a full period.
*   t0..t5   (in)  trim code, static rail levels (register outputs). t5 is the sign (1 = positive), t4:t0 the
*                  magnitude in binary (t0 the LSB). Signed code s = +m when t5 = 1, -m when t5 = 0; m = 0 gives
*                  zero shift with either sign. The trip point moves up (inp must exceed inn by more) as s
*                  rises, monotonically from s = -31 to +31.
*   vdd vss        core rails.
*
* Topology:
*   StrongARM core: Ntail (clk) under the input pair Nin_p/Nin_n (drains dp/dn), cross-coupled NMOS
*     Nlat_p/Nlat_n (sources on dp/dn, drains lp/ln) and PMOS Nplat_p/Nplat_n; Npre_lp/ln/dp/dn precharge
*     all four nodes to vdd while clk is low. inp above inn discharges dp first, so lp falls.
*   Buffers: one inverter on each of lp and ln (Nbufn/Nbufp; ap = NOT lp, an = NOT ln), so the latch nodes
*     carry equal loads whatever the SR latch holds (docs/notes/slicer-sr-memory.md).
*   SR latch: two NOR2 gates (Nnorp_* gives qb = NOR(ap, q); Nnorn_* gives q = NOR(an, qb)). In reset
*     ap = an = 0 and the pair holds the last decision.
*   Trim: binary-weighted NMOS varactors on dp (side p) and on dn (side n): Nvar_<side><bit>, gate on the
*     drain node, channel on a net e.. driven by an inverter (Ndrvn/Ndrvp, sized with the bit); e low puts
*     the varactor's inverted channel (about 44 aF a fin more than off) on that drain node, which then falls
*     later, so the threshold moves away from that side. Side p is selected when t5 = 1 (positive shift).
*     Decode per bit and side: y = t_i AND sign by a pass gate from t_i (Ntgn/Ntgp) with Nclr pulling y low
*     when the side is not selected; no decode net is ever left floating (docs/notes/slicer-op-convergence.md).
*     Nsgnn/Nsgnp make t5b. Each varactor's source is on a net of its own (f..) through Rvar to its drain net.
*     A capacitive trim: it draws no static current and leaves the input pair and the clock load unchanged.
*
* Sizing (reasons; figures are the benches' at tt unless named):
*   nin = 8 (slvt): slvt keeps the pair on at 0.35 V common mode; 8 fins with ntail = 12 (lvt) bring dp to
*     vdd/2 about 11 ps after the clock's mid point at cm 0.4 V, against 14 ps with nin 6, ntail 8; more fins
*     gave little (nin 10, ntail 16: 2.5 ps sooner) for more clock and input load.
*   nlat = 4, nplat = 3: regeneration of about 10 ps from dp to lp; 6/4 or 3/3 were no faster.
*   npre = 2 (lp, ln), npred = 4 (dp, dn): both nodes are back at vdd (within 1 mV) before the next edge
*     at 6.4 GHz with the largest trim load.
*   nbn = 2, nbp = 4: the buffer's rising output (PMOS) is on the decision path.
*   nsrn = 3, nsrp = 6: NOR2 with a two-PMOS stack; the output that rises waits for the other to fall.
*   nvar = 1: one fin is the smallest unit, about 2.2 mV at cm 0.45 V; 31 fins give +-54 mV.
*   ndrv = 1: a bit's drive inverter has as many fins as its varactor, so the net holds while dp falls
*     (with one-fin gates, code 16 shifted less than code 15: docs/notes/slicer-trim-unit.md).
*   nlog = 1: decode gates switch only when the code is written.
*
* Assumes: inp and inn driven by the CTLE outputs (about 0.9 kohm each; the benches use 1 kohm); clk a
*   CMOS edge of about 10 ps 20-80 % (the benches: 100 ohm source); q and qb each loaded by up to one
*   INVx1-sized inverter (nfin = 3 rvt) and its wire. The code is static while the slicer runs.
*
* Figures (schematic, no layout; benches named; trim code 0 unless said):
*   benches/slicer_trip.sp, tt, cm 0.45 V (trip point of v(inp) - v(inn), binary search to 0.0625 mV):
*     trip at s = -31, -16, 0, +16, +31: -54.34, -31.03, -0.03, +31.03, +54.34 mV; +0 (t5 = 1): +0.03 mV
*     steps between neighbouring codes 1.38 to 2.19 mV, none negative (monotonic); range +54.4 / -54.3 mV
*     memory: trip at code 0 after a cycle decided low / high: -0.03 / +0.03 mV (at the search resolution)
*     common mode: trip at code 0 is -0.03 mV at 0.35, 0.45 and 0.60 V; the trim scales with it:
*       cm 0.35 V: range +-38.5 mV, first step 1.56 mV; cm 0.60 V: range +-77.3 mV, first step 3.06 mV
*     (the systematic trip point is at the search resolution: the circuit is symmetric; offsets from
*     mismatch are the mismatch bench's, not run here)
*   the same bench at ss and ff (cm 0.45 V unless said): range +-48.9 mV ss, +-64.0 mV ff; steps 1.31 to
*     2.00 mV ss, 1.56 to 2.75 mV ff, all positive; trip at code 0 -0.03 mV (ss at cm 0.60: -0.16 mV);
*     cm 0.35 V: range +-35.5 mV ss, +-45.4 mV ff; cm 0.60 V: +-69 mV ss, +-91 mV ff, first step 2.88 mV
*     ss and 3.75 mV ff. Not met: +-40 mV at cm 0.35 V (tt and ss) and a step of at most 3 mV at cm 0.60 V
*     (tt 3.06, ff 3.75 mV); see docs/notes/slicer-trim-cm.md.
*   benches/slicer_tran.sp, 6.4 GHz, inputs alternating in sign every cycle, 16 decisions at +-10 and
*     +-5 mV and 8 at +-2 and +-1 mV at each common mode, all decided right at tt, ss and ff:
*                        clk-to-q (ps) at 10 / 5 / 2 / 1 mV     resolve (ps) at 10 / 5 / 1 mV   vdd current, energy
*     tt cm 0.40 V       43.1 / 45.0 / 47.7 / 49.7             26.4 / 28.2 / 32.5              38.9 uA, 4.25 fJ a decision
*     tt cm 0.55 V       40.0 / 42.0 / 44.6 / 46.6             23.3 / 25.0 / 28.9              41.4 uA, 4.53 fJ
*     ss cm 0.40 V       55.4 / 58.0 / 61.6 / 64.4             33.2 / 35.6 / 40.9              36.2 uA, 3.76 fJ
*     ss cm 0.55 V       52.5 / 55.1 / 58.7 / 61.5             30.2 / 32.4 / 36.7              38.7 uA, 4.02 fJ
*     ff cm 0.40 V       35.0 / 36.5 / 38.5 / 40.1             21.6 / 23.0 / 26.3              43.7 uA, 5.02 fJ
*     ff cm 0.55 V       32.1 / 33.6 / 35.6 / 37.1             18.7 / 20.0 / 23.0              46.5 uA, 5.34 fJ
*     clk-to-q: clk at vdd/2 to the later of q and qb at vdd/2; resolve: clk at vdd/2 to ap + an at vdd/2
*     (the latch decided and buffered). Each input amplitude halving adds about 2 ps (a regeneration time
*     constant near 3 ps at tt). At 5 mV, tt, the decision is buffered 28 ps into the 78 ps clock-high
*     half (50 ps of margin); ss 35.6 ps.
*     clock pin, large signal (charge in and out of the clock source / 2 vdd): 1.30 fF tt, 1.15 fF ss,
*     1.53 fF ff; kickback behind 1 kohm: common mode up to 16 mV (cm 0.40) and 23 mV (cm 0.55) at tt,
*     12 / 15 mV ss, 23 / 33 mV ff; differential up to 1.4 mV tt, 0.8 mV ss, 2.4 mV ff; the 1 mV
*     decisions were all right, so what is left of it at the next sampling edge is under 1 mV.
*   benches/slicer_cap.sp, small signal at 6.4 GHz (inputs at 0.45 V): inp (and inn) 0.17 fF in reset,
*     0.50 fF with the clock held high (tt); ss 0.16 / 0.42 fF; ff 0.18 / 0.61 fF.
*     clk 1.06 fF (reset) and 1.07 fF (high) tt; ss 0.91; ff 1.27 fF.
*   Trim at codes +-31 at 6.4 GHz (scratch transient, tt): dp and dn are back within 0.7 mV of vdd at each
*   sampling edge.
*   Operating point with the clock low converges at tt, ss and ff (gmin stepping); a direct Newton step can
*   still print "singular matrix" in a large deck: `.option noopiter` in the deck skips it.
*   Not run: mismatch (delvtrand on each transistor; names say role and side for that bench), the
*   temperature ends at tt process, supply steps and noise.
*
.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd vss
.param aj=7.29e-16 pj=27e-9
.param ntail=12 nin=8 nlat=4 nplat=3 npre=2 npred=4 nbn=2 nbp=4 nsrn=3 nsrp=6 nlog=1 nvar=1 ndrv=1
* StrongARM core
Ntail t clk vss vss nmos_lvt l=20n nfin={ntail} asej={ntail*aj} adej={ntail*aj} psej={(2*ntail+2)*pj} pdej={(2*ntail+2)*pj}
Nin_p dp inp t vss nmos_slvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Nin_n dn inn t vss nmos_slvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Nlat_p lp ln dp vss nmos_lvt l=20n nfin={nlat} asej={nlat*aj} adej={nlat*aj} psej={(2*nlat+2)*pj} pdej={(2*nlat+2)*pj}
Nlat_n ln lp dn vss nmos_lvt l=20n nfin={nlat} asej={nlat*aj} adej={nlat*aj} psej={(2*nlat+2)*pj} pdej={(2*nlat+2)*pj}
Nplat_p lp ln vdd vdd pmos_lvt l=20n nfin={nplat} asej={nplat*aj} adej={nplat*aj} psej={(2*nplat+2)*pj} pdej={(2*nplat+2)*pj}
Nplat_n ln lp vdd vdd pmos_lvt l=20n nfin={nplat} asej={nplat*aj} adej={nplat*aj} psej={(2*nplat+2)*pj} pdej={(2*nplat+2)*pj}
Npre_lp lp clk vdd vdd pmos_lvt l=20n nfin={npre} asej={npre*aj} adej={npre*aj} psej={(2*npre+2)*pj} pdej={(2*npre+2)*pj}
Npre_ln ln clk vdd vdd pmos_lvt l=20n nfin={npre} asej={npre*aj} adej={npre*aj} psej={(2*npre+2)*pj} pdej={(2*npre+2)*pj}
Npre_dp dp clk vdd vdd pmos_lvt l=20n nfin={npred} asej={npred*aj} adej={npred*aj} psej={(2*npred+2)*pj} pdej={(2*npred+2)*pj}
Npre_dn dn clk vdd vdd pmos_lvt l=20n nfin={npred} asej={npred*aj} adej={npred*aj} psej={(2*npred+2)*pj} pdej={(2*npred+2)*pj}
* buffers: equal, state-independent loads on lp and ln
Nbufn_p ap lp vss vss nmos_lvt l=20n nfin={nbn} asej={nbn*aj} adej={nbn*aj} psej={(2*nbn+2)*pj} pdej={(2*nbn+2)*pj}
Nbufp_p ap lp vdd vdd pmos_lvt l=20n nfin={nbp} asej={nbp*aj} adej={nbp*aj} psej={(2*nbp+2)*pj} pdej={(2*nbp+2)*pj}
Nbufn_n an ln vss vss nmos_lvt l=20n nfin={nbn} asej={nbn*aj} adej={nbn*aj} psej={(2*nbn+2)*pj} pdej={(2*nbn+2)*pj}
Nbufp_n an ln vdd vdd pmos_lvt l=20n nfin={nbp} asej={nbp*aj} adej={nbp*aj} psej={(2*nbp+2)*pj} pdej={(2*nbp+2)*pj}
* SR latch of two NOR2: ap high sets q, an high sets qb
Nnorp_nset qb ap vss vss nmos_lvt l=20n nfin={nsrn} asej={nsrn*aj} adej={nsrn*aj} psej={(2*nsrn+2)*pj} pdej={(2*nsrn+2)*pj}
Nnorp_nfb qb q vss vss nmos_lvt l=20n nfin={nsrn} asej={nsrn*aj} adej={nsrn*aj} psej={(2*nsrn+2)*pj} pdej={(2*nsrn+2)*pj}
Nnorp_pset sqb ap vdd vdd pmos_lvt l=20n nfin={nsrp} asej={nsrp*aj} adej={nsrp*aj} psej={(2*nsrp+2)*pj} pdej={(2*nsrp+2)*pj}
Nnorp_pfb qb q sqb vdd pmos_lvt l=20n nfin={nsrp} asej={nsrp*aj} adej={nsrp*aj} psej={(2*nsrp+2)*pj} pdej={(2*nsrp+2)*pj}
Nnorn_nset q an vss vss nmos_lvt l=20n nfin={nsrn} asej={nsrn*aj} adej={nsrn*aj} psej={(2*nsrn+2)*pj} pdej={(2*nsrn+2)*pj}
Nnorn_nfb q qb vss vss nmos_lvt l=20n nfin={nsrn} asej={nsrn*aj} adej={nsrn*aj} psej={(2*nsrn+2)*pj} pdej={(2*nsrn+2)*pj}
Nnorn_pset sq an vdd vdd pmos_lvt l=20n nfin={nsrp} asej={nsrp*aj} adej={nsrp*aj} psej={(2*nsrp+2)*pj} pdej={(2*nsrp+2)*pj}
Nnorn_pfb q qb sq vdd pmos_lvt l=20n nfin={nsrp} asej={nsrp*aj} adej={nsrp*aj} psej={(2*nsrp+2)*pj} pdej={(2*nsrp+2)*pj}
* trim: sign t5 picks the side, t4:t0 switch binary-weighted MOS varactors onto dp or dn
Nsgnn t5b t5 vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nsgnp t5b t5 vdd vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
* bit 0, side p: yp0 = t0 AND t5 (pass gate, pulled low otherwise); ep0 = NOT yp0; ep0 low = varactor on
Ntgn_p0 yp0 t5 t0 vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntgp_p0 yp0 t5b t0 vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nclr_p0 yp0 t5b vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_p0 ep0 yp0 vss vss nmos_lvt l=20n nfin={1*ndrv} asej={1*ndrv*aj} adej={1*ndrv*aj} psej={(2*1*ndrv+2)*pj} pdej={(2*1*ndrv+2)*pj}
Ndrvp_p0 ep0 yp0 vdd vdd pmos_lvt l=20n nfin={1*ndrv} asej={1*ndrv*aj} adej={1*ndrv*aj} psej={(2*1*ndrv+2)*pj} pdej={(2*1*ndrv+2)*pj}
Nvar_p0 ep0 dp fp0 vss nmos_lvt l=20n nfin={1*nvar} asej={1*nvar*aj} adej={1*nvar*aj} psej={(2*1*nvar+2)*pj} pdej={(2*1*nvar+2)*pj}
Rvar_p0 ep0 fp0 {100*rscale}
* bit 0, side n: yn0 = t0 AND t5b (pass gate, pulled low otherwise); en0 = NOT yn0; en0 low = varactor on
Ntgn_n0 yn0 t5b t0 vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntgp_n0 yn0 t5 t0 vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nclr_n0 yn0 t5 vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_n0 en0 yn0 vss vss nmos_lvt l=20n nfin={1*ndrv} asej={1*ndrv*aj} adej={1*ndrv*aj} psej={(2*1*ndrv+2)*pj} pdej={(2*1*ndrv+2)*pj}
Ndrvp_n0 en0 yn0 vdd vdd pmos_lvt l=20n nfin={1*ndrv} asej={1*ndrv*aj} adej={1*ndrv*aj} psej={(2*1*ndrv+2)*pj} pdej={(2*1*ndrv+2)*pj}
Nvar_n0 en0 dn fn0 vss nmos_lvt l=20n nfin={1*nvar} asej={1*nvar*aj} adej={1*nvar*aj} psej={(2*1*nvar+2)*pj} pdej={(2*1*nvar+2)*pj}
Rvar_n0 en0 fn0 {100*rscale}
* bit 1, side p: yp1 = t1 AND t5 (pass gate, pulled low otherwise); ep1 = NOT yp1; ep1 low = varactor on
Ntgn_p1 yp1 t5 t1 vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntgp_p1 yp1 t5b t1 vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nclr_p1 yp1 t5b vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_p1 ep1 yp1 vss vss nmos_lvt l=20n nfin={2*ndrv} asej={2*ndrv*aj} adej={2*ndrv*aj} psej={(2*2*ndrv+2)*pj} pdej={(2*2*ndrv+2)*pj}
Ndrvp_p1 ep1 yp1 vdd vdd pmos_lvt l=20n nfin={2*ndrv} asej={2*ndrv*aj} adej={2*ndrv*aj} psej={(2*2*ndrv+2)*pj} pdej={(2*2*ndrv+2)*pj}
Nvar_p1 ep1 dp fp1 vss nmos_lvt l=20n nfin={2*nvar} asej={2*nvar*aj} adej={2*nvar*aj} psej={(2*2*nvar+2)*pj} pdej={(2*2*nvar+2)*pj}
Rvar_p1 ep1 fp1 {100*rscale}
* bit 1, side n: yn1 = t1 AND t5b (pass gate, pulled low otherwise); en1 = NOT yn1; en1 low = varactor on
Ntgn_n1 yn1 t5b t1 vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntgp_n1 yn1 t5 t1 vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nclr_n1 yn1 t5 vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_n1 en1 yn1 vss vss nmos_lvt l=20n nfin={2*ndrv} asej={2*ndrv*aj} adej={2*ndrv*aj} psej={(2*2*ndrv+2)*pj} pdej={(2*2*ndrv+2)*pj}
Ndrvp_n1 en1 yn1 vdd vdd pmos_lvt l=20n nfin={2*ndrv} asej={2*ndrv*aj} adej={2*ndrv*aj} psej={(2*2*ndrv+2)*pj} pdej={(2*2*ndrv+2)*pj}
Nvar_n1 en1 dn fn1 vss nmos_lvt l=20n nfin={2*nvar} asej={2*nvar*aj} adej={2*nvar*aj} psej={(2*2*nvar+2)*pj} pdej={(2*2*nvar+2)*pj}
Rvar_n1 en1 fn1 {100*rscale}
* bit 2, side p: yp2 = t2 AND t5 (pass gate, pulled low otherwise); ep2 = NOT yp2; ep2 low = varactor on
Ntgn_p2 yp2 t5 t2 vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntgp_p2 yp2 t5b t2 vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nclr_p2 yp2 t5b vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_p2 ep2 yp2 vss vss nmos_lvt l=20n nfin={4*ndrv} asej={4*ndrv*aj} adej={4*ndrv*aj} psej={(2*4*ndrv+2)*pj} pdej={(2*4*ndrv+2)*pj}
Ndrvp_p2 ep2 yp2 vdd vdd pmos_lvt l=20n nfin={4*ndrv} asej={4*ndrv*aj} adej={4*ndrv*aj} psej={(2*4*ndrv+2)*pj} pdej={(2*4*ndrv+2)*pj}
Nvar_p2 ep2 dp fp2 vss nmos_lvt l=20n nfin={4*nvar} asej={4*nvar*aj} adej={4*nvar*aj} psej={(2*4*nvar+2)*pj} pdej={(2*4*nvar+2)*pj}
Rvar_p2 ep2 fp2 {100*rscale}
* bit 2, side n: yn2 = t2 AND t5b (pass gate, pulled low otherwise); en2 = NOT yn2; en2 low = varactor on
Ntgn_n2 yn2 t5b t2 vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntgp_n2 yn2 t5 t2 vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nclr_n2 yn2 t5 vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_n2 en2 yn2 vss vss nmos_lvt l=20n nfin={4*ndrv} asej={4*ndrv*aj} adej={4*ndrv*aj} psej={(2*4*ndrv+2)*pj} pdej={(2*4*ndrv+2)*pj}
Ndrvp_n2 en2 yn2 vdd vdd pmos_lvt l=20n nfin={4*ndrv} asej={4*ndrv*aj} adej={4*ndrv*aj} psej={(2*4*ndrv+2)*pj} pdej={(2*4*ndrv+2)*pj}
Nvar_n2 en2 dn fn2 vss nmos_lvt l=20n nfin={4*nvar} asej={4*nvar*aj} adej={4*nvar*aj} psej={(2*4*nvar+2)*pj} pdej={(2*4*nvar+2)*pj}
Rvar_n2 en2 fn2 {100*rscale}
* bit 3, side p: yp3 = t3 AND t5 (pass gate, pulled low otherwise); ep3 = NOT yp3; ep3 low = varactor on
Ntgn_p3 yp3 t5 t3 vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntgp_p3 yp3 t5b t3 vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nclr_p3 yp3 t5b vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_p3 ep3 yp3 vss vss nmos_lvt l=20n nfin={8*ndrv} asej={8*ndrv*aj} adej={8*ndrv*aj} psej={(2*8*ndrv+2)*pj} pdej={(2*8*ndrv+2)*pj}
Ndrvp_p3 ep3 yp3 vdd vdd pmos_lvt l=20n nfin={8*ndrv} asej={8*ndrv*aj} adej={8*ndrv*aj} psej={(2*8*ndrv+2)*pj} pdej={(2*8*ndrv+2)*pj}
Nvar_p3 ep3 dp fp3 vss nmos_lvt l=20n nfin={8*nvar} asej={8*nvar*aj} adej={8*nvar*aj} psej={(2*8*nvar+2)*pj} pdej={(2*8*nvar+2)*pj}
Rvar_p3 ep3 fp3 {100*rscale}
* bit 3, side n: yn3 = t3 AND t5b (pass gate, pulled low otherwise); en3 = NOT yn3; en3 low = varactor on
Ntgn_n3 yn3 t5b t3 vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntgp_n3 yn3 t5 t3 vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nclr_n3 yn3 t5 vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_n3 en3 yn3 vss vss nmos_lvt l=20n nfin={8*ndrv} asej={8*ndrv*aj} adej={8*ndrv*aj} psej={(2*8*ndrv+2)*pj} pdej={(2*8*ndrv+2)*pj}
Ndrvp_n3 en3 yn3 vdd vdd pmos_lvt l=20n nfin={8*ndrv} asej={8*ndrv*aj} adej={8*ndrv*aj} psej={(2*8*ndrv+2)*pj} pdej={(2*8*ndrv+2)*pj}
Nvar_n3 en3 dn fn3 vss nmos_lvt l=20n nfin={8*nvar} asej={8*nvar*aj} adej={8*nvar*aj} psej={(2*8*nvar+2)*pj} pdej={(2*8*nvar+2)*pj}
Rvar_n3 en3 fn3 {100*rscale}
* bit 4, side p: yp4 = t4 AND t5 (pass gate, pulled low otherwise); ep4 = NOT yp4; ep4 low = varactor on
Ntgn_p4 yp4 t5 t4 vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntgp_p4 yp4 t5b t4 vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nclr_p4 yp4 t5b vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_p4 ep4 yp4 vss vss nmos_lvt l=20n nfin={16*ndrv} asej={16*ndrv*aj} adej={16*ndrv*aj} psej={(2*16*ndrv+2)*pj} pdej={(2*16*ndrv+2)*pj}
Ndrvp_p4 ep4 yp4 vdd vdd pmos_lvt l=20n nfin={16*ndrv} asej={16*ndrv*aj} adej={16*ndrv*aj} psej={(2*16*ndrv+2)*pj} pdej={(2*16*ndrv+2)*pj}
Nvar_p4 ep4 dp fp4 vss nmos_lvt l=20n nfin={16*nvar} asej={16*nvar*aj} adej={16*nvar*aj} psej={(2*16*nvar+2)*pj} pdej={(2*16*nvar+2)*pj}
Rvar_p4 ep4 fp4 {100*rscale}
* bit 4, side n: yn4 = t4 AND t5b (pass gate, pulled low otherwise); en4 = NOT yn4; en4 low = varactor on
Ntgn_n4 yn4 t5b t4 vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntgp_n4 yn4 t5 t4 vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nclr_n4 yn4 t5 vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_n4 en4 yn4 vss vss nmos_lvt l=20n nfin={16*ndrv} asej={16*ndrv*aj} adej={16*ndrv*aj} psej={(2*16*ndrv+2)*pj} pdej={(2*16*ndrv+2)*pj}
Ndrvp_n4 en4 yn4 vdd vdd pmos_lvt l=20n nfin={16*ndrv} asej={16*ndrv*aj} adej={16*ndrv*aj} psej={(2*16*ndrv+2)*pj} pdej={(2*16*ndrv+2)*pj}
Nvar_n4 en4 dn fn4 vss nmos_lvt l=20n nfin={16*nvar} asej={16*nvar*aj} adej={16*nvar*aj} psej={(2*16*nvar+2)*pj} pdej={(2*16*nvar+2)*pj}
Rvar_n4 en4 fn4 {100*rscale}
Cw_t t vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_lp lp vss {cwire}
Cw_ln ln vss {cwire}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_sq sq vss {cwire}
Cw_sqb sqb vss {cwire}
Cw_t5b t5b vss {cwire}
Cw_yp0 yp0 vss {cwire}
Cw_ep0 ep0 vss {cwire}
Cw_fp0 fp0 vss {cwire}
Cw_yn0 yn0 vss {cwire}
Cw_en0 en0 vss {cwire}
Cw_fn0 fn0 vss {cwire}
Cw_yp1 yp1 vss {cwire}
Cw_ep1 ep1 vss {cwire}
Cw_fp1 fp1 vss {cwire}
Cw_yn1 yn1 vss {cwire}
Cw_en1 en1 vss {cwire}
Cw_fn1 fn1 vss {cwire}
Cw_yp2 yp2 vss {cwire}
Cw_ep2 ep2 vss {cwire}
Cw_fp2 fp2 vss {cwire}
Cw_yn2 yn2 vss {cwire}
Cw_en2 en2 vss {cwire}
Cw_fn2 fn2 vss {cwire}
Cw_yp3 yp3 vss {cwire}
Cw_ep3 ep3 vss {cwire}
Cw_fp3 fp3 vss {cwire}
Cw_yn3 yn3 vss {cwire}
Cw_en3 en3 vss {cwire}
Cw_fn3 fn3 vss {cwire}
Cw_yp4 yp4 vss {cwire}
Cw_ep4 ep4 vss {cwire}
Cw_fp4 fp4 vss {cwire}
Cw_yn4 yn4 vss {cwire}
Cw_en4 en4 vss {cwire}
Cw_fn4 fn4 vss {cwire}
.ends slicer
