* predrv_bbm: one pre-driver driving its real loads, the data gates of one drv_pu_leg (pg) and one
* drv_pd_leg (ng): delays, gate edges, break-before-make, and the enable
* d from a PWL (25 ps linear ramps, 15 ps 20-80 %) through 200 ohm; en from a PWL through 200 ohm.
* Legs at the first-cut code 15 (the pull-up leg takes it active-low, zn = 31 - 15 = 16), pads
* held at VDDQ/2 by a bench source. Pattern, UI = 78.125 ps:
* en = 1 and d = 1 0 1 1 0 0 1 1 1 0 0 0 (bit k from 100 ps + k UI), then en falls at 1100 ps
* and d keeps toggling (1 0 1 0) to 2200 ps; odt = 0 (through 200 ohm) until it rises at 1625 ps
* (25 ps ramp), with en still 0: the receive mode, which must hold pg low and ng low.
* Prints (d crossing VDD/2 is the reference; gate levels 10 % and 90 % of VDD):
*   tpd_pg_fall_ps, tpd_pg_rise_ps, tpd_ng_rise_ps, tpd_ng_fall_ps   d at 50 % to the gate at 50 %
*   tr_pg_ps, tf_pg_ps, tr_ng_ps, tf_ng_ps                             gate 20-80 % edges
*   bbm_on_pu_ps   d rising: ng below 10 % (pull-down off) to pg below 90 % (pull-up starts)
*   bbm_on_pd_ps   d falling: pg above 90 % (pull-up off) to ng above 10 % (pull-down starts)
*       both positive when the one leg is off before the other turns on
*   pg_min_en0_v, ng_max_en0_v   pg lowest and ng highest while en = 0, odt = 0 (want VDD and 0)
*   tpd_odt_pg_ps  odt at 50 % to pg at 50 % (falling): the receive mode's entry, pull-up leg on
*   pg_max_odt_v, ng_max_odt_v   pg and ng highest while odt = 1, en = 0, d toggling (from 1840 ps,
*       before four d edges; want 0, 0)
*   tpd_x_rise_ps, tr_x_ps       d falling at 50 % to x (the input gate's output) rising at 50 %,
*       and x's 20-80 % rise: the edge through the odt PMOS in series (circuits/tx/predrv.sp)
*   cin_d_ff       charge into d through Rd over its rising edge at bit 2, over VDD (one predrv)
.include header.spice
.include circuits/tx/predrv.sp
.include circuits/tx/drv_pu_leg.sp
.include circuits/tx/drv_pd_leg.sp
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvddq vddq 0 {vdd}
Vvssq vssq 0 0
Vhalf half 0 {vdd/2}
Vz0 z0 0 {vdd}
Vz1 z1 0 {vdd}
Vz2 z2 0 {vdd}
Vz3 z3 0 {vdd}
Vz4 z4 0 0
Vzn0 zn0 0 0
Vzn1 zn1 0 0
Vzn2 zn2 0 0
Vzn3 zn3 0 0
Vzn4 zn4 0 {vdd}
* d: bits 1 0 1 1 0 0 1 1 1 0 0 0 from 100 ps, then 1 0 1 0 ... with en low
Vds ds 0 PWL(0 {vdd} 165.625p {vdd} 190.625p 0 243.75p 0 268.75p {vdd}
+ 400p {vdd} 425p 0 556.25p 0 581.25p {vdd} 790.625p {vdd} 815.625p 0
+ 1150p 0 1175p {vdd} 1250p {vdd} 1275p 0 1350p 0 1375p {vdd} 1450p {vdd} 1475p 0
+ 1550p 0 1575p {vdd} 1650p {vdd} 1675p 0 1750p 0 1775p {vdd} 1850p {vdd} 1875p 0
+ 1950p 0 1975p {vdd} 2050p {vdd} 2075p 0 2150p 0 2175p {vdd})
Ves es 0 PWL(0 {vdd} 1087.5p {vdd} 1112.5p 0)
Vos os 0 PWL(0 0 1612.5p 0 1637.5p {vdd})
Rd ds d 200
Re es en 200
Ro os odt 200
Xpre d en odt pg ng vdd vss predrv
Xpu half pg zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
Xpd half ng z0 z1 z2 z3 z4 vssq drv_pd_leg
.control
optran 0 0 0 1p 300p 0
tran 1p 2200p
let vq = v(vdd)[0]
let h = vq/2
let l10 = 0.1*vq
let l20 = 0.2*vq
let l80 = 0.8*vq
let l90 = 0.9*vq
* d rises at 256.25 ps (bit 2): pull-down off, then pull-up on
meas tran t1 trig v(d) val=$&h rise=1 td=200p targ v(pg) val=$&h fall=1 td=200p
meas tran t2 trig v(d) val=$&h rise=1 td=200p targ v(ng) val=$&h fall=1 td=200p
* d falls at 412.5 ps (bit 4): pull-up off, then pull-down on
meas tran t3 trig v(d) val=$&h fall=1 td=380p targ v(pg) val=$&h rise=1 td=380p
meas tran t4 trig v(d) val=$&h fall=1 td=380p targ v(ng) val=$&h rise=1 td=380p
let tpd_pg_fall_ps = t1*1e12
let tpd_ng_fall_ps = t2*1e12
let tpd_pg_rise_ps = t3*1e12
let tpd_ng_rise_ps = t4*1e12
echo "tpd_pg_fall_ps = $&tpd_pg_fall_ps"
echo "tpd_ng_fall_ps = $&tpd_ng_fall_ps"
echo "tpd_pg_rise_ps = $&tpd_pg_rise_ps"
echo "tpd_ng_rise_ps = $&tpd_ng_rise_ps"
meas tran a1 trig v(pg) val=$&l80 fall=1 td=200p targ v(pg) val=$&l20 fall=1 td=200p
meas tran a2 trig v(ng) val=$&l80 fall=1 td=200p targ v(ng) val=$&l20 fall=1 td=200p
meas tran a3 trig v(pg) val=$&l20 rise=1 td=380p targ v(pg) val=$&l80 rise=1 td=380p
meas tran a4 trig v(ng) val=$&l20 rise=1 td=380p targ v(ng) val=$&l80 rise=1 td=380p
let tf_pg_ps = a1*1e12
let tf_ng_ps = a2*1e12
let tr_pg_ps = a3*1e12
let tr_ng_ps = a4*1e12
echo "tf_pg_ps = $&tf_pg_ps"
echo "tf_ng_ps = $&tf_ng_ps"
echo "tr_pg_ps = $&tr_pg_ps"
echo "tr_ng_ps = $&tr_ng_ps"
meas tran b1 when v(ng)=$&l10 fall=1 td=200p
meas tran b2 when v(pg)=$&l90 fall=1 td=200p
meas tran b3 when v(pg)=$&l90 rise=1 td=380p
meas tran b4 when v(ng)=$&l10 rise=1 td=380p
let bbm_on_pu_ps = (b2 - b1)*1e12
let bbm_on_pd_ps = (b4 - b3)*1e12
echo "bbm_on_pu_ps = $&bbm_on_pu_ps"
echo "bbm_on_pd_ps = $&bbm_on_pd_ps"
meas tran pg_min_en0_v min v(pg) from=1250p to=1600p
meas tran ng_max_en0_v max v(ng) from=1250p to=1600p
meas tran to1 trig v(odt) val=$&h rise=1 td=1600p targ v(pg) val=$&h fall=1 td=1600p
let tpd_odt_pg_ps = to1*1e12
echo "tpd_odt_pg_ps = $&tpd_odt_pg_ps"
meas tran pg_max_odt_v max v(pg) from=1840p to=2200p
meas tran ng_max_odt_v max v(ng) from=1840p to=2200p
meas tran x1 trig v(d) val=$&h fall=1 td=380p targ v(xpre.x) val=$&h rise=1 td=380p
meas tran x2 trig v(xpre.x) val=$&l20 rise=1 td=380p targ v(xpre.x) val=$&l80 rise=1 td=380p
let tpd_x_rise_ps = x1*1e12
let tr_x_ps = x2*1e12
echo "tpd_x_rise_ps = $&tpd_x_rise_ps"
echo "tr_x_ps = $&tr_x_ps"
let idin = -i(Vds)
meas tran qd integ idin from=230p to=360p
let cin_d_ff = qd/vq*1e15
echo "cin_d_ff = $&cin_d_ff"
echo bench_end = 1
.endc
.end
