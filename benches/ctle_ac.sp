ctle_ac: CTLE small-signal gain, pad to outp - outn, at each boost code, with the slicers' load
* Bench parts (behavioural, not IP): the pad source (DC at 0.7 x vdd, the vref level; ac 1)
* through 25 ohm, the Thevenin of the far pad (60 ohm ODT in parallel with the 40 ohm trace); vref
* from a DC source at 0.7 x vdd through 5 kohm with 1 pF to vss (the reference DAC's tap
* resistance and decap); zero-volt ammeters Vi_inp and Vi_inn in series with the inputs; a
* differential ac current into the outputs, zero except in the output-pole run. The bias block
* makes vbn (the CTLE no longer uses it, see circuits/rx/ctle.sp; it stays as in the receiver).
* Gains are taken from the pad node inp itself, so the source impedance drops out.
* Load (use_slicer): 1, the default, puts the two slicers there (circuits/rx/slicer.sp, clock held
* low, trim code 0); 0 puts the stand-in of two nmos_lvt nfin=6 gates and cwire on each output. An
* earlier slicer file failed its operating point at ff (docs/notes/ctle-slicer-load.md); the slicer
* as it stands converges at tt, ss and ff, so the slicers are the default since the CTLE's headroom
* revision (docs/notes/ctle-headroom.md).
* Prints, for each code c = 2*b1 + b0: ctle_boost_code<c>_db (gain at 6.4 GHz less gain at 1 MHz),
* ctle_dc_gain_db (once a code) and ctle_dc_gain_code<c>_db, the gain at 6.4 GHz, the peak and its
* frequency, output common mode and offset, the CTLE's supply current, the input capacitance at
* inp (imaginary part of the input admittance at 6.4 GHz); then at code 0 the input capacitance
* at inn and the output pole (the phase of the differential output impedance at -45 degrees).
* Files (write_ac, default 0; scripts/runspice.py -D write_ac=1): ctle_ac_code<c>.txt in the run
* folder for each code, the AC response (outp - outn)/v(inp) from 1 MHz to 100 GHz at 40 points a
* decade (201 points), written by wrdata with a header line: columns frequency (Hz), h_re, h_im.
* use_slicer and write_ac are set before the header, so that a value given through
* scripts/runspice.py -D (which the header carries) overrides them.
.param use_slicer=1 write_ac=0
.include header.spice
* the slicers' operating point: skip the direct Newton step, which can print "singular matrix"
* on a latch node (circuits/rx/slicer.sp, header); gmin stepping, then source stepping. With
* gmin stepping skipped too (gminsteps=0, each operating point by source stepping alone, as this
* deck ran before) the slicer with its 7-bit trim failed its operating point at ff (source
* stepping failed, 2026-12-21, docs/notes/slicer-wide-trim.md); with it the deck ran in 3 s there.
.option noopiter
.include circuits/rx/bias.sp
.include circuits/rx/ctle.sp
.param cb0=0 cb1=0 acp=1 acn=0 aci=0
.csparam write_ac={write_ac}
Vdd vdd 0 {vdd}
Vdd_ctle vddc 0 {vdd}
Vb0 b0 0 {cb0*vdd}
Vb1 b1 0 {cb1*vdd}
Xbias vbn vdd 0 bias
Vpad pads 0 dc {0.7*vdd} ac {acp}
Rpad pads padi 25
Vi_inp padi inp 0
Vref refs 0 dc {0.7*vdd} ac {acn}
Rref refs refi 5k
Cref refi 0 1p
Vi_inn refi inn 0
Xctle inp inn outp outn b0 b1 vbn vddc 0 ctle
* load: the two slicers (circuits/rx/slicer.sp, clock held low, trim code 0) when use_slicer = 1
* (the default); else the stated stand-in below (use_slicer = 0)
.if (use_slicer == 1)
.include circuits/rx/slicer.sp
Xsl_e outp outn 0 qe qbe 0 0 0 0 0 0 0 vdd 0 slicer
Xsl_o outp outn 0 qo qbo 0 0 0 0 0 0 0 vdd 0 slicer
.else
* slicer inputs: each output drives the input gate of the even and of the odd slicer, each
* an nmos_lvt nfin=6 held in inversion (source at vss, drain on its own node, which the channel
* holds at vss: the largest gate capacitance) with cwire of its own
.param aj=7.29e-16 pj=27e-9
Nld_pe xl_pe outp 0 0 nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={14*pj} pdej={14*pj}
Nld_po xl_po outp 0 0 nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={14*pj} pdej={14*pj}
Nld_ne xl_ne outn 0 0 nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={14*pj} pdej={14*pj}
Nld_no xl_no outn 0 0 nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={14*pj} pdej={14*pj}
Cw_lpe outp 0 {cwire}
Cw_lpo outp 0 {cwire}
Cw_lne outn 0 {cwire}
Cw_lno outn 0 {cwire}
.endif
* differential test current into the outputs (zero except in the output-pole run)
Iout_p 0 outp dc 0 ac {aci} 0
Iout_n 0 outn dc 0 ac {aci} 180
.control
set wr_vecnames
set wr_singlescale
foreach c 0 1 2 3
  let b0 = $c - 2*floor($c/2)
  let b1 = floor($c/2)
  alterparam cb0 = $&b0
  alterparam cb1 = $&b1
  alterparam acp = 1
  alterparam acn = 0
  reset
  op
  let icm = -i(vdd_ctle)*1e3
  let vcm = (v(outp) + v(outn))/2
  let voff = (v(outp) - v(outn))*1e3
  set icm_s = $&icm
  set vcm_s = $&vcm
  set voff_s = $&voff
  ac dec 40 1e6 100e9
  let h = (v(outp) - v(outn))/v(inp)
  let hdb = db(h)
  meas ac gdc find hdb at=1e6
  meas ac g64 find hdb at=6.4e9
  meas ac gpk max hdb from=1e6 to=100e9
  meas ac fpk max_at hdb from=1e6 to=100e9
  let y = i(vi_inp)/v(inp)
  let cin = imag(y)/(2*pi*frequency)
  meas ac cinp find cin at=6.4e9
  let boost = g64 - gdc
  let fpk_ghz = fpk/1e9
  let cinp_ff = cinp*1e15
  echo ctle_boost_code{$c}_db = $&boost
  echo ctle_dc_gain_db = $&gdc
  echo ctle_dc_gain_code{$c}_db = $&gdc
  echo ctle_gain_6g4_code{$c}_db = $&g64
  echo ctle_peak_code{$c}_db = $&gpk
  echo ctle_peak_freq_code{$c}_ghz = $&fpk_ghz
  echo ctle_out_cm_code{$c}_v = $vcm_s
  echo ctle_out_offset_code{$c}_mv = $voff_s
  echo ctle_current_code{$c}_ma = $icm_s
  echo ctle_cin_inp_code{$c}_ff = $&cinp_ff
  if write_ac > 0.5
    let h_re = real(h)
    let h_im = imag(h)
    wrdata ctle_ac_code{$c}.txt h_re h_im
  end
end
* input capacitance at inn: the same at code 0, ac on the vref source alone
alterparam cb0 = 0
alterparam cb1 = 0
alterparam acp = 0
alterparam acn = 1
reset
ac dec 40 1e6 100e9
let yn = i(vi_inn)/v(inn)
let cinn = imag(yn)/(2*pi*frequency)
meas ac cinn64 find cinn at=6.4e9
let cinn_ff = cinn64*1e15
echo ctle_cin_inn_ff = $&cinn_ff
* output pole: differential current into the outputs, inputs at their DC levels, code 0;
* the pole is where the phase of the differential output impedance reaches -45 degrees
alterparam acn = 0
alterparam aci = 1
reset
ac dec 100 1e8 200e9
let zph = 180/pi*cph(v(outp) - v(outn))
meas ac fpole when zph=-45
let fpole_ghz = fpole/1e9
echo ctle_out_pole_ghz = $&fpole_ghz
echo bench_end = 1
.endc
