* dq_slice_modes: the whole slice (circuits/dq_slice/dq_slice.sp) in its three modes at one pair of
* ZQ codes, its pad on a bench source at VDDQ/2: the pad's resistance in write (each way) and read,
* and its leakage in idle, to set beside the driver's and the ODT legs' own
* (benches/driver_at_code.sp)
* One dq_slice instance. The codes come in as .param u (pull-up, the active-high value; the slice
* takes un = 31 - u, as a register's inverted outputs) and w (pull-down), default 15 and 16 (tt's
* committed codes; ss 24 and 25, ff 9 and 9). The pad sits on a bench voltage source at VDDQ/2
* whose current gives R = V/I over the leg's own voltage: the pull-down V(pad)/I, the pull-up and
* the ODT (VDDQ - V(pad))/I, as in benches/driver_at_code.sp, whose v50 figures (ron_pd_v50,
* ron_pu_v50, odt_v50) are the blocks' own at the same pad level.
* Method: one slow transient, as driver_at_code.sp reaches its pad levels (separate op runs report
* singular matrices: the note on the driver's first operating point), from an operating point found
* by a 50 ps transient (optran), in four windows:
*   0 to 300 ps      idle   oe = 0, odtn = VDDQ   (every leg off)
*   300 to 500 ps    write  oe = 1, odtn = VDDQ, d all 1   (the pull-up legs on)
*   500 to 750 ps    read   oe = 0, odtn = 0      (the ODT on, the driver off)
*   750 to 1150 ps   write  oe = 1, odtn = VDDQ, d all 0   (the pull-down legs on)
* oe, odtn and the eight data inputs switch through 100 ohm with 10 ps edges. The driver's legs
* follow oe some 90 ps late (at ss), so the read window is 250 ps long. All eight data inputs take
* one level, so ser8's output is that level at any clock phase. d is 1 from the start: each latch
* of ser8 has been transparent once by about 250 ps (c1 rises at 10 ps), so y is 1 before the first
* write window. d falls at 500 ps (490 ps after a c1 rise, inside ser8's data window) and y follows
* at 836 to 846 ps (ff, tt, ss); the last window's pad current is within 1 % of its end value by
* 929 ps at ss, and its reading starts at 1050 ps. Idle comes first, from the operating point with
* every leg off: read after the legs are turned off, the pad's current still carried a tail of
* 0.8 uA 200 to 300 ps later and 0.2 uA 500 to 600 ps later (tt). What the 50 ps optran leaves
* unsettled shows in idle too: at tt it reads 0.37 uA, against 0.23 uA, flat from the start, on a
* full DC operating point (gmin stepping; that run cost 46 CPU s, not 23, and the three
* resistances moved by at most 0.013 ohm). Each figure is the mean over its window's last 100 ps;
* slice_settle_ohm is the largest max - min of a resistance over those 100 ps (the clocks keep
* running under it). The windows are as short as those delays let them be (the first cut, four
* 600 ps windows, cost 40 CPU s at tt): the slice's 1100-odd devices make each Newton iteration
* cost 10 to 18 ms.
* Sources: the serialiser's clocks are benches/parts/ser_clocks.sp (pulse sources behind 75 ohm,
*   the bench's phases: c2 110 ps after c1, c3 70 ps after c2); DQS_t at VDDQ and DQS_c at 0.6 VDDQ
*   on ideal sources (static; the strobe pair's ODT draws from them in read); the
*   terminations' supplies on vddq, as a chip ties them; the other codes static mid
*   values at rail levels: vref 64, boost 2, both trims 0, strobe 16. q_e and q_o each drive one
*   2-fin inverter with {cwire} on its output, as in the lane.
* Prints: slice_ron_pd_ohm, slice_ron_pu_ohm, slice_odt_ohm (ohm, pad at VDDQ/2), slice_idle_ua
*   (the magnitude of the pad's current in idle, uA), slice_settle_ohm, then bench_end = 1.
.include header.spice
.include circuits/tx/ser_latch.sp
.include circuits/tx/ser_mux2.sp
.include circuits/tx/predrv.sp
.include circuits/tx/drv_pu_leg.sp
.include circuits/tx/drv_pd_leg.sp
.include circuits/rx/vref_dac.sp
.include circuits/rx/bias.sp
.include circuits/rx/ctle.sp
.include circuits/rx/slicer.sp
.include circuits/rx/dqs_rx.sp
.include circuits/rx/dly_cell.sp
.include circuits/rx/dly_split.sp
.include circuits/tx/ser8.sp
.include circuits/tx/driver.sp
.include circuits/tx/tx.sp
.include circuits/rx/dly_line.sp
.include circuits/rx/rx.sp
.include circuits/dq_slice/dq_slice.sp
.include benches/parts/ser_clocks.sp
.param u=15 w=16
* MOS capacitors (dly_cell) give the first direct Newton step of the operating point a singular
* matrix; gmin stepping from the start reaches it (as in the lane)
.option noopiter
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}
* the serialiser's clocks
xclk c1 c1b c2 c2b c3 c3b ser_clocks td1=10p td2=120p td3=190p
* controls through 100 ohm, 10 ps edges: oe, odtn, the eight data inputs
Voe oes 0 pwl(0 0 300p 0 310p {vdd} 500p {vdd} 510p 0 750p 0 760p {vdd})
Vodtn odtns 0 pwl(0 {vdd} 500p {vdd} 510p 0 750p 0 760p {vdd})
Vd ds 0 pwl(0 {vdd} 500p {vdd} 510p 0)
Roe oes oe 100
Rodtn odtns odtn 100
Rd0 ds d0 100
Rd1 ds d1 100
Rd2 ds d2 100
Rd3 ds d3 100
Rd4 ds d4 100
Rd5 ds d5 100
Rd6 ds d6 100
Rd7 ds d7 100
* ZQ code bits as static rail levels; the pull-up side takes its code active-low
Vw0 w0 0 {vdd*(w - 2*floor(w/2))}
Vw1 w1 0 {vdd*(floor(w/2) - 2*floor(w/4))}
Vw2 w2 0 {vdd*(floor(w/4) - 2*floor(w/8))}
Vw3 w3 0 {vdd*(floor(w/8) - 2*floor(w/16))}
Vw4 w4 0 {vdd*(floor(w/16) - 2*floor(w/32))}
Vun0 un0 0 {vdd*(1 - u + 2*floor(u/2))}
Vun1 un1 0 {vdd*(1 - floor(u/2) + 2*floor(u/4))}
Vun2 un2 0 {vdd*(1 - floor(u/4) + 2*floor(u/8))}
Vun3 un3 0 {vdd*(1 - floor(u/8) + 2*floor(u/16))}
Vun4 un4 0 {vdd*(1 - floor(u/16) + 2*floor(u/32))}
* receive codes, static mid values: vref 64 (vc6), boost 2 (b1), trims 0, strobe 16 (s4)
Vhi hi 0 {vdd}
* the pad and the strobe pair's pads
Vpad pad 0 {vdd/2}
Vdqst dqs_t 0 {vdd}
Vdqsc dqs_c 0 {0.6*vdd}
xs d0 d1 d2 d3 d4 d5 d6 d7 c1 c1b c2 c2b c3 c3b oe un0 un1 un2 un3 un4 w0 w1 w2 w3 w4 pad
+ dqs_t dqs_c q_e q_o 0 0 0 0 0 0 hi 0 hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hi
+ odtn vdd vddq 0 0 vddq vddq dq_slice
* the decisions' next stage: one small inverter each
Nld_e_n q_e_l q_e 0 0 nmos_lvt l=20n nfin=2
Nld_e_p q_e_l q_e vdd vdd pmos_lvt l=20n nfin=2
Cld_e q_e_l 0 {cwire}
Nld_o_n q_o_l q_o 0 0 nmos_lvt l=20n nfin=2
Nld_o_p q_o_l q_o vdd vdd pmos_lvt l=20n nfin=2
Cld_o q_o_l 0 {cwire}
.control
save v(pad) v(vddq) i(Vpad)
optran 0 0 0 1p 50p 0
tran 1p 1150p 0 5p
let rodt = (v(vddq)-v(pad))/i(Vpad)
let rpd = v(pad)/(-i(Vpad))
let rpu = (v(vddq)-v(pad))/i(Vpad)
let iidle = abs(i(Vpad))*1e6
meas tran odt avg rodt from=650p to=750p
meas tran pd avg rpd from=1050p to=1150p
meas tran idl avg iidle from=200p to=300p
meas tran pu avg rpu from=400p to=500p
meas tran odtx max rodt from=650p to=750p
meas tran odtm min rodt from=650p to=750p
meas tran pdx max rpd from=1050p to=1150p
meas tran pdm min rpd from=1050p to=1150p
meas tran pux max rpu from=400p to=500p
meas tran pum min rpu from=400p to=500p
let settle = odtx - odtm
if pdx - pdm > settle
  let settle = pdx - pdm
end
if pux - pum > settle
  let settle = pux - pum
end
echo "slice_ron_pd_ohm = $&pd"
echo "slice_ron_pu_ohm = $&pu"
echo "slice_odt_ohm = $&odt"
echo "slice_idle_ua = $&idl"
echo "slice_settle_ohm = $&settle"
echo bench_end = 1
.endc
.end
