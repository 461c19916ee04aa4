* dly_sweep: strobe delay from the DQS_t/DQS_c crossing at dqs_rx's inputs to the even slicer's clock pin, all 32 codes
* What it prints: strobe_delay_code_N (ps, N = 0..31): the 3rd rising crossing of DQS_t over DQS_c
*   at the inputs of dqs_rx to the 3rd rising crossing of vdd/2 at clk_e, the even slicer's clock
*   pin (the DC state has DQS_t low, DQS_c high and clk_e low, so the 3rd edges belong together);
*   strobe_range_ps (code 31 less code 0), strobe_step_max_ps and strobe_step_min_ps (largest and
*   smallest neighbouring-code difference), strobe_clk_e_duty_min/max_pct (clk_e's 3rd high time
*   over the DQS period, 156.25 ps), strobe_skew_e_rise_o_fall_min/max_ps (clk_o falling minus
*   clk_e rising), strobe_skew_eo_code_N and strobe_skew_eo_min/max_ps (ps: the even/odd skew at
*   each code and its extremes over the codes: the first clk_o rising after clk_e's 3rd rising,
*   minus that edge, minus half a DQS period, 78.125 ps; positive when the odd slicer samples
*   late), the smallest clk_e swing, strobe_edges_lost_count (codes whose first clk_e edge is
*   more than a quarter period off the 3rd edge's delay: a strobe pulse lost on the way, which
*   would make the 3rd edges belong to different DQS cycles),
*   the supply currents of dqs_rx and of the delay line (largest over the codes, and the line's at
*   codes 0 and 31, over the last four cycles, 0.345 to 0.97 ns) and strobe_energy_per_bit_fj (both,
*   at 12.8 Gb/s). Each code is one run of 0.97 ns (six DQS cycles and the line's delay, a fixed
*   count), stepped by alterparam: 32 transients on a 1 ps output grid with an internal step of at
*   most 2 ps.
* Why the 3rd edge, the run's length and a 2 ps step: the sweep runs inside the blocks and lane benches at
*   every corner, so it is kept as short as its figures allow. The 6th edge (and 1.7 ns) gave delays
*   within 0.05 ps and even/odd skews within 0.09 ps of the 5th edge's at ss (codes 0, 16 and 31,
*   scratch runs; the slowest settling is at the codes with loads off, docs/notes/strobe-dqs-pair.md).
*   Against the 5th edge with a 1 ps step (all 32 codes at ss, the slowest corner, schematic): the
*   3rd edge with a 1 ps step moved the delays by at most 0.14 ps and the skews by 0.26 ps; the 3rd
*   edge with a 2 ps step (this deck) moved the delays by at most 0.48 ps (nearly alike at every
*   code: the range 113.99 to 113.83 ps, the largest step 4.145 to 4.162 ps, the smallest 2.621 to
*   2.583 ps) and the skews by 0.24 ps, in 339 s of CPU against 695 s. At ss, code 31, clk_o rises
*   about 0.92 ns after the start, 80 ps before the end (with the DQS start at 40 ps then; 0.89 ns
*   now).
* Why the DQS starts at 10 ps: before its first edge the circuit sits at its operating point and
*   nothing moves, so the 30 ps of that wait that the runs had (first edge at 40 ps) were cut, and
*   the run's end and the current windows moved 30 ps earlier with the DQS (1.0 ns and 0.375 to
*   1.0 ns before), so every reading is taken over the same cycles. Against the 40 ps start (tt,
*   all 32 codes, both with a 3 ps step, scratch runs) every delay, skew, duty, swing and current
*   printed agreed to 0.001 ps and to the printed digits; 3 % less run.
* Runs ended early (readall = 0, the blocks bench's mode): the bench reads the delays at every
*   code, the even/odd skew at one code (skewcode) and the count of lost edges, so each code's run
*   ends 30 ps after the 3rd clk_e edge that the previous code's delay predicts (the delay grows
*   by 2.5 to 4.2 ps a code), not at 0.97 ns; the first code and the skew code run for 0.97 ns.
*   Up to its last step such a run has the same time points as the full one (the largest step
*   is given, 2 ps, and neither the first step nor any breakpoint depends on the end), so every
*   reading is the same: at tt, codes 14 to 17 by both modes, every delay equal to the 7 digits
*   of ngspice's meas; all 32 codes in blocks bench runs at tt, ss and ff, every delay and the
*   skew equal to the printed digits (docs/notes/blocks-cost.md). A run ended early must hold
*   three rising clk_e edges (counted on the waveform, before any meas), else that code runs
*   again for 0.97 ns (strobe_runs_full_count). The supply currents, duty
*   cycles, swings and the skews at the other codes are read with readall = 1 only. Newton
*   iterations of the 32 codes (operating points included): tt 58137 against 76445 (-24 %), ss
*   59777 against 71266 (-16 %: its delays are the longest), ff 56393 against 79462 (-29 %); each
*   operating point (about 450 iterations, by gmin stepping) is unchanged.
* A 3 ps step was tried and not taken: the delays moved by +0.5 to +0.9 ps, but the largest step
*   by +0.066 ps at ss and +0.12 ps at ff (1.6 % and 3.5 %) and the even/odd skews by up to 0.29 ps
*   (all 32 codes, scratch runs against this deck's 2 ps, schematic, 2026-12-19).
* Loads: clk_e and clk_o each drive the real slicer (circuits/rx/slicer.sp) at its clock pin, its
*   other pins at rest: inputs at 0.45 V common mode, 10 mV apart (inp high) through 1 kohm each
*   (about the CTLE's output resistance), so each slicer decides the same way every cycle; trim
*   t5:t0 at 0; q and qb unloaded; the slicers on a supply of their own, not counted.
*   dqs_rx's clkb drives one dly_cell with its load off, as in circuits/rx/rx.sp.
* Bench parts (behavioural, not IP): DQS_t and DQS_c as two 6.4 GHz pulses of 200 mV
*   peak-to-peak each (400 mV of DQS_t - DQS_c; the lane's far pads swing about 210 mV each,
*   benches/strobe_path.sp), the same 20 ps edges and opposite levels, each behind 40 ohm, around
*   the far-end common mode (VDDQ + VOL)/2 with VOL = VDDQ x 41.5/101.5 (0.4931 V at tt); vbn
*   from a bench current of 20 uA into a diode-connected nmos_lvt nfin=4 (5 uA a fin), standing
*   in for the bias block; the code bits and the slicers' inputs and trim as DC levels.
.include header.spice
.include circuits/rx/dqs_rx.sp
.include circuits/rx/dly_cell.sp
.include circuits/rx/dly_split.sp
.include circuits/rx/dly_line.sp
.include circuits/rx/slicer.sp
.param code=0 amp=0.2 ibref=20u
* readall: 1 (by hand, the default) every reading, each code a run of 0.97 ns; 0 (the blocks
* bench) the readings the bench uses, each run ended after its 3rd clk_e edge ("Runs ended
* early" above); skewcode: the code whose even/odd skew is read with readall = 0
.param readall=1 skewcode=16
.csparam preadall={readall}
.csparam pskewcode={skewcode}
.param cmv={vdd*(1+41.5/101.5)/2} tper=156.25p tedge=20p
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
* DQS_t and DQS_c: bench square waves (behavioural sources) at 6.4 GHz, 200 mV pp each in
* antiphase, 20 ps edges, each behind 40 ohm
Vdqst dqst0 0 pulse({cmv-amp/2} {cmv+amp/2} 10p {tedge} {tedge} {tper/2-tedge} {tper})
Vdqsc dqsc0 0 pulse({cmv+amp/2} {cmv-amp/2} 10p {tedge} {tedge} {tper/2-tedge} {tper})
Rdqst dqst0 dqs_t 40
Rdqsc dqsc0 dqs_c 40
* the code: static levels as a register holds them
Vs0 s0 0 {b0*vdd}
Vs1 s1 0 {b1*vdd}
Vs2 s2 0 {b2*vdd}
Vs3 s3 0 {b3*vdd}
Vs4 s4 0 {b4*vdd}
Xrx dqs_t dqs_c clk clkb vbn vddr 0 dqs_rx
* dqs_rx clkb: one dly_cell with its load off (s at vss, sb at vdd), the matched dummy of circuits/rx/rx.sp
Xclkb clkb clkb_d 0 vddr vddr 0 dly_cell
Xdl clk clk_e clk_o s0 s1 s2 s3 s4 vddl 0 dly_line
* slicer clock pins: the two receive slicers, inputs at rest, trim 0
Vcmp cmp 0 0.455
Vcmn cmn 0 0.445
Rcmp cmp inp 1k
Rcmn cmn inn 1k
Vtrim tz 0 0
Xse inp inn clk_e qe qeb tz tz tz tz tz tz tz vdds 0 slicer
Xso inp inn clk_o qo qob tz tz tz tz tz tz tz vdds 0 slicer
* only the vectors that the readings use: the same time points, less to keep (about 5 % less CPU
* time at tt, every figure the same to the printed digits)
.save v(dqs_t) v(dqs_c) v(clk_e) v(clk_o) v(vhalf) i(vddr) i(vddl)
* straight to gmin stepping at the operating point: the direct Newton step from zero can be
* singular on the MOS capacitors' internal nodes (docs/notes/strobe-moscap-singular.md)
.option noopiter
.control
set num_threads=1
let nc = 32
set first = 1
set nfull = 0
set skc = "$&pskewcode"
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  * the run's end: 0.97 ns; with readall = 0, 30 ps after the 3rd clk_e edge that the previous
  * code's delay predicts (not at the first code, nor at the skew code)
  set tend = 0.97n
  set cut = 0
  if preadall < 0.5
    if $first = 0
      if $c <> $skc
        let te_p = 332.5e-12 + $dprev*1e-12 + 30e-12
        set tend = "$&te_p"
        set cut = 1
      end
    end
  end
  tran 1p $tend 0 2p
  if $cut = 1
    * a run ended early must hold clk_e's 3rd rising edge; else the code runs again, 0.97 ns
    let xr = v(clk_e) gt v(vhalf)
    let nx = length(xr)
    let k1 = nx - 1
    let k2 = nx - 2
    let xa = xr[1,$&k1]
    let xb = xr[0,$&k2]
    let xup = (xa - xb) gt 0.5
    let nrise = mean(xup)*length(xup)
    if nrise < 2.5
      reset
      tran 1p 0.97n 0 2p
      let nf = $nfull + 1
      set nfull = $&nf
    end
  end
  * (a meas that fails keeps an old value: each time starts at -1 and is checked)
  let tin = -1
  let tin1 = -1
  let te01 = -1
  let te1 = -1
  meas tran tin when v(dqs_t)=v(dqs_c) rise=3
  meas tran tin1 when v(dqs_t)=v(dqs_c) rise=1
  meas tran te01 when v(clk_e)=v(vhalf) rise=1
  meas tran te1 when v(clk_e)=v(vhalf) rise=3
  if (tin < 0) or (tin1 < 0) or (te01 < 0) or (te1 < 0)
    echo "dly_sweep: an edge was not found at code $c"
    quit 1
  end
  set rdeo = 1
  if preadall < 0.5
    if $c <> $skc
      set rdeo = 0
    end
  end
  if $rdeo = 1
    let tor = -1
    meas tran tor when v(clk_o)=v(vhalf) rise=1 td=$&te1
    if tor < 0
      echo "dly_sweep: no clk_o edge after clk_e's 3rd at code $c"
      quit 1
    end
  end
  if preadall > 0.5
    let tef = -1
    let tof = -1
    meas tran tef when v(clk_e)=v(vhalf) fall=3
    meas tran tof when v(clk_o)=v(vhalf) fall=3
    if (tef < 0) or (tof < 0)
      echo "dly_sweep: no 3rd falling edge of clk_e or clk_o at code $c"
      quit 1
    end
    meas tran emax max v(clk_e) from=0.345n to=0.97n
    meas tran emin min v(clk_e) from=0.345n to=0.97n
    meas tran irx avg i(vddr) from=0.345n to=0.97n
    meas tran idl avg i(vddl) from=0.345n to=0.97n
  end
  let d = (te1-tin)*1e12
  let dfirst = (te01-tin1)*1e12
  echo strobe_delay_code_$c = $&d
  if $rdeo = 1
    let eo = (tor-te1)*1e12 - 78.125
    echo strobe_skew_eo_code_$c = $&eo
  end
  if $first = 1
    set d0 = $&d
    set dprev = $&d
    set stmax = -1e9
    set stmin = 1e9
    set nlost = 0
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
  let tmp = abs(dfirst - d) - 39.06
  if tmp > 0
    let nl = $nlost + 1
    set nlost = $&nl
  end
  if preadall > 0.5
    let duty = (tef-te1)/156.25e-12*100
    let skew = (tof-te1)*1e12
    let sw = emax-emin
    if $first = 1
      set dumax = $&duty
      set dumin = $&duty
      set skmax = $&skew
      set skmin = $&skew
      set eomax = $&eo
      set eomin = $&eo
      set swmin = $&sw
      set irxmax = $&irx
      set idlmax = $&idl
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
    let tmp = eo - $eomax
    if tmp > 0
      set eomax = $&eo
    end
    let tmp = eo - $eomin
    if tmp < 0
      set eomin = $&eo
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
    if $c = 0
      let ie0 = -idl*1e6
      set idl0 = $&ie0
    end
    if $c = 31
      let ie31 = -idl*1e6
      set idl31 = $&ie31
    end
  end
  set first = 0
end
let rng = $dprev - $d0
echo strobe_range_ps = $&rng
echo strobe_step_max_ps = $stmax
echo strobe_step_min_ps = $stmin
echo strobe_delay_min_ps = $d0
echo strobe_delay_max_ps = $dprev
if preadall > 0.5
  echo strobe_clk_e_duty_min_pct = $dumin
  echo strobe_clk_e_duty_max_pct = $dumax
  echo strobe_skew_e_rise_o_fall_min_ps = $skmin
  echo strobe_skew_e_rise_o_fall_max_ps = $skmax
  echo strobe_skew_eo_min_ps = $eomin
  echo strobe_skew_eo_max_ps = $eomax
  echo strobe_clk_e_swing_min_v = $swmin
end
echo strobe_edges_lost_count = $nlost
echo strobe_runs_full_count = $nfull
if preadall > 0.5
  let i1 = -$irxmax*1e6
  let i2 = -$idlmax*1e6
  echo dqs_rx_current_max_ua = $&i1
  echo dly_line_current_max_ua = $&i2
  echo dly_line_current_code0_ua = $idl0
  echo dly_line_current_code31_ua = $idl31
  let e = (i1+i2)*1e-6*2*v(vhalf)[0]/12.8e9*1e15
  echo strobe_energy_per_bit_fj = $&e
end
echo bench_end = 1
.endc
.end
