vref_dc: vref_dac at every code (DC), range, step, monotonicity, supply current
* The code is walked 0..127 as 128 operating points: for each code the seven static code sources (0
* or the corner's vdd, the value of VDDQ) are set with alter, each through a 1 kohm source
* resistor, and an operating point is solved from scratch. A DC sweep of one behavioural source
* decoding the code lost convergence between two codes at tt and ff
* (docs/notes/vref-dc-sweep-bsource.md).
* VDDQ comes from an ideal bench source (directly: its branch current is the supply current).
* Loads on vref: two nmos_lvt nfin=8 gates (stand-ins for the CTLE's inn and the DQS receiver's
* vref inputs), each drain through 1 kohm to vdd (distinct drain nets: two devices on the same
* four nets gave a singular matrix), source at vss.
* (Since the strobe became a complementary pair, dqs_rx reads DQS_t against DQS_c and no longer
* loads vref: the second gate is now a spare load, kept so that the figures stay comparable.)
* Prints: vref at codes 0, 70 (the logic's reset code), 125 (the top of DDR5's VrefDQ range) and
* 127, the ratio vref/VDDQ there, the mean step (LSB), the smallest and largest step, the worst INL
* and DNL in LSB against the end-point line, the count of steps that are not positive, the worst
* |vref/VDDQ - (70 + code)/200| over the codes (in LSB of VDDQ/200), and the current drawn from
* VDDQ at code 70 and its largest value over the codes (the string, with the leakage of the
* inverters, plate drivers and tree).
.include header.spice
.include circuits/rx/vref_dac.sp
.param aj=7.29e-16 pj=27e-9

Vq vddq 0 {vdd}
Vdd vdd 0 {vdd}
Vc0 c0_s 0 0
Vc1 c1_s 0 0
Vc2 c2_s 0 0
Vc3 c3_s 0 0
Vc4 c4_s 0 0
Vc5 c5_s 0 0
Vc6 c6_s 0 0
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

* noopiter: go straight to gmin stepping; the direct first Newton step of the operating point
* hits a singular matrix on a BSIM-CMG thermal node (#t) and gmin stepping follows anyway;
* rshunt=1e12 (1 Tohm from every node to ground) ties down the thermal nodes that still gave
* "singular matrix" at some codes (docs/notes/vref-singular-thermal-node.md). The tolerances are
* the defaults: with reltol=1e-5 the PMOS-only tap tree's operating point failed outright (NaN, no
* homotopy recovering) at one to three of the 64 codes at tt and ff
* (docs/notes/vref-pmos-tree-convergence.md); at the default the steps agree with reltol=1e-5's
* to under 1 uV where both converge.
* gminsteps=0: each operating point by source stepping (the sources ramped from zero, no gmin
* stepping). Dynamic gmin stepping took about 500 Newton iterations a code (32928 for the 65
* points at tt, and at one code it failed and true gmin stepping and source stepping followed);
* source stepping takes about 60 (3893 at tt, 3961 at ss, 3894 at ff), converges at every code at
* tt, ss and ff with no singular matrix, and gives vref within 1.5 uV of the gmin-stepped points
* at every code (the 64 ratios vref/VDDQ within 2.2e-6; INL, DNL and the transfer error within
* 0.0003 LSB, the solution's own tolerance) for a fifth of the CPU time (hand runs, schematic,
* 2026-12-19; docs/notes/blocks-cost.md).
.option noopiter rshunt=1e12 gminsteps=0
.control
op
let vhi = v(vdd)
set vh = "$&vhi"
setplot const
let vr_c = vector(128) * 0
let ratio_c = vector(128) * 0
let iq_c = vector(128) * 0
let n = 0
while n < 128
  let l0 = $vh * (n - 2 * floor(n / 2))
  let l1 = $vh * (floor(n / 2) - 2 * floor(n / 4))
  let l2 = $vh * (floor(n / 4) - 2 * floor(n / 8))
  let l3 = $vh * (floor(n / 8) - 2 * floor(n / 16))
  let l4 = $vh * (floor(n / 16) - 2 * floor(n / 32))
  let l5 = $vh * (floor(n / 32) - 2 * floor(n / 64))
  let l6 = $vh * (floor(n / 64) - 2 * floor(n / 128))
  alter vc0 dc = $&l0
  alter vc1 dc = $&l1
  alter vc2 dc = $&l2
  alter vc3 dc = $&l3
  alter vc4 dc = $&l4
  alter vc5 dc = $&l5
  alter vc6 dc = $&l6
  op
  let vr_c[n] = v(vref)
  let ratio_c[n] = v(vref) / v(vddq)
  let iq_c[n] = -i(vq)
  let n = n + 1
end
* a plot of its own with the code as its scale, for wrdata
setplot new
let k = vector(128)
setscale k
let vr = const.vr_c
let ratio = const.ratio_c
let iq = const.iq_c
let lsb = (vr[127] - vr[0]) / 127
let dstep = vr[1,127] - vr[0,126]
let line = vr[0] + k * lsb
let inl = (vr - line) / lsb
let dnl = dstep / lsb - 1
let nonpos = dstep le 0
let absinl = abs(inl)
let absdnl = abs(dnl)
let abserr = abs(ratio - (70 + k) / 200) * 200
wrdata vref_dc.txt vr ratio iq
let vref_code0 = vr[0]
echo vref_code0 = $&vref_code0
let vref_code70 = vr[70]
echo vref_code70 = $&vref_code70
let vref_code125 = vr[125]
echo vref_code125 = $&vref_code125
let vref_code127 = vr[127]
echo vref_code127 = $&vref_code127
let ratio_code0 = ratio[0]
echo ratio_code0 = $&ratio_code0
let ratio_code70 = ratio[70]
echo ratio_code70 = $&ratio_code70
let ratio_code125 = ratio[125]
echo ratio_code125 = $&ratio_code125
let ratio_code127 = ratio[127]
echo ratio_code127 = $&ratio_code127
echo lsb = $&lsb
let smin = vecmin(dstep)
let smax = vecmax(dstep)
echo step_min = $&smin
echo step_max = $&smax
let inlmax = vecmax(absinl)
let dnlmax = vecmax(absdnl)
echo inl_lsb_max = $&inlmax
echo dnl_lsb_max = $&dnlmax
let nnonpos = mean(nonpos) * length(nonpos)
echo nonmonotonic_steps = $&nnonpos
let errmax = vecmax(abserr)
echo transfer_err_lsb_max = $&errmax
let supply_current_code70 = iq[70]
echo supply_current_code70 = $&supply_current_code70
let imax = vecmax(iq)
echo supply_current_max = $&imax
let npts = n
echo codes_solved = $&npts
echo bench_end = 1
.endc
.end
