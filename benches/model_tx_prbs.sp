* model_tx_prbs: the transmit half's pad into the lane's channel for the lane's first PRBS7 bytes, to
* compare the edges' data-dependent timing with the model's Thevenin driver (vepod/model/driver.py)
* The same DUT, clocks, codes, load and supplies as benches/model_tx.sp (its header); the data are
* the lane's sent stream (benches/lane/lane.toml's RTL run: 40 reset zeros, then PRBS7 from its
* seed), bytes 0 to 20 (d0 first), each input's PWL 0 to 1 scaled to vdd by a bench source
* (Ed0..Ed7), 15 ps 20-80 % edges centred on each byte change at 45 ps + b x 625 ps, behind 100 ohm.
* Writes tx_prbs.txt (time, v(pad), v(far), i_pad on a 1 ps grid) in the run folder; prints the
* pad's levels. The PWL lines below were written with vepod/pwl.py (bits_to_pwl) from
* vepod/model/settings.py's LaneSettings.sent_stream(), bits 0..167.
* Run: python3 scripts/runspice.py benches/model_tx_prbs.sp --corner ss -D codeu=24 -D codew=24
* Figures (hand runs, transistor schematic, ZQ tt 15, ss 24, ff 9): pad 0.262 to 0.702 V tt,
*   0.247 to 0.671 V ss, 0.273 to 0.734 V ff. From tx_prbs.txt (vepod/model/driver.py's
*   edge_classes, the long-run edges' 50 % levels of benches/model_tx.sp), the mean delay from
*   the grid time to the pad's crossing for the edges between 4 and 12.5 ns after a run of
*   1 / 2 / 3 / 4 / 5+ bits: tt rise 375.7 / 381.2 / 381.5 / 384.0 / 391.9 ps, fall 390.4 /
*   395.1 / 395.3 / 395.6 / 396.1 ps; ss rise 385.7 / 394.5 / 394.9 / 397.4 / 406.5 ps, fall
*   410.8 / 420.0 / 420.1 / 420.7 / 421.5 ps: an edge after a one-bit run leaves up to 20 ps
*   sooner than after a long one (docs/notes/model-tx-data-dependence.md); ff rise 369.2 / 373.4 /
*   373.9 / 375.5 / 380.2 ps, fall 377.1 / 380.4 / 380.6 / 380.8 / 381.2 ps.
* Step: the output grid is 1 ps (linearize) and the internal step at most 2 ps, as in
*   benches/model_tx.sp, where against a 1 ps step at tt the delays moved by 0.1 and 0.4 ps; this
*   deck's own figures were not compared between the two steps. The figures below are from runs
*   with a 1 ps step.
.param codeu=15 codew=15
* readall: 1 (by hand, the default) the run to 13.17 ns and every reading; 0 (the blocks bench)
* the run ends at 12.52 ns, past the last edge that the bench reads (its window ends at 12.5 ns),
* and the pad's extremes are not read: the same time points up to the run's last step, which is
* cut to end at 12.52 ns, so tx_prbs.txt is the same to 12.518 ns (only its last two 1 ps samples
* differ; tt, ss and ff, blocks bench runs), in 5 % fewer Newton iterations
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
Vd0 ds0 0 pwl(0 0  5.0325e-09 0  5.0575e-09 1  5.6575e-09 1
+ 5.6825e-09 0  6.2825e-09 0  6.3075e-09 1  6.9075e-09 1
+ 6.9325e-09 0  8.7825e-09 0  8.8075e-09 1  1.12825e-08 1
+ 1.13075e-08 0  1.25325e-08 0  1.25575e-08 1  1.317e-08 1)
Vd1 ds1 0 pwl(0 0  5.0325e-09 0  5.0575e-09 1  5.6575e-09 1
+ 5.6825e-09 0  6.2825e-09 0  6.3075e-09 1  7.5325e-09 1
+ 7.5575e-09 0  8.7825e-09 0  8.8075e-09 1  1.06575e-08 1
+ 1.06825e-08 0  1.12825e-08 0  1.13075e-08 1  1.19075e-08 1
+ 1.19325e-08 0  1.25325e-08 0  1.25575e-08 1  1.317e-08 1)
Vd2 ds2 0 pwl(0 0  4.4075e-09 0  4.4325e-09 1  7.5325e-09 1
+ 7.5575e-09 0  8.1575e-09 0  8.1825e-09 1  8.7825e-09 1
+ 8.8075e-09 0  1.12825e-08 0  1.13075e-08 1  1.317e-08 1)
Vd3 ds3 0 pwl(0 0  5.0325e-09 0  5.0575e-09 1  5.6575e-09 1
+ 5.6825e-09 0  6.9075e-09 0  6.9325e-09 1  7.5325e-09 1
+ 7.5575e-09 0  8.7825e-09 0  8.8075e-09 1  1.00325e-08 1
+ 1.00575e-08 0  1.06575e-08 0  1.06825e-08 1  1.19075e-08 1
+ 1.19325e-08 0  1.25325e-08 0  1.25575e-08 1  1.317e-08 1)
Vd4 ds4 0 pwl(0 0  3.7825e-09 0  3.8075e-09 1  5.0325e-09 1
+ 5.0575e-09 0  5.6575e-09 0  5.6825e-09 1  8.1575e-09 1
+ 8.1825e-09 0  8.7825e-09 0  8.8075e-09 1  1.00325e-08 1
+ 1.00575e-08 0  1.19075e-08 0  1.19325e-08 1  1.317e-08 1)
Vd5 ds5 0 pwl(0 0  3.7825e-09 0  3.8075e-09 1  4.4075e-09 1
+ 4.4325e-09 0  5.6575e-09 0  5.6825e-09 1  6.2825e-09 1
+ 6.3075e-09 0  6.9075e-09 0  6.9325e-09 1  8.7825e-09 1
+ 8.8075e-09 0  9.4075e-09 0  9.4325e-09 1  1.12825e-08 1
+ 1.13075e-08 0  1.25325e-08 0  1.25575e-08 1  1.317e-08 1)
Vd6 ds6 0 pwl(0 0  3.1575e-09 0  3.1825e-09 1  3.7825e-09 1
+ 3.8075e-09 0  5.0325e-09 0  5.0575e-09 1  5.6575e-09 1
+ 5.6825e-09 0  6.2825e-09 0  6.3075e-09 1  6.9075e-09 1
+ 6.9325e-09 0  7.5325e-09 0  7.5575e-09 1  8.1575e-09 1
+ 8.1825e-09 0  8.7825e-09 0  8.8075e-09 1  1.317e-08 1)
Vd7 ds7 0 pwl(0 0  6.9075e-09 0  6.9325e-09 1  7.5325e-09 1
+ 7.5575e-09 0  1.06575e-08 0  1.06825e-08 1  1.19075e-08 1
+ 1.19325e-08 0  1.317e-08 0)
Ed0 dv0 0 ds0 0 {vdd}
Rd0 dv0 d0 100
Ed1 dv1 0 ds1 0 {vdd}
Rd1 dv1 d1 100
Ed2 dv2 0 ds2 0 {vdd}
Rd2 dv2 d2 100
Ed3 dv3 0 ds3 0 {vdd}
Rd3 dv3 d3 100
Ed4 dv4 0 ds4 0 {vdd}
Rd4 dv4 d4 100
Ed5 dv5 0 ds5 0 {vdd}
Rd5 dv5 d5 100
Ed6 dv6 0 ds6 0 {vdd}
Rd6 dv6 d6 100
Ed7 dv7 0 ds7 0 {vdd}
Rd7 dv7 d7 100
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
* One run of this stream after benches/model_tx.sp's long runs (one operating point and
* 16.9 ns for the two decks' 20.1 ns) was tried and not taken: the delays by run class moved by
* up to 0.06 ps, and that moved bit 5's odd trim by one code in the logic's training at tt
* (docs/notes/blocks-cost.md).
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
  tran 1p 13170p 0 2p
  meas tran vmax max v(pad) from=2n to=13n
  meas tran vmin min v(pad) from=2n to=13n
  echo tx_prbs_pad_max_v = $&vmax
  echo tx_prbs_pad_min_v = $&vmin
else
  tran 1p 12520p 0 2p
end
let i_pad = i(Vi_pad)
linearize v(pad) v(far) i_pad
wrdata tx_prbs.txt v(pad) v(far) i_pad
echo bench_end = 1
.endc
.end
