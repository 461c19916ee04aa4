# Training, attempt 3: probes at the trims' reach (nearer; still unmet; not kept)

Row: logic_failures, the training case's check that every slicer's trim lies within one code of
the model's centre. Before it: the note "Training, attempt 2: a second probe pair to measure
each edge's slope (worse; not kept)", which gives the figure of the RTL as committed (every trim
+3.90 to +5.59 codes above the centre) and why no search can measure the centre on these blocks
(at no vref code are both edges of a slicer within the trims' range). This attempt asks how
near a search gets when its probes sit as close to V* as the trims reach. The RTL in the tree is
still attempt 1's.

## What was tried

Change (rtl/vref_train_bit.sv in a copy of the tree, nothing else changed; not committed):
- step 1, the coarse vref search at trim 0 (whose windows the vref DAC's range cut at 0 and 62
  on every bit), replaced by two sweeps of the even vref codes, short trials, each slicer on its
  own count: at both trims +31 from code 0 up, each slicer's upper reach (the upper end of its
  longest error-free run: the highest vref at which its upper edge still lies within +31); at
  both trims -31 from code 62 down, its lower reach (the lower end of its run);
- vup, the higher of the two upper reaches, and vdn, the lower of the two lower reaches (so that
  at vup both upper edges, and at vdn both lower edges, lie within the range); H =
  floor((vup - vdn) / 2), V* = vdn + H (reaches that cross would give H = 0, both probes at V*:
  the direct centring, had the eye fitted the trims);
- the probes of attempt 1 at V* + H and V* - H, their sweeps starting at trim 0; trim =
  round((t_up + t_dn) / 2) as before.

The mean of the two edges then puts the trim at the eye's centre if the path from vref to the
slicer is linear, as attempt 1 assumed, and also if the CTLE compresses the same above the upper
probe's level as below the lower one's, since the two probes see the edges at the two ends of
the trims' range, symmetric about the slicer's zero, and carry them the same distance.

## The figure

Run: from that copy, `taskset -c 5 .venv/bin/python benches/logic/logic.py --run
<scratch folder>`, 2026-12-19 20:32 to 20:34 UTC, the loop model (seed 1) on
tests/cases/model/figures_tt.json as committed in 35c59cf (the blocks bench's figures at tt,
transistor schematic of each block). Model only.

- cases 8, failures 1: training; the other seven passed; reset test 0 unknown bits of 301.
- Every trim lies above the model's centre by +1.07 to +3.83 codes (bit 7 odd +1.07, bit 1 odd
  +3.83); none within one code. V* 28 to 36, H 14 to 16; upper reaches 38 to 52, lower 14 to 22.
- A probe's edge at the end of the trims' range (status "cut by the range") on every bit, 14 of
  the 32 edges: the probes sit where the edges leave the range, and a short trial's overshoot of
  a reach puts a probe past it.
- 1447 word clocks (1.81 us); 256 mission words error-free on all 8 bits.

The same search emulated on the model's own decisions (a trial passes when the threshold lies
between the lowest '1' and the highest '0'; scratch script, model only) gave +0.42 to +3.83
codes, and with the probes 1, 2 or 3 vref codes further out, where fewer edges reach the range's
end (none with 3), +1.28 to +4.83, +1.28 to +4.83 and +1.28 to +5.83: part of the run's gain
over attempt 1 comes from edges held at the range's end, whose true place lies beyond it.

## Why it is still unmet

The CTLE does not compress the same on both sides: it compresses its '1' levels harder (its DC
curve at code 3, tt: +0.150 V out for a pad 0.21 V above vref, -0.230 V for 0.21 V below, per the
note "Model: a linear CTLE overstates the eye by 15 %; its compression goes before its filter").
Beyond the trims' reach the '1' edge grows less than the '0' edge, and the eye's centre at V*
lies below the symmetric point: for bit 0, whose slicers have no drawn offsets, -1.75 codes at
vref 32 (the model's levels) and -2.53 at vref 33 (this run's V*). Where a bit's two slicers
differ in offset, their symmetric points differ too while they share one vref, which adds up to
about 2 codes more (bit 1's odd slicer, +3.83). Neither is seen by any trial: the levels that decide them lie beyond the trims'
range.

Not kept: it does not meet the row, its probes stand at the end of the trims' range by
construction (the cut flags fire on every bit), and what it gains over attempt 1 is
partly those cut edges. What would meet the check is outside the logic: a trim whose range
spans the eye at the slicer, or a CTLE linear over the pad's swing against vref (attempt 2's
note gives the range needed).
