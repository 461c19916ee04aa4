# CTLE: the upper half of the eye compressed (headroom)

## Seen

benches/ctle_dc.sp (the pad swept against vref over +-200 mV, 201 points, both slicers as the load,
schematic) on the first-cut circuits/rx/ctle.sp, every code, at tt, ss and ff. The incremental
gain d(outp - outn)/d(inp) fell far below its value at vref within vref +-150 mV, and it fell first
above vref; the inp device left saturation there, and at ss the tail on the pad's side left it
below vref:

| figure (code 0 / 1 / 2 / 3) | tt | ss | ff |
|---|---|---|---|
| small-signal gain at vref (dB) | 8.00 / 5.10 / 3.08 / 0.27 | 6.89 / 4.17 / 2.38 / 0.04 | 8.34 / 5.36 / 3.28 / 0.36 |
| lowest incremental gain over vref +-150 mV, relative (dB) | -14.7 / -11.4 / -9.3 / -6.6 | -14.9 / -12.7 / -11.3 / -9.6 | -14.7 / -11.0 / -8.7 / -5.8 |
| highest, relative (dB) | 0.04 / 0.12 / 0.18 / 0.82 | 0.13 / 0.30 / 0.53 / 1.56 | 0.03 / 0.09 / 0.12 / 0.44 |
| 1 dB first left above vref (mV) | +46 / +56 / +64 / +82 | +34 / +40 / +42 / +50 | +50 / +60 / +70 / +92 |
| 1 dB first left below vref (mV) | -84 / -134 / -182 / beyond -200 | -96 / -154 / beyond -200 / -90 | -82 / -132 / -182 / beyond -200 |
| outp - outn at vref -150 / +150 mV, code 0 (mV) | -328 / +242 | -302 / +193 | -339 / +256 |
| inp device, smallest Vds - Vdsat over +-150 mV (mV) | -117 / -98 / -85 / -70 | -134 / -120 / -112 / -103 | -116 / -94 / -79 / -61 |
| tail on the pad's side, the same (mV) | +46 / +25 / +13 / +2 | -4 / -21 / -29 / -37 | +75 / +53 / +41 / +29 |

(The bench as first written took the input device's Vds from outn to its source, the first cut's
single device; the offset at vref was under 0.004 mV at every code and corner.) With it,
benches/ctle_ac.sp with the slicers as the load gave boosts of 0.21 / 2.43 / 4.59 / 7.68 dB at tt
(ss 0.47 to 7.67, ff 0.08 to 6.37), output common mode 0.487 V tt, 0.427 V ss, 0.521 V ff, 0.485 mA
at tt, output pole 71 GHz tt; benches/ctle_tran.sp at tt gave 469 mV, 0.84 UI at code 0 and
378 mV, 0.95 UI at code 3.

## Cause

Three limits, each reached well inside vref +-150 mV:

- The inp device's headroom: above vref its gate rises, its source follows (by about 0.8 of the
  step: the tails hold the current, so the sources carry the input's common mode), and its drain
  outn falls by half the output swing. With 8 dB of DC gain at code 0 and the output common mode at
  0.49 V (0.43 V at ss), its Vds reached Vdsat within +35 to +90 mV.
- The tail's headroom: below vref the pad side's source falls by the same 0.8 of the step, and the
  tails (nmos_lvt at the bias block's 4.9 uA a fin, Vdsat 0.115 V at tt, 0.136 V at ss) had 0.12 V
  (0.07 V at ss) to give.
- The degeneration itself: the code's triode segments sat in the DC path and their conductance
  follows the sources' common mode, which follows the pad; and at code 0 the stage was almost
  undegenerated, so its gain rested on the input pair's gm as the current steered
  (docs/notes/ctle-degeneration-linearity.md).

Behind the first two: the output common mode is vdd - I Rl, and the slicers take it up to 0.6 V
only (circuits/rx/slicer.sp, header). The bias block's constant-gm current makes I Rl largest at
ss, where vdd is lowest and 95 C widens every knee (docs/notes/ctle-cm-spread.md).

## Fix

circuits/rx/ctle.sp, redesigned (its header gives the reason for each size):

- The DC degeneration is one resistor, Rs0, the same at every code; the code steps an HF branch
  beside it (Cs in two halves with three thermometer segments, each a resistor around a triode
  switch, between them). The DC gain is the same at every code (-4.1 dB at tt), set at the level the
  specification allows with margin (at least -6 dB), so the output swing at vref +-150 mV is small.
- The input devices are stacks of two nmos_slvt (a device of twice the length), whose output
  conductance stays low nearer the knee.
- The tails (nmos_lvt, 200 fins) run at 1.2 uA a fin from a local reference (Vdsat 0.082 V at tt,
  0.095 V at ss), set by a resistor from vdd into two stacked diodes, so that the current grows
  with vdd and the output common mode spans only 0.556 to 0.597 V over the corners, as high as the
  slicers take at ff. vbn is no longer used by the CTLE.
- Current 0.481 mA at tt (0.370 mA ss, 0.704 mA ff), output pole 83 GHz tt (71 GHz ss).

## After (schematic, both slicers as the load)

benches/ctle_dc.sp, all four codes (the codes differ by under 0.01 dB in these figures):

| figure | tt | ss | ff |
|---|---|---|---|
| small-signal gain at vref (dB), code 0 / 1 to 3 | -4.14 / -4.09 | -4.69 / -4.64 | -3.77 / -3.71 |
| lowest incremental gain over vref +-150 mV, relative (dB) | -0.59 | -0.88 | -0.60 |
| highest, relative (dB) | +0.21 | +0.24 | +0.29 |
| 1 dB first left above vref (mV) | +172 | +156 | +170 |
| 1 dB first left below vref (mV) | beyond -200 | beyond -200 | beyond -200 |
| outp - outn at vref -150 / +150 mV (mV) | -94 / +92 | -89 / +85 | -99 / +96 |
| output common mode (V) | 0.582 | 0.556 | 0.597 |
| upper inp device, smallest Vds - Vdsat over +-150 mV (mV) | 40 | 18 | 35 |
| tail on the pad's side, the same (mV) | 20 | -0.2 | 34 |
| vref side: input / tail, the same (mV) | 219 / 112 | 196 / 84 | 217 / 129 |

The input offset is under 0.001 mV. benches/ctle_ac.sp:

| code | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| boost at 6.4 GHz, tt / ss / ff (dB) | 0.57 / 0.75 / 0.37 | 2.38 / 2.25 / 2.36 | 4.83 / 4.41 / 4.80 | 7.14 / 6.74 / 6.67 |
| DC gain, tt / ss / ff (dB) | -4.14 / -4.69 / -3.77 | -4.09 / -4.64 / -3.71 | -4.09 / -4.64 / -3.71 | -4.09 / -4.64 / -3.71 |

Code 3 (7.14 dB at tt) stays the code nearest the channel's 7.26 dB. benches/ctle_tran.sp at tt:
142 mV, 0.84 UI at code 0 and 255 mV, 0.87 UI at code 3 (the pad 213 mV, 0.84 UI); ss 128 mV /
0.84 UI and 220 mV / 0.82 UI; ff 152 mV / 0.87 UI and 278 mV / 0.95 UI. The eye is smaller than
before because the gain is: 3.0 dB at 6.4 GHz at code 3 (tt) against 7.9 dB.

Not run: the lane with this CTLE (the lane's eye will be smaller by about the gain's drop), the
mismatch bench (the tail current now also depends on the two reference diodes, about 0.1 V across
Rv), temperature ends at tt process, noise.

## Since: the tails' source resistors

Each tail now sits on a 100 ohm source resistor against its threshold mismatch
(docs/notes/mismatch-groups.md). Its 22 to 28 mV come out of the pad-side tail's Vds at
vref - 150 mV: the gain below vref expands by up to +0.64 dB (ff) within vref +-150 mV, and the
1 dB point below vref is at vref - 244 / - 222 / - 178 mV (tt / ss / ff, code 0), against
vref - 242 / - 220 / - 272 mV before; above vref nothing moved (+174 / +156 / +172 mV). Larger
resistors brought the 1 dB point inside vref - 150 mV at ff (212 ohm: vref - 142 mV).

## 2026-12-21: the headroom figures corrected

What was wrong: every Vds - Vdsat above (the "After" table's input and tail rows, and the
figures that circuits/rx/ctle.sp's header gave since the tails' source resistors, -55 / -69 /
-73 mV for the pad-side input device) came from a benches/ctle_dc.sp whose `reset` in its code
loop dropped the saved Vdsat vectors, so each margin subtracted one Vdsat, the device's at the
sweep's last point (note "CTLE DC bench: a `reset` in the code loop dropped the saved Vdsat
vectors"). The gain, 1 dB, output and offset figures never read a device quantity and stand. The
"Seen" table's margins (the first-cut cell, the bench as first written) were not run again and
may carry the same fault.

Corrected (benches/ctle_dc.sp as fixed, Vdsat point by point, through scripts/runspice.py by hand,
2026-12-21 from 15:02 to 15:04 UTC, schematic, both slicers as the load; code 3, the other codes
within 0.3 mV; the smallest Vds - Vdsat and, after the @, the pad's offset from vref where it
occurs). "No Rt" is the cell as the "After" section describes it (a scratch copy, not kept), the
cell is the present one:

| figure (mV) | tt | ss | ff |
|---|---|---|---|
| pad-side upper input device, over vref +-150 mV | +48.4 @ +150 | +27.2 @ +150 | +45.8 @ +150 |
| the same over vref +-210 mV | -20.3 @ +210 | -36.8 @ +210 | -23.6 @ +210 |
| pad-side tail (drain to its source over Rt), over +-150 mV | -1.7 @ -150 | -19.3 @ -150 | +7.6 @ -150 |
| the same over +-210 mV | -34.9 @ -210 | -47.8 @ -210 | -28.8 @ -210 |
| vref side: input / tail, over +-150 mV (both @ -150) | 201.0 / 88.0 | 178.9 / 62.3 | 198.7 / 101.6 |
| the same over +-210 mV (both @ -210) | 190.7 / 81.8 | 171.0 / 56.2 | 186.9 / 95.2 |
| no Rt: pad-side input, over +-150 / +-210 mV | +46.3 / -22.8 | +25.6 / -38.6 | +42.9 / -27.1 |
| no Rt: pad-side tail, over +-150 / +-210 mV | +21.2 / -14.9 | +0.5 / -30.9 | +35.0 / -4.5 |
| no Rt: vref side, input / tail, over +-150 mV | 201.4 / 111.8 | 178.9 / 83.8 | 199.3 / 129.5 |

Against the "After" table (no Rt, code 0 there): the input device has 46.6 / 25.8 / 43.2 mV of
headroom at vref + 150 mV, not 40 / 18 / 35, and the vref-side input 201.7 / 179.0 / 199.5 mV,
not 219 / 196 / 217; the tails' rows stand within 1 mV (21.0 / 0.3 / 34.8 and 112.0 / 84.0 /
129.6 mV against 20 / -0.2 / 34 and 112 / 84 / 129). The same deck as it stood, swept to vref +
200 mV, gives the table's 40 mV at tt again.

So within the pad's +-150 mV the pad-side input device stays in saturation at every sign-off
corner (least +27 mV, ss, at vref + 150 mV), with Rt or without, and the headroom that is short
is the pad-side tail's below vref (-19 mV at ss, -2 mV at tt at vref - 150 mV; Rt takes its I Rt,
20 to 27 mV, from it), as "Since: the tails' source resistors" says of the gain's expansion there.
At the pad's largest swing, +-210 mV, both leave saturation at every corner, the input device by
20 to 37 mV at vref + 210 mV and the tail by 29 to 48 mV at vref - 210 mV; the gain there is 2.55
to 3.25 dB down above vref and -0.6 to +1.2 dB off below it (code 3). The temperature ends outside
the sign-off (ff at 95 C, ss at 0 C) are in circuits/rx/ctle.sp's header: at ff 95 C the input
device is at -8 mV already at vref + 150 mV.
