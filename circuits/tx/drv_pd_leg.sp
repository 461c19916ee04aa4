* drv_pd_leg: one 240 ohm pull-down leg of the DQ driver, pad to VSSQ, trimmed by the ZQ code
* Ports: pad (inout, the DQ pad) g (in, data gate, from predrv ng: high = leg on)
*        z0 z1 z2 z3 z4 (in, ZQ pull-down code w, static rail levels, z0 the LSB; z_i = 1 adds
*        finger i, so a larger code is a lower resistance) vssq (I/O ground, the leg's local ground)
* Port change from docs/blocks.md (pad z0..z4 vssq): g added. The data has to reach the leg's
*   switch; the leg takes it from its own pre-driver, so that break-before-make acts leg by leg.
* Topology: a shared data switch Ng_n (x to vssq, gate g) under a resistor network from pad to x:
*   a fixed path Rf (always in, resistor only) and five binary-weighted trim fingers, finger i =
*   R_i = ru/2^i in series with a code switch Nz_i of nz*2^i fins (gate z_i). Resistors sit on the
*   pad side (the pad sees resistor ends, not drains); the switches sit near vssq, where their
*   gate drive is full VDD.
* Sizing: Ng_n 160 fins (about 36 ohm at tt, 15 % of the leg; 5.8 kohm a fin in deep triode, from a
*   device sweep at tt); nz = 4 fins for finger 0, 64 for finger 4. Rf = 448, ru = 4290 ohm (times
*   rscale) put 240 ohm at code 15 at tt with the pad at VDDQ/2. At code 15 the resistors alone
*   give Rf || ru/15 = 175 ohm, 73 % of the leg, so the leg stays linear and follows rscale.
*   One LSB is about 3 % of the leg near mid-code at tt (half an LSB of error, 1.5 %).
*   Trim range (the driver's six legs, benches/driver_ron.sp, schematic): 80.2 ohm at code 0 to
*   27.8 ohm at code 31 at tt; 40 ohm at code 15 at tt (40.13), 24 at ss (40.12), 9 at ff (39.51).
* Assumes: g driven by predrv (rail to rail); the code held static by a register on the same
*   ground; pad loaded by the channel and the pad capacitance outside this cell.
* Figures (schematic, no layout):
*   benches/driver_leg_rv.sp, one leg at code 15, tt: R = V/I = 236.6 ohm at pad 0.025 V, 240.8 at
*   VDDQ/2, 244.6 at 0.5 V (spread 3.3 % over 0.025 to 0.5 V); ss at code 24: 232.5 / 240.6 /
*   250.0 ohm (7.3 %); ff at code 9: 234.8 / 237.0 / 238.7 ohm (1.7 %).
.subckt drv_pd_leg pad g z0 z1 z2 z3 z4 vssq
.param aj=7.29e-16 pj=27e-9
.param ngf=160 nz=4 rf=448 ru=4290
Rf pad x {rf*rscale}
R0 pad a0 {ru*rscale}
R1 pad a1 {ru/2*rscale}
R2 pad a2 {ru/4*rscale}
R3 pad a3 {ru/8*rscale}
R4 pad a4 {ru/16*rscale}
Nz0 a0 z0 x vssq nmos_lvt l=20n nfin={nz} asej={nz*aj} adej={nz*aj} psej={(2*nz+2)*pj} pdej={(2*nz+2)*pj}
Nz1 a1 z1 x vssq nmos_lvt l=20n nfin={2*nz} asej={2*nz*aj} adej={2*nz*aj} psej={(4*nz+2)*pj} pdej={(4*nz+2)*pj}
Nz2 a2 z2 x vssq nmos_lvt l=20n nfin={4*nz} asej={4*nz*aj} adej={4*nz*aj} psej={(8*nz+2)*pj} pdej={(8*nz+2)*pj}
Nz3 a3 z3 x vssq nmos_lvt l=20n nfin={8*nz} asej={8*nz*aj} adej={8*nz*aj} psej={(16*nz+2)*pj} pdej={(16*nz+2)*pj}
Nz4 a4 z4 x vssq nmos_lvt l=20n nfin={16*nz} asej={16*nz*aj} adej={16*nz*aj} psej={(32*nz+2)*pj} pdej={(32*nz+2)*pj}
Ng_n x g vssq vssq nmos_lvt l=20n nfin={ngf} asej={ngf*aj} adej={ngf*aj} psej={(2*ngf+2)*pj} pdej={(2*ngf+2)*pj}
Cw_pad pad vssq {cwire}
Cw_x x vssq {cwire}
Cw_a0 a0 vssq {cwire}
Cw_a1 a1 vssq {cwire}
Cw_a2 a2 vssq {cwire}
Cw_a3 a3 vssq {cwire}
Cw_a4 a4 vssq {cwire}
.ends drv_pd_leg
