ctle_tran: 12.8 Gb/s PRBS7 through an RC low-pass into the CTLE, eye at its output, codes 0 and 3
* Bench parts (behavioural, not IP): the pattern source, a PWL of 0 and 1 (20 ps linear edges,
* 12 ps from 20 % to 80 %) scaled by Epat to the far end's DC levels, 0.4 x vdd low and vdd high;
* the channel stand-in, 25 ohm into 2 pF (one pole at 3.2 GHz, 7 dB down at 6.4 GHz like the
* specification's trace); vref at 0.7 x vdd through 5 kohm with 1 pF to vss; the stand-in
* slicer-input load of benches/ctle_ac.sp (its use_slicer = 0: two nmos_lvt nfin=6 gates and cwire
* on each output), the heavier of the two loads. The pattern: 9 bits of preamble (the end of the
* sequence), then the 127 bits of PRBS7 (x^7 + x^6 + 1, seed all ones), which are the bits compared.
* Prints, at codes 0 and 3 and for the pad itself (inp - inn): the best inner eye opening over
* the 127 bits (lowest one less highest zero at one sampling phase) and the eye width (the span
* of phases with a positive opening, in UI). A run of 2026-12-18 checked the folding once against
* an independent numpy model of the same source and RC (pad eye 213.7 mV and 0.845 UI there,
* 213.0 mV and 0.845 UI here, tt); that check is not kept as a test.
* This is a short fixed pattern through a one-pole stand-in, not the specification's channel, and
* shows no error rate.
.include header.spice
.include circuits/rx/bias.sp
.include circuits/rx/ctle.sp
.param cb0=0 cb1=0
.param aj=7.29e-16 pj=27e-9
Vdd vdd 0 {vdd}
Vdd_ctle vddc 0 {vdd}
Vb0 b0 0 {cb0*vdd}
Vb1 b1 0 {cb1*vdd}
Xbias vbn vdd 0 bias
Vpat pat 0 pwl(
+ 0.000p 1 68.125p 1 88.125p 0 224.375p 0 244.375p 1 302.500p 1 322.500p 0 380.625p 0
+ 400.625p 1 458.750p 1 478.750p 0 536.875p 0 556.875p 1 615.000p 1 635.000p 0 693.125p 0
+ 713.125p 1 1240.000p 1 1260.000p 0 1708.750p 0 1728.750p 1 1786.875p 1 1806.875p 0
+ 2177.500p 0 2197.500p 1 2333.750p 1 2353.750p 0 2646.250p 0 2666.250p 1 2724.375p 1
+ 2744.375p 0 2802.500p 0 2822.500p 1 2880.625p 1 2900.625p 0 3115.000p 0 3135.000p 1
+ 3427.500p 1 3447.500p 0 3583.750p 0 3603.750p 1 3661.875p 1 3681.875p 0 3896.250p 0
+ 3916.250p 1 3974.375p 1 3994.375p 0 4052.500p 0 4072.500p 1 4208.750p 1 4228.750p 0
+ 4365.000p 0 4385.000p 1 4599.375p 1 4619.375p 0 4677.500p 0 4697.500p 1 4755.625p 1
+ 4775.625p 0 4833.750p 0 4853.750p 1 4911.875p 1 4931.875p 0 5068.125p 0 5088.125p 1
+ 5458.750p 1 5478.750p 0 5536.875p 0 5556.875p 1 5615.000p 1 5635.000p 0 5927.500p 0
+ 5947.500p 1 6161.875p 1 6181.875p 0 6396.250p 0 6416.250p 1 6474.375p 1 6494.375p 0
+ 6630.625p 0 6650.625p 1 6708.750p 1 6728.750p 0 6865.000p 0 6885.000p 1 7021.250p 1
+ 7041.250p 0 7099.375p 0 7119.375p 1 7255.625p 1 7275.625p 0 7333.750p 0 7353.750p 1
+ 7411.875p 1 7431.875p 0 7490.000p 0 7510.000p 1 7646.250p 1 7666.250p 0 7724.375p 0
+ 7744.375p 1 8036.875p 1 8056.875p 0 8115.000p 0 8135.000p 1 8271.250p 1 8291.250p 0
+ 8505.625p 0 8525.625p 1 8661.875p 1 8681.875p 0 8740.000p 0 8760.000p 1 8818.125p 1
+ 8838.125p 0 8974.375p 0 8994.375p 1 9052.500p 1 9072.500p 0 9130.625p 0 9150.625p 1
+ 9365.000p 1 9385.000p 0 9443.125p 0 9463.125p 1 9677.500p 1 9697.500p 0 9833.750p 0
+ 9853.750p 1 9990.000p 1 10010.000p 0 10146.250p 0 10166.250p 1 10224.375p 1 10244.375p 0
+ 10302.500p 0 10322.500p 1 10380.625p 1 10400.625p 0 10458.750p 0 10478.750p 1 10536.875p 1
+ 10556.875p 0 10825.000p 0
+ )
Vlo lo 0 {0.4*vdd}
Epat src lo pat 0 {0.6*vdd}
Rch src inp 25
Cch inp 0 2p
Vref refs 0 {0.7*vdd}
Rref refs inn 5k
Cref inn 0 1p
Xctle inp inn outp outn b0 b1 vbn vddc 0 ctle
Nld_pe xl_pe outp 0 0 nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={14*pj} pdej={14*pj}
Nld_po xl_po outp 0 0 nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={14*pj} pdej={14*pj}
Nld_ne xl_ne outn 0 0 nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={14*pj} pdej={14*pj}
Nld_no xl_no outn 0 0 nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={14*pj} pdej={14*pj}
Cw_lpe outp 0 {cwire}
Cw_lpo outp 0 {cwire}
Cw_lne outn 0 {cwire}
Cw_lno outn 0 {cwire}
.control
compose bits values
+ 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0
+ 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1
+ 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
* eye: sample bit k at (k + 9) UI + ph on a 1 ps grid, ph from 0 to 2 UI in 2 ps steps; the
* opening at ph is the lowest sampled one less the highest sampled zero; the width counts the
* phases with a positive opening
foreach c 0 3 4
  if $c = 4
    alterparam cb0 = 0
    alterparam cb1 = 0
  else
    let b0 = $c - 2*floor($c/2)
    let b1 = floor($c/2)
    alterparam cb0 = $&b0
    alterparam cb1 = $&b1
  end
  reset
  tran 1p 10.9n
  linearize v(outp) v(outn) v(inp) v(inn)
  if $c = 4
    let d = v(inp) - v(inn)
  else
    let d = v(outp) - v(outn)
  end
  let best = -10
  let nopen = 0
  let ph = 0
  while ph < 156
    let lo1 = 10
    let hi0 = -10
    let k = 0
    while k < 127
      let idx = floor((k + 9)*78.125 + ph + 0.5)
      let x = d[idx]
      if bits[k] > 0.5
        if x < lo1
          let lo1 = x
        end
      else
        if x > hi0
          let hi0 = x
        end
      end
      let k = k + 1
    end
    let op = lo1 - hi0
    if op > best
      let best = op
    end
    if op > 0
      let nopen = nopen + 1
    end
    let ph = ph + 2
  end
  let eye_mv = best*1e3
  let eye_ui = nopen*2/78.125
  if $c = 4
    echo ctle_tran_pad_eye_mv = $&eye_mv
    echo ctle_tran_pad_eye_ui = $&eye_ui
  else
    echo ctle_tran_eye_code{$c}_mv = $&eye_mv
    echo ctle_tran_eye_code{$c}_ui = $&eye_ui
  end
end
let nbits = length(bits)
echo ctle_tran_bits = $&nbits
echo bench_end = 1
.endc
