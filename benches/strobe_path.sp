* strobe_path: DQS_t and DQS_c over the channel to the slicers' clock pins, the even/odd skew and its parts
* The path as the lane holds it, without the package supply: two 40 ohm bench drivers (complementary
*   control waveforms with the same edges) -> one copy of the channel part each -> four ODT legs
*   (drv_pu_leg, 60 ohm) on each far pad at the corner's ZQ pull-up code -> dqs_rx (DQS_t against
*   DQS_c) -> dly_line at strobe code 16 -> clk_e and clk_o, each loaded by a real slicer's clock pin.
*   dqs_rx's clkb carries one dly_cell with its load off, and the bias block makes vbn, as in
*   circuits/rx/rx.sp.
* What it prints (ps unless named; each a mean over 4 clock cycles taken after 2.6 ns, which is past
*   the channel's delay and the line's, in the periodic state):
*   strobe_skew_eo_ps       even/odd skew: clk_o rising minus the clk_e rising before it, minus half a
*                           DQS period (78.125 ps); positive: the odd slicer samples late
*   and its parts, which add up to it (the high time of each stage's output minus its input's):
*   strobe_skew_in_ps       DQS_t above DQS_c (the far pads' crossing) for longer than half a period
*   strobe_skew_rx_ps       dqs_rx: its clk high time minus that of its input
*   strobe_skew_line_ps     the 18 switched cells: dly_line's node n18 (the splitter's input) against clk
*   strobe_skew_split_e_ps  dly_split's true path: clk_e high time against n18's
*   strobe_skew_split_o_ps  dly_split's complement: clk_o rising minus clk_e falling
*   strobe_skew_sum_ps      the sum of the five parts (a check: it must equal strobe_skew_eo_ps)
*   strobe_period_ps        clk_e's period (must be 156.25 ps: no strobe pulse lost)
*   dqs_t_high_v, dqs_t_low_v, dqs_c_high_v, dqs_c_low_v (extremes at the far pads), dqs_cm_v (mean of
*   (DQS_t + DQS_c)/2), dqs_diff_pp_v (peak-to-peak of DQS_t - DQS_c), clk_e_swing_v, and
*   strobe_dqs_rx_current_ua (dqs_rx and the bias block from their supply).
* ZQ code: lane.toml's [zq] pull-up code of the corner, chosen here from the corner's supply (tt 15,
*   ss 24, ff 9; active-low on the legs, un = 31 - u); printed as strobe_zq_pu_code.
* Bench parts (behavioural, not IP): bench_drv (behavioural conductances), the control waveforms
*   (PWL sources, 0 to 1 V, 25 ps linear edges: 15 ps from 20 % to 80 %, the lane's data edges),
*   the channel part (its own passives, not scaled), ideal supplies, the code bits and the
*   slicers' inputs and trim as DC levels. No package supply (the lane has it; here the rails are
*   ideal so that the path's own skew is seen alone).
* Start: both control waveforms begin at 0.5 (both pads at the mid-level) and DQS_t first rises from
*   there, so the channel's slow skin-effect tail has no DC step to settle from and the periodic
*   state is reached within a few cycles.
* Loads: clk_e and clk_o each drive the real slicer (circuits/rx/slicer.sp) at its clock pin, its
*   inputs at rest (0.45 V common mode, 10 mV apart through 1 kohm each), trim 0, on a supply of its
*   own.
.include header.spice
.include circuits/tx/drv_pu_leg.sp
.include circuits/rx/bias.sp
.include circuits/rx/dqs_rx.sp
.include circuits/rx/dly_cell.sp
.include circuits/rx/dly_split.sp
.include circuits/rx/dly_line.sp
.include circuits/rx/slicer.sp
.include benches/parts/channel.sp
.include benches/parts/bench_drv.sp
.param code=16
.param zqpu={vdd < 0.68 ? 24 : (vdd > 0.72 ? 9 : 15)}
.param un={31-zqpu}
.param z0={floor(un/1)-2*floor(un/2)} z1={floor(un/2)-2*floor(un/4)} z2={floor(un/4)-2*floor(un/8)}
.param z3={floor(un/8)-2*floor(un/16)} z4={floor(un/16)}
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}
.param tper=156.25p te=25p t0=100p
* supplies: the ODT's VDDQ (and the bench drivers'), dqs_rx with the bias block, the delay line, the slicers
Vddq vddq 0 {vdd}
Vddr vddr 0 {vdd}
Vddl vddl 0 {vdd}
Vdds vdds 0 {vdd}
* vhalf: the 50 % level of the clock measures (a bench reference, draws no current)
Vhalf vhalf 0 {vdd/2}
Vzq vzq 0 {zqpu}
* control waveforms: from 0.5, DQS_t's first edge centred at t0, then a 6.4 GHz square wave (the
* part from t0 + te/2 repeats, one period long); DQS_c the complement with the same edges
Vct ctl_t 0 pwl(0 0.5 {t0} 0.5 {t0+te/2} 1 {t0+tper/2-te/2} 1 {t0+tper/2+te/2} 0
+ {t0+tper-te/2} 0 {t0+tper+te/2} 1) r={t0+te/2}
Vcc ctl_c 0 pwl(0 0.5 {t0} 0.5 {t0+te/2} 0 {t0+tper/2-te/2} 0 {t0+tper/2+te/2} 1
+ {t0+tper-te/2} 1 {t0+tper+te/2} 0) r={t0+te/2}
xdrt dqs_t_tx ctl_t vddq 0 bench_drv
xdrc dqs_c_tx ctl_c vddq 0 bench_drv
xcht dqs_t_tx dqs_t channel
xchc dqs_c_tx dqs_c channel
* ZQ code lines (active-low), as the lane's rx takes them
Vz0 zn0 0 {z0*vdd}
Vz1 zn1 0 {z1*vdd}
Vz2 zn2 0 {z2*vdd}
Vz3 zn3 0 {z3*vdd}
Vz4 zn4 0 {z4*vdd}
* ODT: four legs on each pad, data gate at vssq (on)
xot1 dqs_t 0 zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
xot2 dqs_t 0 zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
xot3 dqs_t 0 zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
xot4 dqs_t 0 zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
xoc1 dqs_c 0 zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
xoc2 dqs_c 0 zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
xoc3 dqs_c 0 zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
xoc4 dqs_c 0 zn0 zn1 zn2 zn3 zn4 vddq drv_pu_leg
* receiver, its dummy load, the delay line at the code
xbias vbn vddr 0 bias
xrx dqs_t dqs_c dclk dclkb vbn vddr 0 dqs_rx
xdum dclkb dumy 0 vddl vddl 0 dly_cell
Vs0 s0 0 {b0*vdd}
Vs1 s1 0 {b1*vdd}
Vs2 s2 0 {b2*vdd}
Vs3 s3 0 {b3*vdd}
Vs4 s4 0 {b4*vdd}
xdl dclk clk_e clk_o s0 s1 s2 s3 s4 vddl 0 dly_line
* the two slicers as the clocks' loads, inputs at rest, trim 0
Vcmp cmp 0 0.455
Vcmn cmn 0 0.445
Rcmp cmp inp 1k
Rcmn cmn inn 1k
Vtrim tz 0 0
Xse inp inn clk_e qe qeb tz tz tz tz tz tz tz vdds 0 slicer
Xso inp inn clk_o qo qob tz tz tz tz tz tz tz vdds 0 slicer
* straight to gmin stepping at the operating point (MOS capacitors of dly_cell and the slicer:
* docs/notes/strobe-moscap-singular.md)
.option noopiter
.control
set num_threads=1
tran 1p 3.4n
let hin = 0
let hrx = 0
let hln = 0
let hse = 0
let hso = 0
let sk = 0
foreach k 1 2 3 4
  meas tran ri when v(dqs_t)=v(dqs_c) rise=$k td=2.6n
  meas tran fi when v(dqs_t)=v(dqs_c) fall=1 td=$&ri
  meas tran rd when v(dclk)=v(vhalf) rise=$k td=2.6n
  meas tran fd when v(dclk)=v(vhalf) fall=1 td=$&rd
  meas tran r8 when v(xdl.n18)=v(vhalf) rise=$k td=2.6n
  meas tran f8 when v(xdl.n18)=v(vhalf) fall=1 td=$&r8
  meas tran re when v(clk_e)=v(vhalf) rise=$k td=2.6n
  meas tran fe when v(clk_e)=v(vhalf) fall=1 td=$&re
  meas tran ro when v(clk_o)=v(vhalf) rise=1 td=$&re
  let hin = hin + (fi - ri)/4
  let hrx = hrx + ((fd - rd) - (fi - ri))/4
  let hln = hln + ((f8 - r8) - (fd - rd))/4
  let hse = hse + ((fe - re) - (f8 - r8))/4
  let hso = hso + (ro - fe)/4
  let sk = sk + (ro - re - 78.125e-12)/4
  if $k = 1
    let re1 = re
  end
end
let per = (re - re1)/3*1e12
let s_in = (hin - 78.125e-12)*1e12
let s_rx = hrx*1e12
let s_ln = hln*1e12
let s_se = hse*1e12
let s_so = hso*1e12
let s_eo = sk*1e12
let s_sum = s_in + s_rx + s_ln + s_se + s_so
echo strobe_skew_eo_ps = $&s_eo
echo strobe_skew_in_ps = $&s_in
echo strobe_skew_rx_ps = $&s_rx
echo strobe_skew_line_ps = $&s_ln
echo strobe_skew_split_e_ps = $&s_se
echo strobe_skew_split_o_ps = $&s_so
echo strobe_skew_sum_ps = $&s_sum
echo strobe_period_ps = $&per
meas tran th max v(dqs_t) from=2.6n to=3.4n
meas tran tl min v(dqs_t) from=2.6n to=3.4n
meas tran ch max v(dqs_c) from=2.6n to=3.4n
meas tran cl min v(dqs_c) from=2.6n to=3.4n
let dcm = (v(dqs_t) + v(dqs_c))/2
let ddf = v(dqs_t) - v(dqs_c)
meas tran cm avg dcm from=2.6n to={2.6n+4*156.25p}
meas tran dmax max ddf from=2.6n to=3.4n
meas tran dmin min ddf from=2.6n to=3.4n
meas tran emax max v(clk_e) from=2.6n to=3.4n
meas tran emin min v(clk_e) from=2.6n to=3.4n
meas tran irx avg i(vddr) from=2.6n to={2.6n+4*156.25p}
let dpp = dmax - dmin
let esw = emax - emin
let ima = -irx*1e6
echo dqs_t_high_v = $&th
echo dqs_t_low_v = $&tl
echo dqs_c_high_v = $&ch
echo dqs_c_low_v = $&cl
echo dqs_cm_v = $&cm
echo dqs_diff_pp_v = $&dpp
echo clk_e_swing_v = $&esw
echo strobe_dqs_rx_current_ua = $&ima
let zq = v(vzq)[0]
echo strobe_zq_pu_code = $&zq
echo bench_end = 1
.endc
.end
