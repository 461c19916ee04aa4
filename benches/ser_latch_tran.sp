* ser_latch_tran: delays, setup and hold time of ser_latch, clocked at 6.4 GHz
* The latch (clk = c3, transparent while c3 is high) takes d from a PWL source with 25 ps ramps
* (0-100 %, 15 ps 20-80 %) behind 100 ohm; q loads the d0 input of a ser_mux2 (its next stage in
* ser8), clocked by c3b/c3. Clocks from benches/parts/ser_clocks.sp (75 ohm, 12 ps 20-80 %).
* c3 rises at 50 ps and every 156.25 ps after; it falls 78.125 ps after each rise. d stays low
* through the first transparent phase (50 to 128 ps), so q is low before any measured edge at
* every corner, and each meas looks for q's edge only after 200 ps.
*   pol=0 (then pol=1, all edges of d inverted)
*   t_dq    d rises at 226.25 ps (latch transparent): d 50 % to q 50 %
*   t_cq    d falls at 306.25 ps (latch opaque), q falls when c3 rises at 362.5 ps: c3 50 % to
*           q 50 %
*   t_setup d rises ts before the c3 fall at 440.625 ps; the smallest ts (1 ps steps from 30 ps
*           down to 0) that still leaves q high at 496.25 ps, when the latch is opaque
*   t_hold  d falls th after the c3 fall at 596.875 ps; the smallest th (1 ps steps from 30 ps down
*           to -40 ps, negative is before the edge) that still leaves q high at 656.25 ps
* Figures: t_dq_rise/fall (edge of d), t_cq_fall/rise (edge of q), t_setup_rise/fall and
*   t_hold_fall/rise (edge of d), in s.
* Threshold: half of the corner's vdd. A sweep that finds no passing step prints -1.
.include header.spice
.include circuits/tx/ser_latch.sp
.include circuits/tx/ser_mux2.sp
.include benches/parts/ser_clocks.sp
.param ts=30p th=30p tr=25p pol=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Xclk c1 c1b c2 c2b c3 c3b ser_clocks td1=50p td2=50p td3=50p
.param v0={pol*vdd} v1={(1-pol)*vdd}
Vd sd 0 pwl(0 {v0} {226.25p-tr/2} {v0} {226.25p+tr/2} {v1} {306.25p-tr/2} {v1} {306.25p+tr/2} {v0}
+ {440.625p-ts-tr/2} {v0} {440.625p-ts+tr/2} {v1} {596.875p+th-tr/2} {v1} {596.875p+th+tr/2} {v0})
Rd sd d 100
Cw_d d 0 {cwire}
Xl d q c3 vdd vss ser_latch
Xm q vss y c3b c3 vdd vss ser_mux2
.tran 1p 680p
.control
alterparam pol = 0
alterparam ts = 30p
alterparam th = 30p
reset
run
let half = v(vdd)[0]/2
set vh = $&half
meas tran t_dq trig v(d) val=$vh rise=1 targ v(q) val=$vh rise=1 td=200p
meas tran t_cq trig v(c3) val=$vh rise=3 targ v(q) val=$vh fall=1 td=200p
set tdq_r = $&t_dq
set tcq_r = $&t_cq
set ts_r = -1
foreach tsv 30e-12 29e-12 28e-12 27e-12 26e-12 25e-12 24e-12 23e-12 22e-12 21e-12 20e-12 19e-12 18e-12 17e-12 16e-12 15e-12 14e-12 13e-12 12e-12 11e-12 10e-12 9e-12 8e-12 7e-12 6e-12 5e-12 4e-12 3e-12 2e-12 1e-12 0e-12
  alterparam ts = $tsv
  alterparam th = 30p
  reset
  run
  meas tran qlate find v(q) at=496.25p
  if qlate > $vh
    set ts_r = $tsv
  end
end
set th_r = -1
foreach thv 30e-12 29e-12 28e-12 27e-12 26e-12 25e-12 24e-12 23e-12 22e-12 21e-12 20e-12 19e-12 18e-12 17e-12 16e-12 15e-12 14e-12 13e-12 12e-12 11e-12 10e-12 9e-12 8e-12 7e-12 6e-12 5e-12 4e-12 3e-12 2e-12 1e-12 0e-12 -1e-12 -2e-12 -3e-12 -4e-12 -5e-12 -6e-12 -7e-12 -8e-12 -9e-12 -10e-12 -11e-12 -12e-12 -13e-12 -14e-12 -15e-12 -16e-12 -17e-12 -18e-12 -19e-12 -20e-12 -21e-12 -22e-12 -23e-12 -24e-12 -25e-12 -26e-12 -27e-12 -28e-12 -29e-12 -30e-12 -31e-12 -32e-12 -33e-12 -34e-12 -35e-12 -36e-12 -37e-12 -38e-12 -39e-12 -40e-12
  alterparam ts = 30p
  alterparam th = $thv
  reset
  run
  meas tran qhold find v(q) at=656.25p
  if qhold > $vh
    set th_r = $thv
  end
end
alterparam pol = 1
alterparam ts = 30p
alterparam th = 30p
reset
run
let half = v(vdd)[0]/2
set vh = $&half
meas tran t_dq trig v(d) val=$vh fall=1 targ v(q) val=$vh fall=1 td=200p
meas tran t_cq trig v(c3) val=$vh rise=3 targ v(q) val=$vh rise=1 td=200p
set tdq_f = $&t_dq
set tcq_f = $&t_cq
set ts_f = -1
foreach tsv 30e-12 29e-12 28e-12 27e-12 26e-12 25e-12 24e-12 23e-12 22e-12 21e-12 20e-12 19e-12 18e-12 17e-12 16e-12 15e-12 14e-12 13e-12 12e-12 11e-12 10e-12 9e-12 8e-12 7e-12 6e-12 5e-12 4e-12 3e-12 2e-12 1e-12 0e-12
  alterparam ts = $tsv
  alterparam th = 30p
  reset
  run
  meas tran qlate find v(q) at=496.25p
  if qlate < $vh
    set ts_f = $tsv
  end
end
set th_f = -1
foreach thv 30e-12 29e-12 28e-12 27e-12 26e-12 25e-12 24e-12 23e-12 22e-12 21e-12 20e-12 19e-12 18e-12 17e-12 16e-12 15e-12 14e-12 13e-12 12e-12 11e-12 10e-12 9e-12 8e-12 7e-12 6e-12 5e-12 4e-12 3e-12 2e-12 1e-12 0e-12 -1e-12 -2e-12 -3e-12 -4e-12 -5e-12 -6e-12 -7e-12 -8e-12 -9e-12 -10e-12 -11e-12 -12e-12 -13e-12 -14e-12 -15e-12 -16e-12 -17e-12 -18e-12 -19e-12 -20e-12 -21e-12 -22e-12 -23e-12 -24e-12 -25e-12 -26e-12 -27e-12 -28e-12 -29e-12 -30e-12 -31e-12 -32e-12 -33e-12 -34e-12 -35e-12 -36e-12 -37e-12 -38e-12 -39e-12 -40e-12
  alterparam ts = 30p
  alterparam th = $thv
  reset
  run
  meas tran qhold find v(q) at=656.25p
  if qhold < $vh
    set th_f = $thv
  end
end
echo t_dq_rise = $tdq_r
echo t_dq_fall = $tdq_f
echo t_cq_fall = $tcq_r
echo t_cq_rise = $tcq_f
echo t_setup_rise = $ts_r
echo t_setup_fall = $ts_f
echo t_hold_fall = $th_r
echo t_hold_rise = $th_f
echo bench_end = 1
.endc
.end
