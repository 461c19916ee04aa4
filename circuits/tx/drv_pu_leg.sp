* drv_pu_leg: one 240 ohm pull-up leg of the DQ driver, pad to VDDQ, trimmed by the ZQ code
* Ports: pad (inout, the DQ pad) g (in, data gate, from predrv pg: low = leg on; the receiver's
*        ODT holds it at vssq) zn0 zn1 zn2 zn3 zn4 (in, ZQ pull-up code, active-low, static rail
*        levels, zn0 the LSB: zn_i = 0 adds finger i; the complement un = 31 - u of the calibrated
*        code u, as the code register's inverted output gives it) vddq (I/O supply, the leg's
*        local ground for wire capacitance)
* Port changes from docs/blocks.md (pad z0..z4 vddq): g added (the data switch, from the leg's own
*   pre-driver), and the code is active-low (zn0..zn4). The code switches are PMOS, turned on by a
*   low gate: taking the code as the register's inverted output drives their gates directly and
*   leaves out the five static code inverters a leg (10 of its 16 devices) that an active-high
*   code would need. The leg holds no NMOS, so it has no vssq port; its wires load vddq.
* Topology: a shared data switch Npg_p (vddq to y, gate g) above a resistor network from y to pad:
*   a fixed path Rf (resistor only) and five binary-weighted trim fingers, finger i = R_i = ru/2^i
*   in series with a PMOS code switch Npz_i of pz*2^i fins, gate zn_i. Resistors on the pad side,
*   switches near vddq (full gate drive).
* Sizing: Npg_p 280 fins (about 26 ohm at tt; PMOS 7.4 kohm a fin in deep triode at tt) and pz = 7
*   fins: larger than the NMOS leg because the PMOS spreads more over the corners (resistance 1.44x
*   at ss, 0.77x at ff, against 1.37x and 0.80x for the NMOS); with 200/5 fins the ss code sat at
*   29 of 31 (docs/notes/driver-leg-corners.md). Rf = 484, ru = 4630 ohm (times rscale) put 240 ohm
*   at code 15 at tt; at code 15 the resistors alone give Rf || ru/15 = 189 ohm, 79 % of the leg.
*   Trim range (six legs, benches/driver_ron.sp, schematic): 84.9 ohm at u = 0 to 26.9 ohm at
*   u = 31 at tt; 40 ohm at u = 15 at tt (40.01), 24 at ss (39.92), 9 at ff (39.67). Four legs held
*   on (the receiver's ODT): 60.02 ohm at u = 15 at tt.
* Assumes: g driven rail to rail by predrv (or tied to vssq for ODT); the code static, its low level
*   at vssq and its high level at vddq within the supply tolerance (a code high below vddq leaves
*   an "off" finger partly on); each code net driven stiffly near the legs: zn4 alone reaches
*   112 fins a leg, and the fingers couple into it while the pad moves
*   (docs/notes/driver-code-coupling.md).
* Figures (schematic, no layout):
*   benches/driver_leg_rv.sp, one leg at u = 15 (zn = 16), tt: R = V/I = 240.7 ohm at pad 0.3 V,
*   240.1 at VDDQ/2, 237.1 at VDDQ - 25 mV (spread 1.5 % over 0.3 V to VDDQ - 25 mV); ss at u = 24:
*   240.4 / 239.5 / 233.0 ohm (3.1 %); ff at u = 9: 238.4 / 238.0 / 236.6 ohm (0.8 %). These and
*   the trim range are what the leg with its own code inverters gave, to 0.01 ohm: only the
*   source of the code switches' gates changed.
.subckt drv_pu_leg pad g zn0 zn1 zn2 zn3 zn4 vddq
.param aj=7.29e-16 pj=27e-9
.param pgf=280 pz=7 rf=484 ru=4630
Rf pad y {rf*rscale}
R0 pad a0 {ru*rscale}
R1 pad a1 {ru/2*rscale}
R2 pad a2 {ru/4*rscale}
R3 pad a3 {ru/8*rscale}
R4 pad a4 {ru/16*rscale}
Npz0 a0 zn0 y vddq pmos_lvt l=20n nfin={pz} asej={pz*aj} adej={pz*aj} psej={(2*pz+2)*pj} pdej={(2*pz+2)*pj}
Npz1 a1 zn1 y vddq pmos_lvt l=20n nfin={2*pz} asej={2*pz*aj} adej={2*pz*aj} psej={(4*pz+2)*pj} pdej={(4*pz+2)*pj}
Npz2 a2 zn2 y vddq pmos_lvt l=20n nfin={4*pz} asej={4*pz*aj} adej={4*pz*aj} psej={(8*pz+2)*pj} pdej={(8*pz+2)*pj}
Npz3 a3 zn3 y vddq pmos_lvt l=20n nfin={8*pz} asej={8*pz*aj} adej={8*pz*aj} psej={(16*pz+2)*pj} pdej={(16*pz+2)*pj}
Npz4 a4 zn4 y vddq pmos_lvt l=20n nfin={16*pz} asej={16*pz*aj} adej={16*pz*aj} psej={(32*pz+2)*pj} pdej={(32*pz+2)*pj}
Npg_p y g vddq vddq pmos_lvt l=20n nfin={pgf} asej={pgf*aj} adej={pgf*aj} psej={(2*pgf+2)*pj} pdej={(2*pgf+2)*pj}
Cw_pad pad vddq {cwire}
Cw_y y vddq {cwire}
Cw_a0 a0 vddq {cwire}
Cw_a1 a1 vddq {cwire}
Cw_a2 a2 vddq {cwire}
Cw_a3 a3 vddq {cwire}
Cw_a4 a4 vddq {cwire}
.ends drv_pu_leg
