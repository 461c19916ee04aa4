vref_ron: on-resistance of one fin of the kit's lvt and slvt devices, as vref_dac's bit drivers hold it
* Each device has nfin=1, gate at the rail that turns it on (the corner's vdd), and passes a small
* DC current (Vds of 10 mV) from its rail, the way a bit driver holds its branch of vref_dac's
* divider: the nmos from the low rail, the pmos from the high rail. Also the off current of one fin
* with the full rail across it (the leakage of the driver's off side). Last, for comparison with a
* PMOS-only tap tree (not used): one pmos fin passing the lowest tap, 0.55 vdd (0.385 V at tt,
* 0.366 V at ss), with its gate at ground and 10 mV across it.
* Prints: ron_<type> (ohm, one fin, |Vds| = 10 mV), ioff_<type> (A, one fin, |Vds| = vdd),
* ron_tap0_<type> (ohm, one fin, source at 0.55 vdd).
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
Vt0 t0 0 {0.55*vdd}
Vt0_l t0_l 0 {0.55*vdd-0.01}
Vt0_s t0_s 0 {0.55*vdd-0.01}
Nt0_l t0_l 0 t0 vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Nt0_s t0_s 0 t0 vdd pmos_slvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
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
echo ron_tap0_pmos_lvt = $&ron_tap0_pmos_lvt
echo ron_tap0_pmos_slvt = $&ron_tap0_pmos_slvt
echo bench_end = 1
.endc
.end
