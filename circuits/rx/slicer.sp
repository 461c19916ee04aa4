* slicer: StrongARM latch with output SR latch and a wide, linear offset trim t6:t0 (one of the two receive slicers)
*
* Ports (order of docs/blocks.md):
*   inp inn  (in)  differential input from the CTLE outputs; q decides v(inp) - v(inn) against the trip point.
*                  Common mode 0.35 to 0.6 V (NMOS input pair). Gates only: no DC current.
*   clk      (in)  CMOS clock, 0 to vdd, from the strobe delay line. Rising edge: sample and decide;
*                  clk high: evaluate; clk low: reset (precharge). One decision a clock period.
*   q qb     (out) CMOS decision from the SR latch: q = 1 when v(inp) - v(inn) was above the trip point at
*                  the last rising clk edge; each then holds through the reset phase until the next decision.
*   t0..t6   (in)  trim code, static rail levels (register outputs): a two's complement number s = -64..+63
*                  (t6 the sign, weight -64; t0 the LSB). The trip point rises with s, about (2 s + 1) x 1.0 mV
*                  at the CTLE's output common mode at tt (figures below); all pins low (s = 0) is the middle.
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
*   Trim: complementary binary-weighted NMOS varactors on dp and dn. Group i (2^i fins, i = 0..6) exists on
*     both nodes (Nvar_p<i> on dp, Nvar_n<i> on dn), gate on the drain node, channel on a net e.. driven by an
*     inverter (Ndrvn/Ndrvp, sized with the group); e low puts the varactor's inverted channel (about 44 aF
*     a fin more than off) on its node. Exactly one copy of each group is on: for i < 6 the copy on dp when
*     t_i = 1 and the copy on dn when t_i = 0; for group 6 (the sign, weight -64) the copy on dp when t6 = 0.
*     So dp carries s + 64 fins on and dn 63 - s: their sum is 127 fins whatever the code, and their
*     difference 2 s + 1. A node with more capacitance falls later, so the threshold moves away from that
*     side, up for dp. Decode per group: tb<i> = NOT t<i> (Ntbn/Ntbp); ep<i> and en<i> are the two
*     drivers' outputs, one from t<i> and one from tb<i>, so every decode net is driven at every code. Each
*     varactor's source is on a net of its own (f..) through Rvar to its e net.
*     Why complementary (docs/notes/slicer-wide-trim.md): the training measures both edges of each slicer's
*     eye with its trim at one vref code, so the trim must reach the eye's half height plus the slicers'
*     own offsets (about 110 + 60 mV at tt) and be linear over that span, since the trained code is the
*     midpoint of the two edge codes. With the load switched between the nodes the total stays constant,
*     so each step moves the threshold by the same amount: the former sign-magnitude trim (31 fins on one
*     node at a time) reached +-75 mV at this common mode with steps falling from 2.9 to 2.1 mV toward its
*     ends; this one reaches about +-122 mV in steps of about 1.9 mV at this common mode (tt), within a few
*     per cent of a line.
*     A capacitive trim: it draws no static current and leaves the input pair and the clock load unchanged.
*
* Sizing (reasons; figures are the benches' at tt unless named):
*   nin = 12 (slvt), ntail = 18 (lvt): slvt keeps the pair on at 0.35 V common mode. The trim's 127 fins
*     on each of dp and dn double those nodes' capacitance; with the former pair (nin 8, ntail 12) clock
*     to q at ss, 0.55 V, 5 mV went from 55.1 to 69.5 ps (and 83 ps at 0.40 V, past the 78 ps half
*     period), with nin 10, ntail 16 to 65.1 ps, with nin 12, ntail 18 to 62.4 ps (figures below); the
*     larger pair costs some trim reach (the pair's drains add to the nodes: +-131 mV at tt with nin 8,
*     +-128 with nin 10, +-122 with nin 12, at 0.58 V) and input capacitance (0.75 against 0.50 fF with
*     the clock high, tt).
*   nlat = 4, nplat = 3: regeneration of about 10 ps from dp to lp; 6/4 or 3/3 were no faster.
*   npre = 2 (lp, ln), npred = 6 (dp, dn): both nodes are back at vdd before the next edge at 6.4 GHz with
*     the trim's 127 fins on each node (the trip at code 0 is the same after a cycle decided low or
*     high: figures below).
*   nbn = 2, nbp = 4: the buffer's rising output (PMOS) is on the decision path.
*   nsrn = 3, nsrp = 6: NOR2 with a two-PMOS stack; the output that rises waits for the other to fall.
*   nvar = 1: one fin is the smallest unit; 127 fins a node (groups 1 .. 64) give 128 codes of about 2.0 mV
*     (two fins' difference a step). 63 fins a node (six bits) reached only +-106 mV in 3.3 mV steps at
*     this common mode, short of the eye's edges at tt; the 127 fins cost about 13 ps of clock-to-q at 5 mV
*     (33.6 to 46.8 ps at tt, 43.2 to 56.5 ps at ss, against the former trim at code 0; scratch runs of
*     this cell's core, docs/notes/slicer-wide-trim.md).
*   ndrv = 1: a group's drive inverter has as many fins as its varactor, so the net holds while dp falls
*     (with one-fin gates, code 16 shifted less than code 15 in the former trim: docs/notes/slicer-trim-unit.md).
*   tb<i>: nlog fins for groups 0 to 3, then 2, 4 and 8 for groups 4, 5 and 6 (a fin for every 8 of the
*     driver it drives): with one fin each, the group-6 decode had not settled 100 ps after a start from
*     0 V at ss (the trip benches' trials start so: benches/slicer_trim.sp), and the step from code -1
*     to 0 came out 0.1 mV against 1.4 to 1.6 mV either side (scratch runs of this cell,
*     docs/notes/slicer-wide-trim.md); the codes are static in use, so only a start needs it.
*
* Assumes: inp and inn driven by the CTLE outputs (about 0.9 kohm each; the benches use 1 kohm); clk a
*   CMOS edge of about 10 ps 20-80 % (the benches: 100 ohm source); q and qb each loaded by up to one
*   INVx1-sized inverter (nfin = 3 rvt) and its wire. The code is static while the slicer runs.
*
* Figures (schematic, no layout; by hand through scripts/runspice.py, 2026-12-21, 15:35 to 16:15 UTC,
* unless named; trim code 0 unless said):
*   benches/slicer_trip.sp (all 128 codes, cm 0.45 V; trip point of v(inp) - v(inn), 13 halvings of
*   +-256 mV, to 0.0625 mV):
*                 trip at s = -64 / -1 / 0 / +1 / +63 (mV)      steps (mV)     range from the middle   cm 0.35 V / 0.60 V
*     tt    -86.16 / -0.59 / +0.59 / +1.91 / +86.16        1.19 to 1.44   +-86.2 mV               +-61.0 / +-126.9 mV
*     ss    -78.78 / -0.53 / +0.53 / +1.78 / +78.78        1.06 to 1.31   +-78.8 mV               +-57.5 / +-114.4 mV
*     ff    -99.09 / -0.66 / +0.66 / +2.16 / +99.09        1.31 to 1.69   +-99.1 mV               +-70.2 / +-145.7 mV
*     no step is negative or zero (127 steps each); the middle is the mean of codes -1 and 0 (one fin
*     of difference either way); memory: the trip at code 0 after a cycle decided low or high is the
*     same to the search's resolution at each corner.
*   benches/slicer_trim.sp at the CTLE's output common mode (the blocks bench's 18 codes, make figures
*   and make mismatch-figures, 15:21 to 15:30 UTC): +-121.9 mV at tt (0.582 V), +-103.6 mV at ss
*   (0.557 V), +-144.9 mV at ff (0.597 V), about 1.9, 1.6 and 2.3 mV a step.
*   benches/slicer_tran.sp (6.4 GHz, alternating inputs, 16 decisions at +-10 and +-5 mV and 8 at +-2
*   and +-1 mV at each common mode; all decided right at tt, ss and ff):
*                        clk-to-q (ps) at 10 / 5 / 2 / 1 mV     resolve (ps) at 10 / 5 / 1 mV   vdd current, energy
*     tt cm 0.40 V       56.3 / 58.2 / 61.4 / 64.6             39.5 / 41.5 / 47.7              74.9 uA, 8.20 fJ a decision
*     tt cm 0.55 V       47.1 / 49.1 / 52.5 / 57.0             30.4 / 32.4 / 39.3              78.3 uA, 8.56 fJ
*     ss cm 0.40 V       68.5 / 71.2 / 75.2 / 79.2             46.4 / 49.1 / 56.4              66.4 uA, 6.89 fJ
*     ss cm 0.55 V       59.6 / 62.4 / 66.7 / 71.8             37.6 / 40.1 / 47.2              69.7 uA, 7.24 fJ
*     ff cm 0.40 V       48.5 / 50.1 / 52.6 / 55.3             35.0 / 36.6 / 41.8              88.0 uA, 10.11 fJ
*     ff cm 0.55 V       39.4 / 41.0 / 43.7 / 48.1             26.0 / 27.5 / 33.7              91.7 uA, 10.54 fJ
*     clk-to-q: clk at vdd/2 to the later of q and qb at vdd/2; resolve: clk at vdd/2 to ap + an at vdd/2.
*     Against the former cell (8-fin pair, 31-fin one-sided trim) clock to q is 7 to 13 ps later: at ss,
*     0.40 V and 1 mV it is 79.2 ps against the 78 ps of a clock period's half, so a decision read half a
*     period after its edge (the lane's reading) can come late on a 1 mV input at ss and 0.40 V; the
*     CTLE's output common mode is 0.56 V at ss (the 0.55 V row: 71.8 ps), and the decision is made (the
*     latch buffered) within 56.4 ps, inside the clock-high half. Clock pin (large signal): 1.84 fF tt,
*     1.62 fF ss, 2.17 fF ff at 0.40 V; kickback behind 1 kohm: common mode up to 28 mV (tt, 0.55 V),
*     39 mV (ff), differential up to 1.8 mV tt, 2.9 mV ff.
*   benches/slicer_cap.sp, small signal at 6.4 GHz (inputs at 0.45 V): inp 0.26 fF in reset, 0.75 fF with
*     the clock held high (tt); ss 0.24 / 0.63 fF; ff 0.28 / 0.91 fF. clk 1.46 fF (reset) and 1.56 fF (high)
*     tt; ss 1.25 / 1.34; ff 1.74 / 1.89 fF. The slicer-input stand-in of the CTLE and mismatch decks is
*     two nmos_lvt gates of 6 fins (the pair's 12 fins; 4 for the former 8).
*   benches/slicer_aperture.sp (the blocks bench, same runs): sampling 7.9 ps after the clock's mid point
*     at tt, 9.8 ps ss, 6.5 ps ff; clock to q 42.8 / 54.5 / 35.6 ps.
*   Not run: mismatch on this cell beyond the mismatch bench (docs/notes/slicer-wide-trim.md), the
*   temperature ends at tt process, supply steps, noise.
*
.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 vdd vss
.param aj=7.29e-16 pj=27e-9
.param ntail=18 nin=12 nlat=4 nplat=3 npre=2 npred=6 nbn=2 nbp=4 nsrn=3 nsrp=6 nlog=1 nvar=1 ndrv=1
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
* trim: two's complement t6:t0 (s = -64..+63); group i (2^i fins, 64 for t6) of MOS varactors on each of
* dp and dn, complementary: group i < 6 is on on dp when t_i = 1 and on dn when t_i = 0; group 6 on dp when
* t6 = 0 and on dn when t6 = 1; so dp carries s + 64 fins on and dn 63 - s, always 127 in all (their
* difference 2 s + 1 fins)
* bit 0 (1 fin a side): tb0 = NOT t0; ep0 = NOT t0 (on on dp when t0 = 1), en0 = NOT tb0
Ntbn0 tb0 t0 vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntbp0 tb0 t0 vdd vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_p0 ep0 t0 vss vss nmos_lvt l=20n nfin={1*ndrv} asej={1*ndrv*aj} adej={1*ndrv*aj} psej={(2*1*ndrv+2)*pj} pdej={(2*1*ndrv+2)*pj}
Ndrvp_p0 ep0 t0 vdd vdd pmos_lvt l=20n nfin={1*ndrv} asej={1*ndrv*aj} adej={1*ndrv*aj} psej={(2*1*ndrv+2)*pj} pdej={(2*1*ndrv+2)*pj}
Nvar_p0 ep0 dp fp0 vss nmos_lvt l=20n nfin={1*nvar} asej={1*nvar*aj} adej={1*nvar*aj} psej={(2*1*nvar+2)*pj} pdej={(2*1*nvar+2)*pj}
Rvar_p0 ep0 fp0 {100*rscale}
Ndrvn_n0 en0 tb0 vss vss nmos_lvt l=20n nfin={1*ndrv} asej={1*ndrv*aj} adej={1*ndrv*aj} psej={(2*1*ndrv+2)*pj} pdej={(2*1*ndrv+2)*pj}
Ndrvp_n0 en0 tb0 vdd vdd pmos_lvt l=20n nfin={1*ndrv} asej={1*ndrv*aj} adej={1*ndrv*aj} psej={(2*1*ndrv+2)*pj} pdej={(2*1*ndrv+2)*pj}
Nvar_n0 en0 dn fn0 vss nmos_lvt l=20n nfin={1*nvar} asej={1*nvar*aj} adej={1*nvar*aj} psej={(2*1*nvar+2)*pj} pdej={(2*1*nvar+2)*pj}
Rvar_n0 en0 fn0 {100*rscale}
* bit 1 (2 fins a side): tb1 = NOT t1; ep1 = NOT t1 (on on dp when t1 = 1), en1 = NOT tb1
Ntbn1 tb1 t1 vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntbp1 tb1 t1 vdd vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_p1 ep1 t1 vss vss nmos_lvt l=20n nfin={2*ndrv} asej={2*ndrv*aj} adej={2*ndrv*aj} psej={(2*2*ndrv+2)*pj} pdej={(2*2*ndrv+2)*pj}
Ndrvp_p1 ep1 t1 vdd vdd pmos_lvt l=20n nfin={2*ndrv} asej={2*ndrv*aj} adej={2*ndrv*aj} psej={(2*2*ndrv+2)*pj} pdej={(2*2*ndrv+2)*pj}
Nvar_p1 ep1 dp fp1 vss nmos_lvt l=20n nfin={2*nvar} asej={2*nvar*aj} adej={2*nvar*aj} psej={(2*2*nvar+2)*pj} pdej={(2*2*nvar+2)*pj}
Rvar_p1 ep1 fp1 {100*rscale}
Ndrvn_n1 en1 tb1 vss vss nmos_lvt l=20n nfin={2*ndrv} asej={2*ndrv*aj} adej={2*ndrv*aj} psej={(2*2*ndrv+2)*pj} pdej={(2*2*ndrv+2)*pj}
Ndrvp_n1 en1 tb1 vdd vdd pmos_lvt l=20n nfin={2*ndrv} asej={2*ndrv*aj} adej={2*ndrv*aj} psej={(2*2*ndrv+2)*pj} pdej={(2*2*ndrv+2)*pj}
Nvar_n1 en1 dn fn1 vss nmos_lvt l=20n nfin={2*nvar} asej={2*nvar*aj} adej={2*nvar*aj} psej={(2*2*nvar+2)*pj} pdej={(2*2*nvar+2)*pj}
Rvar_n1 en1 fn1 {100*rscale}
* bit 2 (4 fins a side): tb2 = NOT t2; ep2 = NOT t2 (on on dp when t2 = 1), en2 = NOT tb2
Ntbn2 tb2 t2 vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntbp2 tb2 t2 vdd vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_p2 ep2 t2 vss vss nmos_lvt l=20n nfin={4*ndrv} asej={4*ndrv*aj} adej={4*ndrv*aj} psej={(2*4*ndrv+2)*pj} pdej={(2*4*ndrv+2)*pj}
Ndrvp_p2 ep2 t2 vdd vdd pmos_lvt l=20n nfin={4*ndrv} asej={4*ndrv*aj} adej={4*ndrv*aj} psej={(2*4*ndrv+2)*pj} pdej={(2*4*ndrv+2)*pj}
Nvar_p2 ep2 dp fp2 vss nmos_lvt l=20n nfin={4*nvar} asej={4*nvar*aj} adej={4*nvar*aj} psej={(2*4*nvar+2)*pj} pdej={(2*4*nvar+2)*pj}
Rvar_p2 ep2 fp2 {100*rscale}
Ndrvn_n2 en2 tb2 vss vss nmos_lvt l=20n nfin={4*ndrv} asej={4*ndrv*aj} adej={4*ndrv*aj} psej={(2*4*ndrv+2)*pj} pdej={(2*4*ndrv+2)*pj}
Ndrvp_n2 en2 tb2 vdd vdd pmos_lvt l=20n nfin={4*ndrv} asej={4*ndrv*aj} adej={4*ndrv*aj} psej={(2*4*ndrv+2)*pj} pdej={(2*4*ndrv+2)*pj}
Nvar_n2 en2 dn fn2 vss nmos_lvt l=20n nfin={4*nvar} asej={4*nvar*aj} adej={4*nvar*aj} psej={(2*4*nvar+2)*pj} pdej={(2*4*nvar+2)*pj}
Rvar_n2 en2 fn2 {100*rscale}
* bit 3 (8 fins a side): tb3 = NOT t3; ep3 = NOT t3 (on on dp when t3 = 1), en3 = NOT tb3
Ntbn3 tb3 t3 vss vss nmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ntbp3 tb3 t3 vdd vdd pmos_rvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Ndrvn_p3 ep3 t3 vss vss nmos_lvt l=20n nfin={8*ndrv} asej={8*ndrv*aj} adej={8*ndrv*aj} psej={(2*8*ndrv+2)*pj} pdej={(2*8*ndrv+2)*pj}
Ndrvp_p3 ep3 t3 vdd vdd pmos_lvt l=20n nfin={8*ndrv} asej={8*ndrv*aj} adej={8*ndrv*aj} psej={(2*8*ndrv+2)*pj} pdej={(2*8*ndrv+2)*pj}
Nvar_p3 ep3 dp fp3 vss nmos_lvt l=20n nfin={8*nvar} asej={8*nvar*aj} adej={8*nvar*aj} psej={(2*8*nvar+2)*pj} pdej={(2*8*nvar+2)*pj}
Rvar_p3 ep3 fp3 {100*rscale}
Ndrvn_n3 en3 tb3 vss vss nmos_lvt l=20n nfin={8*ndrv} asej={8*ndrv*aj} adej={8*ndrv*aj} psej={(2*8*ndrv+2)*pj} pdej={(2*8*ndrv+2)*pj}
Ndrvp_n3 en3 tb3 vdd vdd pmos_lvt l=20n nfin={8*ndrv} asej={8*ndrv*aj} adej={8*ndrv*aj} psej={(2*8*ndrv+2)*pj} pdej={(2*8*ndrv+2)*pj}
Nvar_n3 en3 dn fn3 vss nmos_lvt l=20n nfin={8*nvar} asej={8*nvar*aj} adej={8*nvar*aj} psej={(2*8*nvar+2)*pj} pdej={(2*8*nvar+2)*pj}
Rvar_n3 en3 fn3 {100*rscale}
* bit 4 (16 fins a side): tb4 = NOT t4; ep4 = NOT t4 (on on dp when t4 = 1), en4 = NOT tb4
Ntbn4 tb4 t4 vss vss nmos_rvt l=20n nfin={2*nlog} asej={2*nlog*aj} adej={2*nlog*aj} psej={(2*2*nlog+2)*pj} pdej={(2*2*nlog+2)*pj}
Ntbp4 tb4 t4 vdd vdd pmos_rvt l=20n nfin={2*nlog} asej={2*nlog*aj} adej={2*nlog*aj} psej={(2*2*nlog+2)*pj} pdej={(2*2*nlog+2)*pj}
Ndrvn_p4 ep4 t4 vss vss nmos_lvt l=20n nfin={16*ndrv} asej={16*ndrv*aj} adej={16*ndrv*aj} psej={(2*16*ndrv+2)*pj} pdej={(2*16*ndrv+2)*pj}
Ndrvp_p4 ep4 t4 vdd vdd pmos_lvt l=20n nfin={16*ndrv} asej={16*ndrv*aj} adej={16*ndrv*aj} psej={(2*16*ndrv+2)*pj} pdej={(2*16*ndrv+2)*pj}
Nvar_p4 ep4 dp fp4 vss nmos_lvt l=20n nfin={16*nvar} asej={16*nvar*aj} adej={16*nvar*aj} psej={(2*16*nvar+2)*pj} pdej={(2*16*nvar+2)*pj}
Rvar_p4 ep4 fp4 {100*rscale}
Ndrvn_n4 en4 tb4 vss vss nmos_lvt l=20n nfin={16*ndrv} asej={16*ndrv*aj} adej={16*ndrv*aj} psej={(2*16*ndrv+2)*pj} pdej={(2*16*ndrv+2)*pj}
Ndrvp_n4 en4 tb4 vdd vdd pmos_lvt l=20n nfin={16*ndrv} asej={16*ndrv*aj} adej={16*ndrv*aj} psej={(2*16*ndrv+2)*pj} pdej={(2*16*ndrv+2)*pj}
Nvar_n4 en4 dn fn4 vss nmos_lvt l=20n nfin={16*nvar} asej={16*nvar*aj} adej={16*nvar*aj} psej={(2*16*nvar+2)*pj} pdej={(2*16*nvar+2)*pj}
Rvar_n4 en4 fn4 {100*rscale}
* bit 5 (32 fins a side): tb5 = NOT t5; ep5 = NOT t5 (on on dp when t5 = 1), en5 = NOT tb5
Ntbn5 tb5 t5 vss vss nmos_rvt l=20n nfin={4*nlog} asej={4*nlog*aj} adej={4*nlog*aj} psej={(2*4*nlog+2)*pj} pdej={(2*4*nlog+2)*pj}
Ntbp5 tb5 t5 vdd vdd pmos_rvt l=20n nfin={4*nlog} asej={4*nlog*aj} adej={4*nlog*aj} psej={(2*4*nlog+2)*pj} pdej={(2*4*nlog+2)*pj}
Ndrvn_p5 ep5 t5 vss vss nmos_lvt l=20n nfin={32*ndrv} asej={32*ndrv*aj} adej={32*ndrv*aj} psej={(2*32*ndrv+2)*pj} pdej={(2*32*ndrv+2)*pj}
Ndrvp_p5 ep5 t5 vdd vdd pmos_lvt l=20n nfin={32*ndrv} asej={32*ndrv*aj} adej={32*ndrv*aj} psej={(2*32*ndrv+2)*pj} pdej={(2*32*ndrv+2)*pj}
Nvar_p5 ep5 dp fp5 vss nmos_lvt l=20n nfin={32*nvar} asej={32*nvar*aj} adej={32*nvar*aj} psej={(2*32*nvar+2)*pj} pdej={(2*32*nvar+2)*pj}
Rvar_p5 ep5 fp5 {100*rscale}
Ndrvn_n5 en5 tb5 vss vss nmos_lvt l=20n nfin={32*ndrv} asej={32*ndrv*aj} adej={32*ndrv*aj} psej={(2*32*ndrv+2)*pj} pdej={(2*32*ndrv+2)*pj}
Ndrvp_n5 en5 tb5 vdd vdd pmos_lvt l=20n nfin={32*ndrv} asej={32*ndrv*aj} adej={32*ndrv*aj} psej={(2*32*ndrv+2)*pj} pdej={(2*32*ndrv+2)*pj}
Nvar_n5 en5 dn fn5 vss nmos_lvt l=20n nfin={32*nvar} asej={32*nvar*aj} adej={32*nvar*aj} psej={(2*32*nvar+2)*pj} pdej={(2*32*nvar+2)*pj}
Rvar_n5 en5 fn5 {100*rscale}
* bit 6 (64 fins a side): tb6 = NOT t6; ep6 = NOT tb6 (on on dp when t6 = 0), en6 = NOT t6
Ntbn6 tb6 t6 vss vss nmos_rvt l=20n nfin={8*nlog} asej={8*nlog*aj} adej={8*nlog*aj} psej={(2*8*nlog+2)*pj} pdej={(2*8*nlog+2)*pj}
Ntbp6 tb6 t6 vdd vdd pmos_rvt l=20n nfin={8*nlog} asej={8*nlog*aj} adej={8*nlog*aj} psej={(2*8*nlog+2)*pj} pdej={(2*8*nlog+2)*pj}
Ndrvn_p6 ep6 tb6 vss vss nmos_lvt l=20n nfin={64*ndrv} asej={64*ndrv*aj} adej={64*ndrv*aj} psej={(2*64*ndrv+2)*pj} pdej={(2*64*ndrv+2)*pj}
Ndrvp_p6 ep6 tb6 vdd vdd pmos_lvt l=20n nfin={64*ndrv} asej={64*ndrv*aj} adej={64*ndrv*aj} psej={(2*64*ndrv+2)*pj} pdej={(2*64*ndrv+2)*pj}
Nvar_p6 ep6 dp fp6 vss nmos_lvt l=20n nfin={64*nvar} asej={64*nvar*aj} adej={64*nvar*aj} psej={(2*64*nvar+2)*pj} pdej={(2*64*nvar+2)*pj}
Rvar_p6 ep6 fp6 {100*rscale}
Ndrvn_n6 en6 t6 vss vss nmos_lvt l=20n nfin={64*ndrv} asej={64*ndrv*aj} adej={64*ndrv*aj} psej={(2*64*ndrv+2)*pj} pdej={(2*64*ndrv+2)*pj}
Ndrvp_n6 en6 t6 vdd vdd pmos_lvt l=20n nfin={64*ndrv} asej={64*ndrv*aj} adej={64*ndrv*aj} psej={(2*64*ndrv+2)*pj} pdej={(2*64*ndrv+2)*pj}
Nvar_n6 en6 dn fn6 vss nmos_lvt l=20n nfin={64*nvar} asej={64*nvar*aj} adej={64*nvar*aj} psej={(2*64*nvar+2)*pj} pdej={(2*64*nvar+2)*pj}
Rvar_n6 en6 fn6 {100*rscale}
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
Cw_tb0 tb0 vss {cwire}
Cw_ep0 ep0 vss {cwire}
Cw_fp0 fp0 vss {cwire}
Cw_en0 en0 vss {cwire}
Cw_fn0 fn0 vss {cwire}
Cw_tb1 tb1 vss {cwire}
Cw_ep1 ep1 vss {cwire}
Cw_fp1 fp1 vss {cwire}
Cw_en1 en1 vss {cwire}
Cw_fn1 fn1 vss {cwire}
Cw_tb2 tb2 vss {cwire}
Cw_ep2 ep2 vss {cwire}
Cw_fp2 fp2 vss {cwire}
Cw_en2 en2 vss {cwire}
Cw_fn2 fn2 vss {cwire}
Cw_tb3 tb3 vss {cwire}
Cw_ep3 ep3 vss {cwire}
Cw_fp3 fp3 vss {cwire}
Cw_en3 en3 vss {cwire}
Cw_fn3 fn3 vss {cwire}
Cw_tb4 tb4 vss {cwire}
Cw_ep4 ep4 vss {cwire}
Cw_fp4 fp4 vss {cwire}
Cw_en4 en4 vss {cwire}
Cw_fn4 fn4 vss {cwire}
Cw_tb5 tb5 vss {cwire}
Cw_ep5 ep5 vss {cwire}
Cw_fp5 fp5 vss {cwire}
Cw_en5 en5 vss {cwire}
Cw_fn5 fn5 vss {cwire}
Cw_tb6 tb6 vss {cwire}
Cw_ep6 ep6 vss {cwire}
Cw_fp6 fp6 vss {cwire}
Cw_en6 en6 vss {cwire}
Cw_fn6 fn6 vss {cwire}
.ends slicer
