* slicer_trim: the slicer's trip point against its trim code at one common mode, for the model
* The same method as benches/slicer_trip.sp, shortened for a command bench: for each code the
* differential input vd = v(inp) - v(inn) is held static (inp = cm + vd/2, inn = cm - vd/2, each
* through 1 kohm, about the CTLE's output resistance) and the slicer is clocked once (clk 10 ps 20-80 %
* edges through 100 ohm, first edge at 100 ps); each trial starts with uic, so no operating point is
* solved; q high at 200 ps means "vd above the threshold". The trip point is found to 0.25 mV on the
* grid of 11 halvings of [-256, +256] mV (the trim reaches about +-120 mV at tt and 0.58 V, about
* +-150 mV at ff and 0.6 V, and a sample's own offset adds to that), and it is the same cell of that
* grid that the 11 halvings would end in. Codes: t6:t0 a two's complement number s = -64..+63 (t6
* the sign), whose trip point is about (2 s + 1) times a step (circuits/rx/slicer.sp).
* Search (fewer trials for the same result): a trial decides "above" for every vd above the
*   threshold and "below" for every vd under it (the plain bisection rests on the same), so a
*   bracket of the bisection's own grid (0.25 mV steps) whose lower end decides below and whose
*   upper end decides above holds the threshold, and halving it down to one step ends in the cell
*   that the 11 halvings from [-256, +256] mV end in. The search takes a bracket of width w around
*   a prediction and checks both its ends (-256 and +256 mV stand as below and above, untried, as
*   in the plain bisection); when the lower end decides above, the bracket moves down (that end
*   becomes its upper end) by w, then 2w, 4w, ... until its lower end decides below, and the upper
*   end likewise upward; then it is halved. Predictions: code -64, the whole range (the 11 plain
*   halvings); the other negative codes and 0, the straight line in (2 s + 1) through the two
*   codes before (the trim is linear by construction), w = 1 mV; positive codes s, the mirror of
*   code -1 - s's cell (their fins' differences are opposite: 2 s + 1 against -(2 s + 1)),
*   w = 0.25 mV, so that an exact mirror takes two trials. The trial count is printed
*   (slicer_trim_trials_count). A search that needs more than 40 trials for one code fails the run.
* Codes measured: -64 -48 -32 -24 -16 -8 -4 -2 -1 0 1 3 7 15 23 31 47 63 (18 of the 128, in pairs
* s and -1 - s: the model interpolates between them in code, which its header says).
* Common mode: the .param cm (default 0.45 V); the blocks bench sets it to the CTLE's output common
* mode at the corner. q and qb each drive one INVx1-sized inverter (nfin=3 rvt), bench part.
* Prints: slicer_trip_mv_<code> for each code (m64 = -64, p63 = +63, 0), slicer_trim_cm_v, the
* smallest and largest step between the measured codes over the code distance
* (slicer_trim_mv_per_code_min/max), and slicer_trim_trials_count (transients run).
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
vt6 t6 0 0
xs inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 vdd 0 slicer
Nldq_n lq q 0 0 nmos_rvt l=20n nfin=3
Nldq_p lq q vdd vdd pmos_rvt l=20n nfin=3
Nldqb_n lqb qb 0 0 nmos_rvt l=20n nfin=3
Nldqb_p lqb qb vdd vdd pmos_rvt l=20n nfin=3
* only the vectors that the readings use (the same time points, less to keep)
.save v(q)
.control
* (foreach, not compose: compose reads "-64 -48" as one difference)
let codes = vector(18)
let trips = vector(18)
let vsup = vsupply
let ntrials = 0
let ic = 0
foreach cc -64 -48 -32 -24 -16 -8 -4 -2 -1 0 1 3 7 15 23 31 47 63
  let code = $cc
  let codes[ic] = code
  * two's complement, 7 bits: u = code mod 128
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
  * the search in units of the grid (0.25 mV, index k = 0..2048 for -256..+256 mV): a bracket
  * [klo, khi] of width kw around the prediction kp, on the plain bisection's own grid
  let kw = 2048
  let kp = 1024
  if (ic gt 0.5) and (code lt 0.5)
    * the line in (2 s + 1) through the two codes before (code -48: through -64 and 0 mV at s = -1/2)
    let kw = 4
    let ua = 2*codes[ic-1] + 1
    let ta = trips[ic-1]
    let ub = 0
    let tb = 0
    if ic gt 1.5
      let ub = 2*codes[ic-2] + 1
      let tb = trips[ic-2]
    end
    let uc = 2*code + 1
    let kp = 1024 + 4*(ta + (tb - ta)*(uc - ua)/(ub - ua))
  end
  if code gt 0.5
    * the mirror of code -1 - s: its cell, mirrored
    let kw = 1
    let kp = 1024 - 4*trips[17-ic]
  end
  let klo = floor(kp - kw/2)
  if klo lt 0
    let klo = 0
  end
  if klo gt 2048 - kw
    let klo = 2048 - kw
  end
  let khi = klo + kw
  let step = kw
  let hiknown = 0
  let state = 0
  let ntr = 0
  while state lt 2.5
    let kt = -1
    if state lt 0.5
      if klo lt 0.5
        let state = 1
        let step = kw
      else
        let kt = klo
      end
    end
    if (state gt 0.5) and (state lt 1.5)
      if (khi gt 2047.5) or (hiknown gt 0.5)
        let state = 2
      else
        let kt = khi
      end
    end
    if (state gt 1.5) and (kt lt 0)
      if khi - klo lt 1.5
        let state = 3
      else
        let kt = floor((klo + khi)/2)
      end
    end
    if kt gt -0.5
      let ntr = ntr + 1
      let ntrials = ntrials + 1
      if ntr gt 40
        echo "slicer_trim: the search at code $&code did not close"
        quit 1
      end
      let mid = (kt - 1024)*0.25e-3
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
      let qhigh = 0
      if $qs gt 0.5*vsup
        let qhigh = 1
      end
      if state lt 0.5
        * the lower end: "above" moves the bracket down, by a width that doubles each time
        if qhigh gt 0.5
          let khi = klo
          let hiknown = 1
          let klo = klo - step
          if klo lt 0
            let klo = 0
          end
          let step = 2*step
        else
          let state = 1
          let step = kw
        end
      else
        if state lt 1.5
          * the upper end: "below" moves the bracket up, by a width that doubles each time
          if qhigh gt 0.5
            let state = 2
          else
            let klo = khi
            let khi = khi + step
            if khi gt 2048
              let khi = 2048
            end
            let step = 2*step
          end
        else
          if qhigh gt 0.5
            let khi = kt
          else
            let klo = kt
          end
        end
      end
    end
  end
  let lo = (klo - 1024)*0.25e-3
  let hi = (khi - 1024)*0.25e-3
  let trips[ic] = 500*(lo + hi)
  let ic = ic + 1
end
let k = 0
let smin = 1e9
let smax = -1e9
while k lt 17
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
while k lt 18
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
echo "slicer_trim_trials_count = $&ntrials"
echo bench_end = 1
.endc
.end
