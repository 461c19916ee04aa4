* bench_drv: 40 ohm push-pull bench driver, behavioural (a bench part, not IP)
* Ports: pad (out, to the channel's near pad a), ctl (in, control level referred to node 0),
*        vddq vssq (the driver's I/O rails: the die side of pkg_supply, so its current loads them)
* Params: ron  output resistance, ohm (40; the same at every corner: not scaled by {rscale})
* Control: ctl = 0 V drives low, ctl = 1 V drives high, whatever the corner's vdd (a 0..1 V bench
*   signal, e.g. from vepod/pwl.py with low=0 high=1); values outside 0..1 V are clamped.
*   With x = clamp(v(ctl), 0, 1), the pull-up is a conductance x/ron from vddq to pad and the
*   pull-down (1-x)/ron from pad to vssq: the output resistance is ron for every x, and the open-
*   circuit pad voltage is vssq + x (vddq - vssq). So the pad's edge is the ctl waveform's edge:
*   give ctl real edges (the project's benches use 20-80 % of 10 ps or more).
* Currents: drawn from vddq and returned into vssq as a real push-pull does, including the
*   crowbar current while both halves conduct in an edge (at x = 0.5 and the pad at mid-rail,
*   (vddq - vssq) / (4 ron) flows through both halves, 4.4 mA at 0.7 V).
* Behavioural on purpose: two B sources, no transistors; it has no capacitance of its own (the
*   channel holds the 200 fF of pad and ESD). Used for DQS (into channel) and for the 7
*   neighbours (into channel_nbl in the lane; channel_nb in the package benches), each with its own
*   PRBS7 phase on ctl.
* Figures: benches/channel_pkg_ssn.sp, tt (schematic; no layout exists): driving low through
*   channel_nb into 60 ohm ODT to 0.7 V, the far pad sits at 0.2864 V = 0.7 x 41.5 / 101.5, i.e.
*   40 ohm of driver plus the channel's 1.5 ohm of DC resistance; high is 0.7000 V.
.subckt bench_drv pad ctl vddq vssq ron=40
Bpu vddq pad I = min(max(v(ctl), 0), 1) / {ron} * (v(vddq) - v(pad))
Bpd pad vssq I = (1 - min(max(v(ctl), 0), 1)) / {ron} * (v(pad) - v(vssq))
.ends bench_drv
