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
*   threshold and "below" for every vd under it (the plain bisection rests on the same), so a cell of
*   the bisection's own grid whose lower end decides below and whose upper end decides above holds
*   the threshold, and halving inside it ends in the cell that the 10 halvings from [-128, +128] mV
*   end in. The search takes such a cell around a prediction and checks both its ends (-128 and
*   +128 mV stand as below and above, untried, as in the plain bisection); when an end decides the
*   other way the cell moves one width that way and the new end is tried, until both ends hold;
*   after two moves, a third one gives way to the 10 plain halvings of the whole range instead.
*   Code -31: the whole range (the 10 plain halvings). Code -24: a 16 mV cell around -31's trip
*   point times 24/31. Codes -16 .. 0: 4 mV cells around the straight line through the two codes
*   before. Positive codes: 1 mV cells around minus the trip point of the code of opposite sign
*   (the trim is nearly odd: tt -74.625 / +74.625 mV at codes -31 / +31). The trial count is printed
*   (slicer_trim_trials_count): 92 at tt, 94 at ss and ff against the plain bisection's 170, with
*   all 17 trip points equal to the plain bisection's at each corner (hand runs at the blocks
*   bench's common modes 0.5822 / 0.5562 / 0.597 V, schematic, 2026-12-19; docs/notes/blocks-cost.md).
*   A search that needs more than 40 trials for one code fails the run (it cannot need more than 16).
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
  * the search in units of the grid (0.25 mV, index k = 0..1024 for -128..+128 mV): the cell
  * [klo, khi] of width kw on the plain bisection's own grid that the prediction kp falls in
  let kw = 1024
  let kp = 512
  if ic eq 1
    let kw = 64
    let kp = 512 + 4*trips[0]*code/codes[0]
  end
  if (ic gt 1) and (code lt 0.5)
    let kw = 16
    let sl = (trips[ic-1] - trips[ic-2])/(codes[ic-1] - codes[ic-2])
    let kp = 512 + 4*(trips[ic-1] + sl*(code - codes[ic-1]))
  end
  if code gt 0.5
    let kw = 4
    let kp = 512 - 4*trips[16-ic]
  end
  let jc = floor(kp/kw)
  if jc lt 0
    let jc = 0
  end
  if jc gt 1024/kw - 1
    let jc = 1024/kw - 1
  end
  let klo = jc*kw
  let khi = klo + kw
  let hiknown = 0
  let state = 0
  let ntr = 0
  let nmv = 0
  while state lt 2.5
    let kt = -1
    if state lt 0.5
      if klo lt 0.5
        let state = 1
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
        let kt = (klo + khi)/2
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
        if qhigh gt 0.5
          let khi = klo
          let klo = klo - kw
          let hiknown = 1
          let nmv = nmv + 1
        else
          let state = 1
        end
      else
        if state lt 1.5
          if qhigh gt 0.5
            let state = 2
          else
            let klo = khi
            let khi = khi + kw
            let nmv = nmv + 1
          end
        else
          if qhigh gt 0.5
            let khi = kt
          else
            let klo = kt
          end
        end
      end
      * a third move: the prediction was far off; the plain halvings of the whole range instead
      if (nmv gt 2.5) and (state lt 1.5)
        let klo = 0
        let khi = 1024
        let state = 2
        let nmv = 0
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
