* vref_dac: 6-bit reference on the receiving die's VDDQ, for the POD receiver: a binary-weighted
*   resistor divider from VDDQ to VSSQ with a capacitive divider of the same weights beside it
*
* Ports: vref (out, the reference to the CTLE's inn gate and the DQS receiver's vref gate)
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
* Topology: 200 units of admittance from vref, each unit a conductance 1/ru beside a capacitance cu
*   (so every unit has the same time constant, ru*cu):
*   Fixed     110 units from vref to ft, which reaches vddq through rcp/110, and 27 units from
*             vref to fb, which reaches vssq through rcn/27 (see Sizing, rcp and rcn).
*   Switched  2^i units on node d<i>, i = 0..5, which the bit's driver (an inverter on vddq/vssq,
*             input cb<i>) holds at vddq when c<i> = 1 and at vssq when c<i> = 0; cb<i> is the
*             complement of c<i> from a small inverter on vddq/vssq.
*   So (110 + code) of the 200 units go to vddq and the rest to vssq, at every code and at every
*   frequency: vref/VDDQ = (110 + code)/200 at DC (the conductances), above a few tens of MHz (the
*   capacitances) and in between (both divide alike). Every branch always connects to one rail or
*   the other, so the total admittance, and with it vref's source impedance, does not depend on the
*   code, and vref is linear in the code: monotonic as long as each bit's weight is right to better
*   than 1/2^i of itself (here the weights are ideal resistors; see Assumes).
*   The capacitors are the split decoupling: 1 pF from vref, shared between vddq and vssq in the
*   ratio of the tap, so that vref/VDDQ stays flat through the 100 MHz - 1 GHz band where the
*   package supply rings; a decap to vssq alone would hold vref still while VDDQ moves
*   (benches/vref_track.sp shows both; docs/notes/vref-tracking.md). The plates need no drivers
*   of their own: plate i hangs on d<i>, which the bit's driver holds for the resistor anyway.
*   Why not a string with a tap tree: selecting one of 64 taps takes at least 126 switches
*   (63 two-way muxes): 252 transistors as transmission gates (276 with the complement inverters
*   and plate drivers, this block's earlier form), 138 as a PMOS-only tree with its complement
*   inverters, all static but each costing a full model evaluation at every time point of the
*   lane; this divider has 24 transistors (docs/notes/vref-device-count.md).
*
* Sizing:
*   ru = 800 kohm a unit (bit 0: 800 kohm, bit 5: 25 kohm, vddq side fixed 7.3 kohm, vssq side
*           29.6 kohm): vref's source resistance is ru/200 = 4.0 kohm at every code; the current
*           from VDDQ is VDDQ (110 + code)(90 - code)/(200 ru), 36.7 uA at code 30 and 43 uA at
*           code 0 (tt), 57 uA at most at ff (0.735 V, rscale 0.8), under 100 uA.
*   nd = 2, np = 3: bit i's driver has 2^i*nd nmos and 2^i*np pmos fins, so its on-resistance
*           scales with its branch (2^i units): one unit sees 5.27 k/2 = 2.63 kohm through the
*           nmos and 7.14 k/3 = 2.38 kohm through the pmos at tt (one fin: benches/vref_ron.sp,
*           nmos_lvt 5.27 k, pmos_lvt 7.14 k at tt; 7.14 k and 10.59 k at ss; 4.21 k and 5.35 k at
*           ff), 0.3 % of ru, the same for every bit, so the drivers make no weight error between
*           bits; np/nd = 1.5 against the 1.35 of the two on-resistances leaves the high and the
*           low state 0.03 % apart, a bow of 0.002 LSB.
*   rcp = 2.4 kohm, rcn = 2.6 kohm: the fixed branches have no driver, so each carries in series
*           the driver's on-resistance per unit at tt (Rser_t = rcp/110 from ft to vddq, Rser_b =
*           rcn/27 from fb to vssq), under both its resistor and its capacitor, as a driver sits
*           under a switched branch's: every unit is then the same impedance, and the ratio holds
*           both at DC (the 0.3 % would otherwise shift code 0 by 0.1 LSB) and up to several GHz
*           (the plates would otherwise lag the fixed capacitors by 12 ps, 0.8 mV off during a
*           20 ps edge of VDDQ). Off tt the driver's on-resistance moves and the resistor's
*           does not follow it exactly: 0.03 LSB off the ideal transfer at ss.
*   cu = 5 fF: 1 pF from vref to the rails in all, far more than the two load gates, so
*           kickback from the loads moves vref little; kT/C noise about 65 uV rms.
*   ninv = 2: the complement inverters drive static gates only.
*   Leakage: the off side of each driver and inverter, about 0.2 nA a fin at tt and 2.4 nA at ss
*           (pmos_lvt), drawn from vddq by the drivers; it does not flow through the divider.
*
* Assumes: code inputs are static rail levels on the same supply value as vddq (a code change
*          moves the plates with it, so vref takes its new fraction by charge sharing at once);
*          vref loaded by gates only (no DC current); the divider's resistors and capacitors are
*          ideal and matched (no mismatch is modelled for the kit's passives; monotonicity needs
*          bit 5's 32 units right to better than 3 % against the 31 below it). A unit of 800 kohm
*          is a large resistor for silicon: no layout exists and its area is not estimated.
*
* Interface: vref's DC source resistance 4.0 kohm at every code: gates only. 1 pF from vref to the
*   rails. Code pins are gates of one small inverter each: c0 .. c5 about 0.18 fF
*   (benches/vref_track.sp, tt, code 30, from the AC current at 1 GHz). The vddq pin carries the
*   divider's DC current and about 0.23 pF to ground at 1 GHz (same bench).
*
* Figures (the schematic gave them, no layout exists):
*   benches/vref_dc.sp, tt: vref 0.3850 V at code 0, 0.4900 V at code 30, 0.6055 V at code 63
*     (ratio 0.55007, 0.70006, 0.86503 of VDDQ); step 3.500 mV (3.4992 to 3.4999 mV); monotonic,
*     no step under zero; INL 0.0016 LSB, DNL 0.0001 LSB (end-point line); at most 0.014 LSB off
*     (110 + code)/200 at any code; 36.7 uA from VDDQ at code 30, 43.2 uA at most (code 0).
*     ss: step 3.323 mV, ratio 0.70008 at code 30, INL 0.0003 LSB, at most 0.030 LSB off the
*     transfer, 29.3 uA; ff: step 3.675 mV, INL 0.0025 LSB, at most 0.014 LSB off, 48.1 uA
*     (56.7 uA at most); monotonic at both.
*   benches/vref_track.sp, tt, code 30: vref/VDDQ over the DC ratio 0.9989 at 100 MHz, 0.9990 at
*     1 GHz, between 0.9988 and 1.011 from 1 MHz to 10 GHz (codes 0 and 63 within 0.9985 to
*     1.0022 up to 3 GHz); 20 mV rings: 0.9989 (100 MHz) and 0.9990 (1 GHz) against 0.373 and
*     0.042 for the same divider with its decap all to vssq; 20 mV step: 0.17 mV off during the
*     20 ps edge, 0.017 mV from 0.5 ns on. ss and ff, code 30: 0.9991 / 0.9986 at 100 MHz,
*     0.9996 / 0.9983 at 1 GHz, step 0.26 / 0.13 mV during the edge (docs/notes/vref-tracking.md
*     has every code and corner).
*
.subckt vref_dac vref c0 c1 c2 c3 c4 c5 vddq vssq
.param aj=7.29e-16 pj=27e-9
.param ru=800k rcp=2.4k rcn=2.6k cu=5f np=3 nd=2 ninv=2
* --- fixed branches: 110 units from vref to ft, 27 units from vref to fb (conductance and
*     capacitance alike); ft reaches vddq and fb vssq through the on-resistance that a driver puts
*     under a switched unit (rcp, rcn per unit)
Rfix_t vref ft {ru*rscale/110}
Cdec_t vref ft {110*cu*cscale}
Rser_t ft vddq {rcp*rscale/110}
Rfix_b vref fb {ru*rscale/27}
Cdec_b vref fb {27*cu*cscale}
Rser_b fb vssq {rcn*rscale/27}
* --- switched branches: bit i is 2^i units (ru/2^i beside 2^i cu) from vref to d<i>, which its
*     driver holds at vddq when c<i> = 1 and at vssq when c<i> = 0; cb<i> is the complement
Ninv0_p cb0 c0 vddq vddq pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv0_n cb0 c0 vssq vssq nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ndrv0_p d0 cb0 vddq vddq pmos_lvt l=20n nfin={1*np} asej={1*np*aj} adej={1*np*aj} psej={(2*1*np+2)*pj} pdej={(2*1*np+2)*pj}
Ndrv0_n d0 cb0 vssq vssq nmos_lvt l=20n nfin={1*nd} asej={1*nd*aj} adej={1*nd*aj} psej={(2*1*nd+2)*pj} pdej={(2*1*nd+2)*pj}
Rw0 vref d0 {ru*rscale/1}
Cdec0 vref d0 {1*cu*cscale}
Ninv1_p cb1 c1 vddq vddq pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv1_n cb1 c1 vssq vssq nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ndrv1_p d1 cb1 vddq vddq pmos_lvt l=20n nfin={2*np} asej={2*np*aj} adej={2*np*aj} psej={(2*2*np+2)*pj} pdej={(2*2*np+2)*pj}
Ndrv1_n d1 cb1 vssq vssq nmos_lvt l=20n nfin={2*nd} asej={2*nd*aj} adej={2*nd*aj} psej={(2*2*nd+2)*pj} pdej={(2*2*nd+2)*pj}
Rw1 vref d1 {ru*rscale/2}
Cdec1 vref d1 {2*cu*cscale}
Ninv2_p cb2 c2 vddq vddq pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv2_n cb2 c2 vssq vssq nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ndrv2_p d2 cb2 vddq vddq pmos_lvt l=20n nfin={4*np} asej={4*np*aj} adej={4*np*aj} psej={(2*4*np+2)*pj} pdej={(2*4*np+2)*pj}
Ndrv2_n d2 cb2 vssq vssq nmos_lvt l=20n nfin={4*nd} asej={4*nd*aj} adej={4*nd*aj} psej={(2*4*nd+2)*pj} pdej={(2*4*nd+2)*pj}
Rw2 vref d2 {ru*rscale/4}
Cdec2 vref d2 {4*cu*cscale}
Ninv3_p cb3 c3 vddq vddq pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv3_n cb3 c3 vssq vssq nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ndrv3_p d3 cb3 vddq vddq pmos_lvt l=20n nfin={8*np} asej={8*np*aj} adej={8*np*aj} psej={(2*8*np+2)*pj} pdej={(2*8*np+2)*pj}
Ndrv3_n d3 cb3 vssq vssq nmos_lvt l=20n nfin={8*nd} asej={8*nd*aj} adej={8*nd*aj} psej={(2*8*nd+2)*pj} pdej={(2*8*nd+2)*pj}
Rw3 vref d3 {ru*rscale/8}
Cdec3 vref d3 {8*cu*cscale}
Ninv4_p cb4 c4 vddq vddq pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv4_n cb4 c4 vssq vssq nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ndrv4_p d4 cb4 vddq vddq pmos_lvt l=20n nfin={16*np} asej={16*np*aj} adej={16*np*aj} psej={(2*16*np+2)*pj} pdej={(2*16*np+2)*pj}
Ndrv4_n d4 cb4 vssq vssq nmos_lvt l=20n nfin={16*nd} asej={16*nd*aj} adej={16*nd*aj} psej={(2*16*nd+2)*pj} pdej={(2*16*nd+2)*pj}
Rw4 vref d4 {ru*rscale/16}
Cdec4 vref d4 {16*cu*cscale}
Ninv5_p cb5 c5 vddq vddq pmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ninv5_n cb5 c5 vssq vssq nmos_lvt l=20n nfin={ninv} asej={ninv*aj} adej={ninv*aj} psej={(2*ninv+2)*pj} pdej={(2*ninv+2)*pj}
Ndrv5_p d5 cb5 vddq vddq pmos_lvt l=20n nfin={32*np} asej={32*np*aj} adej={32*np*aj} psej={(2*32*np+2)*pj} pdej={(2*32*np+2)*pj}
Ndrv5_n d5 cb5 vssq vssq nmos_lvt l=20n nfin={32*nd} asej={32*nd*aj} adej={32*nd*aj} psej={(2*32*nd+2)*pj} pdej={(2*32*nd+2)*pj}
Rw5 vref d5 {ru*rscale/32}
Cdec5 vref d5 {32*cu*cscale}
* --- wire load on every local net
Cw_cb0 cb0 vssq {cwire}
Cw_cb1 cb1 vssq {cwire}
Cw_cb2 cb2 vssq {cwire}
Cw_cb3 cb3 vssq {cwire}
Cw_cb4 cb4 vssq {cwire}
Cw_cb5 cb5 vssq {cwire}
Cw_d0 d0 vssq {cwire}
Cw_d1 d1 vssq {cwire}
Cw_d2 d2 vssq {cwire}
Cw_d3 d3 vssq {cwire}
Cw_d4 d4 vssq {cwire}
Cw_d5 d5 vssq {cwire}
Cw_ft ft vssq {cwire}
Cw_fb fb vssq {cwire}
Cw_vref vref vssq {cwire}
.ends vref_dac
