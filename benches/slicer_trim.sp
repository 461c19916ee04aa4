* slicer_trim: the slicer's trip point against its trim code at one common mode, for the model
* The same method as benches/slicer_trip.sp, shortened for a command bench: for each code the
* differential input vd = v(inp) - v(inn) is held static (inp = cm + vd/2, inn = cm - vd/2, each
* through 1 kohm, about the CTLE's output resistance) and the slicer is clocked once (clk 10 ps 20-80 %
* edges through 100 ohm, first edge at 100 ps); each trial starts with uic, so no operating point is
* solved; q high at 200 ps means "vd above the threshold". 10 halvings of [-128, +128] mV give the
* trip point to 0.25 mV (the trim's range grows with the common mode: about +-55 mV at tt and 0.45 V,
* +-64 mV and more at ff and 0.6 V, so a +-64 mV bracket saturated there). Codes: t5 the sign (1 = positive), t4:t0 the magnitude.
* Codes measured: -31 -24 -16 -12 -8 -4 -2 -1 0 1 2 4 8 12 16 24 31 (17 of the 63: the model
* interpolates between them in code, which its header says; slicer_trip.sp measures all 63 by hand).
* Common mode: the .param cm (default 0.45 V); the blocks bench sets it to the CTLE's output common
* mode at the corner. q and qb each drive one INVx1-sized inverter (nfin=3 rvt), bench part.
* Prints: slicer_trip_mv_<code> for each code (m31 = -31, p31 = +31, 0), slicer_trim_cm_v, and the
* smallest and largest step between the measured codes over the code distance
* (slicer_trim_mv_per_code_min/max).
.include header.spice
.include circuits/rx/slicer.sp
.param tper=156.25p tedge=16.7p cm=0.45
.csparam vsupply={vdd}
.csparam vcm={cm}
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 100p {tedge} {tedge} {tper/2-tedge} {tper})
rclk clks clk 100
vcp cp 0 dc {cm}
vcn cn 0 dc {cm}
vdp ps cp dc 0
vdn ns cn dc 0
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
* (foreach, not compose: compose reads "-31 -24" as one difference)
let codes = vector(17)
let trips = vector(17)
let vsup = vsupply
let ic = 0
foreach cc -31 -24 -16 -12 -8 -4 -2 -1 0 1 2 4 8 12 16 24 31
  let code = $cc
  let codes[ic] = code
  let mag = abs(code)
  let b0 = vsup*(mag - 2*floor(mag/2))
  let b1 = vsup*(floor(mag/2) - 2*floor(mag/4))
  let b2 = vsup*(floor(mag/4) - 2*floor(mag/8))
  let b3 = vsup*(floor(mag/8) - 2*floor(mag/16))
  let b4 = vsup*(floor(mag/16) - 2*floor(mag/32))
  let b5 = vsup*(code gt 0)
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  let lo = -0.128
  let hi = 0.128
  repeat 10
    let mid = (lo + hi)/2
    let hp = mid/2
    let hn = -mid/2
    alter vdp dc = $&hp
    alter vdn dc = $&hn
    tran 1p 205p uic
    let qv = -9
    meas tran qv find v(q) at=200p > meas.log
    set qs = "$&qv"
    destroy all
    if $qs lt -1
      echo "slicer_trim: no q reading at code $&code"
      quit 1
    end
    if $qs gt 0.5*vsup
      let hi = mid
    else
      let lo = mid
    end
  end
  let trips[ic] = 500*(lo + hi)
  let ic = ic + 1
end
let k = 0
let smin = 1e9
let smax = -1e9
while k lt 16
  let s = (trips[k+1] - trips[k])/(codes[k+1] - codes[k])
  if s lt smin
    let smin = s
  end
  if s gt smax
    let smax = s
  end
  let k = k + 1
end
let k = 0
while k lt 17
  let c = codes[k]
  let t = trips[k]
  if c lt 0
    let m = -c
    echo "slicer_trip_mv_m$&m = $&t"
  end
  if c gt 0
    echo "slicer_trip_mv_p$&c = $&t"
  end
  if c eq 0
    echo "slicer_trip_mv_0 = $&t"
  end
  let k = k + 1
end
echo "slicer_trim_cm_v = $&vcm"
echo "slicer_trim_mv_per_code_min = $&smin"
echo "slicer_trim_mv_per_code_max = $&smax"
echo bench_end = 1
.endc
.end
