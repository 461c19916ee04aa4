ctle_dc: CTLE large-signal DC transfer, pad swept against vref, at each boost code, slicers as load
* Bench parts (behavioural, not IP): the pad source, a DC source at 0.7 x vdd (the vref level) in
* series with the swept source Vdel, through 25 ohm (the Thevenin of the far pad, as in
* benches/ctle_ac.sp); vref from a DC source at 0.7 x vdd through 5 kohm with 1 pF to vss (the
* reference DAC's tap resistance and decap). The bias block makes vbn (unused by the CTLE since
* its headroom revision). The CTLE has a supply source of its own (vddc).
* Load (use_slicer): 1, the default, puts the two slicers (circuits/rx/slicer.sp, clock held low,
* trim code 0) on the outputs; 0 puts the stand-in of benches/ctle_ac.sp there instead (two
* nmos_lvt nfin=6 gates in inversion and cwire on each output). At DC the gates draw no current, so
* the load sets only the operating point's convergence, not the figures.
* Sweep: Vdel = inp - vref from -400 mV to +400 mV in 2 mV steps, 401 points, at each code
* c = 2*b1 + b0. For each code it prints (names end in _code<c>):
*   ctle_dc_points_code<c>      the count of sweep points solved (401)
*   ctle_dc_ssgain_code<c>_db   small-signal gain at vref, d(outp - outn)/d(inp) at Vdel = 0 (dB)
*   ctle_dc_compress_db_code<c> lowest incremental gain over vref +-150 mV relative to that
*                               (dB, <= 0)
*   ctle_dc_expand_db_code<c>   highest incremental gain over the same window relative to it
*                               (dB, >= 0)
*   ctle_dc_gain_m210_code<c>_db, ctle_dc_gain_p210_code<c>_db  the incremental gain at vref -210
*                               and +210 mV (the pad's largest swing) relative to it (dB)
*   ctle_dc_lin_lo_code<c>_mv, ctle_dc_lin_hi_code<c>_mv  the first Vdel below and above vref at
*                               which the incremental gain leaves +-1 dB of its value at vref
*                               (-400 or +400 when it stays within 1 dB over the whole sweep)
*   ctle_dc_offset_code<c>_mv   input offset: Vdel where outp = outn
*   ctle_dc_out_m150_code<c>_mv, ctle_dc_out_p150_code<c>_mv  outp - outn at vref -150 and +150 mV
*   ctle_dc_out_m210_code<c>_mv, ctle_dc_out_p210_code<c>_mv  the same at vref -210 and +210 mV
*   ctle_dc_out_cm_code<c>_v    output common mode at vref
*   ctle_dc_sat150_<dev>_code<c>_mv     smallest Vds - Vdsat over vref +-150 mV, and
*   ctle_dc_sat150_<dev>_at_code<c>_mv  the Vdel where it occurs; ctle_dc_sat210_<dev>_code<c>_mv
*                               and ctle_dc_sat210_<dev>_at_code<c>_mv the same over vref +-210 mV;
*                               for dev = nin_p, ntail_p (side p, the pad's side: the inp stack
*                               drains to outn) and nin_n, ntail_n (side n, vref's side). Each
*                               input device of circuits/rx/ctle.sp is a stack of two with one
*                               gate; nin_p and nin_n are the upper devices (Nin_p: drain outn,
*                               source mp; Nin_n: drain outp, source mn), whose saturation is the
*                               stack's; the lower ones (Nin2_p, Nin2_n) work in triode by
*                               construction and are not printed. Vds from the terminal node
*                               voltages (the cards have rdsmod = 0: no series resistance outside
*                               the I-V; a tail's source is st_p or st_n, the top of its source
*                               resistor), Vdsat the device's own operating-point variable vdssat
*                               (BSIM-CMG), point by point. The node and device names are those
*                               of the cell.
* Saved vectors: `reset` (each code's, which takes up its alterparam) drops an earlier `save`, and a
* device quantity such as @n.xctle.nin_p[vdssat] that is not saved again reads as one value, not
* the sweep's (docs/notes/ctle-dc-bench-reset.md). So each code saves its vectors after its reset,
* and every vector that a figure reads is checked to hold one value a sweep point: a vector of any
* other length, or a sweep that solved fewer points, prints an error and ends ngspice with exit
* code 1 before any figure of that code is printed (and bench_end never is).
* The incremental gain is ngspice's deriv() of outp - outn against the sweep. A meas that finds
* nothing prints an error, which scripts/runspice.py counts as a failed run; a gain at or below 0
* in the window makes the log of the compression fail the same way.
* Files (write_dc, default 0; scripts/runspice.py -D write_dc=1): ctle_dc_code<c>.txt in the run
* folder, columns v-sweep (inp - vref, V), outp - outn (V), outp, outn (V).
* use_slicer and write_dc are set before the header, so that a value given through
* scripts/runspice.py -D (which the header carries) overrides them.
* Figures: circuits/rx/ctle.sp (header) and docs/notes/ctle-headroom.md (before and after).
.param use_slicer=1 write_dc=0
.include header.spice
* the slicers' operating point: skip the direct Newton step, which can print "singular matrix"
* on a latch node (circuits/rx/slicer.sp, header), and go straight to gmin stepping
.option noopiter
.include circuits/rx/bias.sp
.include circuits/rx/ctle.sp
.param cb0=0 cb1=0
.csparam write_dc={write_dc}
Vdd vdd 0 {vdd}
Vdd_ctle vddc 0 {vdd}
Vb0 b0 0 {cb0*vdd}
Vb1 b1 0 {cb1*vdd}
Xbias vbn vdd 0 bias
Vcm padc 0 {0.7*vdd}
Vdel pads padc 0
Rpad pads inp 25
Vref refs 0 {0.7*vdd}
Rref refs inn 5k
Cref inn 0 1p
Xctle inp inn outp outn b0 b1 vbn vddc 0 ctle
* load: the two slicers when use_slicer = 1 (the default), else the stand-in of benches/ctle_ac.sp
.if (use_slicer == 1)
.include circuits/rx/slicer.sp
Xsl_e outp outn 0 qe qbe 0 0 0 0 0 0 0 vdd 0 slicer
Xsl_o outp outn 0 qo qbo 0 0 0 0 0 0 0 vdd 0 slicer
.else
.param aj=7.29e-16 pj=27e-9
Nld_pe xl_pe outp 0 0 nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={10*pj} pdej={10*pj}
Nld_po xl_po outp 0 0 nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={10*pj} pdej={10*pj}
Nld_ne xl_ne outn 0 0 nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={10*pj} pdej={10*pj}
Nld_no xl_no outn 0 0 nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={10*pj} pdej={10*pj}
Cw_lpe outp 0 {cwire}
Cw_lpo outp 0 {cwire}
Cw_lne outn 0 {cwire}
Cw_lno outn 0 {cwire}
.endif
.control
set wr_vecnames
set wr_singlescale
* the sweep and its count of points; every vector read below must hold one value a point
let vlo = -0.4
let vhi = 0.4
let vstep = 0.002
let nsw = floor((vhi - vlo)/vstep + 0.5) + 1
set vlo_s = $&vlo
set vhi_s = $&vhi
set vstep_s = $&vstep
set nsw_s = $&nsw
* the vectors that the figures read, each saved after each reset and checked after each sweep
set vecs = ( v(inp) v(inn) v(outp) v(outn) v(xctle.mp) v(xctle.mn) v(xctle.sp) v(xctle.sn)
+ v(xctle.st_p) v(xctle.st_n)
+ @n.xctle.nin_p[vdssat] @n.xctle.nin_n[vdssat] @n.xctle.ntail_p[vdssat] @n.xctle.ntail_n[vdssat] )
* the +-1 dB limits of the relative incremental gain, as ratios
let rlo = 10^(-1/20)
let rhi = 10^(1/20)
set rlo_s = $&rlo
set rhi_s = $&rhi
foreach c 0 1 2 3
  let b0 = $c - 2*floor($c/2)
  let b1 = floor($c/2)
  alterparam cb0 = $&b0
  alterparam cb1 = $&b1
  reset
  * a reset drops the saves made before it: a device quantity not saved again after it holds one
  * value, not the sweep's
  save $vecs
  dc vdel $vlo_s $vhi_s $vstep_s
  foreach vec $vecs
    let nv = 0
    let nv = length($vec)
    if nv <> nsw
      echo ctle_dc: error: $vec holds $&nv values at code $c against a sweep of $nsw_s points
      quit 1
    end
  end
  let x = v(inp) - v(inn)
  let npts = length(x)
  let vd = v(outp) - v(outn)
  let g = deriv(vd)
  meas dc g0 find g at=0
  let gr = g/g0
  meas dc grmin min gr from=-0.1501 to=0.1501
  meas dc grmax max gr from=-0.1501 to=0.1501
  meas dc grm210 find gr at=-0.21
  meas dc grp210 find gr at=0.21
  let comp = 20*log10(grmin)
  let expd = 20*log10(grmax)
  let g0db = 20*log10(g0)
  let grm210db = 20*log10(grm210)
  let grp210db = 20*log10(grp210)
  meas dc voff when vd=0
  meas dc vdm find vd at=-0.15
  meas dc vdp find vd at=0.15
  meas dc vdm210 find vd at=-0.21
  meas dc vdp210 find vd at=0.21
  let vcm = (v(outp) + v(outn))/2
  meas dc vcm0 find vcm at=0
  * saturation margins: Vds - Vdsat of each upper input device and tail, the smallest over
  * vref +-150 mV and +-210 mV, and the pad's offset from vref where it occurs
  let m_nin_p = v(outn) - v(xctle.mp) - @n.xctle.nin_p[vdssat]
  let m_nin_n = v(outp) - v(xctle.mn) - @n.xctle.nin_n[vdssat]
  let m_ntail_p = v(xctle.sp) - v(xctle.st_p) - @n.xctle.ntail_p[vdssat]
  let m_ntail_n = v(xctle.sn) - v(xctle.st_n) - @n.xctle.ntail_n[vdssat]
  foreach dev nin_p ntail_p nin_n ntail_n
    meas dc w_{$dev} min m_{$dev} from=-0.1501 to=0.1501
    meas dc wat_{$dev} min_at m_{$dev} from=-0.1501 to=0.1501
    meas dc s_{$dev} min m_{$dev} from=-0.2101 to=0.2101
    meas dc sat_{$dev} min_at m_{$dev} from=-0.2101 to=0.2101
  end
  * the 1 dB limits: walk outward from the point nearest vref
  let i0 = 0
  let k = 0
  while k < npts
    if abs(x[k]) < abs(x[i0])
      let i0 = k
    end
    let k = k + 1
  end
  let lhi = x[npts - 1]
  let k = i0
  while k < npts
    if gr[k] < $rlo_s
      let lhi = x[k]
      break
    end
    if gr[k] > $rhi_s
      let lhi = x[k]
      break
    end
    let k = k + 1
  end
  let llo = x[0]
  let k = i0
  while k >= 0
    if gr[k] < $rlo_s
      let llo = x[k]
      break
    end
    if gr[k] > $rhi_s
      let llo = x[k]
      break
    end
    let k = k - 1
  end
  let voff_mv = voff*1e3
  let vdm_mv = vdm*1e3
  let vdp_mv = vdp*1e3
  let vdm210_mv = vdm210*1e3
  let vdp210_mv = vdp210*1e3
  let lhi_mv = lhi*1e3
  let llo_mv = llo*1e3
  echo ctle_dc_points_code{$c} = $&npts
  echo ctle_dc_ssgain_code{$c}_db = $&g0db
  echo ctle_dc_compress_db_code{$c} = $&comp
  echo ctle_dc_expand_db_code{$c} = $&expd
  echo ctle_dc_gain_m210_code{$c}_db = $&grm210db
  echo ctle_dc_gain_p210_code{$c}_db = $&grp210db
  echo ctle_dc_lin_lo_code{$c}_mv = $&llo_mv
  echo ctle_dc_lin_hi_code{$c}_mv = $&lhi_mv
  echo ctle_dc_offset_code{$c}_mv = $&voff_mv
  echo ctle_dc_out_m150_code{$c}_mv = $&vdm_mv
  echo ctle_dc_out_p150_code{$c}_mv = $&vdp_mv
  echo ctle_dc_out_m210_code{$c}_mv = $&vdm210_mv
  echo ctle_dc_out_p210_code{$c}_mv = $&vdp210_mv
  echo ctle_dc_out_cm_code{$c}_v = $&vcm0
  foreach dev nin_p ntail_p nin_n ntail_n
    let w_mv = w_{$dev}*1e3
    let wat_mv = wat_{$dev}*1e3
    let s_mv = s_{$dev}*1e3
    let sat_mv = sat_{$dev}*1e3
    echo ctle_dc_sat150_{$dev}_code{$c}_mv = $&w_mv
    echo ctle_dc_sat150_{$dev}_at_code{$c}_mv = $&wat_mv
    echo ctle_dc_sat210_{$dev}_code{$c}_mv = $&s_mv
    echo ctle_dc_sat210_{$dev}_at_code{$c}_mv = $&sat_mv
  end
  if write_dc > 0.5
    let outp_v = v(outp)
    let outn_v = v(outn)
    wrdata ctle_dc_code{$c}.txt vd outp_v outn_v
  end
end
echo bench_end = 1
.endc
