# CTLE: triode devices in the DC degeneration, and code 0's steering

## Seen

Trial versions of circuits/rx/ctle.sp, each run through benches/ctle_dc.sp (schematic, slicers as
the load; the trial cells were not kept). With the first cut's thermometer of bare nmos_slvt triode
segments between the sources (on at the low codes) and with the tails already given more headroom,
code 0 at ss lost 0.22 dB of incremental gain by vref + 20 mV and 1 dB at vref + 62 mV, while code 3
(the segments off, Rs0 alone) lost 0.07 dB at + 20 mV. Making each segment a resistor with a
smaller triode switch in its middle moved code 0's 1 dB point to + 86 mV at ss (+ 68 to + 102 mV at
tt). Below vref, code 0 still left 1 dB at - 124 mV at tt with its tail 80 mV from saturation.

## Cause

- A triode device with its gate at vdd conducts in proportion to vdd - Vth less the mean of its
  source and drain. Both follow the sources' common mode, which follows the pad (the input is
  single-ended: inn is vref). At code 0 the mean rose 48 mV at vref + 100 mV, the segments'
  overdrive fell by about a quarter, the degeneration grew and the gain fell: an even-order tilt.
- With the code stepping the DC degeneration, code 0 (boost at most 1 dB with one Cs for all
  codes) must be the least degenerated, and its DC gain is then code 3's gain at 6.4 GHz, above
  code 3's DC gain by its boost. The current steered from one side to the other, i = A Vin / (2 Rl)
  against the tail current I, is A Vin / (2 I Rl): with A about 1.3 and I Rl about 0.14 V (all the
  output common mode allows), i / I reaches 0.6 to 0.7 at 150 mV (an estimate from that ratio),
  and the gain rests there on the input pair's gm, which follows the current.

## Fix

The DC path holds no triode device: Rs0 alone sets the degeneration at DC, at every code, and
the code's segments (each a resistor, 70 % or half of it, around its triode switch) sit in series
with Cs, where only the high-frequency current flows. Every code then has code 3's DC behaviour and
its low gain (-4.1 dB at tt), so i / I stays near 0.3 (the same estimate). The boost at 6.4 GHz is set by the plateau
gm Rl / (1 + a Rc / (Rs0 + Rc)) of each code's branch resistance Rc, with the code-3 pole (about
3.2 GHz from the cell's values) below 6.4 GHz. Result (benches/ctle_dc.sp, final cell): every code within -0.88 / +0.24 dB
over vref +-150 mV at ss, the codes within 0.01 dB of each other; benches/ctle_ac.sp boosts 0.57,
2.38, 4.83 and 7.14 dB at tt.
