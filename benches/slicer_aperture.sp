* slicer_aperture: where in time the slicer takes its sample, and its clock-to-q, for the model
* A differential step of the input (vd from -amp to +amp, or from +amp to -amp: 10 ps 20-80 % edges,
* each side through 1 kohm, about the CTLE's output resistance) crosses zero at time ts; the slicer is
* clocked once (clk 10 ps 20-80 % edges through 100 ohm, its 50 % point at tclk). A step that crosses
* early enough is decided with its new sign, a later one with its old sign: the time of zero
* crossing, against the clock's 50 % point at the pin, at which the decision changes is the slicer's
* sampling instant (its aperture's centre). 9 halvings of ts over tclk +- 40 ps give it to 0.16 ps,
* for a rising and for a falling step; the aperture figure is their mean. Each trial starts with
* uic (no operating point), as benches/slicer_trim.sp.
* Common mode: .param cm (default 0.45 V; the blocks bench sets the CTLE's output common mode);
* step amplitude: .param amp (default 0.05 V each side of zero: +-50 mV, about a third of the CTLE
* output's eye). Trim at code 0. q and qb each drive one INVx1-sized inverter (nfin=3 rvt), bench part.
* Prints slicer_aperture_rise_ps, slicer_aperture_fall_ps, slicer_aperture_ps (their mean: the step's
* zero crossing, after the clock's 50 % point at the pin, that the slicer decides on), and
* slicer_clk_q_ps (clk 50 % to q 50 % deciding +amp after a cycle that decided -amp) and
* slicer_clk_q_fall_ps (qb, the other way).
.include header.spice
.include circuits/rx/slicer.sp
.param tper=156.25p tedge=16.7p cm=0.45 amp=0.05 tclk0=100p
.csparam vsupply={vdd}
.csparam vamp={amp}
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clks clk 100
vcp cp 0 dc {cm}
vcn cn 0 dc {cm}
vdp ps cp pulse(0 0 100p 16.7p 16.7p 1n 2n)
vdn ns cn pulse(0 0 100p 16.7p 16.7p 1n 2n)
rp ps inp 1k
rn ns inn 1k
xs inp inn clk q qb 0 0 0 0 0 0 0 vdd 0 slicer
Nldq_n lq q 0 0 nmos_rvt l=20n nfin=3
Nldq_p lq q vdd vdd pmos_rvt l=20n nfin=3
Nldqb_n lqb qb 0 0 nmos_rvt l=20n nfin=3
Nldqb_p lqb qb vdd vdd pmos_rvt l=20n nfin=3
.control
let vsup = vsupply
let a = vamp
* the clock's 50 % point at the pin, from a first run with a static input
alter @vdp[pulse] = [ 0 0 100p 16.7p 16.7p 1n 2n ]
alter @vdn[pulse] = [ 0 0 100p 16.7p 16.7p 1n 2n ]
tran 1p 205p uic
let tc = -1
meas tran tc when v(clk)=0.5*vsup rise=1 > meas.log
set tcs = "$&tc"
destroy all
if $tcs lt 0
  echo "slicer_aperture: no clock edge"
  quit 1
end
let tclk = $tcs
let res = vector(2)
let dir = 0
while dir lt 2
* dir 0: vd steps from -amp to +amp (rising); dir 1: from +amp to -amp (falling)
  let s0 = a*(2*dir - 1)/2
  let s1 = -s0
  let n0 = -s0
  let n1 = s0
  let lo = tclk - 40e-12
  let hi = tclk + 40e-12
  repeat 9
    let mid = (lo + hi)/2
* the PWL's zero crossing is the middle of its 16.7 ps ramp
    let t0 = mid - 8.35e-12
    alter @vdp[pulse] = [ $&s0 $&s1 $&t0 16.7p 16.7p 1n 2n ]
    alter @vdn[pulse] = [ $&n0 $&n1 $&t0 16.7p 16.7p 1n 2n ]
    tran 1p 205p uic
    let qv = -9
    meas tran qv find v(q) at=200p > meas.log
    set qs = "$&qv"
    destroy all
    if $qs lt -1
      echo "slicer_aperture: no q reading"
      quit 1
    end
    let newsign = ($qs gt 0.5*vsup) eq (dir eq 0)
    if newsign
      let lo = mid
    else
      let hi = mid
    end
  end
  let res[dir] = (lo + hi)/2 - tclk
  let dir = dir + 1
end
let apr = res[0]*1e12
let apf = res[1]*1e12
let apm = (apr + apf)/2
echo "slicer_aperture_rise_ps = $&apr"
echo "slicer_aperture_fall_ps = $&apf"
echo "slicer_aperture_ps = $&apm"
* clock to q: a first cycle decides the opposite sign (so that the SR latch holds the other
* state), then the input steps (at 200 ps, between the clock's first falling and second rising
* edge) and the second decision is timed: clk's second rising 50 % point to q (or qb) rising
let tq = vector(2)
let dir = 0
while dir lt 2
  let s1 = a*(1 - 2*dir)/2
  let s0 = -s1
  let n0 = -s0
  let n1 = -s1
  alter @vdp[pulse] = [ $&s0 $&s1 191.65p 16.7p 16.7p 1n 2n ]
  alter @vdn[pulse] = [ $&n0 $&n1 191.65p 16.7p 16.7p 1n 2n ]
  tran 1p 361p uic
  let tc2 = -1
  let tx = -1
  meas tran tc2 when v(clk)=0.5*vsup rise=2 > meas.log
  if dir eq 0
    meas tran tx when v(q)=0.5*vsup rise=1 from=230p > meas.log
  else
    meas tran tx when v(qb)=0.5*vsup rise=1 from=230p > meas.log
  end
  set txs = "$&tx"
  set tc2s = "$&tc2"
  destroy all
  if ($txs lt 0) or ($tc2s lt 0)
    echo "slicer_aperture: no second clock edge or no output edge after it"
    quit 1
  end
  let tq[dir] = ($txs - $tc2s)*1e12
  if tq[dir] le 0
    echo "slicer_aperture: the output moved before the clock"
    quit 1
  end
  let dir = dir + 1
end
let cq = tq[0]
let cqf = tq[1]
echo "slicer_clk_q_ps = $&cq"
echo "slicer_clk_q_fall_ps = $&cqf"
echo bench_end = 1
.endc
.end
