* ser8_tran: ser8 at 12.8 Gb/s at one phase set: bit check, output edges, latency, pin loads, energy
* DUT: circuits/tx/ser8.sp (ser_latch, ser_mux2), schematic only.
* Clocks: benches/parts/ser_clocks.sp (ideal pulses with 12 ps 20-80 % edges behind 75 ohm, bench
*   powered). c1 rises at t1; c2 rises dt2 after a c1 rise; c3 rises dt3 after a c2 rise.
* Data: d0..d7 from PWL sources (ramps 25 ps 0-100 %, i.e. 15 ps 20-80 %) behind rd = 100 ohm, as
*   the RTL's outputs; all eight change tdx after a c1 rising edge (50 % points at the sources), so
*   word w is valid from t1+(w-1)*625p+tdx to t1+w*625p+tdx and is taken at the c1 rise t1+w*625p.
*   14 words, serial order d0 first (bit strings below are d0..d7):
*   w0 11001010 w1 01010101 w2 11111111 w3 00010000 w4 11101111 w5 00000000 w6 10000000
*   w7 00000001 w8 01111110 w9 11111110 w10 00000111 w11 11101100 w12 10100110 w13 00101101
*   (toggling, long runs of 0 and 1, isolated 1s and 0s inside a word and at d0 and d7, random).
* Load on y: the six pre-drivers of the driver (circuits/tx/predrv.sp, en high, odt low, on the
*   bench supply vddl, so that vdd carries the serialiser alone), each pg and ng on a bench
*   capacitor standing for its leg's gate, plus six {cwire} for the wiring from y to them.
* Check: y is sampled at vdd/2 once per 78.125 ps UI, at tsamp after the c3 edge that launches the
*   bit (tsamp = the measured c3-rise-to-y delay of the nominal case plus half a UI); words 1..13
*   (104 bits) are checked, word 0 is the pipeline's start.
* Figures: wrong_bits and bits_checked; sample_margin_min (worst sample's distance from vdd/2 on
*   the right side); y_edge_spread (latest minus earliest y crossing of vdd/2 in words 1..13, each
*   taken modulo the UI grid that c3 sets, so data-dependent jitter at y); t_c3_to_y (c3 rise to
*   y 50 %, at the launch of d0 of word 3);
*   latency_c1_to_y (c1 rise 50 % at the pin to y 50 % at d0 of the word that edge takes);
*   y_rise_20_80_max, y_fall_80_20_max over the edges after long runs and of isolated bits;
*   i_vdd_avg and energy_per_bit_vdd over words 1..13 (13 c1 periods, 104 bits);
*   cin_* as the charge a pin draws per edge over vdd (cin_d_max/min over the eight data pins);
*   energy_per_bit_clock_pins = sum(cin vdd^2 f)/12.8 Gb/s over the six clock pins, what a clock
*   buffer would spend on them (the bench's ramped sources recover most of it, so their own energy
*   is not a figure: docs/notes/ser-pin-capacitance.md).
* The sweeps of the data phase and of the clock skews are benches/ser8_window.sp and ser8_skew.sp.
.include header.spice
.include circuits/tx/ser_latch.sp
.include circuits/tx/ser_mux2.sp
.include circuits/tx/ser8.sp
.include circuits/tx/predrv.sp
.include benches/parts/ser_clocks.sp
.param t1=650p dt2=110p dt3=70p tdx=470p tr=25p rd=100
.param cpg=17f cng=10f
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddl vddl 0 {vdd}
Xclk c1 c1b c2 c2b c3 c3b ser_clocks td1={t1} td2={t1+dt2} td3={t1+dt2+dt3}
Xser d0 d1 d2 d3 d4 d5 d6 d7 y c1 c1b c2 c2b c3 c3b vdd vss ser8
* load: the driver's six pre-drivers (circuits/tx/predrv.sp), enabled, on their own bench supply
* vddl; each pg and ng carries a bench capacitor for its leg's data-switch gate (17 fF and 10 fF,
* the figures circuits/tx/predrv.sp gives), so the legs themselves are not simulated
Cw_yl y 0 {6*cwire}
Xpd1 y vddl 0 pg1 ng1 vddl 0 predrv
Xpd2 y vddl 0 pg2 ng2 vddl 0 predrv
Xpd3 y vddl 0 pg3 ng3 vddl 0 predrv
Xpd4 y vddl 0 pg4 ng4 vddl 0 predrv
Xpd5 y vddl 0 pg5 ng5 vddl 0 predrv
Xpd6 y vddl 0 pg6 ng6 vddl 0 predrv
Cpg1 pg1 0 {cpg}
Cng1 ng1 0 {cng}
Cpg2 pg2 0 {cpg}
Cng2 ng2 0 {cng}
Cpg3 pg3 0 {cpg}
Cng3 ng3 0 {cng}
Cpg4 pg4 0 {cpg}
Cng4 ng4 0 {cng}
Cpg5 pg5 0 {cpg}
Cng5 ng5 0 {cng}
Cpg6 pg6 0 {cpg}
Cng6 ng6 0 {cng}
.options interp
.tran 1p 9800p
* data sources (generated from the word list above)
Vd0 sd0 0 pwl(0 {vdd} {625p-tr/2} {vdd} {625p+tr/2} 0 {1250p-tr/2} 0 {1250p+tr/2} {vdd}
+ {1875p-tr/2} {vdd} {1875p+tr/2} 0 {2500p-tr/2} 0 {2500p+tr/2} {vdd}
+ {3125p-tr/2} {vdd} {3125p+tr/2} 0 {3750p-tr/2} 0 {3750p+tr/2} {vdd}
+ {4375p-tr/2} {vdd} {4375p+tr/2} 0 {5625p-tr/2} 0 {5625p+tr/2} {vdd}
+ {6250p-tr/2} {vdd} {6250p+tr/2} 0 {6875p-tr/2} 0 {6875p+tr/2} {vdd}
+ {8125p-tr/2} {vdd} {8125p+tr/2} 0) td={t1+tdx-625p}
Rd0 sd0 d0 {rd}
Cw_d0 d0 0 {cwire}
Vd1 sd1 0 pwl(0 {vdd} {1875p-tr/2} {vdd} {1875p+tr/2} 0 {2500p-tr/2} 0 {2500p+tr/2} {vdd}
+ {3125p-tr/2} {vdd} {3125p+tr/2} 0 {5000p-tr/2} 0 {5000p+tr/2} {vdd}
+ {6250p-tr/2} {vdd} {6250p+tr/2} 0 {6875p-tr/2} 0 {6875p+tr/2} {vdd}
+ {7500p-tr/2} {vdd} {7500p+tr/2} 0) td={t1+tdx-625p}
Rd1 sd1 d1 {rd}
Cw_d1 d1 0 {cwire}
Vd2 sd2 0 pwl(0 0 {1250p-tr/2} 0 {1250p+tr/2} {vdd} {1875p-tr/2} {vdd} {1875p+tr/2} 0
+ {2500p-tr/2} 0 {2500p+tr/2} {vdd} {3125p-tr/2} {vdd} {3125p+tr/2} 0
+ {5000p-tr/2} 0 {5000p+tr/2} {vdd} {6250p-tr/2} {vdd} {6250p+tr/2} 0
+ {6875p-tr/2} 0 {6875p+tr/2} {vdd}) td={t1+tdx-625p}
Rd2 sd2 d2 {rd}
Cw_d2 d2 0 {cwire}
Vd3 sd3 0 pwl(0 0 {625p-tr/2} 0 {625p+tr/2} {vdd} {2500p-tr/2} {vdd} {2500p+tr/2} 0
+ {5000p-tr/2} 0 {5000p+tr/2} {vdd} {6250p-tr/2} {vdd} {6250p+tr/2} 0) td={t1+tdx-625p}
Rd3 sd3 d3 {rd}
Cw_d3 d3 0 {cwire}
Vd4 sd4 0 pwl(0 {vdd} {625p-tr/2} {vdd} {625p+tr/2} 0 {1250p-tr/2} 0 {1250p+tr/2} {vdd}
+ {1875p-tr/2} {vdd} {1875p+tr/2} 0 {2500p-tr/2} 0 {2500p+tr/2} {vdd}
+ {3125p-tr/2} {vdd} {3125p+tr/2} 0 {5000p-tr/2} 0 {5000p+tr/2} {vdd}
+ {6250p-tr/2} {vdd} {6250p+tr/2} 0 {6875p-tr/2} 0 {6875p+tr/2} {vdd}
+ {7500p-tr/2} {vdd} {7500p+tr/2} 0 {8125p-tr/2} 0 {8125p+tr/2} {vdd}) td={t1+tdx-625p}
Rd4 sd4 d4 {rd}
Cw_d4 d4 0 {cwire}
Vd5 sd5 0 pwl(0 0 {625p-tr/2} 0 {625p+tr/2} {vdd} {1875p-tr/2} {vdd} {1875p+tr/2} 0
+ {2500p-tr/2} 0 {2500p+tr/2} {vdd} {3125p-tr/2} {vdd} {3125p+tr/2} 0
+ {5000p-tr/2} 0 {5000p+tr/2} {vdd}) td={t1+tdx-625p}
Rd5 sd5 d5 {rd}
Cw_d5 d5 0 {cwire}
Vd6 sd6 0 pwl(0 {vdd} {625p-tr/2} {vdd} {625p+tr/2} 0 {1250p-tr/2} 0 {1250p+tr/2} {vdd}
+ {1875p-tr/2} {vdd} {1875p+tr/2} 0 {2500p-tr/2} 0 {2500p+tr/2} {vdd}
+ {3125p-tr/2} {vdd} {3125p+tr/2} 0 {5000p-tr/2} 0 {5000p+tr/2} {vdd}
+ {6875p-tr/2} {vdd} {6875p+tr/2} 0 {7500p-tr/2} 0 {7500p+tr/2} {vdd}
+ {8125p-tr/2} {vdd} {8125p+tr/2} 0) td={t1+tdx-625p}
Rd6 sd6 d6 {rd}
Cw_d6 d6 0 {cwire}
Vd7 sd7 0 pwl(0 0 {625p-tr/2} 0 {625p+tr/2} {vdd} {1875p-tr/2} {vdd} {1875p+tr/2} 0
+ {2500p-tr/2} 0 {2500p+tr/2} {vdd} {3125p-tr/2} {vdd} {3125p+tr/2} 0
+ {4375p-tr/2} 0 {4375p+tr/2} {vdd} {5000p-tr/2} {vdd} {5000p+tr/2} 0
+ {6250p-tr/2} 0 {6250p+tr/2} {vdd} {6875p-tr/2} {vdd} {6875p+tr/2} 0
+ {8125p-tr/2} 0 {8125p+tr/2} {vdd}) td={t1+tdx-625p}
Rd7 sd7 d7 {rd}
Cw_d7 d7 0 {cwire}
.control
* case lists: group (0 nominal, 1 data phase, 2 c2 alone, 3 c3 alone, 4 c2 and c3 together),
* tdx, dt2, dt3
set grp = ( 0 )
set tdxl = ( 470p )
set dt2l = ( 110p )
set dt3l = ( 70p )
set tsamp = 0
set lo1 = 1 
set hi1 = -1
set lo2 = 1
set hi2 = -1
set lo3 = 1
set hi3 = -1
set np1 = 0
set np2 = 0
set np3 = 0
set lo4 = 1
set hi4 = -1
set np4 = 0
foreach i 1
  alterparam tdx = $tdxl[$i]
  alterparam dt2 = $dt2l[$i]
  alterparam dt3 = $dt3l[$i]
  reset
  run
  let vddv = v(vdd)[0]
  let vh = vddv/2
  let v20 = 0.2*vddv
  let v80 = 0.8*vddv
  let t1v = 650p
  let ui = 78.125p
  let td2v = t1v + $dt2l[$i]
  let td3v = td2v + $dt3l[$i]
  if $i = 1
*   word 3 (00010000) follows word 2 (11111111): y falls at its d0; c1 rise 4 takes word 3
    let tw = td3v + 24*ui - 20p
    meas tran t_c3y trig v(c3) val=$&vh rise=13 targ v(y) val=$&vh fall=1 td=$&tw
    meas tran lat trig v(c1) val=$&vh rise=4 targ v(y) val=$&vh fall=1 td=$&tw
    meas tran tf_a trig v(y) val=$&v80 fall=1 td=$&tw targ v(y) val=$&v20 fall=1 td=$&tw
*   isolated 1 at word 3 d3 (bit 27), isolated 0 at word 4 d3 (bit 35)
    let tw = td3v + 27*ui - 20p
    meas tran tr_b trig v(y) val=$&v20 rise=1 td=$&tw targ v(y) val=$&v80 rise=1 td=$&tw
    let tw = td3v + 28*ui - 20p
    meas tran tf_b trig v(y) val=$&v80 fall=1 td=$&tw targ v(y) val=$&v20 fall=1 td=$&tw
    let tw = td3v + 35*ui - 20p
    meas tran tf_c trig v(y) val=$&v80 fall=1 td=$&tw targ v(y) val=$&v20 fall=1 td=$&tw
    let tw = td3v + 36*ui - 20p
    meas tran tr_c trig v(y) val=$&v20 rise=1 td=$&tw targ v(y) val=$&v80 rise=1 td=$&tw
*   word 6 (10000000) follows word 5 (00000000): y rises at its d0
    let tw = td3v + 48*ui - 20p
    meas tran tr_a trig v(y) val=$&v20 rise=1 td=$&tw targ v(y) val=$&v80 rise=1 td=$&tw
    let trmax = tr_a
    if tr_b gt trmax
      let trmax = tr_b
    end
    if tr_c gt trmax
      let trmax = tr_c
    end
    let tfmax = tf_a
    if tf_b gt tfmax
      let tfmax = tf_b
    end
    if tf_c gt tfmax
      let tfmax = tf_c
    end
    let tsv = t_c3y + ui/2
    set tsamp = $&tsv
*   supply current over 13 whole c1 periods (words 1..13)
    let ta = t1v + 625p
    let tb = t1v + 14*625p
    meas tran ivdd_avg avg i(vdd) from=$&ta to=$&tb
    let i_vdd = -ivdd_avg
    let e_bit = vddv*i_vdd/12.8e9
*   pin loads: the charge a pin draws through its source resistor per edge, over vdd (mean of
*   |i| over 13 c1 periods for the clocks; for the data pins over the whole run and the pin's
*   edges, 11 7 7 4 10 5 9 9 for d0..d7); a linear C gives exactly C
    let ic1 = abs(i(v.xclk.v1))
    let ic1b = abs(i(v.xclk.v1b))
    let ic2 = abs(i(v.xclk.v2))
    let ic2b = abs(i(v.xclk.v2b))
    let ic3 = abs(i(v.xclk.v3))
    let ic3b = abs(i(v.xclk.v3b))
    meas tran ic1_avg avg ic1 from=$&ta to=$&tb
    meas tran ic1b_avg avg ic1b from=$&ta to=$&tb
    meas tran ic2_avg avg ic2 from=$&ta to=$&tb
    meas tran ic2b_avg avg ic2b from=$&ta to=$&tb
    meas tran ic3_avg avg ic3 from=$&ta to=$&tb
    meas tran ic3b_avg avg ic3b from=$&ta to=$&tb
    let cin_c1 = ic1_avg/(2*vddv*1.6e9)
    let cin_c1b = ic1b_avg/(2*vddv*1.6e9)
    let cin_c2 = ic2_avg/(2*vddv*3.2e9)
    let cin_c2b = ic2b_avg/(2*vddv*3.2e9)
    let cin_c3 = ic3_avg/(2*vddv*6.4e9)
    let cin_c3b = ic3b_avg/(2*vddv*6.4e9)
*   clock pins' energy per bit as a clock buffer would spend it: sum of C vdd^2 f over 12.8 Gb/s
    let e_bit_clk = vddv*vddv*((cin_c1 + cin_c1b)*1.6e9 + (cin_c2 + cin_c2b)*3.2e9 + (cin_c3 + cin_c3b)*6.4e9)/12.8e9
    compose nedge values 11 7 7 4 10 5 9 9
    let cin_d = vector(8)
    let id = abs(i(vd0))
    meas tran qd0 integ id from=0 to=9.8n
    let cin_d[0] = qd0/(vddv*nedge[0])
    let id = abs(i(vd1))
    meas tran qd1 integ id from=0 to=9.8n
    let cin_d[1] = qd1/(vddv*nedge[1])
    let id = abs(i(vd2))
    meas tran qd2 integ id from=0 to=9.8n
    let cin_d[2] = qd2/(vddv*nedge[2])
    let id = abs(i(vd3))
    meas tran qd3 integ id from=0 to=9.8n
    let cin_d[3] = qd3/(vddv*nedge[3])
    let id = abs(i(vd4))
    meas tran qd4 integ id from=0 to=9.8n
    let cin_d[4] = qd4/(vddv*nedge[4])
    let id = abs(i(vd5))
    meas tran qd5 integ id from=0 to=9.8n
    let cin_d[5] = qd5/(vddv*nedge[5])
    let id = abs(i(vd6))
    meas tran qd6 integ id from=0 to=9.8n
    let cin_d[6] = qd6/(vddv*nedge[6])
    let id = abs(i(vd7))
    meas tran qd7 integ id from=0 to=9.8n
    let cin_d[7] = qd7/(vddv*nedge[7])
    let cin_d_max = vecmax(cin_d)
    let cin_d_min = vecmin(cin_d)
    set r_tc3y = $&t_c3y
    set r_lat = $&lat
    set r_trmax = $&trmax
    set r_tfmax = $&tfmax
    set r_ivdd = $&i_vdd
    set r_ebit = $&e_bit
    set r_ebitclk = $&e_bit_clk
    set r_cdmax = $&cin_d_max
    set r_cdmin = $&cin_d_min
    set r_cc1 = $&cin_c1
    set r_cc1b = $&cin_c1b
    set r_cc2 = $&cin_c2
    set r_cc2b = $&cin_c2b
    set r_cc3 = $&cin_c3
    set r_cc3b = $&cin_c3b
  end
* bit check: y at vdd/2, tsamp after the c3 edge that launches each bit, words 1..13
  compose expb values 1 1 0 0 1 0 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 1 1 0 0 0 1 0 0 0 0 1 1 1 0 1 1 1 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 1 1 1 1 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 1 1 1 1 1 0 1 1 0 0 1 0 1 0 0 1 1 0 0 0 1 0 1 1 0 1
  let tsv = $tsamp
  let nerr = 0
  let nchk = 0
  let mmin = vddv
  let k = 8
  while k lt 112
    let tk = td3v + tsv + k*ui
    let idx = floor(tk/1p + 0.5)
    let yk = v(y)[idx]
    let nerr = nerr + abs((yk gt vh) - expb[k])
    let mg = (yk - vh)*(2*expb[k] - 1)
    if mg lt mmin
      let mmin = mg
    end
    let nchk = nchk + 1
    let k = k + 1
  end
* y edges: each crossing of vdd/2 in words 1..13 (linear between the 1 ps points), as its phase
* within the UI grid that the c3 edges set (nominal edge at ui/2); spread = latest - earliest
  let npt = length(time)
  let ya = v(y)[0,npt-2] - vh
  let yb = v(y)[1,npt-1] - vh
  let ta = time[0,npt-2]
  let xm = (ya*yb) lt 0
  let tc = ta + 1p*ya/(ya - yb + 1 - xm)
  let tlo = td3v + 8*ui
  let thi = td3v + 112*ui
  let m = xm*(tc gt tlo)*(tc lt thi)
  let ph = tc - td3v - tsv + ui
  let ph = ph - ui*floor(ph/ui)
  let ph_max = vecmax(m*ph - (1 - m))
  let ph_min = vecmin(m*ph + (1 - m))
  let n_edges = mean(m)*length(m)
  let edge_spread = ph_max - ph_min
  let edge_early = ui/2 - ph_min
  let edge_late = ph_max - ui/2
  echo "case $i group $grp[$i]: tdx $tdxl[$i] dt2 $dt2l[$i] dt3 $dt3l[$i]: $&nerr wrong of $&nchk, worst sample $&mmin V from vdd/2, $&n_edges edges within -$&edge_early/+$&edge_late s"
  if $i = 1
    set r_nerr = $&nerr
    set r_nchk = $&nchk
    set r_mmin = $&mmin
    set r_spread = $&edge_spread
    set r_nedges = $&n_edges
  end
  if nerr = 0
    if $grp[$i] = 1
      let x = $tdxl[$i]
      if x lt $lo1
        set lo1 = $tdxl[$i]
      end
      if x gt $hi1
        set hi1 = $tdxl[$i]
      end
      let n = $np1 + 1
      set np1 = $&n
    end
    if $grp[$i] = 2
      let x = $dt2l[$i] - $dt2l[1]
      if x lt $lo2
        set lo2 = $&x
      end
      if x gt $hi2
        set hi2 = $&x
      end
      let n = $np2 + 1
      set np2 = $&n
    end
    if $grp[$i] = 3
      let x = $dt3l[$i] - $dt3l[1]
      if x lt $lo3
        set lo3 = $&x
      end
      if x gt $hi3
        set hi3 = $&x
      end
      let n = $np3 + 1
      set np3 = $&n
    end
    if $grp[$i] = 4
      let x = $dt2l[$i] - $dt2l[1]
      if x lt $lo4
        set lo4 = $&x
      end
      if x gt $hi4
        set hi4 = $&x
      end
      let n = $np4 + 1
      set np4 = $&n
    end
  end
end
echo clk_t1 = 650e-12
echo clk_dt2 = $dt2l[1]
echo clk_dt3 = $dt3l[1]
echo data_tdx = $tdxl[1]
echo wrong_bits = $r_nerr
echo bits_checked = $r_nchk
echo sample_margin_min = $r_mmin
echo y_edges = $r_nedges
echo y_edge_spread = $r_spread
echo t_c3_to_y = $r_tc3y
echo latency_c1_to_y = $r_lat
echo y_rise_20_80_max = $r_trmax
echo y_fall_80_20_max = $r_tfmax
echo i_vdd_avg = $r_ivdd
echo energy_per_bit_vdd = $r_ebit
echo energy_per_bit_clock_pins = $r_ebitclk
echo cin_d_max = $r_cdmax
echo cin_d_min = $r_cdmin
echo cin_c1 = $r_cc1
echo cin_c1b = $r_cc1b
echo cin_c2 = $r_cc2
echo cin_c2b = $r_cc2b
echo cin_c3 = $r_cc3
echo cin_c3b = $r_cc3b
echo bench_end = 1
.endc
.end
