# Training, attempt 2: a second probe pair to measure each edge's slope (worse; not kept)

Row: logic_failures (the logic bench's training case, its check that every slicer's trim lies
within one code of the model's centre, LoopModel.centre_trim at the bit's trained vref and
strobe). Attempt 1 is the note "Training: the trims land several codes from the model's centre
(the vref probes and the CTLE's compression)"; attempt 3 is the note "Training, attempt 3:
probes at the trims' reach (nearer; still unmet; not kept)". The RTL in the tree is still attempt 1's: neither attempt 2 nor 3 was
kept.

## The figure before (attempt 1's RTL, as committed)

Run: `taskset -c 5 .venv/bin/python benches/logic/logic.py --run build/runs/training-base`
(what `make logic` runs, in a run folder of its own), 2026-12-19 20:18 to 20:21 UTC, the loop
model (LoopModel.from_figures, seed 1) on tests/cases/model/figures_tt.json as committed in
35c59cf (the blocks bench's figures at tt, transistor schematic of each block). Model only, not
the transistor lane.

- cases 8, failures 1: training; the other seven passed; reset test 0 unknown bits of 301.
- Every one of the 16 trims lies above the model's centre, by +3.90 to +5.59 codes (bit 5 even
  +3.90, bit 2 odd +5.59); vref 31 to 33, strobe 19 on every bit (the model's windows 9..29).
- 1427 word clocks from reset to done (1.78 us), 1384 of them in training; 256 mission words
  error-free on all 8 bits.

## Why no search in the logic can meet the check on these blocks

Found on the model (the same figures; a scratch script on LoopModel's own levels, the lowest '1'
and the highest '0' over the 127 windows of a cyclic PRBS7 that centre_trim takes, turned into
trim codes by vepod/model/receiver.py's trim_of less the slicer's offset; each bit at the strobe
that step 0b of rtl/vref_train_bit.sv gives it, 18 or 19; 2026-12-19 20:22 UTC; model only, not
the RTL):

- At vref 32 the lowest '1' lies at trim +37.3 to +53.7 and the highest '0' at -43.9 to -59.2
  (16 slicers): both outside the trims' range of -31..+31 (the slicer's trip table spans
  -74.6 to +74.6 mV; bit 0's highest '0' at vref 32 and strobe 19 sits at -115 mV, its lowest
  '1' at +105 mV).
- The upper edge comes within +31 only from vref 39 to 54 upward (per slicer), the lower edge
  within -31 only up to vref 13 to 21. At no vref code 0..63, at the bit's strobe or a code to
  either side, are both edges of a slicer within the range (0 of 3072 cases).

A trial can only tell whether a threshold within the trims' range lies inside the eye, so each
observation places a level that lies within the trims' reach (-75..+75 mV at the slicer, plus
its offset). The check's centre is the
midpoint of two levels that, at any vref the logic could train, lie (one or both) beyond that:
it can't be measured, only carried there from where the edges are seen, and every way of
carrying it assumes a shape for the CTLE's transfer where no trial sees it. Attempt 1 assumes
the path linear; the CTLE compresses its '1' levels harder than its '0' levels (its DC curve,
per the note "Model: a linear CTLE overstates the eye by 15 %; its compression goes before its
filter"), and the trims land 3.9 to 5.6 codes high.

## What was tried: a second probe pair, each edge carried along its own slope

Change (rtl/vref_train_bit.sv in a copy of the tree, nothing else changed; not committed):
after each probe of attempt 1 (the upper edge t_up at V* + H, the lower t_dn at V* - H) a second
probe 4 vref codes nearer V* (V* + H - 4, V* - H + 4), its trim sweep starting 8 codes inward of
the first probe's edges, its edge verified by bisection as the first; each edge then carried to
V* along the slope its two probes give, trim = round((t_up + t_dn) / 2 + H ((t_up2 - t_up) +
(t_dn2 - t_dn)) / 8), within -31..+31.

Run: from that copy, `taskset -c 5 .venv/bin/python benches/logic/logic.py --run
<scratch folder>`, 2026-12-19 20:29 to 20:32 UTC, the same figures and model.

- cases 8, failures 1: training; the other seven passed.
- Every trim lies above the model's centre by +11.70 to +19.01 codes (bit 3 even +11.70, bit 5
  odd +19.01): three times attempt 1's distance.
- 1937 word clocks (2.42 us): over the 2 us of blocks.vref_train_us. Mission error-free.

The same search emulated on the model's own decisions (a trial passes when the threshold lies
between the lowest '1' and the highest '0'; scratch script, model only) gave +11 to +18 codes
with the second probe 4 codes inward, +11 to +21 with 2 and +3 to +11 with 8: no spacing meets
the check.

Why: the probes sit where each edge crosses the CTLE's linear middle (the upper edge near vref
60, the lower near vref 2), and the slope there is not the slope on the way to V*. The upper
edge moves 2.25 trim codes a vref code between the two upper probes of bit 0 (emulated, as
above), but only 1.29 on
average between the first probe and V*, where the '1' level is in compression; the lower edge
1.5 at its probes and 1.66 on average. Carried 30 codes along the local slopes, the upper edge
comes out far too high, and the trims with it.

Not kept: the RTL is attempt 1's again. What would meet the check is outside the logic: a trim
whose range spans the eye at the slicer (about -60..+54 codes of today's step at the trained
vref), or a CTLE linear over the pad's whole swing against vref.
