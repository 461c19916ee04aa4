bias_dc: constant-gm bias, vbn and its current per fin, start-up from a 1 ns supply ramp
* The bias block drives the CTLE (boost code 3, both inputs at 0.7 x vdd from a divider on a
* supply of its own). Since the CTLE's headroom revision its tails take a local reference and its
* vbn pin is unused, so this bench now loads vbn with the CTLE's pin alone (gates of nothing) and
* the probes; dqs_rx's tails, vbn's real load, are not on it. Bench parts (not IP): the three supplies, each ramping
* from 0 V to {vdd} in 1 ns (the operating point takes their DC value), the divider, and two probe
* devices (nmos_lvt nfin=4, the reference's own type and width, gate on vbn) whose drains DC
* sources hold at 0.25 V (a tail's drain) and 0.35 V (the reference diode's own drain voltage).
* Prints: the operating point (vbn, current per fin, supply currents), then the start-up run: vbn
* and the currents 30 ns after the ramp began, vbn's distance from the operating point, and the
* last time vbn was more than 1 % away from its final value.
.include header.spice
.include circuits/rx/bias.sp
.include circuits/rx/ctle.sp
.param aj=7.29e-16 pj=27e-9
Vdd_bias vddb 0 dc {vdd} pwl(0 0 1n {vdd})
Vdd_ctle vddc 0 dc {vdd} pwl(0 0 1n {vdd})
Vdd_div vddd 0 dc {vdd} pwl(0 0 1n {vdd})
Xbias vbn vddb 0 bias
Rdiv_t vddd vin 30k
Rdiv_b vin 0 70k
Xctle vin vin outp outn vddc vddc vbn vddc 0 ctle
Vpr_a pa 0 0.25
Vpr_b pb 0 0.35
Npr_a pa vbn 0 0 nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={10*pj} pdej={10*pj}
Npr_b pb vbn 0 0 nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={10*pj} pdej={10*pj}
.control
op
let vbn_op = v(vbn)
let ibias = -i(vdd_bias)*1e6
let ictle = -i(vdd_ctle)*1e3
let ifin_a = -i(vpr_a)/4*1e6
let ifin_b = -i(vpr_b)/4*1e6
let vcm = (v(outp) + v(outn))/2
set vbn_s = $&vbn_op
set ibias_s = $&ibias
set ictle_s = $&ictle
set ifin_a_s = $&ifin_a
set ifin_b_s = $&ifin_b
set vcm_s = $&vcm
tran 1p 30n
meas tran vbn_end find v(vbn) at=30n
meas tran ib_end find i(vdd_bias) at=30n
meas tran ic_end find i(vdd_ctle) at=30n
let verr = abs(v(vbn) - vbn_end)
let vthr = 0.01*vbn_end
meas tran tset when verr=vthr fall=last
let dv_mv = (vbn_end - $vbn_s)*1e3
let tset_ns = tset*1e9
let ib_end_ua = -ib_end*1e6
let ic_end_ma = -ic_end*1e3
echo bias_startup_vbn_v = $&vbn_end
echo bias_startup_err_mv = $&dv_mv
echo bias_startup_settle_ns = $&tset_ns
echo bias_startup_current_ua = $&ib_end_ua
echo bias_startup_ctle_current_ma = $&ic_end_ma
echo bias_vbn_v = $vbn_s
echo bias_ref_ua_per_fin_vds250 = $ifin_a_s
echo bias_ref_ua_per_fin_vds350 = $ifin_b_s
echo bias_ctle_out_cm_v = $vcm_s
echo bias_ctle_current_ma = $ictle_s
echo bias_current_ua = $ibias_s
echo bench_end = 1
.endc
