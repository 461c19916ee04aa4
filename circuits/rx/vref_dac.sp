* vref_dac: 6-bit reference on the receiving die's VDDQ, for the POD receiver: a resistor string
*   from VDDQ to VSSQ, a PMOS-only binary tree selecting one of its 64 taps, and a split decap
*   whose plates follow the code
*
* Ports: vref (out, the reference to the CTLE's inn gate; the DQS receiver, which read it too,
*        now reads DQS_t against DQS_c)
*        c0 c1 c2 c3 c4 c5 (in, static code, c0 = LSB, rail levels as a register holds them)
*        vddq vssq (the receiving die's I/O rails, after the package supply)
*
* Transfer: vref = VDDQ * (110 + code) / 200, code = c5..c0 = 0..63
*        55.0 % of VDDQ at code 0, 86.5 % at code 63, 0.5 % of VDDQ (3.5 mV at 0.7 V) a step;
*        code 30 (c4 c3 c2 c1 = 1, c5 c0 = 0) gives 70.0 % = 0.490 V at VDDQ = 0.7 V.
*
* Why from VDDQ: the termination returns to VDDQ, so the far-end high level is VDDQ and the low
*        level a fixed fraction of it; a vref taken as a fraction of the same VDDQ moves with
*        both when the byte's switching bounces the package supply.
*
* Topology (150 transistors: 126 tree switches, 6 complement inverters, 6 plate drivers):
*   String    200 units of ru in series from vssq to vddq: Rbot (110 units) from vssq to tap t0,
*             63 unit resistors t0 .. t63, Rtop (27 units) from t63 to vddq; tap t<k> sits at
*             (110 + k)/200 of VDDQ, so the transfer is monotonic by construction (each step is
*             one resistor's drop, whatever the resistors' spread).
*   Tree      six levels of two-way muxes, 32 + 16 + 8 + 4 + 2 + 1, two pmos_lvt switches each
*             (bulk at vddq): level i picks between two nodes of level i - 1 (level 0: two
*             adjacent taps); the even input's switch has its gate on p<i> (low, so on, when
*             c<i> = 0), the odd input's on cb<i> (low when c<i> = 1); level 5's output is vref.
*             The tree passes tap t<code>. PMOS only: the taps lie at 0.55 to 0.865 of VDDQ
*             (0.385 to 0.605 V at tt, 0.366 V at ss), where a pmos with its gate at vssq has
*             0.37 to 0.64 V of Vsg and an nmos with its gate at VDDQ has 0.09 to 0.33 V of Vgs:
*             the pmos alone passes every tap; the nmos half of a transmission gate would only
*             lower the path's resistance, which sets nothing but the slow pole, and would double
*             the switch count (docs/notes/vref-string-pmos-tree.md).
*   Bit i     Ninv<i>: cb<i> = not c<i>, an inverter on vddq/vssq; Ndrv<i>: p<i> = not cb<i>, an
*             inverter on vddq/vssq scaled with its plate. p<i> is c<i> on the vddq/vssq rails:
*             it drives plate i and the tree's even-input gates, cb<i> the odd-input gates and
*             the driver, so no inverter does one job only; the c pins see one small inverter.
*   Decap     200 units of cu from vref: 110 fixed to vddq (through Rser_t), 27 fixed to vssq
*             (through Rser_b), 2^i units on plate p<i>; so (110 + code) of the 200 units go to
*             vddq, the tap's own ratio, at every code. Above the slow pole (below) the decap sets
*             vref, below it the string does, and both give VDDQ (110 + code)/200: vref tracks
*             VDDQ through the 100 MHz - 1 GHz band where the package supply rings, where a
*             decap to vssq alone would hold vref still (benches/vref_track.sp shows both;
*             docs/notes/vref-tracking.md).
*   Slow pole the string's tap (at most 5 kohm) and six switches in series, 38 to 151 kohm
*             over codes and corners, against the 1 pF decap: 0.9 to 5.3 MHz. Fine for a static
*             code: the string only holds the DC value, and a code change does not wait on it,
*             since the plates move vref to the new fraction by charge sharing at once (within
*             0.1 LSB in 0.2 ns, benches/vref_settle.sp); the pole leaves a residual of 0.03 LSB
*             at most to the string.
*
* Sizing:
*   ru = 100 ohm a unit: 20 kohm from VDDQ to VSSQ (times rscale): VDDQ draws 35.0 uA at tt,
*           28.0 uA at ss, 46.0 uA at ff (0.735 V, rscale 0.8), leakage included
*           (benches/vref_dc.sp), under 100 uA; the tap's resistance is at most ru 110 90/200 =
*           4.95 kohm (tap 0).
*   ntr = 1: one pmos_lvt fin a switch. At DC the switches carry no current but leakage (vref is
*           loaded by gates only), so their resistance sets the slow pole and nothing else: one
*           fin with its gate at vssq is 17.1 / 10.9 / 8.2 kohm passing tap 0 / 30 / 63 at tt,
*           24.9 / 16.5 / 12.4 kohm at ss, 11.8 / 7.7 / 6.0 kohm at ff (benches/vref_ron.sp).
*           lvt, not slvt (12.4 kohm at tap 0, tt): an off switch (gate at vddq, its higher side
*           at most 0.865 VDDQ) leaks 85 pA at ss with 32 steps across it (benches/vref_ron.sp),
*           and this leakage (the off switches' and the gates') pulls the selected path down
*           through the on switches: the transfer's one error, 0.005 LSB at ss (code 63), where
*           slvt would leak more. One fin keeps the path's capacitance to the rails small (that
*           capacitance is what the decap's split does not see; see What is left).
*   nd = 2, np = 3: bit i's plate driver has 2^i*nd nmos and 2^i*np pmos fins, so its
*           on-resistance scales with its plate (2^i units): one unit sees 5.27 k/2 = 2.63 kohm
*           through the nmos and 7.14 k/3 = 2.38 kohm through the pmos at tt (one fin:
*           benches/vref_ron.sp), the same RC a unit for every bit.
*   rcp = 2.4 kohm, rcn = 2.6 kohm: the fixed decap has no driver, so each fixed part carries in
*           series the drivers' on-resistance per unit at tt (Rser_t = rcp/110 to vddq, Rser_b =
*           rcn/27 to vssq): every unit of the decap is then the same impedance and the split
*           holds up to several GHz (without it the plates lag the fixed parts by some 12 ps, and
*           a 20 ps edge of VDDQ put vref 0.8 mV off; carried over from the binary-weighted
*           divider that this block was for a while, docs/notes/vref-tracking.md).
*   cu = 5 fF: 1 pF from vref to the rails in all, far more than the two load gates, so
*           kickback from the loads moves vref little; kT/C noise about 65 uV rms.
*   ninv = 2: the complement inverters drive static gates only (bit i's driver, 2^i*5 fins, and
*           32/2^i tree gates of one fin).
*   Leakage: the off side of each driver and inverter (about 0.2 nA a fin at tt, 2.4 nA at ss,
*           pmos_lvt) is drawn from vddq by the drivers and does not flow through the string.
*
* Assumes: code inputs are static rail levels on the same supply value as vddq; vref loaded by
*          gates only (no DC current: a DC load of I shifts vref by I times 38 to 151 kohm);
*          the string's resistors and the decap's capacitors are ideal elements (the kit has no
*          passives for ngspice; no mismatch is modelled for them). Monotonicity does not rest
*          on matching. No layout exists; the string (200 units of 100 ohm) and the decap (1 pF)
*          are not estimated for area.
*
* Interface: vref's DC source resistance 51 to 105 kohm at tt (codes 63 to 0), 151 kohm at most
*   (ss, code 0): gates only. 1 pF from vref to the rails. Code pins are gates of one small
*   inverter each: c0 .. c5 0.18 fF (tt; 0.15 fF ss, 0.22 fF ff; benches/vref_track.sp, code 30,
*   from the AC current at 1 GHz). The vddq pin carries the string's DC current and 0.24 pF to
*   ground at 1 GHz (tt, same bench; 0.28 pF ss, 0.20 pF ff).
*
* Figures (the schematic gave them, no layout exists):
*   benches/vref_dc.sp, tt: vref 0.3850 V at code 0, 0.4900 V at code 30, 0.6055 V at code 63
*     (ratio 0.549998, 0.699998, 0.864998 of VDDQ); step 3.500 mV (3.4995 to 3.5005 mV);
*     monotonic, no step under zero; INL 0.0001 LSB, DNL 0.0002 LSB (end-point line); at most
*     0.0004 LSB off (110 + code)/200 at any code; 35.03 uA from VDDQ at code 30, 35.04 uA at
*     most.
*     ss: step 3.325 mV (3.318 to 3.326 mV), ratio 0.700009 at code 30, INL 0.0046 LSB, DNL
*     0.0020 LSB, at most 0.0050 LSB off the transfer (code 63, leakage), 28.0 uA (28.2 uA at
*     most); ff: step 3.675 mV (3.6747 to 3.6753 mV), INL 0.0001 LSB, DNL 0.0001 LSB, at most
*     0.0003 LSB off, 45.95 uA; monotonic at both.
*   benches/vref_track.sp, code 30 (tt / ss / ff): vref/VDDQ over the DC ratio 0.9978 / 0.9985 /
*     0.9966 at 100 MHz, 0.9983 / 0.9994 / 0.9971 at 1 GHz, between 0.9978 and 1.011 (tt) from
*     10 kHz to 10 GHz; 20 mV rings at tt: 0.9978 (100 MHz) and 0.9984 (1 GHz) against 0.024 and
*     0.0023 for a divider of the same ratio and source resistance with its decap all to vssq;
*     20 mV step of VDDQ: 0.17 / 0.27 / 0.14 mV off during the 20 ps edge, 0.031 / 0.022 /
*     0.046 mV from 0.5 ns on (the reference divider 13.5 mV off at 3 ns, tt). Codes 0 and 63:
*     docs/notes/vref-tracking.md.
*   benches/vref_settle.sp (tt / ss / ff): a code change (30 to 31, 31 to 32) is within 0.1 LSB of
*     the new value 0.06 to 0.13 / 0.10 to 0.19 / 0.05 to 0.10 ns after its 20 ps edge, within
*     0.027 LSB 2 ns after it; 31 to 32, where every bit flips, glitches by up to 13.6 / 10.1 /
*     16.1 LSB for under 0.2 ns (plates and switches of rising and falling bits do not move
*     together). Fine for a static code; a code written while the receiver samples is not.
*
* What is left: vref/VDDQ falls 0.15 % (ss) to 0.34 % (ff) short of exact tracking from 100 MHz
*   up: about 2 to 3 fF on vref and the tree path (load gates, wire, the switches' junctions and
*   overlap) go to ground rather than to the decap's split; on a 20 mV ring vref is 0.03 mV off
*   at most (an LSB is 3.5 mV). It could be trimmed off the fixed vssq part once the real loads
*   (ctle, dqs_rx) are known.
*
.subckt vref_dac vref c0 c1 c2 c3 c4 c5 vddq vssq
.param aj=7.29e-16 pj=27e-9
.param ru=100 ntr=1 np=3 nd=2 ninv=2 rcp=2.4k rcn=2.6k cu=5f
* --- the string: 200 units of ru from vssq to vddq; tap t<k> at (110 + k)/200 of VDDQ
Rbot t0 vssq {110*ru*rscale}
Rs1 t1 t0 {ru*rscale}
Rs2 t2 t1 {ru*rscale}
Rs3 t3 t2 {ru*rscale}
Rs4 t4 t3 {ru*rscale}
Rs5 t5 t4 {ru*rscale}
Rs6 t6 t5 {ru*rscale}
Rs7 t7 t6 {ru*rscale}
Rs8 t8 t7 {ru*rscale}
Rs9 t9 t8 {ru*rscale}
Rs10 t10 t9 {ru*rscale}
Rs11 t11 t10 {ru*rscale}
Rs12 t12 t11 {ru*rscale}
Rs13 t13 t12 {ru*rscale}
Rs14 t14 t13 {ru*rscale}
Rs15 t15 t14 {ru*rscale}
Rs16 t16 t15 {ru*rscale}
Rs17 t17 t16 {ru*rscale}
Rs18 t18 t17 {ru*rscale}
Rs19 t19 t18 {ru*rscale}
Rs20 t20 t19 {ru*rscale}
Rs21 t21 t20 {ru*rscale}
Rs22 t22 t21 {ru*rscale}
Rs23 t23 t22 {ru*rscale}
Rs24 t24 t23 {ru*rscale}
Rs25 t25 t24 {ru*rscale}
Rs26 t26 t25 {ru*rscale}
Rs27 t27 t26 {ru*rscale}
Rs28 t28 t27 {ru*rscale}
Rs29 t29 t28 {ru*rscale}
Rs30 t30 t29 {ru*rscale}
Rs31 t31 t30 {ru*rscale}
Rs32 t32 t31 {ru*rscale}
Rs33 t33 t32 {ru*rscale}
Rs34 t34 t33 {ru*rscale}
Rs35 t35 t34 {ru*rscale}
Rs36 t36 t35 {ru*rscale}
Rs37 t37 t36 {ru*rscale}
Rs38 t38 t37 {ru*rscale}
Rs39 t39 t38 {ru*rscale}
Rs40 t40 t39 {ru*rscale}
Rs41 t41 t40 {ru*rscale}
Rs42 t42 t41 {ru*rscale}
Rs43 t43 t42 {ru*rscale}
Rs44 t44 t43 {ru*rscale}
Rs45 t45 t44 {ru*rscale}
Rs46 t46 t45 {ru*rscale}
Rs47 t47 t46 {ru*rscale}
Rs48 t48 t47 {ru*rscale}
Rs49 t49 t48 {ru*rscale}
Rs50 t50 t49 {ru*rscale}
Rs51 t51 t50 {ru*rscale}
Rs52 t52 t51 {ru*rscale}
Rs53 t53 t52 {ru*rscale}
Rs54 t54 t53 {ru*rscale}
Rs55 t55 t54 {ru*rscale}
Rs56 t56 t55 {ru*rscale}
Rs57 t57 t56 {ru*rscale}
Rs58 t58 t57 {ru*rscale}
Rs59 t59 t58 {ru*rscale}
Rs60 t60 t59 {ru*rscale}
Rs61 t61 t60 {ru*rscale}
Rs62 t62 t61 {ru*rscale}
Rs63 t63 t62 {ru*rscale}
Rtop vddq t63 {27*ru*rscale}
* --- bit i: complement cb<i> = not c<i> (Ninv), plate p<i> = c<i> on vddq/vssq (Ndrv, from cb<i>)
Ninv0_p cb0 c0 vddq vddq pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv0_n cb0 c0 vssq vssq nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ndrv0_p p0 cb0 vddq vddq pmos_lvt l=20n nfin={1*np} asej={1*np*aj} adej={1*np*aj} psej={(2*1*np+2)*pj} pdej={(2*1*np+2)*pj}
Ndrv0_n p0 cb0 vssq vssq nmos_lvt l=20n nfin={1*nd} asej={1*nd*aj} adej={1*nd*aj} psej={(2*1*nd+2)*pj} pdej={(2*1*nd+2)*pj}
Ninv1_p cb1 c1 vddq vddq pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv1_n cb1 c1 vssq vssq nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ndrv1_p p1 cb1 vddq vddq pmos_lvt l=20n nfin={2*np} asej={2*np*aj} adej={2*np*aj} psej={(2*2*np+2)*pj} pdej={(2*2*np+2)*pj}
Ndrv1_n p1 cb1 vssq vssq nmos_lvt l=20n nfin={2*nd} asej={2*nd*aj} adej={2*nd*aj} psej={(2*2*nd+2)*pj} pdej={(2*2*nd+2)*pj}
Ninv2_p cb2 c2 vddq vddq pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv2_n cb2 c2 vssq vssq nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ndrv2_p p2 cb2 vddq vddq pmos_lvt l=20n nfin={4*np} asej={4*np*aj} adej={4*np*aj} psej={(2*4*np+2)*pj} pdej={(2*4*np+2)*pj}
Ndrv2_n p2 cb2 vssq vssq nmos_lvt l=20n nfin={4*nd} asej={4*nd*aj} adej={4*nd*aj} psej={(2*4*nd+2)*pj} pdej={(2*4*nd+2)*pj}
Ninv3_p cb3 c3 vddq vddq pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv3_n cb3 c3 vssq vssq nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ndrv3_p p3 cb3 vddq vddq pmos_lvt l=20n nfin={8*np} asej={8*np*aj} adej={8*np*aj} psej={(2*8*np+2)*pj} pdej={(2*8*np+2)*pj}
Ndrv3_n p3 cb3 vssq vssq nmos_lvt l=20n nfin={8*nd} asej={8*nd*aj} adej={8*nd*aj} psej={(2*8*nd+2)*pj} pdej={(2*8*nd+2)*pj}
Ninv4_p cb4 c4 vddq vddq pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv4_n cb4 c4 vssq vssq nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ndrv4_p p4 cb4 vddq vddq pmos_lvt l=20n nfin={16*np} asej={16*np*aj} adej={16*np*aj} psej={(2*16*np+2)*pj} pdej={(2*16*np+2)*pj}
Ndrv4_n p4 cb4 vssq vssq nmos_lvt l=20n nfin={16*nd} asej={16*nd*aj} adej={16*nd*aj} psej={(2*16*nd+2)*pj} pdej={(2*16*nd+2)*pj}
Ninv5_p cb5 c5 vddq vddq pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv5_n cb5 c5 vssq vssq nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ndrv5_p p5 cb5 vddq vddq pmos_lvt l=20n nfin={32*np} asej={32*np*aj} adej={32*np*aj} psej={(2*32*np+2)*pj} pdej={(2*32*np+2)*pj}
Ndrv5_n p5 cb5 vssq vssq nmos_lvt l=20n nfin={32*nd} asej={32*nd*aj} adej={32*nd*aj} psej={(2*32*nd+2)*pj} pdej={(2*32*nd+2)*pj}
* --- split decap: 110 units fixed to vddq and 27 to vssq, each through the plate drivers'
*     on-resistance per unit (rcp, rcn); 2^i units on plate p<i>
Cdec_t vref ft {110*cu*cscale}
Rser_t ft vddq {rcp*rscale/110}
Cdec_b vref fb {27*cu*cscale}
Rser_b fb vssq {rcn*rscale/27}
Cpl0 vref p0 {1*cu*cscale}
Cpl1 vref p1 {2*cu*cscale}
Cpl2 vref p2 {4*cu*cscale}
Cpl3 vref p3 {8*cu*cscale}
Cpl4 vref p4 {16*cu*cscale}
Cpl5 vref p5 {32*cu*cscale}
* --- tap tree, PMOS only (bulk at vddq): level i picks between two nodes of level i-1 (level 0:
*     two taps); the even input's switch has its gate on p<i> (on when c<i> = 0), the odd
*     input's on cb<i> (on when c<i> = 1); level i's outputs are m<i>_<j>, level 5's is vref
* level 0: 32 muxes, bit c0
Ntr0_0e m0_0 p0 t0 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_0o m0_0 cb0 t1 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_1e m0_1 p0 t2 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_1o m0_1 cb0 t3 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_2e m0_2 p0 t4 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_2o m0_2 cb0 t5 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_3e m0_3 p0 t6 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_3o m0_3 cb0 t7 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_4e m0_4 p0 t8 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_4o m0_4 cb0 t9 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_5e m0_5 p0 t10 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_5o m0_5 cb0 t11 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_6e m0_6 p0 t12 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_6o m0_6 cb0 t13 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_7e m0_7 p0 t14 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_7o m0_7 cb0 t15 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_8e m0_8 p0 t16 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_8o m0_8 cb0 t17 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_9e m0_9 p0 t18 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_9o m0_9 cb0 t19 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_10e m0_10 p0 t20 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_10o m0_10 cb0 t21 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_11e m0_11 p0 t22 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_11o m0_11 cb0 t23 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_12e m0_12 p0 t24 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_12o m0_12 cb0 t25 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_13e m0_13 p0 t26 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_13o m0_13 cb0 t27 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_14e m0_14 p0 t28 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_14o m0_14 cb0 t29 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_15e m0_15 p0 t30 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_15o m0_15 cb0 t31 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_16e m0_16 p0 t32 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_16o m0_16 cb0 t33 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_17e m0_17 p0 t34 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_17o m0_17 cb0 t35 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_18e m0_18 p0 t36 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_18o m0_18 cb0 t37 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_19e m0_19 p0 t38 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_19o m0_19 cb0 t39 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_20e m0_20 p0 t40 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_20o m0_20 cb0 t41 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_21e m0_21 p0 t42 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_21o m0_21 cb0 t43 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_22e m0_22 p0 t44 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_22o m0_22 cb0 t45 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_23e m0_23 p0 t46 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_23o m0_23 cb0 t47 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_24e m0_24 p0 t48 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_24o m0_24 cb0 t49 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_25e m0_25 p0 t50 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_25o m0_25 cb0 t51 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_26e m0_26 p0 t52 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_26o m0_26 cb0 t53 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_27e m0_27 p0 t54 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_27o m0_27 cb0 t55 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_28e m0_28 p0 t56 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_28o m0_28 cb0 t57 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_29e m0_29 p0 t58 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_29o m0_29 cb0 t59 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_30e m0_30 p0 t60 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_30o m0_30 cb0 t61 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_31e m0_31 p0 t62 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr0_31o m0_31 cb0 t63 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
* level 1: 16 muxes, bit c1
Ntr1_0e m1_0 p1 m0_0 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_0o m1_0 cb1 m0_1 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_1e m1_1 p1 m0_2 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_1o m1_1 cb1 m0_3 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_2e m1_2 p1 m0_4 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_2o m1_2 cb1 m0_5 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_3e m1_3 p1 m0_6 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_3o m1_3 cb1 m0_7 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_4e m1_4 p1 m0_8 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_4o m1_4 cb1 m0_9 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_5e m1_5 p1 m0_10 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_5o m1_5 cb1 m0_11 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_6e m1_6 p1 m0_12 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_6o m1_6 cb1 m0_13 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_7e m1_7 p1 m0_14 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_7o m1_7 cb1 m0_15 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_8e m1_8 p1 m0_16 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_8o m1_8 cb1 m0_17 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_9e m1_9 p1 m0_18 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_9o m1_9 cb1 m0_19 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_10e m1_10 p1 m0_20 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_10o m1_10 cb1 m0_21 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_11e m1_11 p1 m0_22 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_11o m1_11 cb1 m0_23 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_12e m1_12 p1 m0_24 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_12o m1_12 cb1 m0_25 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_13e m1_13 p1 m0_26 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_13o m1_13 cb1 m0_27 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_14e m1_14 p1 m0_28 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_14o m1_14 cb1 m0_29 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_15e m1_15 p1 m0_30 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr1_15o m1_15 cb1 m0_31 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
* level 2: 8 muxes, bit c2
Ntr2_0e m2_0 p2 m1_0 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_0o m2_0 cb2 m1_1 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_1e m2_1 p2 m1_2 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_1o m2_1 cb2 m1_3 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_2e m2_2 p2 m1_4 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_2o m2_2 cb2 m1_5 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_3e m2_3 p2 m1_6 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_3o m2_3 cb2 m1_7 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_4e m2_4 p2 m1_8 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_4o m2_4 cb2 m1_9 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_5e m2_5 p2 m1_10 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_5o m2_5 cb2 m1_11 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_6e m2_6 p2 m1_12 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_6o m2_6 cb2 m1_13 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_7e m2_7 p2 m1_14 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr2_7o m2_7 cb2 m1_15 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
* level 3: 4 muxes, bit c3
Ntr3_0e m3_0 p3 m2_0 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr3_0o m3_0 cb3 m2_1 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr3_1e m3_1 p3 m2_2 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr3_1o m3_1 cb3 m2_3 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr3_2e m3_2 p3 m2_4 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr3_2o m3_2 cb3 m2_5 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr3_3e m3_3 p3 m2_6 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr3_3o m3_3 cb3 m2_7 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
* level 4: 2 muxes, bit c4
Ntr4_0e m4_0 p4 m3_0 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr4_0o m4_0 cb4 m3_1 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr4_1e m4_1 p4 m3_2 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr4_1o m4_1 cb4 m3_3 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
* level 5: 1 mux, bit c5
Ntr5_0e vref p5 m4_0 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
Ntr5_0o vref cb5 m4_1 vddq pmos_lvt l=20n nfin={ntr} asej={ntr*aj} adej={ntr*aj} psej={(2*ntr+2)*pj} pdej={(2*ntr+2)*pj}
* --- wire load on every local net
Cw_t0 t0 vssq {cwire}
Cw_t1 t1 vssq {cwire}
Cw_t2 t2 vssq {cwire}
Cw_t3 t3 vssq {cwire}
Cw_t4 t4 vssq {cwire}
Cw_t5 t5 vssq {cwire}
Cw_t6 t6 vssq {cwire}
Cw_t7 t7 vssq {cwire}
Cw_t8 t8 vssq {cwire}
Cw_t9 t9 vssq {cwire}
Cw_t10 t10 vssq {cwire}
Cw_t11 t11 vssq {cwire}
Cw_t12 t12 vssq {cwire}
Cw_t13 t13 vssq {cwire}
Cw_t14 t14 vssq {cwire}
Cw_t15 t15 vssq {cwire}
Cw_t16 t16 vssq {cwire}
Cw_t17 t17 vssq {cwire}
Cw_t18 t18 vssq {cwire}
Cw_t19 t19 vssq {cwire}
Cw_t20 t20 vssq {cwire}
Cw_t21 t21 vssq {cwire}
Cw_t22 t22 vssq {cwire}
Cw_t23 t23 vssq {cwire}
Cw_t24 t24 vssq {cwire}
Cw_t25 t25 vssq {cwire}
Cw_t26 t26 vssq {cwire}
Cw_t27 t27 vssq {cwire}
Cw_t28 t28 vssq {cwire}
Cw_t29 t29 vssq {cwire}
Cw_t30 t30 vssq {cwire}
Cw_t31 t31 vssq {cwire}
Cw_t32 t32 vssq {cwire}
Cw_t33 t33 vssq {cwire}
Cw_t34 t34 vssq {cwire}
Cw_t35 t35 vssq {cwire}
Cw_t36 t36 vssq {cwire}
Cw_t37 t37 vssq {cwire}
Cw_t38 t38 vssq {cwire}
Cw_t39 t39 vssq {cwire}
Cw_t40 t40 vssq {cwire}
Cw_t41 t41 vssq {cwire}
Cw_t42 t42 vssq {cwire}
Cw_t43 t43 vssq {cwire}
Cw_t44 t44 vssq {cwire}
Cw_t45 t45 vssq {cwire}
Cw_t46 t46 vssq {cwire}
Cw_t47 t47 vssq {cwire}
Cw_t48 t48 vssq {cwire}
Cw_t49 t49 vssq {cwire}
Cw_t50 t50 vssq {cwire}
Cw_t51 t51 vssq {cwire}
Cw_t52 t52 vssq {cwire}
Cw_t53 t53 vssq {cwire}
Cw_t54 t54 vssq {cwire}
Cw_t55 t55 vssq {cwire}
Cw_t56 t56 vssq {cwire}
Cw_t57 t57 vssq {cwire}
Cw_t58 t58 vssq {cwire}
Cw_t59 t59 vssq {cwire}
Cw_t60 t60 vssq {cwire}
Cw_t61 t61 vssq {cwire}
Cw_t62 t62 vssq {cwire}
Cw_t63 t63 vssq {cwire}
Cw_m0_0 m0_0 vssq {cwire}
Cw_m0_1 m0_1 vssq {cwire}
Cw_m0_2 m0_2 vssq {cwire}
Cw_m0_3 m0_3 vssq {cwire}
Cw_m0_4 m0_4 vssq {cwire}
Cw_m0_5 m0_5 vssq {cwire}
Cw_m0_6 m0_6 vssq {cwire}
Cw_m0_7 m0_7 vssq {cwire}
Cw_m0_8 m0_8 vssq {cwire}
Cw_m0_9 m0_9 vssq {cwire}
Cw_m0_10 m0_10 vssq {cwire}
Cw_m0_11 m0_11 vssq {cwire}
Cw_m0_12 m0_12 vssq {cwire}
Cw_m0_13 m0_13 vssq {cwire}
Cw_m0_14 m0_14 vssq {cwire}
Cw_m0_15 m0_15 vssq {cwire}
Cw_m0_16 m0_16 vssq {cwire}
Cw_m0_17 m0_17 vssq {cwire}
Cw_m0_18 m0_18 vssq {cwire}
Cw_m0_19 m0_19 vssq {cwire}
Cw_m0_20 m0_20 vssq {cwire}
Cw_m0_21 m0_21 vssq {cwire}
Cw_m0_22 m0_22 vssq {cwire}
Cw_m0_23 m0_23 vssq {cwire}
Cw_m0_24 m0_24 vssq {cwire}
Cw_m0_25 m0_25 vssq {cwire}
Cw_m0_26 m0_26 vssq {cwire}
Cw_m0_27 m0_27 vssq {cwire}
Cw_m0_28 m0_28 vssq {cwire}
Cw_m0_29 m0_29 vssq {cwire}
Cw_m0_30 m0_30 vssq {cwire}
Cw_m0_31 m0_31 vssq {cwire}
Cw_m1_0 m1_0 vssq {cwire}
Cw_m1_1 m1_1 vssq {cwire}
Cw_m1_2 m1_2 vssq {cwire}
Cw_m1_3 m1_3 vssq {cwire}
Cw_m1_4 m1_4 vssq {cwire}
Cw_m1_5 m1_5 vssq {cwire}
Cw_m1_6 m1_6 vssq {cwire}
Cw_m1_7 m1_7 vssq {cwire}
Cw_m1_8 m1_8 vssq {cwire}
Cw_m1_9 m1_9 vssq {cwire}
Cw_m1_10 m1_10 vssq {cwire}
Cw_m1_11 m1_11 vssq {cwire}
Cw_m1_12 m1_12 vssq {cwire}
Cw_m1_13 m1_13 vssq {cwire}
Cw_m1_14 m1_14 vssq {cwire}
Cw_m1_15 m1_15 vssq {cwire}
Cw_m2_0 m2_0 vssq {cwire}
Cw_m2_1 m2_1 vssq {cwire}
Cw_m2_2 m2_2 vssq {cwire}
Cw_m2_3 m2_3 vssq {cwire}
Cw_m2_4 m2_4 vssq {cwire}
Cw_m2_5 m2_5 vssq {cwire}
Cw_m2_6 m2_6 vssq {cwire}
Cw_m2_7 m2_7 vssq {cwire}
Cw_m3_0 m3_0 vssq {cwire}
Cw_m3_1 m3_1 vssq {cwire}
Cw_m3_2 m3_2 vssq {cwire}
Cw_m3_3 m3_3 vssq {cwire}
Cw_m4_0 m4_0 vssq {cwire}
Cw_m4_1 m4_1 vssq {cwire}
Cw_cb0 cb0 vssq {cwire}
Cw_cb1 cb1 vssq {cwire}
Cw_cb2 cb2 vssq {cwire}
Cw_cb3 cb3 vssq {cwire}
Cw_cb4 cb4 vssq {cwire}
Cw_cb5 cb5 vssq {cwire}
Cw_p0 p0 vssq {cwire}
Cw_p1 p1 vssq {cwire}
Cw_p2 p2 vssq {cwire}
Cw_p3 p3 vssq {cwire}
Cw_p4 p4 vssq {cwire}
Cw_p5 p5 vssq {cwire}
Cw_ft ft vssq {cwire}
Cw_fb fb vssq {cwire}
Cw_vref vref vssq {cwire}
.ends vref_dac
