vref_settle: vref_dac after a code change (transient), the slow pole of the string and tree against the decap
* VDDQ from an ideal bench source. The code comes from bench PWL sources through 1 kohm (20 ps
* edges, rail levels of the corner's vdd, as a register on the core supply holds them): code 70 (the
* logic's reset code), then five changes 160 ns apart, each to a code whose path or bits differ
* in its own way:
*   to 71 at 5 ns: c0 rises (one plate, and a level-0 switch in the tree's upper half);
*   to 64 at 165 ns: c0..c2 fall (the lowest tap of the upper half, its slowest path);
*   to 63 at 325 ns: every bit flips (c6 falls, c0..c5 rise: the largest plate against the other
*     six, and vref moves from the upper half's pmos to the level-6 transmission gate);
*   to 32 at 485 ns: c0..c4 fall, 31 steps down (the lowest tap of the pmos_slvt quarter: the
*     slowest path of all);
*   to 31 at 645 ns: c0..c4 rise, c5 falls (from the pmos quarter to the nmos quarter).
* Loads on vref: two nmos_lvt nfin=8 gates, drains through 1 kohm to vdd (stand-ins for the CTLE's
* inn and the DQS receiver's vref inputs).
* (Since the strobe became a complementary pair, dqs_rx reads DQS_t against DQS_c and no longer
* loads vref: the second gate is now a spare load, kept so that the figures stay comparable.)
* The target of each code is VDDQ (70 + code)/200 (benches/vref_dc.sp puts vref within 0.02 LSB
* of it at every corner). Time step 1 ps, at most 50 ps between points away from the edges (the
* edges are breakpoints of the sources).
* Prints: the error vref - target in LSB (VDDQ/200) at code 70 before the first change; for each
* change (to 71, 64, 63, 32, 31) the largest |error| in the first 2 ns (the glitch; it starts from
* the old code's error, 1, 7, 1, 31 and 1 LSB), the error 2 ns, 50 ns and 155 ns after the change,
* and the time after the change from which |error| stays under 0.1 LSB; and the worst of each over
* the five changes.
.include header.spice
.include circuits/rx/vref_dac.sp
.param aj=7.29e-16 pj=27e-9
.param te=20p
Vq vddq 0 {vdd}
Vdd vdd 0 {vdd}
Vc0 c0_s 0 pwl(0 0 5n 0 {5n+te} {vdd} 165n {vdd} {165n+te} 0 325n 0 {325n+te} {vdd} 485n {vdd} {485n+te} 0 645n 0 {645n+te} {vdd})
Vc1 c1_s 0 pwl(0 {vdd} 165n {vdd} {165n+te} 0 325n 0 {325n+te} {vdd} 485n {vdd} {485n+te} 0 645n 0 {645n+te} {vdd})
Vc2 c2_s 0 pwl(0 {vdd} 165n {vdd} {165n+te} 0 325n 0 {325n+te} {vdd} 485n {vdd} {485n+te} 0 645n 0 {645n+te} {vdd})
Vc3 c3_s 0 pwl(0 0 325n 0 {325n+te} {vdd} 485n {vdd} {485n+te} 0 645n 0 {645n+te} {vdd})
Vc4 c4_s 0 pwl(0 0 325n 0 {325n+te} {vdd} 485n {vdd} {485n+te} 0 645n 0 {645n+te} {vdd})
Vc5 c5_s 0 pwl(0 0 325n 0 {325n+te} {vdd} 645n {vdd} {645n+te} 0)
Vc6 c6_s 0 pwl(0 {vdd} 325n {vdd} {325n+te} 0)
Rc0 c0_s c0 1k
Rc1 c1_s c1 1k
Rc2 c2_s c2 1k
Rc3 c3_s c3 1k
Rc4 c4_s c4 1k
Rc5 c5_s c5 1k
Rc6 c6_s c6 1k
Xdac vref c0 c1 c2 c3 c4 c5 c6 vddq 0 vref_dac
Rld_ctle vdd ld_ctle 1k
Rld_dqs vdd ld_dqs 1k
Nld_ctle ld_ctle vref 0 0 nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={18*pj} pdej={18*pj}
Nld_dqs ld_dqs vref 0 0 nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={18*pj} pdej={18*pj}
* noopiter, rshunt and gminsteps=0 (the operating point by source stepping) as in benches/vref_dc.sp
* (docs/notes/vref-singular-thermal-node.md, docs/notes/vref-7bit-range.md)
.option noopiter rshunt=1e12 gminsteps=0
.control
tran 1p 805n 0 50p
let lsb = v(vddq) / 200
let e70 = (v(vref) - v(vddq) * 140 / 200) / lsb
meas tran e70_pre find e70 at=4.9n
echo err_lsb_code70_before = $&e70_pre
let e71 = (v(vref) - v(vddq) * 141 / 200) / lsb
let a71 = abs(e71)
meas tran e71_2n find e71 at=7n
meas tran e71_50n find e71 at=55n
meas tran e71_155n find e71 at=160n
meas tran g71 max a71 from=5n to=7n
meas tran t71_last when a71=0.1 cross=last from=5n to=165n
let settle_0p1lsb_to71 = t71_last - 5n
echo glitch_lsb_to71 = $&g71
echo err_lsb_to71_at_2ns = $&e71_2n
echo err_lsb_to71_at_50ns = $&e71_50n
echo err_lsb_to71_at_155ns = $&e71_155n
echo settle_0p1lsb_to71 = $&settle_0p1lsb_to71
let e64 = (v(vref) - v(vddq) * 134 / 200) / lsb
let a64 = abs(e64)
meas tran e64_2n find e64 at=167n
meas tran e64_50n find e64 at=215n
meas tran e64_155n find e64 at=320n
meas tran g64 max a64 from=165n to=167n
meas tran t64_last when a64=0.1 cross=last from=165n to=325n
let settle_0p1lsb_to64 = t64_last - 165n
echo glitch_lsb_to64 = $&g64
echo err_lsb_to64_at_2ns = $&e64_2n
echo err_lsb_to64_at_50ns = $&e64_50n
echo err_lsb_to64_at_155ns = $&e64_155n
echo settle_0p1lsb_to64 = $&settle_0p1lsb_to64
let e63 = (v(vref) - v(vddq) * 133 / 200) / lsb
let a63 = abs(e63)
meas tran e63_2n find e63 at=327n
meas tran e63_50n find e63 at=375n
meas tran e63_155n find e63 at=480n
meas tran g63 max a63 from=325n to=327n
meas tran t63_last when a63=0.1 cross=last from=325n to=485n
let settle_0p1lsb_to63 = t63_last - 325n
echo glitch_lsb_to63 = $&g63
echo err_lsb_to63_at_2ns = $&e63_2n
echo err_lsb_to63_at_50ns = $&e63_50n
echo err_lsb_to63_at_155ns = $&e63_155n
echo settle_0p1lsb_to63 = $&settle_0p1lsb_to63
let e32 = (v(vref) - v(vddq) * 102 / 200) / lsb
let a32 = abs(e32)
meas tran e32_2n find e32 at=487n
meas tran e32_50n find e32 at=535n
meas tran e32_155n find e32 at=640n
meas tran g32 max a32 from=485n to=487n
meas tran t32_last when a32=0.1 cross=last from=485n to=645n
let settle_0p1lsb_to32 = t32_last - 485n
echo glitch_lsb_to32 = $&g32
echo err_lsb_to32_at_2ns = $&e32_2n
echo err_lsb_to32_at_50ns = $&e32_50n
echo err_lsb_to32_at_155ns = $&e32_155n
echo settle_0p1lsb_to32 = $&settle_0p1lsb_to32
let e31 = (v(vref) - v(vddq) * 101 / 200) / lsb
let a31 = abs(e31)
meas tran e31_2n find e31 at=647n
meas tran e31_50n find e31 at=695n
meas tran e31_155n find e31 at=800n
meas tran g31 max a31 from=645n to=647n
meas tran t31_last when a31=0.1 cross=last from=645n to=805n
let settle_0p1lsb_to31 = t31_last - 645n
echo glitch_lsb_to31 = $&g31
echo err_lsb_to31_at_2ns = $&e31_2n
echo err_lsb_to31_at_50ns = $&e31_50n
echo err_lsb_to31_at_155ns = $&e31_155n
echo settle_0p1lsb_to31 = $&settle_0p1lsb_to31
* the worst over the five changes
let settle_0p1lsb_max = settle_0p1lsb_to71
if settle_0p1lsb_to64 > settle_0p1lsb_max
  let settle_0p1lsb_max = settle_0p1lsb_to64
end
if settle_0p1lsb_to63 > settle_0p1lsb_max
  let settle_0p1lsb_max = settle_0p1lsb_to63
end
if settle_0p1lsb_to32 > settle_0p1lsb_max
  let settle_0p1lsb_max = settle_0p1lsb_to32
end
if settle_0p1lsb_to31 > settle_0p1lsb_max
  let settle_0p1lsb_max = settle_0p1lsb_to31
end
echo settle_0p1lsb_max = $&settle_0p1lsb_max
let err_lsb_at_2ns_max = abs(e71_2n)
if abs(e64_2n) > err_lsb_at_2ns_max
  let err_lsb_at_2ns_max = abs(e64_2n)
end
if abs(e63_2n) > err_lsb_at_2ns_max
  let err_lsb_at_2ns_max = abs(e63_2n)
end
if abs(e32_2n) > err_lsb_at_2ns_max
  let err_lsb_at_2ns_max = abs(e32_2n)
end
if abs(e31_2n) > err_lsb_at_2ns_max
  let err_lsb_at_2ns_max = abs(e31_2n)
end
echo err_lsb_at_2ns_max = $&err_lsb_at_2ns_max
let err_lsb_at_155ns_max = abs(e71_155n)
if abs(e64_155n) > err_lsb_at_155ns_max
  let err_lsb_at_155ns_max = abs(e64_155n)
end
if abs(e63_155n) > err_lsb_at_155ns_max
  let err_lsb_at_155ns_max = abs(e63_155n)
end
if abs(e32_155n) > err_lsb_at_155ns_max
  let err_lsb_at_155ns_max = abs(e32_155n)
end
if abs(e31_155n) > err_lsb_at_155ns_max
  let err_lsb_at_155ns_max = abs(e31_155n)
end
echo err_lsb_at_155ns_max = $&err_lsb_at_155ns_max
wrdata vref_settle.txt v(vref) e71 e64 e63 e32 e31
echo bench_end = 1
.endc
.end
