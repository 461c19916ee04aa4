* model_tx: the transmit half's edge at the pad for the lane's model: delay from the lane's data grid,
* 20-80 % times and the step's shape, rising and falling, into the lane's channel
* What the model needs and no other deck gives: where and how the tx pad's edge comes out when the
*   serialiser is driven as the lane drives it. The lane's data grid: the serialiser's inputs change
*   at 45 ps and every 625 ps after (benches/lane/clocks.toml, transistor: data_change_s), and
*   clocks.toml's dq_launch_s (22.6 ps) is added to it, so bit n of the sent stream (byte n div 8,
*   bit n mod 8, d0 first) has its grid time t_grid(n) = 45 ps + 22.6 ps + n x 78.125 ps. The delay
*   printed here is from t_grid(n) to the pad's 50 % crossing of bit n's edge, so it holds the
*   serialiser's latency in whole bits and the rest.
* DUT: circuits/tx/tx.sp (ser8 and the driver), schematic only, with the lane's ZQ code of the
*   corner (-D codeu=N -D codew=N; default 15 and 15, tt's; ss 24, ff 9). The pull-up code enters
*   active-low (un = 31 - u), as in the lane. Codes and oe are static rail levels, as the lane ties
*   them.
* Bench parts (behavioural, not IP): the serialiser's clocks, benches/parts/ser_clocks.sp with the
*   lane's instance parameters (td1=200p td2=310p td3=380p, clocks.toml); the data, one PWL source
*   (15 ps 20-80 % edges, 25 ps linear ramps centred on each change) behind 100 ohm for each of the
*   eight inputs (the lane's data_rsrc_ohm), the same level on all eight: bytes 0 to 2 zero, 3 to 6
*   all ones, 7 to 10 zero; so bit 24 rises and bit 56 falls. Supplies are ideal (no package
*   supply: this is the driver's edge alone).
* Load (tx_load): benches/parts/channel.sp, the lane's channel, ended at the far pad in 60 ohm to
*   VDDQ (an ideal bench resistor standing for the ODT).
* Levels of each step: the pad just before the edge (40 ps before its first crossing of a level
*   between the two) and 2 UI after it (the incident step, before the far end's reflection
*   returns, as benches/driver_tran.sp reads it); 20 %, 50 % and 80 % of that step.
* Prints: tx_delay_rise_ps, tx_delay_fall_ps (t_grid to the 50 % crossing), tx_rise_2080_ps,
*   tx_fall_2080_ps, the levels (tx_lo_before_rise_v, tx_inc_rise_v, tx_hi_before_fall_v,
*   tx_inc_fall_v), tx_hi_settled_v and tx_lo_settled_v (the pad at the end of each long run), and
*   writes tx_pad.txt (time, v(pad), v(far), i_pad on a 1 ps grid) in the run folder.
* Figures (hand runs, transistor schematic, the lane's ZQ codes tt 15, ss 24, ff 9):
*              delay rise / fall     20-80 % rise / fall    low before rise, incident
*   tt         393.1 / 397.4 ps      25.9 / 15.7 ps         0.263 V, 0.630 V
*   ss         409.4 / 422.9 ps      34.3 / 17.2 ps         0.248 V, 0.597 V
*   ff         380.8 / 382.5 ps      20.9 / 15.2 ps         0.274 V, 0.661 V
*   (the delay holds the serialiser's latency: about 5 UI). The pad starts high, before the
*   serialiser delivers its first bit, and falls with the first zero.
* Run: python3 scripts/runspice.py benches/model_tx.sp --corner tt [-D codeu=15 -D codew=15]
* Step: the output grid is 1 ps (linearize) and the internal step at most 2 ps: against a 1 ps
*   step at tt (model_tx.sp, transistor schematic) the delays moved by 0.1 and 0.4 ps and the
*   20-80 % times by under 0.1 ps, for two thirds of the CPU time (112 s to 77 s).
* Run's end: by hand the run goes to 6.9 ns, the pad settled low at 6.89 ns (tx_lo_settled_v).
*   The blocks bench reads nothing after the falling edge's incident level (2 UI after its first
*   crossing, about 5.0 ns), so with readall = 0 the run ends at 5.3 ns and tx_lo_settled_v is not
*   read: up to 5.3 ns the run has the same time points, and tx_pad.txt and every other figure
*   are the same to the last digit (tt, blocks bench runs at tt, ss and ff), in about 20 % fewer
*   Newton iterations (10193 against 12978 at tt).
.param codeu=15 codew=15
* readall: 1 (by hand, the default) the run to 6.9 ns; 0 (the blocks bench) to 5.3 ns
.param readall=1
.csparam preadall={readall}
.include header.spice
.include circuits/tx/ser_latch.sp
.include circuits/tx/ser_mux2.sp
.include circuits/tx/predrv.sp
.include circuits/tx/drv_pu_leg.sp
.include circuits/tx/drv_pd_leg.sp
.include circuits/tx/ser8.sp
.include circuits/tx/driver.sp
.include circuits/tx/tx.sp
.include benches/parts/channel.sp
.include benches/parts/ser_clocks.sp
.csparam vsupply={vdd}
.param ub0={floor(codeu/1)-2*floor(codeu/2)} ub1={floor(codeu/2)-2*floor(codeu/4)}
.param ub2={floor(codeu/4)-2*floor(codeu/8)} ub3={floor(codeu/8)-2*floor(codeu/16)}
.param ub4={floor(codeu/16)-2*floor(codeu/32)}
.param wb0={floor(codew/1)-2*floor(codew/2)} wb1={floor(codew/2)-2*floor(codew/4)}
.param wb2={floor(codew/4)-2*floor(codew/8)} wb3={floor(codew/8)-2*floor(codew/16)}
.param wb4={floor(codew/16)-2*floor(codew/32)}
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}
Vvssq vssq 0 0
* codes: un = not u (active-low pull-up), w as it is; oe high
Vun0 un0 0 {vdd*(1-ub0)}
Vun1 un1 0 {vdd*(1-ub1)}
Vun2 un2 0 {vdd*(1-ub2)}
Vun3 un3 0 {vdd*(1-ub3)}
Vun4 un4 0 {vdd*(1-ub4)}
Vw0 w0 0 {vdd*wb0}
Vw1 w1 0 {vdd*wb1}
Vw2 w2 0 {vdd*wb2}
Vw3 w3 0 {vdd*wb3}
Vw4 w4 0 {vdd*wb4}
* data: bytes change at 45 ps + b x 625 ps; high for bytes 3 to 6
Vdat ds 0 pwl(0 0 1907.5p 0 1932.5p {vdd} 4407.5p {vdd} 4432.5p 0)
Rd0 ds d0 100
Rd1 ds d1 100
Rd2 ds d2 100
Rd3 ds d3 100
Rd4 ds d4 100
Rd5 ds d5 100
Rd6 ds d6 100
Rd7 ds d7 100
xclk c1 c1b c2 c2b c3 c3b ser_clocks td1=200p td2=310p td3=380p
xtx d0 d1 d2 d3 d4 d5 d6 d7 c1 c1b c2 c2b c3 c3b pad vdd un0 un1 un2 un3 un4 w0 w1 w2 w3 w4
+ vdd vddq 0 vssq tx
* Vi_pad: a 0 V source between the tx's pad and the channel; its current i_pad (out of the tx
* into the channel) with v(pad) gives the tx's Thevenin source, v_pad + R_s i_pad (the blocks
* bench's tx_vs_* figures); with it the figures printed moved in their sixth digit at most
* (model_tx.sp at tt, ss and ff, model_tx_prbs.sp at tt; hand runs, 2026-12-21)
Vi_pad pad pad_ch 0
xch pad_ch far channel
Rodt far vddq 60
* only the vectors that the readings use: the same time points, less to keep (about 5 % less
* CPU time, the written file and every figure the same)
.save v(pad) v(far) i(Vi_pad)
.option noopiter
.option method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
if preadall > 0.5
  tran 1p 6900p 0 2p
else
  tran 1p 5300p 0 2p
end
let vs = vsupply
* t_grid of bit 24 and bit 56
let tg24 = 45e-12 + 22.6e-12 + 24*78.125e-12
let tg56 = 45e-12 + 22.6e-12 + 56*78.125e-12
set stg24 = "$&tg24"
set stg56 = "$&tg56"
* rising edge of bit 24
meas tran tr0 when v(pad)=0.33 rise=1 from=$stg24
let ta = tr0 - 40e-12
let tb = tr0 + 156.25e-12
set sta = "$&ta"
set stb = "$&tb"
meas tran vlo_r find v(pad) at=$sta
meas tran vinc_r find v(pad) at=$stb
let v20 = vlo_r + 0.2*(vinc_r - vlo_r)
let v50 = vlo_r + 0.5*(vinc_r - vlo_r)
let v80 = vlo_r + 0.8*(vinc_r - vlo_r)
set sv20 = "$&v20"
set sv50 = "$&v50"
set sv80 = "$&v80"
meas tran tr20 when v(pad)=$sv20 rise=1 from=$sta
meas tran tr50 when v(pad)=$sv50 rise=1 from=$sta
meas tran tr80 when v(pad)=$sv80 rise=1 from=$sta
* falling edge of bit 56
meas tran tf0 when v(pad)=0.62 fall=1 from=$stg56
let ta = tf0 - 40e-12
let tb = tf0 + 156.25e-12
set sta = "$&ta"
set stb = "$&tb"
meas tran vhi_f find v(pad) at=$sta
meas tran vinc_f find v(pad) at=$stb
let w20 = vhi_f - 0.2*(vhi_f - vinc_f)
let w50 = vhi_f - 0.5*(vhi_f - vinc_f)
let w80 = vhi_f - 0.8*(vhi_f - vinc_f)
set sw20 = "$&w20"
set sw50 = "$&w50"
set sw80 = "$&w80"
meas tran tf20 when v(pad)=$sw20 fall=1 from=$sta
meas tran tf50 when v(pad)=$sw50 fall=1 from=$sta
meas tran tf80 when v(pad)=$sw80 fall=1 from=$sta
meas tran vhi_set find v(pad) at=4400p
if preadall > 0.5
  meas tran vlo_set find v(pad) at=6890p
end
let d_r = (tr50 - tg24)*1e12
let d_f = (tf50 - tg56)*1e12
let e_r = (tr80 - tr20)*1e12
let e_f = (tf80 - tf20)*1e12
echo tx_delay_rise_ps = $&d_r
echo tx_delay_fall_ps = $&d_f
echo tx_rise_2080_ps = $&e_r
echo tx_fall_2080_ps = $&e_f
echo tx_lo_before_rise_v = $&vlo_r
echo tx_inc_rise_v = $&vinc_r
echo tx_hi_before_fall_v = $&vhi_f
echo tx_inc_fall_v = $&vinc_f
echo tx_hi_settled_v = $&vhi_set
if preadall > 0.5
  echo tx_lo_settled_v = $&vlo_set
end
let i_pad = i(Vi_pad)
linearize v(pad) v(far) i_pad
wrdata tx_pad.txt v(pad) v(far) i_pad
echo bench_end = 1
.endc
.end
