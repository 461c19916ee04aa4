* dqs_rx_tran: the DQS receiver at 6.4 GHz, 100, 200 and 400 mV peak-to-peak around vref, then its pin capacitance
* What it prints, for each swing (suffix _100, _200, _400 mV peak-to-peak):
*   dqs_rx_delay_ps_X     DQS crossing vref (rising) to clk crossing vdd/2 (rising), 6th edge
*   dqs_rx_duty_pct_X     clk high time over its period, 6th cycle
*   dqs_rx_skew_ps_X      clkb falling minus clk rising (6th edge): crossing alignment of the pair
*   dqs_rx_swing_v_X      clk maximum minus minimum over the last cycles (clean CMOS when near vdd)
*   dqs_rx_current_ua_X   average supply current over four cycles; dqs_rx_energy_fj_per_bit_X at 12.8 Gb/s
* and dqs_rx_cin_dqs_ff, dqs_rx_cin_vref_ff: pin capacitance at 6.4 GHz (ac, inputs at vref).
* Bench parts (behavioural, not IP): the pulse source of DQS behind 40 ohm (the bench driver's
* impedance), the vref stand-in (DC through 2 kohm, 1 pF to ground, as the reference DAC's output),
* and vbn from a bench current of 20 uA into a diode-connected nmos_lvt nfin=4 (5 uA a fin), which
* stands in for the bias block until its reference is fixed. Loads: clk drives one dly_cell shaped
* as the delay line's first cell (10 + 10 fins of capacitor, load off), clkb one dly_cell with its
* load off as its matching dummy (as circuits/rx/rx.sp holds it).
* The DQS edges are 20 ps linear (12 ps from 20 % to 80 %). Swings are peak-to-peak (100 mV is
* vref +-50 mV, the harder reading of a 100 mV amplitude); 400 mV covers a 200 mV peak amplitude.
.include header.spice
.include circuits/rx/dqs_rx.sp
.include circuits/rx/dly_cell.sp
.param ampmv=100 ibref=20u
.param vrefv={0.49*vdd/0.7} tper=156.25p tedge=20p
Vdd vdd 0 {vdd}
* vhalf: the 50 % level that the clock measures use (a bench reference, draws no current)
Vhalf vhalf 0 {vdd/2}
Ibref vdd vbn {ibref}
Nbref vbn vbn 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Vref vref0 0 dc {vrefv} ac 0
Rvref vref0 vrefc 2k
Cvref vrefc 0 1p
Vpvref vrefc vref 0
Vdqs dqs0 0 dc {vrefv} ac 0 pulse({vrefv-ampmv*1e-3/2} {vrefv+ampmv*1e-3/2} 40p {tedge} {tedge} {tper/2-tedge} {tper})
Rdqs dqs0 dqs 40
Vpdqs dqs dqsp 0
Xrx dqsp vref clk clkb vbn vdd 0 dqs_rx
Xl1 clk l1 0 vdd vdd 0 dly_cell ncap=10 pcap=10
Xl2 clkb l2 0 vdd vdd 0 dly_cell
* straight to gmin stepping at the operating point: the direct Newton step from zero can be
* singular on the MOS capacitors' internal nodes (docs/notes/strobe-moscap-singular.md)
.option noopiter
.control
set num_threads=1
foreach a 100 200 400
  alterparam ampmv=$a
  reset
  tran 1p 1.6n
  meas tran tr1 when v(dqs)=v(vref) rise=6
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
  echo dqs_rx_skew_ps_$a = $&skew
  echo dqs_rx_swing_v_$a = $&sw
  echo dqs_rx_current_ua_$a = $&ima
  echo dqs_rx_energy_fj_per_bit_$a = $&efj
end
reset
alter vdqs acmag=1
ac lin 1 6.4e9 6.4e9
let cdqs = imag(i(vpdqs)/v(dqsp))/(2*pi*6.4e9)*1e15
echo dqs_rx_cin_dqs_ff = $&cdqs
alter vdqs acmag=0
alter vref acmag=1
ac lin 1 6.4e9 6.4e9
let cvr = imag(i(vpvref)/v(vref))/(2*pi*6.4e9)*1e15
echo dqs_rx_cin_vref_ff = $&cvr
echo bench_end = 1
.endc
.end
