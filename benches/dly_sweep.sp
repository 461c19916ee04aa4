* dly_sweep: strobe delay from the DQS pad input of dqs_rx to the even slicer's clock pin, all 32 codes
* What it prints: strobe_delay_code_N (ps, N = 0..31): the 6th DQS rising edge crossing vref at the
*   dqs input of dqs_rx to the 6th rising crossing of vdd/2 at clk_e, the even slicer's clock pin
*   (the DC state has dqs low and clk_e low, so the 6th edges belong together); strobe_range_ps
*   (code 31 less code 0), strobe_step_max_ps and strobe_step_min_ps (largest and smallest
*   neighbouring-code difference), strobe_clk_e_duty_min/max_pct (clk_e high time over its 6th
*   period), strobe_skew_e_rise_o_fall_min/max_ps (clk_o falling minus clk_e rising), the smallest
*   clk_e swing, strobe_edges_lost_count (codes whose first clk_e edge is more than a quarter period
*   off the 6th edge's delay: a strobe pulse lost on the way, which would make the 6th edges
*   belong to different DQS cycles), the supply currents of dqs_rx and of the delay line (largest
*   over the codes, and the line's at codes 0 and 31, over four cycles) and
*   strobe_energy_per_bit_fj (both, at 12.8 Gb/s). Each code is one run of 1.7 ns (ten DQS cycles,
*   a fixed count), stepped by alterparam.
* Loads: clk_e and clk_o each drive the real slicer (circuits/rx/slicer.sp) at its clock pin, its
*   other pins at rest: inputs at 0.45 V common mode, 10 mV apart (inp high) through 1 kohm each
*   (about the CTLE's output resistance), so each slicer decides the same way every cycle; trim
*   t5:t0 at 0; q and qb unloaded; the slicers on a supply of their own, not counted.
*   dqs_rx's clkb drives one dly_cell with its load off, as in circuits/rx/rx.sp.
* Bench parts (behavioural, not IP): DQS as a 6.4 GHz pulse of 200 mV peak-to-peak around vref,
*   20 ps edges, behind 40 ohm; vref as DC through 2 kohm with 1 pF; vbn from a bench current of
*   20 uA into a diode-connected nmos_lvt nfin=4 (5 uA a fin), standing in for the bias block;
*   the code bits and the slicers' inputs and trim as DC levels.
.include header.spice
.include circuits/rx/dqs_rx.sp
.include circuits/rx/dly_cell.sp
.include circuits/rx/dly_split.sp
.include circuits/rx/dly_line.sp
.include circuits/rx/slicer.sp
.param code=0 amp=0.2 ibref=20u
.param vrefv={0.49*vdd/0.7} tper=156.25p tedge=20p
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}
* supplies: one source for dqs_rx, one for the delay line, one for the slicers (not counted here)
Vddr vddr 0 {vdd}
* vhalf: the 50 % level that the clock measures use (a bench reference, draws no current)
Vhalf vhalf 0 {vdd/2}
Vddl vddl 0 {vdd}
Vdds vdds 0 {vdd}
* bias: a bench current into a diode-connected nmos_lvt nfin=4 (5 uA a fin) stands in for the bias block
Ibref vddr vbn {ibref}
Nbref vbn vbn 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
* vref: the reference DAC's output stand-in, a DC level through 2 kohm with its 1 pF of decoupling
Vref vref0 0 {vrefv}
Rvref vref0 vref 2k
Cvref vref 0 1p
* DQS: bench square wave (behavioural source) at 6.4 GHz, 200 mV pp, 20 ps edges, 40 ohm
Vdqs dqs0 0 pulse({vrefv-amp/2} {vrefv+amp/2} 40p {tedge} {tedge} {tper/2-tedge} {tper})
Rdqs dqs0 dqs 40
* the code: static levels as a register holds them
Vs0 s0 0 {b0*vdd}
Vs1 s1 0 {b1*vdd}
Vs2 s2 0 {b2*vdd}
Vs3 s3 0 {b3*vdd}
Vs4 s4 0 {b4*vdd}
Xrx dqs vref clk clkb vbn vddr 0 dqs_rx
* dqs_rx clkb: one dly_cell with its load off (s at vss, sb at vdd), the matched dummy of circuits/rx/rx.sp
Xclkb clkb clkb_d 0 vddr vddr 0 dly_cell
Xdl clk clk_e clk_o s0 s1 s2 s3 s4 vddl 0 dly_line
* slicer clock pins: the two receive slicers, inputs at rest, trim 0
Vcmp cmp 0 0.455
Vcmn cmn 0 0.445
Rcmp cmp inp 1k
Rcmn cmn inn 1k
Vtrim tz 0 0
Xse inp inn clk_e qe qeb tz tz tz tz tz tz vdds 0 slicer
Xso inp inn clk_o qo qob tz tz tz tz tz tz vdds 0 slicer
* straight to gmin stepping at the operating point: the direct Newton step from zero can be
* singular on the MOS capacitors' internal nodes (docs/notes/strobe-moscap-singular.md)
.option noopiter
.control
set num_threads=1
let nc = 32
set first = 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  tran 1p 1.7n
  meas tran tin when v(dqs)=v(vref) rise=6
  meas tran tin1 when v(dqs)=v(vref) rise=1
  meas tran te01 when v(clk_e)=v(vhalf) rise=1
  meas tran tine when v(dqs)=v(vref) rise=7
  meas tran te1 when v(clk_e)=v(vhalf) rise=6
  meas tran tef when v(clk_e)=v(vhalf) fall=6
  meas tran te2 when v(clk_e)=v(vhalf) rise=7
  meas tran tof when v(clk_o)=v(vhalf) fall=6
  meas tran emax max v(clk_e) from=1.0n to=1.7n
  meas tran emin min v(clk_e) from=1.0n to=1.7n
  meas tran irx avg i(vddr) from=1.0n to={1.0n+4*156.25p}
  meas tran idl avg i(vddl) from=1.0n to={1.0n+4*156.25p}
  let d = (te1-tin)*1e12
  let dfirst = (te01-tin1)*1e12
  let duty = (tef-te1)/(te2-te1)*100
  let skew = (tof-te1)*1e12
  let sw = emax-emin
  echo strobe_delay_code_$c = $&d
  if $first = 1
    set d0 = $&d
    set dprev = $&d
    set stmax = -1e9
    set stmin = 1e9
    set dumax = $&duty
    set dumin = $&duty
    set skmax = $&skew
    set skmin = $&skew
    set swmin = $&sw
    set irxmax = $&irx
    set idlmax = $&idl
    set nlost = 0
    set first = 0
  else
    let st = d - $dprev
    let tmp = st - $stmax
    if tmp > 0
      set stmax = $&st
    end
    let tmp = st - $stmin
    if tmp < 0
      set stmin = $&st
    end
    set dprev = $&d
  end
  let tmp = duty - $dumax
  if tmp > 0
    set dumax = $&duty
  end
  let tmp = duty - $dumin
  if tmp < 0
    set dumin = $&duty
  end
  let tmp = skew - $skmax
  if tmp > 0
    set skmax = $&skew
  end
  let tmp = skew - $skmin
  if tmp < 0
    set skmin = $&skew
  end
  let tmp = sw - $swmin
  if tmp < 0
    set swmin = $&sw
  end
  let tmp = idl - $idlmax
  if tmp < 0
    set idlmax = $&idl
  end
  let tmp = irx - $irxmax
  if tmp < 0
    set irxmax = $&irx
  end
  let tmp = abs(dfirst - d) - 39.06
  if tmp > 0
    let nl = $nlost + 1
    set nlost = $&nl
  end
  if $c = 0
    let ie0 = -idl*1e6
    set idl0 = $&ie0
  end
  if $c = 31
    let ie31 = -idl*1e6
    set idl31 = $&ie31
  end
end
let rng = $dprev - $d0
echo strobe_range_ps = $&rng
echo strobe_step_max_ps = $stmax
echo strobe_step_min_ps = $stmin
echo strobe_delay_min_ps = $d0
echo strobe_delay_max_ps = $dprev
echo strobe_clk_e_duty_min_pct = $dumin
echo strobe_clk_e_duty_max_pct = $dumax
echo strobe_skew_e_rise_o_fall_min_ps = $skmin
echo strobe_skew_e_rise_o_fall_max_ps = $skmax
echo strobe_clk_e_swing_min_v = $swmin
echo strobe_edges_lost_count = $nlost
let i1 = -$irxmax*1e6
let i2 = -$idlmax*1e6
echo dqs_rx_current_max_ua = $&i1
echo dly_line_current_max_ua = $&i2
echo dly_line_current_code0_ua = $idl0
echo dly_line_current_code31_ua = $idl31
let e = (i1+i2)*1e-6*2*v(vhalf)[0]/12.8e9*1e15
echo strobe_energy_per_bit_fj = $&e
echo bench_end = 1
.endc
.end
