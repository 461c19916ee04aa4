* slicer_trim: the slicer's trip point against its trim code at one common mode, for the model
* The same method as benches/slicer_trip.sp, shortened for a command bench: for each code the
* differential input vd = v(inp) - v(inn) is held static (inp = cm + vd/2, inn = cm - vd/2, each
* through 1 kohm, about the CTLE's output resistance) and the slicer is clocked once (clk 10 ps 20-80 %
* edges through 100 ohm, first edge at 100 ps); each trial starts with uic, so no operating point is
* solved; q high at 200 ps means "vd above the threshold". The trip point is found to 0.25 mV on the
* grid of 10 halvings of [-128, +128] mV (the trim's range grows with the common mode: about +-55 mV
* at tt and 0.45 V, +-64 mV and more at ff and 0.6 V, so a +-64 mV bracket saturated there), and it
* is the same cell of that grid that the 10 halvings would end in. Codes: t5 the sign (1 = positive),
* t4:t0 the magnitude.
* Search (fewer trials for the same result): a trial decides "above" for every vd above the
*   threshold and "below" for every vd under it (the plain bisection rests on the same), so a
*   bracket of the bisection's own grid (0.25 mV steps) whose lower end decides below and whose
*   upper end decides above holds the threshold, and halving it down to one step ends in the cell
*   that the 10 halvings from [-128, +128] mV end in. The search takes a bracket of width w around
*   a prediction and checks both its ends (-128 and +128 mV stand as below and above, untried, as
*   in the plain bisection); when the lower end decides above, the bracket moves down (that end
*   becomes its upper end) by w, then 2w, 4w, ... until its lower end decides below, and the upper
*   end likewise upward; then it is halved. Predictions: code -31, the whole range (the 10 plain
*   halvings); code -24, -31's trip point times 24/31, w = 4 mV; code -16, the straight line
*   through the two codes before, and codes -12 .. 0 the parabola through the three before,
*   w = 0.5 mV; positive codes, the mirror of the code of opposite sign's cell (the trim is nearly
*   odd: tt -74.625 / +74.625 mV at codes -31 / +31), w = 0.25 mV, so that an exact mirror takes
*   two trials. The trial count is printed (slicer_trim_trials_count): 58 / 59 / 61 at tt / ss /
*   ff against 92 / 94 / 94 with the cells and straight-line predictions this deck used before
*   (fixed moves, 4 mV cells for codes -16 .. 0, 1 mV for the positive ones) and 170 for the plain
*   bisection, with all 17 trip points equal at each corner (blocks bench runs at the bench's
*   common modes, schematic, 2026-12-20; docs/notes/blocks-cost.md). A search that needs more
*   than 40 trials for one code fails the run (it cannot need more than about 22).
* Codes measured: -31 -24 -16 -12 -8 -4 -2 -1 0 1 2 4 8 12 16 24 31 (17 of the 63: the model
* interpolates between them in code, which its header says; slicer_trip.sp measures all 63 by hand).
* Common mode: the .param cm (default 0.45 V); the blocks bench sets it to the CTLE's output common
* mode at the corner. q and qb each drive one INVx1-sized inverter (nfin=3 rvt), bench part.
* Prints: slicer_trip_mv_<code> for each code (m31 = -31, p31 = +31, 0), slicer_trim_cm_v, the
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
xs inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd 0 slicer
Nldq_n lq q 0 0 nmos_rvt l=20n nfin=3
Nldq_p lq q vdd vdd pmos_rvt l=20n nfin=3
Nldqb_n lqb qb 0 0 nmos_rvt l=20n nfin=3
Nldqb_p lqb qb vdd vdd pmos_rvt l=20n nfin=3
* only the vectors that the readings use (the same time points, less to keep)
.save v(q)
.control
* (foreach, not compose: compose reads "-31 -24" as one difference)
let codes = vector(17)
let trips = vector(17)
let vsup = vsupply
let ntrials = 0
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
  * the search in units of the grid (0.25 mV, index k = 0..1024 for -128..+128 mV): a bracket
  * [klo, khi] of width kw around the prediction kp, on the plain bisection's own grid
  let kw = 1024
  let kp = 512
  if ic eq 1
    let kw = 16
    let kp = 512 + 4*trips[0]*code/codes[0]
  end
  if (ic eq 2) and (code lt 0.5)
    let kw = 2
    let sl = (trips[ic-1] - trips[ic-2])/(codes[ic-1] - codes[ic-2])
    let kp = 512 + 4*(trips[ic-1] + sl*(code - codes[ic-1]))
  end
  if (ic gt 2) and (code lt 0.5)
    * the parabola through the three codes before
    let kw = 2
    let x0 = codes[ic-3]
    let x1 = codes[ic-2]
    let x2 = codes[ic-1]
    let l0 = (code - x1)*(code - x2)/((x0 - x1)*(x0 - x2))
    let l1 = (code - x0)*(code - x2)/((x1 - x0)*(x1 - x2))
    let l2 = (code - x0)*(code - x1)/((x2 - x0)*(x2 - x1))
    let kp = 512 + 4*(trips[ic-3]*l0 + trips[ic-2]*l1 + trips[ic-1]*l2)
  end
  if code gt 0.5
    * the mirror of the code of opposite sign: its cell, mirrored
    let kw = 1
    let kp = 512 - 4*trips[16-ic]
  end
  let klo = floor(kp - kw/2)
  if klo lt 0
    let klo = 0
  end
  if klo gt 1024 - kw
    let klo = 1024 - kw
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
      if (khi gt 1023.5) or (hiknown gt 0.5)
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
      let mid = (kt - 512)*0.25e-3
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
            if khi gt 1024
              let khi = 1024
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
  let lo = (klo - 512)*0.25e-3
  let hi = (khi - 512)*0.25e-3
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
echo "slicer_trim_trials_count = $&ntrials"
echo bench_end = 1
.endc
.end
