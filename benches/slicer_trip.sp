* slicer_trip: input-referred trip point of the slicer at every trim code, by a fixed-count binary search
* For each code the differential input vd = v(inp) - v(inn) is held static (inp = cm + vd/2, inn = cm - vd/2,
* each through 1 kohm) and the slicer is clocked once at 6.4 GHz timing (clk 10 ps 20-80 % edges through
* 100 ohm). Each trial starts with uic (every net at 0 V; the clock's first edge comes at 100 ps, after the
* precharge and the trim decode have settled), so no operating point is solved; q high at 200 ps means
* "vd above the threshold". 13 halvings of [-256, +256] mV give the trip point to 0.0625 mV.
* Codes: t6:t0 a two's complement number s = -64..+63 (t6 the sign; circuits/rx/slicer.sp).
* Sweeps: all 128 codes at cm = 0.45 V; codes -64 -1 0 +63 at cm = 0.35 and 0.60 V (ends of the design
* range); at code 0 and cm = 0.45 V, the trip point when the cycle before decided low or high (a first
* cycle at -10 or +10 mV: the memory of the latch and its SR stage). About 1,800 transients: a run by
* hand (about half an hour on one core), not a bench of the sign-off (which takes benches/slicer_trim.sp).
* q and qb each drive one INVx1-sized inverter (nfin=3 rvt), bench part.
* Prints: trip_mv_<code> at codes -64 -32 -1 0 +1 +31 +63 (m64 = -64), the smallest and largest step between
* neighbouring codes, the count of steps that are not positive, the range each way from the middle (the
* midpoint of codes -1 and 0, whose fins' differences are -1 and +1) to the ends, and at the two other cms
* the same ranges and the step from code -1 to 0.
.include header.spice
.include circuits/rx/slicer.sp
.param tper=156.25p tedge=16.7p
.csparam vsupply={vdd}
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 100p {tedge} {tedge} {tper/2-tedge} {tper})
rclk clks clk 100
* inp = cm + vd/2 + pre, inn = cm - vd/2 - pre; pre is a first-cycle preconditioning pulse (0 unless set)
vcp cp 0 dc 0.45
vcn cn 0 dc 0.45
vprep ps cp pulse(0 0 180p 16.7p 16.7p 1n 2n)
vpren ns cn pulse(0 0 180p 16.7p 16.7p 1n 2n)
rp ps inp 1k
rn ns inn 1k
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
xs inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 vdd 0 slicer
Nldq_n lq q 0 0 nmos_rvt l=20n nfin=3
Nldq_p lq q vdd vdd pmos_rvt l=20n nfin=3
Nldqb_n lqb qb 0 0 nmos_rvt l=20n nfin=3
Nldqb_p lqb qb vdd vdd pmos_rvt l=20n nfin=3
.control
* Case numbers: -64..63 = that code at cm 0.45 V; 1000 + c + 64 and 2000 + c + 64 = code c (-64, -1, 0,
* +63) at cm 0.35 and 0.60 V; 3001 and 3002 = code 0 at 0.45 V after a first cycle at -10 and at +10 mV.
let trips = vector(128)
let tcm35 = vector(4)
let tcm60 = vector(4)
let hyst = vector(2)
let ic = 0
let vsup = vsupply
let i35 = 0
let i60 = 0
foreach case -64 -63 -62 -61 -60 -59 -58 -57 -56 -55 -54 -53 -52 -51 -50 -49 -48 -47 -46 -45 -44 -43 -42 -41 -40 -39 -38 -37 -36 -35 -34 -33 -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 1000 1063 1064 1127 2000 2063 2064 2127 3001 3002
  let cs = $case
  let cmv = 0.45
  let code = cs
  let pre = 0
  let tstop = 205e-12
  let tread = 200e-12
  if (cs gt 500) and (cs lt 1500)
    let code = cs - 1064
    let cmv = 0.35
  end
  if (cs gt 1500) and (cs lt 2500)
    let code = cs - 2064
    let cmv = 0.60
  end
  if cs gt 3000
    let code = 0
    let pre = 0.02*(cs - 3001.5)
    let tstop = 361e-12
    let tread = 356e-12
  end
  let uu = code + 128*(code lt 0)
  let b0 = vsup*(uu - 2*floor(uu/2))
  let b1 = vsup*(floor(uu/2) - 2*floor(uu/4))
  let b2 = vsup*(floor(uu/4) - 2*floor(uu/8))
  let b3 = vsup*(floor(uu/8) - 2*floor(uu/16))
  let b4 = vsup*(floor(uu/16) - 2*floor(uu/32))
  let b5 = vsup*(floor(uu/32) - 2*floor(uu/64))
  let b6 = vsup*(code lt 0)
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  alter vt6 dc = $&b6
  alter vcp dc = $&cmv
  alter vcn dc = $&cmv
  let lo = -0.256
  let hi = 0.256
  repeat 13
    let mid = (lo + hi)/2
    let v1p = (mid + pre)/2
    let v2p = mid/2
    let v1n = -v1p
    let v2n = -v2p
    alter @vprep[pulse] = [ $&v1p $&v2p 180p 16.7p 16.7p 1n 2n ]
    alter @vpren[pulse] = [ $&v1n $&v2n 180p 16.7p 16.7p 1n 2n ]
    set st = "$&tstop"
    set sr = "$&tread"
    tran 1p $st uic
    let qv = -1
    meas tran qv find v(q) at=$sr > meas.log
    set qs = "$&qv"
    destroy all
    if $qs lt -0.5
      echo "slicer_trip: no q reading at case $case"
      quit 1
    end
    if $qs gt 0.5*vsup
      let hi = mid
    else
      let lo = mid
    end
  end
  let th = 500*(lo + hi)
  if cs lt 500
    let trips[ic] = th
    let ic = ic + 1
  end
  if (cs gt 500) and (cs lt 1500)
    let tcm35[i35] = th
    let i35 = i35 + 1
  end
  if (cs gt 1500) and (cs lt 2500)
    let tcm60[i60] = th
    let i60 = i60 + 1
  end
  if cs gt 3000
    let hyst[cs - 3001] = th
  end
  echo case $case code $&code cm $&cmv pre $&pre trip_mv $&th >> cases.log
end
let dstep = trips[1,127] - trips[0,126]
let step_max = vecmax(dstep)
let step_min = vecmin(dstep)
let nonpos = mean(dstep le 0)*length(dstep)
let midv = (trips[63] + trips[64])/2
let range_pos = trips[127] - midv
let range_neg = midv - trips[0]
let x_trip_mv_m64 = trips[0]
echo trip_mv_m64 = $&x_trip_mv_m64
let x_trip_mv_m32 = trips[32]
echo trip_mv_m32 = $&x_trip_mv_m32
let x_trip_mv_m1 = trips[63]
echo trip_mv_m1 = $&x_trip_mv_m1
let x_trip_mv_0 = trips[64]
echo trip_mv_0 = $&x_trip_mv_0
let x_trip_mv_p1 = trips[65]
echo trip_mv_p1 = $&x_trip_mv_p1
let x_trip_mv_p31 = trips[95]
echo trip_mv_p31 = $&x_trip_mv_p31
let x_trip_mv_p63 = trips[127]
echo trip_mv_p63 = $&x_trip_mv_p63
echo trim_step_max_mv = $&step_max
echo trim_step_min_mv = $&step_min
echo trim_steps_not_positive = $&nonpos
echo trim_range_pos_mv = $&range_pos
echo trim_range_neg_mv = $&range_neg
let x_trip_mv_0_after_low = hyst[0]
echo trip_mv_0_after_low = $&x_trip_mv_0_after_low
let x_trip_mv_0_after_high = hyst[1]
echo trip_mv_0_after_high = $&x_trip_mv_0_after_high
let m35 = (tcm35[1] + tcm35[2])/2
let r35p = tcm35[3] - m35
let r35n = m35 - tcm35[0]
let s35 = tcm35[2] - tcm35[1]
let m60 = (tcm60[1] + tcm60[2])/2
let r60p = tcm60[3] - m60
let r60n = m60 - tcm60[0]
let s60 = tcm60[2] - tcm60[1]
echo trim_range_pos_mv_cm35 = $&r35p
echo trim_range_neg_mv_cm35 = $&r35n
echo trim_mid_step_mv_cm35 = $&s35
echo trim_range_pos_mv_cm60 = $&r60p
echo trim_range_neg_mv_cm60 = $&r60n
echo trim_mid_step_mv_cm60 = $&s60
echo bench_end = 1
.endc
.end
