* dqs_rx_tran: the DQS receiver on a complementary pair at 6.4 GHz, three swings and three common modes, then its pin capacitance
* What it prints, for each differential swing (suffix _100, _200, _400: mV peak-to-peak of
* DQS_t - DQS_c, each line swinging half of it, in antiphase, around the far-end common mode):
*   dqs_rx_delay_ps_X     DQS_t crossing DQS_c (rising) to clk crossing vdd/2 (rising), 6th edge
*   dqs_rx_duty_pct_X     clk high time over its period, 6th cycle
*   dqs_rx_skew_ps_X      clkb falling minus clk rising (6th edge): crossing alignment of the pair;
*                         clk's high time is half a period plus this (the two halves are mirrors)
*   dqs_rx_swing_v_X      clk maximum minus minimum over the last cycles (clean CMOS when near vdd)
*   dqs_rx_current_ua_X   average supply current over four cycles; dqs_rx_energy_fj_per_bit_X at 12.8 Gb/s
* then, at 400 mV, with the pair's common mode moved by -50 mV and +50 mV (suffix _cmlo, _cmhi):
*   dqs_rx_delay_ps_cmlo/_cmhi, dqs_rx_duty_pct_cmlo/_cmhi, and dqs_rx_duty_cm_ps_per_mv: the
*   change of clk's high time per mV of common mode, over the 100 mV between them (the
*   single-ended receiver against vref moved the even/odd skew by about 0.6 ps a mV of DQS
*   mid-level against vref: docs/notes/lane-ff-strobe-duty.md)
* and dqs_rx_cin_t_ff, dqs_rx_cin_c_ff: pin capacitance at 6.4 GHz (ac, inputs at the common mode).
* Common mode: (VDDQ + VOL)/2 with VOL = VDDQ x 41.5/101.5, the far pad's low level with 40 ohm of
*   driver and the channel's 1.5 ohm against 60 ohm of ODT (benches/parts/bench_drv.sp): 0.4931 V
*   at tt, 0.4684 V at ss, 0.5177 V at ff. The lane's far pads swing about 210 mV peak-to-peak
*   each (benches/strobe_path.sp), so 400 mV here is the lane's pair and 100 mV a quarter of it.
* Bench parts (behavioural, not IP): the two pulse sources of DQS_t and DQS_c (the same edges,
* opposite levels), each behind 40 ohm (the bench driver's impedance), and vbn from a bench current
* of 20 uA into a diode-connected nmos_lvt nfin=4 (5 uA a fin), which stands in for the bias block.
* Loads: clk drives one dly_cell shaped as the delay line's first cell (10 + 10 fins of capacitor,
* load off), clkb one dly_cell with its load off as its matching dummy (as circuits/rx/rx.sp holds it).
* The DQS edges are 20 ps linear (12 ps from 20 % to 80 %).
.include header.spice
.include circuits/rx/dqs_rx.sp
.include circuits/rx/dly_cell.sp
.param ampmv=100 dcmmv=0 ibref=20u
.param cmv={vdd*(1+41.5/101.5)/2+dcmmv*1e-3} tper=156.25p tedge=20p
Vdd vdd 0 {vdd}
* vhalf: the 50 % level that the clock measures use (a bench reference, draws no current)
Vhalf vhalf 0 {vdd/2}
Ibref vdd vbn {ibref}
Nbref vbn vbn 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Vdqst dqst0 0 dc {cmv} ac 0 pulse({cmv-ampmv*1e-3/4} {cmv+ampmv*1e-3/4} 40p {tedge} {tedge} {tper/2-tedge} {tper})
Vdqsc dqsc0 0 dc {cmv} ac 0 pulse({cmv+ampmv*1e-3/4} {cmv-ampmv*1e-3/4} 40p {tedge} {tedge} {tper/2-tedge} {tper})
Rdqst dqst0 dqs_t 40
Rdqsc dqsc0 dqs_c 40
Vpt dqs_t dqs_tp 0
Vpc dqs_c dqs_cp 0
Xrx dqs_tp dqs_cp clk clkb vbn vdd 0 dqs_rx
Xl1 clk l1 0 vdd vdd 0 dly_cell ncap=10 pcap=10
Xl2 clkb l2 0 vdd vdd 0 dly_cell
* straight to gmin stepping at the operating point: the direct Newton step from zero can be
* singular on the MOS capacitors' internal nodes (docs/notes/strobe-moscap-singular.md)
.option noopiter
.control
set num_threads=1
foreach k 1 2 3 4 5
  if $k = 1
    alterparam ampmv=100
    alterparam dcmmv=0
    set a = 100
  end
  if $k = 2
    alterparam ampmv=200
    set a = 200
  end
  if $k = 3
    alterparam ampmv=400
    set a = 400
  end
  if $k = 4
    alterparam dcmmv=-50
    set a = cmlo
  end
  if $k = 5
    alterparam dcmmv=50
    set a = cmhi
  end
  reset
  tran 1p 1.6n
  meas tran tr1 when v(dqs_t)=v(dqs_c) rise=6
  meas tran cr1 when v(clk)=v(vhalf) rise=6
  meas tran cf1 when v(clk)=v(vhalf) fall=6
  meas tran cr2 when v(clk)=v(vhalf) rise=7
  meas tran bf1 when v(clkb)=v(vhalf) fall=6
  meas tran cmax max v(clk) from=0.8n to=1.6n
  meas tran cmin min v(clk) from=0.8n to=1.6n
  meas tran idd avg i(vdd) from=0.8n to={0.8n+4*156.25p}
  let dly = (cr1-tr1)*1e12
  let duty = (cf1-cr1)/(cr2-cr1)*100
  let skew = (bf1-cr1)*1e12
  let sw = cmax-cmin
  let ima = -idd*1e6
  let efj = -idd*2*v(vhalf)[0]/12.8e9*1e15
  echo dqs_rx_delay_ps_$a = $&dly
  echo dqs_rx_duty_pct_$a = $&duty
  if $k < 4
    echo dqs_rx_skew_ps_$a = $&skew
    echo dqs_rx_swing_v_$a = $&sw
    echo dqs_rx_current_ua_$a = $&ima
    echo dqs_rx_energy_fj_per_bit_$a = $&efj
  end
  if $k = 4
    let hl = cf1-cr1
    set hlo = $&hl
  end
  if $k = 5
    let hh = cf1-cr1
    set hhi = $&hh
  end
end
let dcm = ($hhi - $hlo)*1e12/100
echo dqs_rx_duty_cm_ps_per_mv = $&dcm
alterparam ampmv=100
alterparam dcmmv=0
reset
alter vdqst acmag=1
ac lin 1 6.4e9 6.4e9
let ct = imag(i(vpt)/v(dqs_tp))/(2*pi*6.4e9)*1e15
echo dqs_rx_cin_t_ff = $&ct
alter vdqst acmag=0
alter vdqsc acmag=1
ac lin 1 6.4e9 6.4e9
let cc = imag(i(vpc)/v(dqs_cp))/(2*pi*6.4e9)*1e15
echo dqs_rx_cin_c_ff = $&cc
echo bench_end = 1
.endc
.end
