* driver_ron: DC on-resistance of the driver (six legs each way), of the ODT (four pull-up legs) and
* of the driver's receive mode (odt = 1) against the ZQ code, pad held at VDDQ/2 by a bench source;
* then the receive mode at the corner's code with the pad at 0.2, 0.5 and 0.8 of VDDQ
* Four instances share the code sources (u = w = the code under test, c): Xdn with d = 0
* (pull-down legs on), Xup with d = 1 (pull-up legs on), both with oe = 1 and odt = 0 through
* 100 ohm from the bench; four drv_pu_leg with g tied to vss (on), as the receiver's ODT; and Xrt,
* the driver in receive mode: oe = 0 and odt = 1 through 100 ohm, d through 100 ohm, held low over
* the sweep and toggling at 12.8 Gb/s in the second run. The pull-up side takes
* the code active-low: zn_i = not z_i (un = 31 - c), from sources of their own, as a register's
* inverted outputs; the pull-down side takes z (w = c). Each pad sits at VDDQ/2 through a
* bench voltage source, whose current gives R = V/I (the driver's off legs leak into it as
* they would in use).
* Method: the 32 DC points are reached in one slow transient. The code steps every 300 ps and is
* read 2 ps before the next step, when every node has settled (settle_ohm, the largest change of
* any reading of Xdn, Xup and the four legs over the last 100 ps, is printed: under 5 micro-ohm at
* tt, ss and ff: 2.5, 2.0 and 3.0 micro-ohm; odt_drv_settle_ohm the same for Xrt: 0.2, 1.1 and
* 3.9 micro-ohm, runs by hand of 2026-12-20). Steps of 500 ps (settle_ohm under 0.1 micro-ohm)
* gave every reading the same to
* the printed digits at tt, ss and ff (hand runs, schematic, 2026-12-19), for about 1.5 times the CPU
* time; with 250 ps steps settle_ohm reached 13 micro-ohm at tt. 32 separate op
* runs give the same values but ngspice reports singular matrices on the way to each
* (docs/notes/driver-op-singular.md). The output grid is 1 ps (linearize) and the internal step at
* most 5 ps: the codes' 10 ps edges need no finer one, and the readings equal those of a 1 ps step
* to the last printed digit at tt (the run of both decks, schematic), in a third of the CPU time.
* The second run: the code is set, by `alter`, to the one whose six pull-up legs were nearest
* 40 ohm in the sweep (the rule of scripts/zq_sweep.py and the blocks bench; ties to the lower
* code), both codes held there, and Xrt's pad steps to 0.2, 0.5 and 0.8 of VDDQ at 0, 500 and
* 1000 ps (10 ps edges), read 2 ps before each next step, d toggling throughout (1500 ps).
* Cost: 45.8 s CPU at tt, 56.4 s ss, 58.7 s ff (runs by hand, 2026-12-20); without Xrt and the
* second run 20.5 s at tt the same day. Xrt's d is a pulse source whose first edge lies past the
* sweep: a d toggling over the sweep, or a pulse source's breakpoints alone, took the tt run to
* 58 and 74 s, for the same readings.
* Prints, for each code c = 0..31 (the active-high value: w = c, u = c, un = 31 - c), in ohm:
* ron_pd_cNN, ron_pu_cNN, odt_cNN, odt_drv_cNN (Xrt, d held)
* and vhalf (V, the pad voltage), settle_ohm and odt_drv_settle_ohm; then odt_drv_code (the code
* of the second run), odt_drv_v20_ohm, odt_drv_v50_ohm, odt_drv_v80_ohm (Xrt, d toggling), and
* odt_drv_ripple_ohm (the largest max - min of a reading over the last 200 ps of its slot).
* scripts/zq_sweep.py reads the ron_pd, ron_pu and odt lines (odt_drv_ does not match them).
* Figures (schematic, runs by hand, 2026-12-20): odt_drv at 0.2 / 0.5 / 0.8 of VDDQ: tt (code 15)
* 60.78 / 60.02 / 59.50 ohm, ss (code 24) 61.64 / 59.87 / 58.73, ff (code 9) 59.87 / 59.50 /
* 59.25; ripple 0.011, 0.011, 0.012 ohm; odt_drv_cNN within 0.002 (tt), 0.017 (ss) and 0.001 ohm
* (ff) of odt_cNN at every code; every ron_pd, ron_pu and odt reading the same as before Xrt was
* added, to the printed digits, at every code and corner.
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
* the driver in receive mode (Xrt): oe = 0, odt = 1, each through 100 ohm; d held low over the
* sweep (its first edge at 20 ns, past the sweep's end: a d toggling there, or a pulse source's
* breakpoints alone, cost the sweep about three times its CPU time) and toggling at 12.8 Gb/s
* (1010..., 10 ps edges) from the start of the second run
Voer oers 0 0
Vodtr odtrs 0 {vdd}
Vdr drs 0 PULSE(0 {vdd} 20n 10p 10p 68.125p 156.25p)
Roer oers oer 100
Rodtr odtrs odtr 100
Rdr drs dr 100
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
* Xrt's pad: VDDQ/2 over the sweep; stepped to 0.2, 0.5 and 0.8 of VDDQ in the second run
Vprt prt 0 PWL(0 {vdd/2} 9600p {vdd/2})

Xdn pdn d0 oe odt zn0 zn1 zn2 zn3 zn4 z0 z1 z2 z3 z4 vdd vddq vss vssq driver
Xup pup d1 oe odt zn0 zn1 zn2 zn3 zn4 z0 z1 z2 z3 z4 vdd vddq vss vssq driver
Xrt prt dr oer odtr zn0 zn1 zn2 zn3 zn4 z0 z1 z2 z3 z4 vdd vddq vss vssq driver
Xodt1 podt vss zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
Xodt2 podt vss zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
Xodt3 podt vss zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
Xodt4 podt vss zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg

* only the vectors that the readings use (the same time points, less to keep)
.save v(pdn) v(pup) v(podt) v(prt) v(vddq) i(vpdn) i(vpup) i(vpodt) i(vprt)
.control
optran 0 0 0 1p 300p 0
tran 1p 9600p 0 5p
let rpd = v(pdn)/(-i(Vpdn))
let rpu = (v(vddq)-v(pup))/i(Vpup)
let rodt = (v(vddq)-v(podt))/i(Vpodt)
let rrt = (v(vddq)-v(prt))/i(Vprt)
let vpad = v(pdn)
let vqq = v(vddq)
linearize rpd rpu rodt rrt vpad vqq
* the linearized plot has one point a ps: code c is read at (c+1)*tslot - 2 ps, and again 100 ps
* earlier; settle_ohm is the largest change between the two readings (settled when small)
let vhalf = vpad[100]
echo "vhalf = $&vhalf"
set lp = "$curplot"
setplot const
let c = 0
let settle = 0
let settlert = 0
let bestc = 0
let beste = 1e9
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
  let rr = {$lp}.rrt[kr]
  let drt = abs({$lp}.rrt[kr] - {$lp}.rrt[ke])
  if drt > const.settlert
    let const.settlert = drt
  end
  let eu = abs(ru - 40)
  if eu < const.beste
    let const.beste = eu
    let const.bestc = c
  end
  if c < 10
    echo "ron_pd_c0$&c = $&rd"
    echo "ron_pu_c0$&c = $&ru"
    echo "odt_c0$&c = $&ro"
    echo "odt_drv_c0$&c = $&rr"
  else
    echo "ron_pd_c$&c = $&rd"
    echo "ron_pu_c$&c = $&ru"
    echo "odt_c$&c = $&ro"
    echo "odt_drv_c$&c = $&rr"
  end
  let const.c = const.c + 1
end
echo "settle_ohm = $&const.settle"
echo "odt_drv_settle_ohm = $&const.settlert"
* The receive mode at the corner's code: the pull-up code nearest 40 ohm in this sweep (the rule of
* scripts/zq_sweep.py and of the blocks bench, ties to the lower code), both codes held there
* (w = u) and Xrt's pad stepped to 0.2, 0.5 and 0.8 of VDDQ at 0, 500 and 1000 ps (10 ps edges),
* read 2 ps before each next step; ripple_ohm is the largest max - min of a reading over the last
* 200 ps of its slot (d toggles through it)
let cu = const.bestc
echo "odt_drv_code = $&cu"
let vq = {$lp}.vqq[0]
let b0 = cu - 2*floor(cu/2)
let b1 = floor(cu/2) - 2*floor(cu/4)
let b2 = floor(cu/4) - 2*floor(cu/8)
let b3 = floor(cu/8) - 2*floor(cu/16)
let b4 = floor(cu/16) - 2*floor(cu/32)
let a0 = vq*b0
let a1 = vq*b1
let a2 = vq*b2
let a3 = vq*b3
let a4 = vq*b4
let n0 = vq*(1 - b0)
let n1 = vq*(1 - b1)
let n2 = vq*(1 - b2)
let n3 = vq*(1 - b3)
let n4 = vq*(1 - b4)
alter @vz0[pulse] = [ $&a0 $&a0 0 10p 10p 1 2 ]
alter @vz1[pulse] = [ $&a1 $&a1 0 10p 10p 1 2 ]
alter @vz2[pulse] = [ $&a2 $&a2 0 10p 10p 1 2 ]
alter @vz3[pulse] = [ $&a3 $&a3 0 10p 10p 1 2 ]
alter @vz4[pulse] = [ $&a4 $&a4 0 10p 10p 1 2 ]
alter @vzn0[pulse] = [ $&n0 $&n0 0 10p 10p 1 2 ]
alter @vzn1[pulse] = [ $&n1 $&n1 0 10p 10p 1 2 ]
alter @vzn2[pulse] = [ $&n2 $&n2 0 10p 10p 1 2 ]
alter @vzn3[pulse] = [ $&n3 $&n3 0 10p 10p 1 2 ]
alter @vzn4[pulse] = [ $&n4 $&n4 0 10p 10p 1 2 ]
alter @vdr[pulse] = [ 0 $&vq 0 10p 10p 68.125p 156.25p ]
let p2 = 0.2*vq
let p5 = 0.5*vq
let p8 = 0.8*vq
alter @vprt[pwl] = [ 0 $&p2 500p $&p2 510p $&p5 1000p $&p5 1010p $&p8 1500p $&p8 ]
tran 1p 1500p 0 5p
let rrt2 = (v(vddq)-v(prt))/i(Vprt)
meas tran r20 find rrt2 at=498p
meas tran r50 find rrt2 at=998p
meas tran r80 find rrt2 at=1498p
meas tran x20 max rrt2 from=298p to=498p
meas tran m20 min rrt2 from=298p to=498p
meas tran x50 max rrt2 from=798p to=998p
meas tran m50 min rrt2 from=798p to=998p
meas tran x80 max rrt2 from=1298p to=1498p
meas tran m80 min rrt2 from=1298p to=1498p
let rip = x20 - m20
if x50 - m50 > rip
  let rip = x50 - m50
end
if x80 - m80 > rip
  let rip = x80 - m80
end
echo "odt_drv_v20_ohm = $&r20"
echo "odt_drv_v50_ohm = $&r50"
echo "odt_drv_v80_ohm = $&r80"
echo "odt_drv_ripple_ohm = $&rip"
echo bench_end = 1
.endc
.end
