* driver_ron: DC on-resistance of the driver (six legs each way) and of the ODT (four pull-up
* legs) against the ZQ code, pad held at VDDQ/2 by a bench source
* Three instances share the code sources (u = w = the code under test, c): Xdn with d = 0
* (pull-down legs on), Xup with d = 1 (pull-up legs on), both with oe = 1 and odt = 0 through
* 100 ohm from the bench, and four drv_pu_leg with g tied to vss (on), as the receiver's ODT. The pull-up side takes
* the code active-low: zn_i = not z_i (un = 31 - c), from sources of their own, as a register's
* inverted outputs; the pull-down side takes z (w = c). Each pad sits at VDDQ/2 through a
* bench voltage source, whose current gives R = V/I (the driver's six off legs leak into it as
* they would in use). The driver's receive mode (odt = 1) is measured at the codes found, by
* benches/driver_at_code.sp.
* Method: the 32 DC points are reached in one slow transient. The code steps every 300 ps and is
* read 2 ps before the next step, when every node has settled (settle_ohm, the largest change of
* any reading over the last 100 ps, is printed: under 5 micro-ohm at tt, ss and ff: 2.5, 2.0 and
* 3.0 micro-ohm). Steps of 500 ps (settle_ohm under 0.1 micro-ohm) gave every reading the same to
* the printed digits at tt, ss and ff (hand runs, schematic, 2026-12-19), for about 1.5 times the CPU
* time; with 250 ps steps settle_ohm reached 13 micro-ohm at tt. 32 separate op
* runs give the same values but ngspice reports singular matrices on the way to each
* (docs/notes/driver-op-singular.md). The output grid is 1 ps (linearize) and the internal step at
* most 5 ps: the codes' 10 ps edges need no finer one, and the readings equal those of a 1 ps step
* to the last printed digit at tt (the run of both decks, schematic), in a third of the CPU time.
* Prints, for each code c = 0..31 (the active-high value: w = c, u = c, un = 31 - c), in ohm:
* ron_pd_cNN, ron_pu_cNN, odt_cNN
* and vhalf (V, the pad voltage) and settle_ohm. scripts/zq_sweep.py reads these lines.
.include header.spice
.include circuits/tx/predrv.sp
.include circuits/tx/drv_pu_leg.sp
.include circuits/tx/drv_pd_leg.sp
.include circuits/tx/driver.sp

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}
Vvss vss 0 0
Vvssq vssq 0 0
* data and enable from the bench through a source resistance (static here)
Vd0 d0s 0 0
Vd1 d1s 0 {vdd}
Voe oes 0 {vdd}
Vodt odts 0 0
Rd0 d0s d0 100
Rd1 d1s d1 100
Roe oes oe 100
Rodt odts odt 100
* ZQ code bits (rail levels, as a register holds them), stepped through the 32 codes: code c is
* held from c*tslot to (c+1)*tslot (10 ps edges) and read just before its end
.param tslot=300p tedge=10p
Vz0 z0 0 PULSE(0 {vdd} {1*tslot} {tedge} {tedge} {1*tslot-tedge} {2*tslot})
Vz1 z1 0 PULSE(0 {vdd} {2*tslot} {tedge} {tedge} {2*tslot-tedge} {4*tslot})
Vz2 z2 0 PULSE(0 {vdd} {4*tslot} {tedge} {tedge} {4*tslot-tedge} {8*tslot})
Vz3 z3 0 PULSE(0 {vdd} {8*tslot} {tedge} {tedge} {8*tslot-tedge} {16*tslot})
Vz4 z4 0 PULSE(0 {vdd} {16*tslot} {tedge} {tedge} {16*tslot-tedge} {32*tslot})
* the active-low pull-up code un = 31 - c: the same edges, inverted
Vzn0 zn0 0 PULSE({vdd} 0 {1*tslot} {tedge} {tedge} {1*tslot-tedge} {2*tslot})
Vzn1 zn1 0 PULSE({vdd} 0 {2*tslot} {tedge} {tedge} {2*tslot-tedge} {4*tslot})
Vzn2 zn2 0 PULSE({vdd} 0 {4*tslot} {tedge} {tedge} {4*tslot-tedge} {8*tslot})
Vzn3 zn3 0 PULSE({vdd} 0 {8*tslot} {tedge} {tedge} {8*tslot-tedge} {16*tslot})
Vzn4 zn4 0 PULSE({vdd} 0 {16*tslot} {tedge} {tedge} {16*tslot-tedge} {32*tslot})
* pads at VDDQ/2
Vpdn pdn 0 {vdd/2}
Vpup pup 0 {vdd/2}
Vpodt podt 0 {vdd/2}

Xdn pdn d0 oe odt zn0 zn1 zn2 zn3 zn4 z0 z1 z2 z3 z4 vdd vddq vss vssq driver
Xup pup d1 oe odt zn0 zn1 zn2 zn3 zn4 z0 z1 z2 z3 z4 vdd vddq vss vssq driver
Xodt1 podt vss zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
Xodt2 podt vss zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
Xodt3 podt vss zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
Xodt4 podt vss zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg

* only the vectors that the readings use (the same time points, less to keep)
.save v(pdn) v(pup) v(podt) v(vddq) i(vpdn) i(vpup) i(vpodt)
.control
optran 0 0 0 1p 300p 0
tran 1p 9600p 0 5p
let rpd = v(pdn)/(-i(Vpdn))
let rpu = (v(vddq)-v(pup))/i(Vpup)
let rodt = (v(vddq)-v(podt))/i(Vpodt)
let vpad = v(pdn)
linearize rpd rpu rodt vpad
* the linearized plot has one point a ps: code c is read at (c+1)*tslot - 2 ps, and again 100 ps
* earlier; settle_ohm is the largest change between the two readings (settled when small)
let vhalf = vpad[100]
echo "vhalf = $&vhalf"
set lp = "$curplot"
setplot const
let c = 0
let settle = 0
while c < 32
  let kr = (c+1)*300 - 2
  let ke = (c+1)*300 - 100
  let rd = {$lp}.rpd[kr]
  let ru = {$lp}.rpu[kr]
  let ro = {$lp}.rodt[kr]
  let dd = abs({$lp}.rpd[kr] - {$lp}.rpd[ke]) + abs({$lp}.rpu[kr] - {$lp}.rpu[ke]) + abs({$lp}.rodt[kr] - {$lp}.rodt[ke])
  if dd > const.settle
    let const.settle = dd
  end
  if c < 10
    echo "ron_pd_c0$&c = $&rd"
    echo "ron_pu_c0$&c = $&ru"
    echo "odt_c0$&c = $&ro"
  else
    echo "ron_pd_c$&c = $&rd"
    echo "ron_pu_c$&c = $&ru"
    echo "odt_c$&c = $&ro"
  end
  let const.c = const.c + 1
end
echo "settle_ohm = $&const.settle"
echo bench_end = 1
.endc
.end
