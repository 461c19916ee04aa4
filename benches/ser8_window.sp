* ser8_window: ser8 data timing window: zero-error range of the data change time tdx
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
* Cases: case 1 is the nominal phase set; then tdx over one c1 period: 0, 200 ps, 10 ps steps from
*   280 to 320 ps, 50 ps steps from 350 to 550 ps, 10 ps steps from 590 to 620 ps. 17 runs, about
*   half an hour of one core.
* Figures: data_tdx_pass_min/max (s after a c1 rising edge: the earliest and latest data change
*   that gave zero wrong bits) and the count of passing points.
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
set grp = ( 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set tdxl = ( 470p 0p 200p 280p 290p 300p 310p 320p 350p 400p 450p 500p 550p 590p 600p 610p 620p )
set dt2l = ( 110p 110p 110p 110p 110p 110p 110p 110p 110p 110p 110p 110p 110p 110p 110p 110p 110p )
set dt3l = ( 70p 70p 70p 70p 70p 70p 70p 70p 70p 70p 70p 70p 70p 70p 70p 70p 70p )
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
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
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
    let tsv = t_c3y + ui/2
    set tsamp = $&tsv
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
echo data_tdx_pass_points = $np1
echo data_tdx_pass_min = $lo1
echo data_tdx_pass_max = $hi1
echo bench_end = 1
.endc
.end
