* slicer_trip: input-referred trip point of the slicer at every trim code, by a fixed-count binary search
* For each code the differential input vd = v(inp) - v(inn) is held static (inp = cm + vd/2, inn = cm - vd/2,
* each through 1 kohm) and the slicer is clocked once at 6.4 GHz timing (clk 10 ps 20-80 % edges through
* 100 ohm). Each trial starts with uic (every net at 0 V; the clock's first edge comes at 100 ps, after the
* precharge and the trim decode have settled), so no operating point is solved; q high at 200 ps means
* "vd above the threshold". 12 halvings of [-128, +128] mV
* give the trip point to 0.0625 mV. Codes: t5 sign (1 = positive), t4:t0 magnitude (binary).
* Sweeps: all 63 codes -31..+31 and +0 (t5 = 1, magnitude 0) at cm = 0.45 V; codes -31 -1 0 +1 +31 at cm = 0.35
* and 0.60 V (ends of the design range); at code 0 and cm = 0.45 V, the trip point when the cycle before
* decided low or high (a first cycle at -10 or +10 mV: the memory of the latch and its SR stage).
* q and qb each drive one INVx1-sized inverter (nfin=3 rvt), bench part.
* Prints: trip_mv_<code> (mV, code m31 = -31), the smallest and largest step between neighbouring codes, the
* count of steps that are not positive, the range each way from code 0, and the same at the two other cms.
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
xs inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd 0 slicer
Nldq_n lq q 0 0 nmos_rvt l=20n nfin=3
Nldq_p lq q vdd vdd pmos_rvt l=20n nfin=3
Nldqb_n lqb qb 0 0 nmos_rvt l=20n nfin=3
Nldqb_p lqb qb vdd vdd pmos_rvt l=20n nfin=3
.control
* Case numbers: -31..31 = that code at cm 0.45 V; 300 = +0 (t5 = 1, magnitude 0); 100+c and 200+c = code c
* (c = -31, -1, 0, 1, 31, entered as 69 99 100 101 131 and 169 199 200 201 231) at cm 0.35 and 0.60 V;
* 401 and 402 = code 0 at 0.45 V after a first cycle at -10 mV and at +10 mV.
let trips = vector(63)
let tcm35 = vector(5)
let tcm60 = vector(5)
let hyst = vector(2)
let tp0 = 0
let ic = 0
let vsup = vsupply
let i35 = 0
let i60 = 0
foreach case -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 300 69 99 100 101 131 169 199 200 201 231 401 402
  let cs = $case
  let cmv = 0.45
  let code = cs
  let pre = 0
  let tstop = 205e-12
  let tread = 200e-12
  if cs gt 250
    let code = 0
  end
  if (cs gt 50) and (cs lt 150)
    let code = cs - 100
    let cmv = 0.35
  end
  if (cs gt 150) and (cs lt 250)
    let code = cs - 200
    let cmv = 0.60
  end
  if cs gt 400
    let pre = 0.02*(cs - 401.5)
    let tstop = 361e-12
    let tread = 356e-12
  end
  let mag = abs(code)
  let b0 = vsup*(mag - 2*floor(mag/2))
  let b1 = vsup*(floor(mag/2) - 2*floor(mag/4))
  let b2 = vsup*(floor(mag/4) - 2*floor(mag/8))
  let b3 = vsup*(floor(mag/8) - 2*floor(mag/16))
  let b4 = vsup*(floor(mag/16) - 2*floor(mag/32))
  let b5 = vsup*((code gt 0) or (cs eq 300))
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  alter vcp dc = $&cmv
  alter vcn dc = $&cmv
  let lo = -0.128
  let hi = 0.128
  repeat 12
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
    if $qs gt 0.5*vsup
      let hi = mid
    else
      let lo = mid
    end
  end
  let th = 500*(lo + hi)
  if (cs ge -31) and (cs le 31)
    let trips[ic] = th
    let ic = ic + 1
  end
  if cs eq 300
    let tp0 = th
  end
  if (cs gt 50) and (cs lt 150)
    let tcm35[i35] = th
    let i35 = i35 + 1
  end
  if (cs gt 150) and (cs lt 250)
    let tcm60[i60] = th
    let i60 = i60 + 1
  end
  if cs gt 400
    let hyst[cs - 401] = th
  end
  echo case $case code $&code cm $&cmv pre $&pre trip_mv $&th >> cases.log
end
let dstep = trips[1,62] - trips[0,61]
let step_max = vecmax(dstep)
let step_min = vecmin(dstep)
let nonpos = mean(dstep le 0)*length(dstep)
let range_pos = trips[62] - trips[31]
let range_neg = trips[31] - trips[0]
let x_trip_mv_m31 = trips[0]
echo trip_mv_m31 = $&x_trip_mv_m31
let x_trip_mv_m16 = trips[15]
echo trip_mv_m16 = $&x_trip_mv_m16
let x_trip_mv_m1 = trips[30]
echo trip_mv_m1 = $&x_trip_mv_m1
let x_trip_mv_0 = trips[31]
echo trip_mv_0 = $&x_trip_mv_0
echo trip_mv_p0 = $&tp0
let x_trip_mv_p1 = trips[32]
echo trip_mv_p1 = $&x_trip_mv_p1
let x_trip_mv_p16 = trips[47]
echo trip_mv_p16 = $&x_trip_mv_p16
let x_trip_mv_p31 = trips[62]
echo trip_mv_p31 = $&x_trip_mv_p31
echo trim_step_max_mv = $&step_max
echo trim_step_min_mv = $&step_min
echo trim_steps_not_positive = $&nonpos
echo trim_range_pos_mv = $&range_pos
echo trim_range_neg_mv = $&range_neg
let x_trip_mv_0_after_low = hyst[0]
echo trip_mv_0_after_low = $&x_trip_mv_0_after_low
let x_trip_mv_0_after_high = hyst[1]
echo trip_mv_0_after_high = $&x_trip_mv_0_after_high
let r35p = tcm35[4] - tcm35[2]
let r35n = tcm35[2] - tcm35[0]
let s35 = tcm35[3] - tcm35[2]
let r60p = tcm60[4] - tcm60[2]
let r60n = tcm60[2] - tcm60[0]
let s60 = tcm60[3] - tcm60[2]
let x_trip_mv_0_cm35 = tcm35[2]
echo trip_mv_0_cm35 = $&x_trip_mv_0_cm35
echo trim_range_pos_mv_cm35 = $&r35p
echo trim_range_neg_mv_cm35 = $&r35n
echo trim_first_step_mv_cm35 = $&s35
let x_trip_mv_0_cm60 = tcm60[2]
echo trip_mv_0_cm60 = $&x_trip_mv_0_cm60
echo trim_range_pos_mv_cm60 = $&r60p
echo trim_range_neg_mv_cm60 = $&r60n
echo trim_first_step_mv_cm60 = $&s60
echo search_resolution_mv = 0.0625
echo bench_end = 1
.endc
.end
