* slicer_cap: small-signal capacitance at inp and clk of the slicer, in reset (clk low) and with clk held high
* One pin at a time is driven by a 1 V AC source at 6.4 GHz on its DC level; C = |Im(I)| / (2 pi f). Levels:
* inp = inn = 0.45 V with clk at 0 (reset); then clk at vdd with inp 10 mV above inn and 10 mV below (the
* latch settled either way). inn mirrors inp by symmetry. Trim code 0. q and qb each drive one INVx1-sized
* inverter (nfin=3 rvt), bench part. Static states only: the charge the pins take while the latch moves is
* in benches/slicer_tran.sp (clock pin) and its kickback figures (inputs).
.include header.spice
.include circuits/rx/slicer.sp
vdd vdd 0 {vdd}
vclk clk 0 dc 0 ac 1
vp inp 0 dc 0.45 ac 1
vn inn 0 dc 0.45
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
xs inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 vdd 0 slicer
Nldq_n lq q 0 0 nmos_rvt l=20n nfin=3
Nldq_p lq q vdd vdd pmos_rvt l=20n nfin=3
Nldqb_n lqb qb 0 0 nmos_rvt l=20n nfin=3
Nldqb_p lqb qb vdd vdd pmos_rvt l=20n nfin=3
.control
* one pin excited at a time: vp (inp) first, then vclk
let f0 = 6.4e9
op
let vdd0 = v(vdd)
set vclkh = "$&vdd0"
alter @vclk[acmag] = 0
ac lin 1 6.4e9 6.4e9
let cin_rst = abs(imag(i(vp)))/(2*pi*f0)*1e15
echo cin_reset_ff = $&cin_rst
alter @vp[acmag] = 0
alter @vclk[acmag] = 1
ac lin 1 6.4e9 6.4e9
let cclk_rst = abs(imag(i(vclk)))/(2*pi*f0)*1e15
echo cclk_reset_ff = $&cclk_rst
* clock held high, the latch settled with inp above inn by 10 mV, then below
alter vclk dc = $vclkh
alter vp dc = 0.455
alter vn dc = 0.445
ac lin 1 6.4e9 6.4e9
let cclk_ev = abs(imag(i(vclk)))/(2*pi*f0)*1e15
echo cclk_eval_ff = $&cclk_ev
alter @vclk[acmag] = 0
alter @vp[acmag] = 1
ac lin 1 6.4e9 6.4e9
let cin_evh = abs(imag(i(vp)))/(2*pi*f0)*1e15
echo cin_eval_inp_high_ff = $&cin_evh
alter vp dc = 0.445
alter vn dc = 0.455
ac lin 1 6.4e9 6.4e9
let cin_evl = abs(imag(i(vp)))/(2*pi*f0)*1e15
echo cin_eval_inp_low_ff = $&cin_evl
echo bench_end = 1
.endc
.end
