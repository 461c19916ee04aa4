channel_pkg_quiet: noise on a quiet DQ (held low) while the byte's other eight drivers switch together
* As benches/channel_pkg_ssn.sp, but driver 0 (the victim) holds low while drivers 1 to 8 rise
* together at 1 ns and fall together at 4 ns (ctl 20-80 % edge 15 ps). Prints the victim's far-pad
* voltage before the edges and its largest excursions after them: the ground bounce that reaches
* the receiver on a quiet line (no coupling between the lines is modelled).
* Parts: benches/parts/{bench_drv,pkg_supply,channel}.sp (behavioural driver, stated values).
* Run: python3 scripts/runspice.py benches/channel_pkg_quiet.sp --corner tt
.include header.spice
.include benches/parts/channel.sp
.include benches/parts/bench_drv.sp
.include benches/parts/pkg_supply.sp
Vbrd_tx txb 0 {vdd}
Vbrd_rx rxb 0 {vdd}
Xps_tx txb 0 txvddq txvssq pkg_supply
Xps_rx rxb 0 rxvddq rxvssq pkg_supply
Vctl ctl 0 pwl(0 0 0.9875n 0 1.0125n 1 3.9875n 1 4.0125n 0)
Vq ctlq 0 0
Xd0 p0 ctlq txvddq txvssq bench_drv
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
meas tran quiet_far_dc find v(f0) at=0.9n
meas tran quiet_far_max max v(f0) from=1n to=7n
meas tran quiet_far_min min v(f0) from=1n to=7n
let quiet_noise_up_mv = 1000*(quiet_far_max - quiet_far_dc)
let quiet_noise_down_mv = 1000*(quiet_far_dc - quiet_far_min)
echo quiet_noise_up_mv = $&quiet_noise_up_mv
echo quiet_noise_down_mv = $&quiet_noise_down_mv
echo bench_end = 1
.endc
.end
