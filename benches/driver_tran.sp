* driver_tran: the DQ driver at 12.8 Gb/s into a POD load: a 40 ohm line ended in 60 ohm to VDDQ
* d comes from a PWL (rail levels, linear ramps of 25 ps, i.e. 15 ps 20-80 %) through 200 ohm;
* oe = 1. ZQ codes codeu, codew (active-high values): default the first cut (scripts/zq_sweep.py
* at tt: u = w = 15), -D codeu=N -D codew=N on the runspice line for another. The driver takes the
* pull-up code active-low, un = 31 - codeu (un_i = not u_i), as a register's inverted outputs; the
* code bits and oe come through rcode (default
* 100 ohm, -D rcode=...). The pad carries 200 fF to the bench ground (node 0, so that the load's
* return current stays out of Vvssq) and drives a lossless 40 ohm T line of 330 ps (bench part, on
* node 0) ending in 60 ohm to its own VDDQ source (Vterm, the far end's termination). Supplies are
* bench sources, so the currents are read one by one: Vvdd (pre-drivers), Vvddq (pull-up legs),
* Vvssq (pull-down legs), Vterm.
* Numerics: gear integration, step 1 ps, T line rel=10, the PWL ends at its last edge (a later
* point is a breakpoint where ff once failed), operating point by a short transient (optran), run
* to 15000.3 ps, 1.1 ns past the last window and off the 1 ps grid: a stop time of exactly 15000 ps
* failed at its last step (docs/notes/driver-tran-timestep.md).
* Pattern (UI = 78.125 ps, bit k starts at 200 ps + k UI): 16 ones, 16 zeros, 16 ones, then one
* period of PRBS7 (x^7 + x^6 + 1, register seeded 1111111, 127 bits, 64 ones).
* Prints:
*   pad_fall_2080_ps, pad_rise_2080_ps  20-80 % of the pad's incident step (levels read just before
*       the edge and 2 UI after it, before the far end's reflection returns), edges at bits 16, 32
*   pad_hi_v, pad_lo_v                  pad at the end of the 16-bit runs (settled)
*   tpd_fall_ps, tpd_rise_ps            d at 50 % to the pad at the middle of its step
*   ishoot_peak_ma, qshoot_fc           shoot-through from the data devices' channel currents: peak,
*       and charge over the PRBS period (see the control block)
*   isupply_peak_ma                     peak of min(into the driver from vddq, out of it to vssq),
*       an upper bound that also holds displacement current
*   ipu1_peak_ma, ipd1_peak_ma          peak channel current of leg pair 1's data devices
*   i_vdd_ma, i_vddq_ma, i_vssq_ma, i_term_ma   mean currents over the PRBS period
*   e_vdd_fj, e_vddq_fj, e_term_fj      energy per bit from vdd, vddq and the termination supply
*   cin_d_ff                            charge into d over its rising edge at bit 32, over VDD
*   bbm_rise_ps, bbm_fall_ps            at the pad's rising edge, ng1 below 10 % to pg1 below 90 %;
*       at the falling edge, pg1 above 90 % to ng1 above 10 % (positive: break before make)
* defaults, before the header so that a -D value in header.spice overrides them
.param codeu=15 codew=15 rcode=100
.include header.spice
.include circuits/tx/predrv.sp
.include circuits/tx/drv_pu_leg.sp
.include circuits/tx/drv_pd_leg.sp
.include circuits/tx/driver.sp
.param ui=78.125p
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}
Vvss vss 0 0
Vvssq vssq 0 0
Vterm vterm 0 {vdd}
Voe oes 0 {vdd}
Roe oes oe {rcode}
Vodt odts 0 0
Rodt odts odt {rcode}
* ZQ code bits as static rail levels (z0 the LSB). rcode is the code register's source
* resistance: the code nets are gate-only nets that the fingers couple into while the pad moves
* (docs/notes/driver-code-coupling.md)
Vun0 un0s 0 {vdd*(1 - codeu + 2*floor(codeu/2))}
Run0 un0s un0 {rcode}
Vun1 un1s 0 {vdd*(1 - floor(codeu/2) + 2*floor(codeu/4))}
Run1 un1s un1 {rcode}
Vun2 un2s 0 {vdd*(1 - floor(codeu/4) + 2*floor(codeu/8))}
Run2 un2s un2 {rcode}
Vun3 un3s 0 {vdd*(1 - floor(codeu/8) + 2*floor(codeu/16))}
Run3 un3s un3 {rcode}
Vun4 un4s 0 {vdd*(1 - floor(codeu/16) + 2*floor(codeu/32))}
Run4 un4s un4 {rcode}
Vw0 w0s 0 {vdd*(codew - 2*floor(codew/2))}
Rw0 w0s w0 {rcode}
Vw1 w1s 0 {vdd*(floor(codew/2) - 2*floor(codew/4))}
Rw1 w1s w1 {rcode}
Vw2 w2s 0 {vdd*(floor(codew/4) - 2*floor(codew/8))}
Rw2 w2s w2 {rcode}
Vw3 w3s 0 {vdd*(floor(codew/8) - 2*floor(codew/16))}
Rw3 w3s w3 {rcode}
Vw4 w4s 0 {vdd*(floor(codew/16) - 2*floor(codew/32))}
Rw4 w4s w4 {rcode}
Vdsrc ds 0 PWL(
+ 0.0000p {vdd} 1437.5000p {vdd} 1462.5000p 0 2687.5000p 0 2712.5000p {vdd} 3937.5000p {vdd}
+ 3962.5000p 0 4406.2500p 0 4431.2500p {vdd} 4484.3750p {vdd} 4509.3750p 0 4875.0000p 0
+ 4900.0000p {vdd} 5031.2500p {vdd} 5056.2500p 0 5343.7500p 0 5368.7500p {vdd} 5421.8750p {vdd}
+ 5446.8750p 0 5500.0000p 0 5525.0000p {vdd} 5578.1250p {vdd} 5603.1250p 0 5812.5000p 0
+ 5837.5000p {vdd} 6125.0000p {vdd} 6150.0000p 0 6281.2500p 0 6306.2500p {vdd} 6359.3750p {vdd}
+ 6384.3750p 0 6593.7500p 0 6618.7500p {vdd} 6671.8750p {vdd} 6696.8750p 0 6750.0000p 0
+ 6775.0000p {vdd} 6906.2500p {vdd} 6931.2500p 0 7062.5000p 0 7087.5000p {vdd} 7296.8750p {vdd}
+ 7321.8750p 0 7375.0000p 0 7400.0000p {vdd} 7453.1250p {vdd} 7478.1250p 0 7531.2500p 0
+ 7556.2500p {vdd} 7609.3750p {vdd} 7634.3750p 0 7765.6250p 0 7790.6250p {vdd} 8156.2500p {vdd}
+ 8181.2500p 0 8234.3750p 0 8259.3750p {vdd} 8312.5000p {vdd} 8337.5000p 0 8625.0000p 0
+ 8650.0000p {vdd} 8859.3750p {vdd} 8884.3750p 0 9093.7500p 0 9118.7500p {vdd} 9171.8750p {vdd}
+ 9196.8750p 0 9328.1250p 0 9353.1250p {vdd} 9406.2500p {vdd} 9431.2500p 0 9562.5000p 0
+ 9587.5000p {vdd} 9718.7500p {vdd} 9743.7500p 0 9796.8750p 0 9821.8750p {vdd} 9953.1250p {vdd}
+ 9978.1250p 0 10031.2500p 0 10056.2500p {vdd} 10109.3750p {vdd} 10134.3750p 0 10187.5000p 0
+ 10212.5000p {vdd} 10343.7500p {vdd} 10368.7500p 0 10421.8750p 0 10446.8750p {vdd} 10734.3750p {vdd}
+ 10759.3750p 0 10812.5000p 0 10837.5000p {vdd} 10968.7500p {vdd} 10993.7500p 0 11203.1250p 0
+ 11228.1250p {vdd} 11359.3750p {vdd} 11384.3750p 0 11437.5000p 0 11462.5000p {vdd} 11515.6250p {vdd}
+ 11540.6250p 0 11671.8750p 0 11696.8750p {vdd} 11750.0000p {vdd} 11775.0000p 0 11828.1250p 0
+ 11853.1250p {vdd} 12062.5000p {vdd} 12087.5000p 0 12140.6250p 0 12165.6250p {vdd} 12375.0000p {vdd}
+ 12400.0000p 0 12531.2500p 0 12556.2500p {vdd} 12687.5000p {vdd} 12712.5000p 0 12843.7500p 0
+ 12868.7500p {vdd} 12921.8750p {vdd} 12946.8750p 0 13000.0000p 0 13025.0000p {vdd} 13078.1250p {vdd}
+ 13103.1250p 0 13156.2500p 0 13181.2500p {vdd} 13234.3750p {vdd} 13259.3750p 0 13312.5000p 0
+ 13337.5000p {vdd}
+ )
Rd ds d 200
Xdrv pad d oe odt un0 un1 un2 un3 un4 w0 w1 w2 w3 w4 vdd vddq vss vssq driver
* bench load: pad and ESD capacitance, lossless 40 ohm line, 60 ohm termination to VDDQ
Cpad pad 0 200f
Tline pad 0 far 0 Z0=40 TD=330p rel=10
Rterm far vterm 60
.options method=gear
.control
optran 0 0 0 1p 300p 0
save all @n.xdrv.xpu1.npg_p[ids] @n.xdrv.xpd1.ng_n[ids]
tran 1p 15000.3p
let vq = v(vddq)[0]
* levels and edges: fall at bit 16 (1450 ps), rise at bit 32 (2700 ps)
meas tran pad_hi_v find v(pad) at=1445p
meas tran pad_lo_v find v(pad) at=2695p
meas tran vf_after find v(pad) at=1606.25p
meas tran vr_after find v(pad) at=2856.25p
let f20 = pad_hi_v - 0.2*(pad_hi_v - vf_after)
let f80 = pad_hi_v - 0.8*(pad_hi_v - vf_after)
let f50 = pad_hi_v - 0.5*(pad_hi_v - vf_after)
let r20 = pad_lo_v + 0.2*(vr_after - pad_lo_v)
let r80 = pad_lo_v + 0.8*(vr_after - pad_lo_v)
let r50 = pad_lo_v + 0.5*(vr_after - pad_lo_v)
let dh = vq/2
meas tran tf trig v(pad) val=$&f20 fall=1 td=1400p targ v(pad) val=$&f80 fall=1 td=1400p
meas tran tr trig v(pad) val=$&r20 rise=1 td=2650p targ v(pad) val=$&r80 rise=1 td=2650p
meas tran tdf trig v(d) val=$&dh fall=1 td=1400p targ v(pad) val=$&f50 fall=1 td=1400p
meas tran tdr trig v(d) val=$&dh rise=1 td=2650p targ v(pad) val=$&r50 rise=1 td=2650p
let pad_fall_2080_ps = tf*1e12
let pad_rise_2080_ps = tr*1e12
let tpd_fall_ps = tdf*1e12
let tpd_rise_ps = tdr*1e12
echo "pad_fall_2080_ps = $&pad_fall_2080_ps"
echo "pad_rise_2080_ps = $&pad_rise_2080_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "tpd_rise_ps = $&tpd_rise_ps"
* break-before-make on the first predriver's outputs
let g10 = 0.1*vq
let g90 = 0.9*vq
meas tran tng_off when v(xdrv.ng1)=$&g10 fall=1 td=2650p
meas tran tpg_on when v(xdrv.pg1)=$&g90 fall=1 td=2650p
meas tran tpg_off when v(xdrv.pg1)=$&g90 rise=1 td=1400p
meas tran tng_on when v(xdrv.ng1)=$&g10 rise=1 td=1400p
let bbm_rise_ps = (tpg_on - tng_off)*1e12
let bbm_fall_ps = (tng_on - tpg_off)*1e12
echo "bbm_rise_ps = $&bbm_rise_ps"
echo "bbm_fall_ps = $&bbm_fall_ps"
* shoot-through, two ways. ishoot: the channel currents of leg pair 1's data devices (Npg_p of
* Xpu1 and Ng_n of Xpd1); current that passes from vddq to vssq through both at once is at most
* the smaller of the two, times six for the six pairs. isupply: the smaller of the current into
* the driver from vddq and out of it to vssq at the same instant, which also holds displacement
* current (through the off legs' junction and overlap capacitance while the pad moves).
let ipu1 = abs(@n.xdrv.xpu1.npg_p[ids])
let ipd1 = abs(@n.xdrv.xpd1.ng_n[ids])
let ishoot = 6*(ipu1 + ipd1 - abs(ipu1 - ipd1))/2
meas tran ishoot_pk max ishoot from=1000p to=13950p
meas tran qshoot integ ishoot from=3980p to=13901.875p
let ishoot_peak_ma = ishoot_pk*1e3
let qshoot_fc = qshoot*1e15
echo "ishoot_peak_ma = $&ishoot_peak_ma"
echo "qshoot_fc = $&qshoot_fc"
let iin = -i(Vvddq)
let iout = i(Vvssq)
let mn = (iin + iout - abs(iin - iout))/2
let isup = (mn + abs(mn))/2
meas tran isup_pk max isup from=1000p to=13950p
let isupply_peak_ma = isup_pk*1e3
echo "isupply_peak_ma = $&isupply_peak_ma"
* the channel currents themselves, to show that the device currents read are live
let ipu1_peak_ma = vecmax(ipu1)*1e3
let ipd1_peak_ma = vecmax(ipd1)*1e3
echo "ipu1_peak_ma = $&ipu1_peak_ma"
echo "ipd1_peak_ma = $&ipd1_peak_ma"
* supplies over the PRBS period (127 UI from bit 48, shifted 30 ps for the driver's delay)
let ivdd = -i(Vvdd)
let ivddq = -i(Vvddq)
let ivssq = i(Vvssq)
let iterm = -i(Vterm)
meas tran qvdd integ ivdd from=3980p to=13901.875p
meas tran qvddq integ ivddq from=3980p to=13901.875p
meas tran qvssq integ ivssq from=3980p to=13901.875p
meas tran qterm integ iterm from=3980p to=13901.875p
let tw = 127*78.125e-12
let i_vdd_ma = qvdd/tw*1e3
let i_vddq_ma = qvddq/tw*1e3
let i_vssq_ma = qvssq/tw*1e3
let i_term_ma = qterm/tw*1e3
let e_vdd_fj = qvdd*vq/127*1e15
let e_vddq_fj = qvddq*vq/127*1e15
let e_term_fj = qterm*vq/127*1e15
echo "i_vdd_ma = $&i_vdd_ma"
echo "i_vddq_ma = $&i_vddq_ma"
echo "i_vssq_ma = $&i_vssq_ma"
echo "i_term_ma = $&i_term_ma"
echo "e_vdd_fj = $&e_vdd_fj"
echo "e_vddq_fj = $&e_vddq_fj"
echo "e_term_fj = $&e_term_fj"
* input capacitance at d: charge through Rd over the rising edge at bit 32, over VDD
let idin = -i(Vdsrc)
meas tran qd integ idin from=2660p to=2780p
let cin_d_ff = qd/vq*1e15
echo "cin_d_ff = $&cin_d_ff"
echo bench_end = 1
.endc
.end
