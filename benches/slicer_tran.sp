* slicer_tran: the slicer at 6.4 GHz on +-10, +-5, +-2 and +-1 mV alternating inputs, common mode 0.40 and 0.55 V
* Clock: 6.4 GHz CMOS pulse, 10 ps 20-80 % edges (16.7 ps 0-100 %), through 100 ohm (the strobe delay line's last
* stage, as a bench source). Inputs: each of inp and inn through 1 kohm (the CTLE output, as a bench source), 10 ps
* 20-80 % edges centred on the clk falling edge, so the value is flat for 140 ps around each sampling edge.
* Cycles 0-1 +-20 mV (warm-up, not counted), 2-9 +-10 mV, 10-17 +-5 mV, 18-21 +-2 mV, 22-25 +-1 mV, the sign
* alternating every cycle (each decision the opposite of the one before, the hardest case for memory).
* Loads: q and qb each drive one inverter of nfin=3 rvt devices (the size of the kit's INVx1), bench part.
* Trim at code 0 (t5:t0 = 000000).
* Prints per common mode (suffix _cm40, _cm55): wrong decisions (10 and 5 mV cycles; 2 and 1 mV cycles),
* the largest clk-to-q (clk 50 % to the later of q and qb crossing vdd/2) and resolve time (clk 50 % to the first
* of the latch buffers ap, an crossing vdd/2, taken as ap + an = vdd/2) at each amplitude, the vdd current and
* energy per decision over the 24 counted cycles, the clk pin's effective capacitance (charge in and out of the
* clock source / (2 cycles vdd)), and the kickback: the largest common-mode and differential disturbance at
* inp/inn behind the 1 kohm sources.
.include header.spice
.include circuits/rx/slicer.sp
.param tper=156.25p tedge=16.7p
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 50p {tedge} {tedge} {tper/2-tedge} {tper})
rclk clks clk 100
vcmp cmp 0 0.40
vcmn cmn 0 0.40
* inp = cm + vd/2, inn = cm - vd/2 (PWL values are vd/2)
vxp ps cmp pwl(
+ 0.00p 10.00m 128.12p 10.00m 144.83p -10.00m 284.38p -10.00m 301.07p 5.00m 440.62p 5.00m 457.32p -5.00m 596.88p -5.00m
+ 613.58p 5.00m 753.12p 5.00m 769.82p -5.00m 909.38p -5.00m 926.08p 5.00m 1065.62p 5.00m 1082.33p -5.00m 1221.88p -5.00m
+ 1238.58p 5.00m 1378.13p 5.00m 1394.83p -5.00m 1534.38p -5.00m 1551.08p 2.50m 1690.62p 2.50m 1707.33p -2.50m 1846.88p -2.50m
+ 1863.58p 2.50m 2003.12p 2.50m 2019.82p -2.50m 2159.38p -2.50m 2176.07p 2.50m 2315.63p 2.50m 2332.32p -2.50m 2471.88p -2.50m
+ 2488.57p 2.50m 2628.12p 2.50m 2644.82p -2.50m 2784.38p -2.50m 2801.07p 1.00m 2940.62p 1.00m 2957.32p -1.00m 3096.88p -1.00m
+ 3113.57p 1.00m 3253.12p 1.00m 3269.82p -1.00m 3409.38p -1.00m 3426.07p 0.50m 3565.63p 0.50m 3582.32p -0.50m 3721.88p -0.50m
+ 3738.57p 0.50m 3878.12p 0.50m 3894.82p -0.50m )
vxn ns cmn pwl(
+ 0.00p -10.00m 128.12p -10.00m 144.83p 10.00m 284.38p 10.00m 301.07p -5.00m 440.62p -5.00m 457.32p 5.00m 596.88p 5.00m
+ 613.58p -5.00m 753.12p -5.00m 769.82p 5.00m 909.38p 5.00m 926.08p -5.00m 1065.62p -5.00m 1082.33p 5.00m 1221.88p 5.00m
+ 1238.58p -5.00m 1378.13p -5.00m 1394.83p 5.00m 1534.38p 5.00m 1551.08p -2.50m 1690.62p -2.50m 1707.33p 2.50m 1846.88p 2.50m
+ 1863.58p -2.50m 2003.12p -2.50m 2019.82p 2.50m 2159.38p 2.50m 2176.07p -2.50m 2315.63p -2.50m 2332.32p 2.50m 2471.88p 2.50m
+ 2488.57p -2.50m 2628.12p -2.50m 2644.82p 2.50m 2784.38p 2.50m 2801.07p -1.00m 2940.62p -1.00m 2957.32p 1.00m 3096.88p 1.00m
+ 3113.57p -1.00m 3253.12p -1.00m 3269.82p 1.00m 3409.38p 1.00m 3426.07p -0.50m 3565.63p -0.50m 3582.32p 0.50m 3721.88p 0.50m
+ 3738.57p -0.50m 3878.12p -0.50m 3894.82p 0.50m )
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
* load: one INVx1-sized inverter on each output (bench part)
Nldq_n lq q 0 0 nmos_rvt l=20n nfin=3
Nldq_p lq q vdd vdd pmos_rvt l=20n nfin=3
Nldqb_n lqb qb 0 0 nmos_rvt l=20n nfin=3
Nldqb_p lqb qb vdd vdd pmos_rvt l=20n nfin=3
.control
* expected decision (1: inp above inn) and amplitude (mV) of each cycle
compose seq values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose amp values 20 20 10 10 10 10 10 10 10 10 5 5 5 5 5 5 5 5 2 2 2 2 1 1 1 1
let tper = 156.25e-12
foreach tag 40 55
  let cmv = $tag/100
  alter vcmp dc = $&cmv
  alter vcmn dc = $&cmv
  tran 1p 4200p
  let vh = 0.5*v(vdd)[0]
  let vab = v(xs.ap) + v(xs.an)
  let err105 = 0
  let err21 = 0
  let nocross = 0
  let tcq10 = 0
  let tcq5 = 0
  let tcq2 = 0
  let tcq1 = 0
  let tres10 = 0
  let tres5 = 0
  let tres2 = 0
  let tres1 = 0
  let k = 2
  while k lt 26
    let kr = k + 1
    let tck = -1
    meas tran tck when v(clk)=$&vh rise=$&kr > meas.log
    let tend = tck + tper - 2e-12
    let tsamp = tck + tper - 8e-12
    let qv = -1
    meas tran qv find v(q) at=$&tsamp > meas.log
    let tq = -1
    let tqb = -1
    let tab = -1
    meas tran tq when v(q)=$&vh cross=1 from=$&tck to=$&tend > meas.log
    meas tran tqb when v(qb)=$&vh cross=1 from=$&tck to=$&tend > meas.log
    meas tran tab when vab=$&vh rise=1 from=$&tck to=$&tend > meas.log
    let bad = (qv gt vh) ne seq[k]
    let cq = 0
    if (tq gt 0) and (tqb gt 0)
      let cq = tq - tck
      if tqb gt tq
        let cq = tqb - tck
      end
    else
      let nocross = nocross + 1
    end
    let rs = tab - tck
    if tab lt 0
      let nocross = nocross + 1
    end
    if amp[k] eq 10
      let err105 = err105 + bad
      if cq gt tcq10
        let tcq10 = cq
      end
      if rs gt tres10
        let tres10 = rs
      end
    end
    if amp[k] eq 5
      let err105 = err105 + bad
      if cq gt tcq5
        let tcq5 = cq
      end
      if rs gt tres5
        let tres5 = rs
      end
    end
    if amp[k] eq 2
      let err21 = err21 + bad
      if cq gt tcq2
        let tcq2 = cq
      end
      if rs gt tres2
        let tres2 = rs
      end
    end
    if amp[k] eq 1
      let err21 = err21 + bad
      if cq gt tcq1
        let tcq1 = cq
      end
      if rs gt tres1
        let tres1 = rs
      end
    end
    let k = k + 1
  end
  let t3 = -1
  let t27 = -1
  meas tran t3 when v(clk)=$&vh rise=3 > meas.log
  meas tran t27 when v(clk)=$&vh rise=27 > meas.log
  let qvdd = 0
  let eclk = 0
  meas tran qvdd integ i(vdd) from=$&t3 to=$&t27 > meas.log
  let iclk = abs(i(vclk))
  meas tran eclk integ iclk from=$&t3 to=$&t27 > meas.log
  let kcm = abs(v(inp) - v(ps))
  let kdf = abs(v(inp) - v(inn) - v(ps) + v(ns))
  let kcmx = 0
  let kdfx = 0
  meas tran kcmx max kcm from=$&t3 to=$&t27 > meas.log
  meas tran kdfx max kdf from=$&t3 to=$&t27 > meas.log
  let kcmx = kcmx*1e3
  let kdfx = kdfx*1e3
  let ncyc = 24
  let ivdd_ua = -qvdd/(t27 - t3)*1e6
  let e_fj = -qvdd*v(vdd)[0]/ncyc*1e15
  let cclk_ff = eclk/(2*ncyc*v(vdd)[0])*1e15
  let tcq10 = tcq10*1e12
  let tcq5 = tcq5*1e12
  let tcq2 = tcq2*1e12
  let tcq1 = tcq1*1e12
  let tres10 = tres10*1e12
  let tres5 = tres5*1e12
  let tres2 = tres2*1e12
  let tres1 = tres1*1e12
  let win = (t27 - t3)*1e12
  echo decisions_10_5mv_cm$tag = 16
  echo wrong_decisions_10_5mv_cm$tag = $&err105
  echo wrong_decisions_2_1mv_cm$tag = $&err21
  echo missing_edges_cm$tag = $&nocross
  echo clk_to_q_10mv_ps_cm$tag = $&tcq10
  echo clk_to_q_5mv_ps_cm$tag = $&tcq5
  echo clk_to_q_2mv_ps_cm$tag = $&tcq2
  echo clk_to_q_1mv_ps_cm$tag = $&tcq1
  echo resolve_10mv_ps_cm$tag = $&tres10
  echo resolve_5mv_ps_cm$tag = $&tres5
  echo resolve_2mv_ps_cm$tag = $&tres2
  echo resolve_1mv_ps_cm$tag = $&tres1
  echo ivdd_avg_ua_cm$tag = $&ivdd_ua
  echo energy_per_decision_fj_cm$tag = $&e_fj
  echo clk_cap_eff_ff_cm$tag = $&cclk_ff
  echo kickback_cm_peak_mv_cm$tag = $&kcmx
  echo kickback_diff_peak_mv_cm$tag = $&kdfx
  echo window_ps_cm$tag = $&win
end
echo bench_end = 1
.endc
.end
