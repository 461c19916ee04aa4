vref_ron: on-resistance of one fin of the kit's devices, as vref_dac's drivers and tap tree hold them
* Each device has nfin=1 and passes a small DC current (|Vds| of 10 mV).
* Plate drivers: gate at the rail that turns the device on (the corner's vdd), from its rail, the
* way a bit driver holds its plate of vref_dac's split decap: the nmos from the low rail, the pmos
* from the high rail. Also the off current of one fin with the full rail across it (the leakage of
* a driver's off side).
* Tap tree (tap k at (70 + k)/200 of vdd): a pmos on with its gate at ground and its bulk at vdd,
* an nmos on with its gate at vdd and its bulk at ground, its higher side at the tap and its lower
* side 10 mV below. The tree's own cases: nmos_lvt passing tap 0 (0.350 vdd) and tap 31 (0.505,
* the highest tap of the nmos quarter); pmos_slvt passing tap 32 (0.510, the lowest tap of the
* slvt quarter) and tap 63 (0.665); pmos_lvt passing tap 64 (0.670) and tap 127 (0.985, the upper
* half's levels 0 to 4); pmos_rvt passing tap 64 and tap 127 (the upper half's level-5 and level-6
* switches). The cases that the choice rests on: pmos_lvt and pmos_slvt passing
* tap 0 (a PMOS-only tree), nmos_lvt passing tap 63 (an NMOS lower half), pmos_lvt passing tap 32.
* The level-6 transmission gate (nmos_lvt beside pmos_rvt, each gate at its on rail) swept over the
* taps it passes, 0 to 63 (0.350 to 0.665 vdd, 1 mV steps): its largest resistance and where.
* Off switches, gate at the off rail, one fin, the worst that each group of the tree sees:
* ioff_tree_<type>_64steps: a pmos (gate at vdd) with its source at tap 127 and its drain at tap 63
* (level 6, 0.32 vdd across; also as pmos_lvt, which level 6 would leak as); pmos_lvt with its
* source at tap 127 and its drain at tap 111 (level 4 of the upper half, 16 steps, its largest lvt
* case); pmos_slvt with its source at tap 63 and its drain at tap 31 (level 5 of the lower half,
* 32 steps); nmos_lvt (gate at ground) with its source at tap 0 and its drain at tap 64 (the
* transmission gate's nmos).
* Prints: ron_<type> (ohm, one fin, |Vds| = 10 mV), ioff_<type> (A, one fin, |Vds| = vdd),
* ron_tap<k>_<type> (ohm, one fin, higher side at tap k), ron_tg_max (ohm) with ron_tg_max_frac
* (the tap's fraction of vdd there), ioff_tree_<type>_<n>steps (A, one fin).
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
* --- tap tree, on: each case a tap source, a 10 mV source to the device's lower side, the device
Vt0 t0 0 {0.350*vdd}
Vt31 t31 0 {0.505*vdd}
Vt32 t32 0 {0.510*vdd}
Vt63 t63 0 {0.665*vdd}
Vt64 t64 0 {0.670*vdd}
Vt127 t127 0 {0.985*vdd}
Va0_nl t0 a0_nl 0.01
Na0_nl t0 vdd a0_nl 0 nmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Va0_pl t0 a0_pl 0.01
Na0_pl a0_pl 0 t0 vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Va0_ps t0 a0_ps 0.01
Na0_ps a0_ps 0 t0 vdd pmos_slvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Va31_nl t31 a31_nl 0.01
Na31_nl t31 vdd a31_nl 0 nmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Va32_ps t32 a32_ps 0.01
Na32_ps a32_ps 0 t32 vdd pmos_slvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Va32_pl t32 a32_pl 0.01
Na32_pl a32_pl 0 t32 vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Va63_ps t63 a63_ps 0.01
Na63_ps a63_ps 0 t63 vdd pmos_slvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Va63_nl t63 a63_nl 0.01
Na63_nl t63 vdd a63_nl 0 nmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Va64_pl t64 a64_pl 0.01
Na64_pl a64_pl 0 t64 vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Va64_pr t64 a64_pr 0.01
Na64_pr a64_pr 0 t64 vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Va127_pl t127 a127_pl 0.01
Na127_pl a127_pl 0 t127 vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Va127_pr t127 a127_pr 0.01
Na127_pr a127_pr 0 t127 vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
* --- the level-6 transmission gate, its tap swept by the control block (source Vtg)
Vtg tg 0 {0.5*vdd}
Vatg tg atg 0.01
Ntg_n tg vdd atg 0 nmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
Ntg_p atg 0 tg vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
* --- off switches of the tree
Vo_d63 o_d63 0 {0.665*vdd}
Vo_d63l o_d63l 0 {0.665*vdd}
Vo_d31 o_d31 0 {0.505*vdd}
Vo_d111 o_d111 0 {0.905*vdd}
Vo_d64 o_d64 0 {0.670*vdd}
No_pr o_d63 vdd t127 vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
No_pl o_d63l vdd t127 vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
No_ps o_d31 vdd t63 vdd pmos_slvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
No_pq o_d111 vdd t127 vdd pmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
No_nl o_d64 0 t0 0 nmos_lvt l=20n nfin=1 asej={aj} adej={aj} psej={4*pj} pdej={4*pj}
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
let ron_tap0_nmos_lvt = 0.01 / abs(i(va0_nl))
let ron_tap0_pmos_lvt = 0.01 / abs(i(va0_pl))
let ron_tap0_pmos_slvt = 0.01 / abs(i(va0_ps))
let ron_tap31_nmos_lvt = 0.01 / abs(i(va31_nl))
let ron_tap32_pmos_slvt = 0.01 / abs(i(va32_ps))
let ron_tap32_pmos_lvt = 0.01 / abs(i(va32_pl))
let ron_tap63_pmos_slvt = 0.01 / abs(i(va63_ps))
let ron_tap63_nmos_lvt = 0.01 / abs(i(va63_nl))
let ron_tap64_pmos_lvt = 0.01 / abs(i(va64_pl))
let ron_tap64_pmos_rvt = 0.01 / abs(i(va64_pr))
let ron_tap127_pmos_lvt = 0.01 / abs(i(va127_pl))
let ron_tap127_pmos_rvt = 0.01 / abs(i(va127_pr))
echo ron_tap0_nmos_lvt = $&ron_tap0_nmos_lvt
echo ron_tap0_pmos_lvt = $&ron_tap0_pmos_lvt
echo ron_tap0_pmos_slvt = $&ron_tap0_pmos_slvt
echo ron_tap31_nmos_lvt = $&ron_tap31_nmos_lvt
echo ron_tap32_pmos_slvt = $&ron_tap32_pmos_slvt
echo ron_tap32_pmos_lvt = $&ron_tap32_pmos_lvt
echo ron_tap63_pmos_slvt = $&ron_tap63_pmos_slvt
echo ron_tap63_nmos_lvt = $&ron_tap63_nmos_lvt
echo ron_tap64_pmos_lvt = $&ron_tap64_pmos_lvt
echo ron_tap64_pmos_rvt = $&ron_tap64_pmos_rvt
echo ron_tap127_pmos_lvt = $&ron_tap127_pmos_lvt
echo ron_tap127_pmos_rvt = $&ron_tap127_pmos_rvt
let ioff_tree_pmos_rvt_64steps = abs(i(vo_d63))
let ioff_tree_pmos_lvt_64steps = abs(i(vo_d63l))
let ioff_tree_pmos_slvt_32steps = abs(i(vo_d31))
let ioff_tree_pmos_lvt_16steps = abs(i(vo_d111))
let ioff_tree_nmos_lvt_64steps = abs(i(vo_d64))
echo ioff_tree_pmos_rvt_64steps = $&ioff_tree_pmos_rvt_64steps
echo ioff_tree_pmos_lvt_64steps = $&ioff_tree_pmos_lvt_64steps
echo ioff_tree_pmos_slvt_32steps = $&ioff_tree_pmos_slvt_32steps
echo ioff_tree_pmos_lvt_16steps = $&ioff_tree_pmos_lvt_16steps
echo ioff_tree_nmos_lvt_64steps = $&ioff_tree_nmos_lvt_64steps
* the transmission gate from tap 0 to tap 63, 1 mV steps
let vhi = v(vdd)
set vh = "$&vhi"
let tg_lo = 0.350 * vhi
let tg_hi = 0.665 * vhi
dc vtg $&tg_lo $&tg_hi 1m
let rtg = 0.01 / abs(i(vatg))
let vtgv = v(tg)
let ron_tg_max = vecmax(rtg)
let ron_tg_min = vecmin(rtg)
let tgn = length(rtg)
let tgk = 0
let tgat = 0
while tgk < tgn
  if rtg[tgk] = ron_tg_max
    let tgat = vtgv[tgk] / $vh
  end
  let tgk = tgk + 1
end
echo ron_tg_max = $&ron_tg_max
echo ron_tg_max_frac = $&tgat
echo ron_tg_min = $&ron_tg_min
echo bench_end = 1
.endc
.end
