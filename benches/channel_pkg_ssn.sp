channel_pkg_ssn: package supply droop when a byte's nine 40 ohm drivers switch together
* Nine bench_drv (8 DQ + DQS) on one transmit pkg_supply drive nine channel_nb into 60 ohm ODT
* resistors on the die side of one receive pkg_supply; both boards at the corner's {vdd}. All
* nine rise together at 1 ns and fall together at 4 ns (ctl 20-80 % edge 15 ps): the worst case
* of simultaneous switching. Prints each die's rail voltage (vddq_die - vssq_die) before the
* edges, its lowest and highest after them, and the transmit VSSQ bounce.
* Parts: benches/parts/{bench_drv,pkg_supply,channel}.sp (behavioural driver, stated values).
* Run: python3 scripts/runspice.py benches/channel_pkg_ssn.sp --corner tt
.include header.spice
.include benches/parts/channel.sp
.include benches/parts/bench_drv.sp
.include benches/parts/pkg_supply.sp
Vbrd_tx txb 0 {vdd}
Vbrd_rx rxb 0 {vdd}
Xps_tx txb 0 txvddq txvssq pkg_supply
Xps_rx rxb 0 rxvddq rxvssq pkg_supply
Vctl ctl 0 pwl(0 0 0.9875n 0 1.0125n 1 3.9875n 1 4.0125n 0)
Xd0 p0 ctl txvddq txvssq bench_drv
Xc0 p0 f0 channel_nb
Rodt0 rxvddq f0 60
Xd1 p1 ctl txvddq txvssq bench_drv
Xc1 p1 f1 channel_nb
Rodt1 rxvddq f1 60
Xd2 p2 ctl txvddq txvssq bench_drv
Xc2 p2 f2 channel_nb
Rodt2 rxvddq f2 60
Xd3 p3 ctl txvddq txvssq bench_drv
Xc3 p3 f3 channel_nb
Rodt3 rxvddq f3 60
Xd4 p4 ctl txvddq txvssq bench_drv
Xc4 p4 f4 channel_nb
Rodt4 rxvddq f4 60
Xd5 p5 ctl txvddq txvssq bench_drv
Xc5 p5 f5 channel_nb
Rodt5 rxvddq f5 60
Xd6 p6 ctl txvddq txvssq bench_drv
Xc6 p6 f6 channel_nb
Rodt6 rxvddq f6 60
Xd7 p7 ctl txvddq txvssq bench_drv
Xc7 p7 f7 channel_nb
Rodt7 rxvddq f7 60
Xd8 p8 ctl txvddq txvssq bench_drv
Xc8 p8 f8 channel_nb
Rodt8 rxvddq f8 60
.control
tran 1p 7n
let txrail = v(txvddq) - v(txvssq)
let rxrail = v(rxvddq) - v(rxvssq)
meas tran tx_rail_dc_low find txrail at=0.9n
meas tran tx_rail_min_rise min txrail from=1n to=3.9n
meas tran tx_rail_max_rise max txrail from=1n to=3.9n
meas tran tx_rail_dc_high find txrail at=3.9n
meas tran tx_rail_min_fall min txrail from=4n to=7n
meas tran tx_rail_max_fall max txrail from=4n to=7n
meas tran tx_vssq_max max v(txvssq) from=0.5n to=7n
meas tran tx_vssq_min min v(txvssq) from=0.5n to=7n
meas tran rx_rail_dc_low find rxrail at=0.9n
meas tran rx_rail_min min rxrail from=1n to=7n
meas tran rx_rail_max max rxrail from=1n to=7n
meas tran far_low find v(f0) at=0.9n
meas tran far_high find v(f0) at=3.9n
let tx_droop_mv = 1000*(tx_rail_dc_high - tx_rail_min_rise)
let tx_droop_fall_mv = 1000*(tx_rail_dc_low - tx_rail_min_fall)
let tx_overshoot_mv = 1000*(tx_rail_max_fall - tx_rail_dc_low)
let rx_droop_mv = 1000*(rx_rail_dc_low - rx_rail_min)
let rx_rise_mv = 1000*(rx_rail_max - rx_rail_dc_low)
let tx_vssq_bounce_mv = 1000*max(abs(tx_vssq_max), abs(tx_vssq_min))
echo tx_droop_mv = $&tx_droop_mv
echo tx_droop_fall_mv = $&tx_droop_fall_mv
echo tx_overshoot_mv = $&tx_overshoot_mv
echo rx_droop_mv = $&rx_droop_mv
echo rx_rise_mv = $&rx_rise_mv
echo tx_vssq_bounce_mv = $&tx_vssq_bounce_mv
echo bench_end = 1
.endc
.end
