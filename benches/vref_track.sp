vref_track: how vref_dac's vref follows its VDDQ when the package supply moves (AC, step, rings)
* VDDQ reaches the DAC from an ideal bench source through a 1 ohm bench resistor (the package's
* source resistance, bench part). The code comes from static bench sources through 1 kohm, as a
* register on the core supply holds it; the core supply vdd does not move. Loads on vref: two
* nmos_lvt nfin=8 gates, drains through 1 kohm to vdd (stand-ins for the CTLE's inn and the DQS
* receiver's vref inputs).
* (Since the strobe became a complementary pair, dqs_rx reads DQS_t against DQS_c and no longer
* loads vref: the second gate is now a spare load, kept so that the figures stay comparable.)
* Reference for comparison (bench part, not IP): the plain arrangement, a resistive divider with
* the DAC's own ratio and source resistance at code 70 (two resistors, set in the run to rout/0.7
* to vddq and rout/0.3 to vssq, rout being vref's measured DC source resistance at code 70: the
* string's tap and the tree's seven switches) and the same 1 pF decoupling (times cscale) to vssq
* alone, node vnaive.
* Figures: ratio_dc_code<k>; rout_code<k> = vref's DC source resistance (ohm, from an AC current
* into vref at 1 kHz, bench source Iinj) and pole_code<k> = the frequency where that impedance
* falls by 3 dB (the string and tree against the decap: the slow pole); track_<f> = |dvref/dVDDQ|
* divided by the DC ratio vref/VDDQ, at code 70 (the logic's reset code), 0, 32 (the tree's slowest
* path) and 127, and f = 100 MHz, 300 MHz, 1 GHz, 3 GHz (1 = perfect tracking), with its smallest
* and largest value from 10 kHz to 10 GHz; phase in degrees; then transients at code 70: a 20 mV
* step of VDDQ (20 ps edge), and 20 mV peak-to-peak rings at 100 MHz and 1 GHz, each giving the
* worst |vref - k VDDQ| with k the DC ratio, and the ring's vref swing over VDDQ swing; last, the
* capacitance of the pins c0, c6 and vddq at code 70 from their AC current at 1 GHz (the reference
* node disconnected for the vddq figure).
.include header.spice
.include circuits/rx/vref_dac.sp
.param aj=7.29e-16 pj=27e-9

Vq_dc vq_a 0 dc {vdd} ac 1
Vq_step vq_b vq_a pwl(0 0 0.3n 0 0.32n 0)
Vq_ring vq_s vq_b sin(0 0 1e9 0 0)
Rq vq_s vddq 1
Vdd vdd 0 {vdd}
Vc0 c0_s 0 0
Vc1 c1_s 0 {vdd}
Vc2 c2_s 0 {vdd}
Vc3 c3_s 0 0
Vc4 c4_s 0 0
Vc5 c5_s 0 0
Vc6 c6_s 0 {vdd}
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

Iinj 0 vref dc 0 ac 0
Rn_top vddq vnaive 100k
Rn_bot vnaive 0 233k
Cn vnaive 0 {1p*cscale}

* noopiter: go straight to gmin stepping; the direct first Newton step of the operating point
* hits a singular matrix on a BSIM-CMG thermal node (#t) and gmin stepping follows anyway;
* rshunt=1e12 (1 Tohm from every node to ground) ties down the thermal nodes that still gave
* "singular matrix" at some codes of benches/vref_dc.sp (docs/notes/vref-singular-thermal-node.md)
* gminsteps=0: each operating point (the op and each ac's) by source stepping, as in
* benches/vref_dc.sp. On the 7-bit DAC at ff, code 32, the operating point of the second ac failed
* with gmin stepping (dynamic, true, then source stepping from the gmin-stepped start, then the
* transient operating point: "timestep too small", docs/notes/vref-7bit-range.md); source
* stepping from zero converges at every code and corner of benches/vref_dc.sp.
.option noopiter rshunt=1e12 gminsteps=0
.control
* --- AC at codes 70, 0, 32, 127 (a code bit high is the corner's vdd) -----------------------
op
let vhi = v(vdd)
set vh = "$&vhi"
foreach code 70 0 32 127
  let n = $code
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
  let kdc = v(vref) / v(vddq)
  echo ratio_dc_code$code = $&kdc
  set kd = "$&kdc"
  * vref's source impedance: 1 A of AC current into vref, VDDQ held
  alter vq_dc ac = 0
  alter iinj ac = 1
  ac dec 20 1e3 1e9
  let zm = mag(v(vref))
  meas ac rout find zm at=1e3
  let z3 = rout / sqrt(2)
  meas ac fpole when zm = z3
  echo rout_code$code = $&rout
  echo pole_code$code = $&fpole
  if $code = 70
    let rn_t = rout / 0.7
    let rn_b = rout / 0.3
    alter rn_top = $&rn_t
    alter rn_bot = $&rn_b
  end
  alter iinj ac = 0
  alter vq_dc ac = 1
  ac dec 20 1e4 1e10
  let r = v(vref) / v(vddq)
  let trk = mag(r) / $kd
  let phd = 180 / pi * ph(r)
  let trkn = mag(v(vnaive) / v(vddq)) / 0.7
  meas ac t100m find trk at=1e8
  meas ac t300m find trk at=3e8
  meas ac t1g find trk at=1e9
  meas ac t3g find trk at=3e9
  meas ac p100m find phd at=1e8
  meas ac p1g find phd at=1e9
  echo track_100m_code$code = $&t100m
  echo track_300m_code$code = $&t300m
  echo track_1g_code$code = $&t1g
  echo track_3g_code$code = $&t3g
  echo phase_deg_100m_code$code = $&p100m
  echo phase_deg_1g_code$code = $&p1g
  let trkmin = vecmin(trk)
  let trkmax = vecmax(trk)
  echo track_min_10k_10g_code$code = $&trkmin
  echo track_max_10k_10g_code$code = $&trkmax
  if $code = 70
    wrdata vref_track_ac.txt trk phd
    meas ac n100m find trkn at=1e8
    meas ac n1g find trkn at=1e9
    echo naive_track_100m = $&n100m
    echo naive_track_1g = $&n1g
  end
end
* --- transients at code 70 -------------------------------------------------------------------
alter vc0 dc = 0
alter vc1 dc = $vh
alter vc2 dc = $vh
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = $vh
op
let kdc = v(vref) / v(vddq)
set kd = "$&kdc"
echo ratio_dc_tran_code70 = $&kdc
* a 20 mV droop of VDDQ with a 20 ps edge at 0.3 ns
alter @vq_step[pwl] = [ 0 0 0.3n 0 0.32n -0.02 ]
tran 1p 3n
wrdata vref_track_step.txt v(vref) v(vddq) v(vnaive)
let e = abs(v(vref) - $kd * v(vddq))
let en = abs(v(vnaive) - 0.7 * v(vddq))
meas tran step_err_max max e from=0.3n to=3n
meas tran step_naive_err_end find en at=3n
meas tran step_err_late max e from=0.5n to=3n
meas tran step_err_end find e at=3n
echo step_vref_err_max = $&step_err_max
echo step_vref_err_max_after_0p5ns = $&step_err_late
echo step_vref_err_at_3ns = $&step_err_end
echo step_naive_err_at_3ns = $&step_naive_err_end
* a 20 mV peak-to-peak ring of VDDQ at 1 GHz, measured over its fourth and fifth cycles
alter @vq_step[pwl] = [ 0 0 0.3n 0 0.32n 0 ]
alter @vq_ring[sin] = [ 0 0.01 1e9 0 0 ]
tran 1p 5n
let e = abs(v(vref) - $kd * v(vddq))
let en = abs(v(vnaive) - 0.7 * v(vddq))
meas tran q_pp pp v(vddq) from=3n to=5n
meas tran r_pp pp v(vref) from=3n to=5n
meas tran n_pp pp v(vnaive) from=3n to=5n
meas tran ring_err_max max e from=3n to=5n
let ring_track = r_pp / q_pp / $kd
let ring_naive = n_pp / q_pp / 0.7
echo ring_1g_track = $&ring_track
echo ring_1g_vref_err_max = $&ring_err_max
echo ring_1g_naive_track = $&ring_naive
* the same ring at 100 MHz, measured over its second cycle
alter @vq_ring[sin] = [ 0 0.01 1e8 0 0 ]
tran 1p 20n
let e = abs(v(vref) - $kd * v(vddq))
meas tran q_pp pp v(vddq) from=10n to=20n
meas tran r_pp pp v(vref) from=10n to=20n
meas tran n_pp pp v(vnaive) from=10n to=20n
meas tran ring_err_max max e from=10n to=20n
let ring_track = r_pp / q_pp / $kd
let ring_naive = n_pp / q_pp / 0.7
echo ring_100m_track = $&ring_track
echo ring_100m_vref_err_max = $&ring_err_max
echo ring_100m_naive_track = $&ring_naive
* --- pin capacitances at code 70, from the AC current at 1 GHz (interface figures) -------------
alter vq_dc ac = 0
alter vc0 ac = 1
ac lin 1 1e9 1e9
let c_pin_c0 = abs(imag(i(vc0))) / (2 * pi * 1e9)
echo c_pin_c0 = $&c_pin_c0
alter vc0 ac = 0
alter vc6 ac = 1
ac lin 1 1e9 1e9
let c_pin_c6 = abs(imag(i(vc6))) / (2 * pi * 1e9)
echo c_pin_c6 = $&c_pin_c6
alter vc6 ac = 0
alter vq_dc ac = 1
alter rn_top = 1e12
ac lin 1 1e9 1e9
let c_pin_vddq = abs(imag(i(vq_dc))) / (2 * pi * 1e9)
echo c_pin_vddq = $&c_pin_vddq
echo bench_end = 1
.endc
.end
