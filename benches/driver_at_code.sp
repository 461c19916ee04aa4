* driver_at_code: the driver's six pull-down and six pull-up legs, and the ODT's four pull-up legs, at
* one pair of ZQ codes, with the pad at 0.2, 0.5 and 0.8 of VDDQ; and the driver's receive mode there
* The first three of benches/driver_ron.sp's instances (they share the code sources): Xdn with d = 0
* (pull-down legs on), Xup with d = 1 (pull-up legs on), both with oe = 1 and odt = 0 through 100 ohm
* from the bench, and four drv_pu_leg with g tied to vss (on), as the receiver's ODT. The codes come
* in as .param u (pull-up, the active-high value; the legs take un = 31 - u, as a register's
* inverted outputs) and w (pull-down), default 15 and 15. Each pad sits on a bench voltage source
* whose current gives R = V/I over the leg's own voltage: the pull-down V(pad)/I, the pull-up and
* ODT (VDDQ - V(pad))/I. A fourth, Xrt, is the driver in receive mode: oe = 0 and odt = 1 through
* 100 ohm, d toggling at 12.8 Gb/s (1010..., 10 ps edges) through 100 ohm, its pad on a source of
* its own with the same steps: four pull-up legs on, (VDDQ - V(pad))/I.
* Method: the three pad levels are reached in one slow transient (as driver_ron.sp reaches its codes,
* because separate op runs report singular matrices on the way: docs/notes/driver-op-singular.md): the
* pads step to 0.2, 0.5 and 0.8 of VDDQ at 0, 500 and 1000 ps (10 ps edges) and are read 2 ps before
* each next step; settle_ohm is the largest change of any reading over its last 100 ps.
* Prints, in ohm: ron_pd_v20, ron_pd_v50, ron_pd_v80, ron_pu_v20, ron_pu_v50, ron_pu_v80, odt_v20,
* odt_v50, odt_v80 (v50 is the specification's VDDQ/2 point), and settle_ohm; odt_drv_v20,
* odt_drv_v50, odt_drv_v80 (Xrt) and odt_drv_ripple_ohm, the largest max - min of an Xrt reading
* over the last 200 ps of its step (d toggles through it).
.include header.spice
.include circuits/tx/predrv.sp
.include circuits/tx/drv_pu_leg.sp
.include circuits/tx/drv_pd_leg.sp
.include circuits/tx/driver.sp
.param u=15 w=15
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}
Vvss vss 0 0
Vvssq vssq 0 0
Vd0 d0s 0 0
Vd1 d1s 0 {vdd}
Voe oes 0 {vdd}
Vodt odts 0 0
Rd0 d0s d0 100
Rd1 d1s d1 100
Roe oes oe 100
Rodt odts odt 100
* Xrt's controls: oe = 0, odt = 1, d toggling
Voer oers 0 0
Vodtr odtrs 0 {vdd}
Vdr drs 0 PULSE(0 {vdd} 0 10p 10p 68.125p 156.25p)
Roer oers oer 100
Rodtr odtrs odtr 100
Rdr drs dr 100
* code bits as static rail levels; the pull-up side takes its code active-low
Vz0 z0 0 {vdd*(w - 2*floor(w/2))}
Vz1 z1 0 {vdd*(floor(w/2) - 2*floor(w/4))}
Vz2 z2 0 {vdd*(floor(w/4) - 2*floor(w/8))}
Vz3 z3 0 {vdd*(floor(w/8) - 2*floor(w/16))}
Vz4 z4 0 {vdd*(floor(w/16) - 2*floor(w/32))}
Vzn0 zn0 0 {vdd*(1 - u + 2*floor(u/2))}
Vzn1 zn1 0 {vdd*(1 - floor(u/2) + 2*floor(u/4))}
Vzn2 zn2 0 {vdd*(1 - floor(u/4) + 2*floor(u/8))}
Vzn3 zn3 0 {vdd*(1 - floor(u/8) + 2*floor(u/16))}
Vzn4 zn4 0 {vdd*(1 - floor(u/16) + 2*floor(u/32))}
* pads at 0.2, 0.5, 0.8 of VDDQ in turn
Vpdn pdn 0 pwl(0 {0.2*vdd} 500p {0.2*vdd} 510p {0.5*vdd} 1000p {0.5*vdd} 1010p {0.8*vdd})
Vpup pup 0 pwl(0 {0.2*vdd} 500p {0.2*vdd} 510p {0.5*vdd} 1000p {0.5*vdd} 1010p {0.8*vdd})
Vpodt podt 0 pwl(0 {0.2*vdd} 500p {0.2*vdd} 510p {0.5*vdd} 1000p {0.5*vdd} 1010p {0.8*vdd})
Vprt prt 0 pwl(0 {0.2*vdd} 500p {0.2*vdd} 510p {0.5*vdd} 1000p {0.5*vdd} 1010p {0.8*vdd})
Xdn pdn d0 oe odt zn0 zn1 zn2 zn3 zn4 z0 z1 z2 z3 z4 vdd vddq vss vssq driver
Xup pup d1 oe odt zn0 zn1 zn2 zn3 zn4 z0 z1 z2 z3 z4 vdd vddq vss vssq driver
Xrt prt dr oer odtr zn0 zn1 zn2 zn3 zn4 z0 z1 z2 z3 z4 vdd vddq vss vssq driver
Xodt1 podt vss zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
Xodt2 podt vss zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
Xodt3 podt vss zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
Xodt4 podt vss zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
.control
optran 0 0 0 1p 300p 0
tran 1p 1500p 0 5p
let rpd = v(pdn)/(-i(Vpdn))
let rpu = (v(vddq)-v(pup))/i(Vpup)
let rodt = (v(vddq)-v(podt))/i(Vpodt)
let rrt = (v(vddq)-v(prt))/i(Vprt)
meas tran x20 max rrt from=298p to=498p
meas tran m20 min rrt from=298p to=498p
meas tran x50 max rrt from=798p to=998p
meas tran m50 min rrt from=798p to=998p
meas tran x80 max rrt from=1298p to=1498p
meas tran m80 min rrt from=1298p to=1498p
let rip = x20 - m20
if x50 - m50 > rip
  let rip = x50 - m50
end
if x80 - m80 > rip
  let rip = x80 - m80
end
echo "odt_drv_ripple_ohm = $&rip"
linearize rpd rpu rodt rrt
set lp = "$curplot"
setplot const
let settle = 0
let k = 0
foreach lv 20 50 80
  let kr = (k+1)*500 - 2
  let ke = (k+1)*500 - 100
  let rd = {$lp}.rpd[kr]
  let ru = {$lp}.rpu[kr]
  let ro = {$lp}.rodt[kr]
  let rr = {$lp}.rrt[kr]
  let dd = abs({$lp}.rpd[kr] - {$lp}.rpd[ke]) + abs({$lp}.rpu[kr] - {$lp}.rpu[ke]) + abs({$lp}.rodt[kr] - {$lp}.rodt[ke])
  if dd > const.settle
    let const.settle = dd
  end
  echo "ron_pd_v$lv = $&rd"
  echo "ron_pu_v$lv = $&ru"
  echo "odt_v$lv = $&ro"
  echo "odt_drv_v$lv = $&rr"
  let const.k = const.k + 1
end
echo "settle_ohm = $&const.settle"
echo bench_end = 1
.endc
.end
