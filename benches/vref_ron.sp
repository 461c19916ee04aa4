vref_ron: on-resistance of one fin of the kit's lvt and slvt devices, as vref_dac's drivers and tap tree hold them
* Each device has nfin=1 and passes a small DC current (|Vds| of 10 mV).
* Plate drivers: gate at the rail that turns the device on (the corner's vdd), from its rail, the
* way a bit driver holds its plate of vref_dac's split decap: the nmos from the low rail, the pmos
* from the high rail. Also the off current of one fin with the full rail across it (the leakage of
* a driver's off side).
* Tap tree (PMOS only, gate at ground, bulk at vdd): one pmos fin passing the lowest tap, 0.55 vdd
* (0.385 V at tt, 0.366 V at ss), code 30's tap, 0.70 vdd, and the highest tap, 0.865 vdd; and the
* off current of one tree fin with its gate at vdd, its source at the highest tap and its drain
* 32 steps (0.16 vdd) below it, the worst that an off switch of the tree sees.
* Prints: ron_<type> (ohm, one fin, |Vds| = 10 mV), ioff_<type> (A, one fin, |Vds| = vdd),
* ron_tap<k>_<type> (ohm, one fin, source at tap k), ioff_tree_pmos_lvt (A, one fin).
.include header.spice
.param aj=7.29e-16 pj=27e-9
Vdd vdd 0 {vdd}
Vdn_l dn_l 0 0.01
Vdn_s dn_s 0 0.01
Vdp_l dp_l 0 {vdd-0.01}
Vdp_s dp_s 0 {vdd-0.01}
Nn_l dn_l vdd 0 0 nmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Nn_s dn_s vdd 0 0 nmos_slvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Np_l dp_l 0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Np_s dp_s 0 vdd vdd pmos_slvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Vfn_l fn_l 0 {vdd}
Vfp_l fp_l 0 0
Nfn_l fn_l 0 0 0 nmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Nfp_l fp_l vdd vdd vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
* tap tree: sources at taps 0, 30 and 63
Vt0 t0 0 {0.55*vdd}
Vt0_l t0_l 0 {0.55*vdd-0.01}
Vt0_s t0_s 0 {0.55*vdd-0.01}
Nt0_l t0_l 0 t0 vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Nt0_s t0_s 0 t0 vdd pmos_slvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Vt30 t30 0 {0.70*vdd}
Vt30_l t30_l 0 {0.70*vdd-0.01}
Vt30_s t30_s 0 {0.70*vdd-0.01}
Nt30_l t30_l 0 t30 vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Nt30_s t30_s 0 t30 vdd pmos_slvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Vt63 t63 0 {0.865*vdd}
Vt63_l t63_l 0 {0.865*vdd-0.01}
Vt63_s t63_s 0 {0.865*vdd-0.01}
Nt63_l t63_l 0 t63 vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Nt63_s t63_s 0 t63 vdd pmos_slvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
* an off tree switch: gate at vdd, source at tap 63, drain at tap 31
Vto_s to_s 0 {0.865*vdd}
Vto_d to_d 0 {0.705*vdd}
Nto_l to_d vdd to_s vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
.option noopiter rshunt=1e12
.control
op
let ron_nmos_lvt = 0.01 / abs(i(vdn_l))
let ron_nmos_slvt = 0.01 / abs(i(vdn_s))
let ron_pmos_lvt = 0.01 / abs(i(vdp_l))
let ron_pmos_slvt = 0.01 / abs(i(vdp_s))
let ioff_nmos_lvt = abs(i(vfn_l))
let ioff_pmos_lvt = abs(i(vfp_l))
echo ron_nmos_lvt = $&ron_nmos_lvt
echo ron_nmos_slvt = $&ron_nmos_slvt
echo ron_pmos_lvt = $&ron_pmos_lvt
echo ron_pmos_slvt = $&ron_pmos_slvt
echo ioff_nmos_lvt = $&ioff_nmos_lvt
echo ioff_pmos_lvt = $&ioff_pmos_lvt
let ron_tap0_pmos_lvt = 0.01 / abs(i(vt0_l))
let ron_tap0_pmos_slvt = 0.01 / abs(i(vt0_s))
let ron_tap30_pmos_lvt = 0.01 / abs(i(vt30_l))
let ron_tap30_pmos_slvt = 0.01 / abs(i(vt30_s))
let ron_tap63_pmos_lvt = 0.01 / abs(i(vt63_l))
let ron_tap63_pmos_slvt = 0.01 / abs(i(vt63_s))
echo ron_tap0_pmos_lvt = $&ron_tap0_pmos_lvt
echo ron_tap0_pmos_slvt = $&ron_tap0_pmos_slvt
echo ron_tap30_pmos_lvt = $&ron_tap30_pmos_lvt
echo ron_tap30_pmos_slvt = $&ron_tap30_pmos_slvt
echo ron_tap63_pmos_lvt = $&ron_tap63_pmos_lvt
echo ron_tap63_pmos_slvt = $&ron_tap63_pmos_slvt
let ioff_tree_pmos_lvt = abs(i(vto_d))
echo ioff_tree_pmos_lvt = $&ioff_tree_pmos_lvt
echo bench_end = 1
.endc
.end
