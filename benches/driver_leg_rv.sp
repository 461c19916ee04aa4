* driver_leg_rv: one pull-down leg and one pull-up leg, data gate held on, at one ZQ code: the leg's
* resistance against pad voltage over the swing it sees in use
* The pull-down leg's pad is swept 0.025 to 0.5 V (it pulls the line low from the 60 ohm ODT high),
* the pull-up leg's 0.3 to 0.675 V (VDDQ less 0.025 V); each pad is a bench voltage source. R = V/I
* (large-signal: the voltage across the leg over its current). The code comes in as .param code
* (default 15, the first-cut code at tt; -D code=N on the runspice line sets another), the
* active-high value: the pull-down leg takes z = code, the pull-up leg its active-low code
* zn = 31 - code (zn_i = not z_i). Prints, in ohm,
*   rpd_v025 ... rpd_v500   pull-down R at pad = 0.025, 0.1, 0.2, 0.3, VDDQ/2, 0.4, 0.5 V
*   rpu_v300 ... rpu_vtop   pull-up R at pad = 0.3, VDDQ/2, 0.4, 0.5, 0.6 V and VDDQ - 25 mV
*   rpd_spread_pct, rpu_spread_pct   (max - min) / R(VDDQ/2) over each swing, in percent
* default code, before the header so that a -D code=N in header.spice overrides it
.param code=15
.include header.spice
.include circuits/tx/drv_pu_leg.sp
.include circuits/tx/drv_pd_leg.sp
Vvddq vddq 0 {vdd}
Vvssq vssq 0 0
* code bits as static rail levels
Vz0 z0 0 {vdd*(code - 2*floor(code/2))}
Vz1 z1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vz2 z2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vz3 z3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vz4 z4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
* the pull-up leg's active-low code, zn_i = not z_i
Vzn0 zn0 0 {vdd*(1 - code + 2*floor(code/2))}
Vzn1 zn1 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
Vzn2 zn2 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
Vzn3 zn3 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
Vzn4 zn4 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
* data gates held on through a source resistance
Vgn gns 0 {vdd}
Vgp gps 0 0
Rgn gns gn 100
Rgp gps gp 100
Vpd pd 0 0.025
Vpu pu 0 0.3
Xpd pd gn z0 z1 z2 z3 z4 vssq drv_pd_leg
Xpu pu gp zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
.control
op
let vq = v(vddq)
let vh = vq/2
set vhs = "$&vh"
let vtop = vq - 0.025
set vtops = "$&vtop"
let vstep = (vtop - 0.3)/30
set vsteps = "$&vstep"
dc Vpd 0.025 0.5 0.0125
let rpd = v(pd)/(-i(Vpd))
meas dc rpd_v025 find rpd at=0.025
meas dc rpd_v100 find rpd at=0.1
meas dc rpd_v200 find rpd at=0.2
meas dc rpd_v300 find rpd at=0.3
meas dc rpd_vhalf find rpd at=$vhs
meas dc rpd_v400 find rpd at=0.4
meas dc rpd_v500 find rpd at=0.5
let rpd_spread_pct = 100*(vecmax(rpd) - vecmin(rpd))/rpd_vhalf
echo "rpd_spread_pct = $&rpd_spread_pct"
dc Vpu 0.3 $vtops $vsteps
let rpu = (v(vddq) - v(pu))/i(Vpu)
meas dc rpu_v300 find rpu at=0.3
meas dc rpu_v400 find rpu at=0.4
meas dc rpu_vhalf find rpu at=$vhs
meas dc rpu_v500 find rpu at=0.5
meas dc rpu_v600 find rpu at=0.6
let rpu_vtop = rpu[length(rpu)-1]
echo "rpu_vtop = $&rpu_vtop"
let rpu_spread_pct = 100*(vecmax(rpu) - vecmin(rpu))/rpu_vhalf
echo "rpu_spread_pct = $&rpu_spread_pct"
echo bench_end = 1
.endc
.end
