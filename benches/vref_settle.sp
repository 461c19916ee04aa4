vref_settle: vref_dac after a code change (transient), the slow pole of the string and tree against the decap
* VDDQ from an ideal bench source. The code comes from bench PWL sources through 1 kohm (20 ps
* edges, rail levels of the corner's vdd, as a register on the core supply holds them): code 30,
* then 31 at 5 ns (c0 rises: one plate and the tree's level 0 switch), then 32 at 405 ns (every bit
* flips: c5 rises, c0..c4 fall). Loads on vref: two nmos_lvt nfin=8 gates, drains through
* 1 kohm to vdd (stand-ins for the CTLE's inn and the DQS receiver's vref inputs).
* (Since the strobe became a complementary pair, dqs_rx reads DQS_t against DQS_c and no longer
* loads vref: the second gate is now a spare load, kept so that the figures stay comparable.)
* The target of each code is VDDQ (110 + code)/200 (benches/vref_dc.sp puts vref within 0.005 LSB
* of it at every corner). Time step 1 ps, at most 50 ps between points away from the edges (the
* edges are breakpoints of the sources); at most 10 ps gave the same figures at tt within 0.006 LSB
* (0.3 LSB on the 31 to 32 glitch) in five times the run time.
* Prints: the error vref - target in LSB (VDDQ/200) at code 30 before the first change; for each
* change (to 31, to 32) the largest |error| in the first 2 ns (the glitch; it starts from the old
* code's 1 LSB), the error 2 ns, 50 ns and 395 ns after the change, and the time after the change
* from which |error| stays under 0.1 LSB.
.include header.spice
.include circuits/rx/vref_dac.sp
.param aj=7.29e-16 pj=27e-9
.param te=20p
Vq vddq 0 {vdd}
Vdd vdd 0 {vdd}
Vc0 c0_s 0 pwl(0 0 5n 0 {5n+te} {vdd} 405n {vdd} {405n+te} 0)
Vc1 c1_s 0 pwl(0 {vdd} 405n {vdd} {405n+te} 0)
Vc2 c2_s 0 pwl(0 {vdd} 405n {vdd} {405n+te} 0)
Vc3 c3_s 0 pwl(0 {vdd} 405n {vdd} {405n+te} 0)
Vc4 c4_s 0 pwl(0 {vdd} 405n {vdd} {405n+te} 0)
Vc5 c5_s 0 pwl(0 0 405n 0 {405n+te} {vdd})
Rc0 c0_s c0 1k
Rc1 c1_s c1 1k
Rc2 c2_s c2 1k
Rc3 c3_s c3 1k
Rc4 c4_s c4 1k
Rc5 c5_s c5 1k
Xdac vref c0 c1 c2 c3 c4 c5 vddq 0 vref_dac
Rld_ctle vdd ld_ctle 1k
Rld_dqs vdd ld_dqs 1k
Nld_ctle ld_ctle vref 0 0 nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={18*pj} pdej={18*pj}
Nld_dqs ld_dqs vref 0 0 nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={18*pj} pdej={18*pj}
* noopiter and rshunt as in benches/vref_dc.sp (docs/notes/vref-singular-thermal-node.md)
.option noopiter rshunt=1e12
.control
tran 1p 805n 0 50p
let lsb = v(vddq) / 200
let e31 = (v(vref) - v(vddq) * 141 / 200) / lsb
let e32 = (v(vref) - v(vddq) * 142 / 200) / lsb
let a31 = abs(e31)
let a32 = abs(e32)
meas tran e31_2n find e31 at=7n
meas tran e31_50n find e31 at=55n
meas tran e31_395n find e31 at=400n
meas tran e32_2n find e32 at=407n
meas tran e32_50n find e32 at=455n
meas tran e32_395n find e32 at=800n
meas tran e30_pre find e31 at=4.9n
meas tran g31 max a31 from=5n to=7n
meas tran g32 max a32 from=405n to=407n
meas tran t31_last when a31=0.1 cross=last from=5n to=404n
meas tran t32_last when a32=0.1 cross=last from=405n to=805n
let err_lsb_code30_before = e30_pre + 1
echo err_lsb_code30_before = $&err_lsb_code30_before
echo glitch_lsb_to31 = $&g31
echo glitch_lsb_to32 = $&g32
echo err_lsb_to31_at_2ns = $&e31_2n
echo err_lsb_to31_at_50ns = $&e31_50n
echo err_lsb_to31_at_395ns = $&e31_395n
echo err_lsb_to32_at_2ns = $&e32_2n
echo err_lsb_to32_at_50ns = $&e32_50n
echo err_lsb_to32_at_395ns = $&e32_395n
let settle_0p1lsb_to31 = t31_last - 5n
let settle_0p1lsb_to32 = t32_last - 405n
echo settle_0p1lsb_to31 = $&settle_0p1lsb_to31
echo settle_0p1lsb_to32 = $&settle_0p1lsb_to32
wrdata vref_settle.txt v(vref) e31 e32
echo bench_end = 1
.endc
.end
