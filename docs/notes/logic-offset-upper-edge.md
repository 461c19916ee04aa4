# Logic: a bit offset by -150 mV has an upper edge beyond vref and trims

Case: the logic bench's offset_bits (benches/logic/logic_cases.py), a listed miss of the bench
(benches/logic/logic.py, LISTED_MISSES). Bit 2's receive path is offset by +150 mV referred to the
pad and bit 5's by -150 mV: a DC offset of each one's CTLE input, both slicers alike (the loop
model's input_offsets_v, taken before the CTLE's static curve), as a pair of CTLE tails 50 mV
apart in threshold would give. Run: `benches/logic/logic.py --run build/runs/logic-tt
--known-figures build/figures-law` on the model of tests/cases/model/figures_tt.json (vref table
by the 7-bit DAC's law, not simulated), RTL of the rtl branch as merged on 2026-12-21 (model, not
transistors).

What holds: at vref 70 with trims 0 neither bit has an error-free strobe code (so the 6-bit
logic, which locked at 70 % only, never locked them); with the twelve lock tries bit 2 locks at
vref 30 (try 4) and trains, bit 5 locks at vref 110 (try 8).

Failure 1, bit 5: its upper probe stops at code 124 with both slicers' trim runs ending at +31,
and the bit fails with reason 10 (an upper edge beyond the reach of vref and trims). Cause: with
-150 mV the stage sees pad - vref + 150 mV, so the eye's ones sit high on the CTLE's compressed
upper half. On the model at strobe 19 the lowest 1 at the CTLE output is 94 mV at vref 124 and
still 88 mV at the DAC's top code 127 (0.6895 V), while the trims' highest trip, +31 with the
slicers' offsets, is 66 to 72 mV: the lowest 1 falls only about 2 mV a vref code there, so no vref
the DAC has and no trim puts a threshold on that edge. The eye's centre itself is in reach
(centre trims -2.2 and -0.3 at vref 120).

Failure 2, every bit: the trims lie 0.1 to 7.7 codes above the model's own centre (the training
case's miss, signoff/pending's logic_failures: the probes' edges are measured in the pad's
domain, the centre in the compressed CTLE output's).

On the test double (tests/logic_double.py, a linear stage: `logic.py --model double --cases
training,offset_bits,bit_held_at_0`, same RTL) the same case passes: 8 of 8 bits trained, the
offset bits locked at tries 4..7 and 8..11, every trim within a code of the double's centre. Both
failures come from the CTLE's compression, which the double does not have.

Fix, not made (the logic and the analog ranges are not this bench's): a trim reach above the
lowest 1 at the top code (about +40 codes at the present trim step), or a search that, when one
edge is out of reach at every code, centres from the other edge and the eye height measured at a
code where both edges show; or a CTLE linear over the pad's whole swing.

## Since: the 7-bit trim

The slicer's trim is now 7-bit, about +-120 mV at tt, and the search measures both edges of each
slicer at one vref code (docs/notes/logic-trim7-search.md). On the committed block figures of the
7-bit trim (`benches/logic/logic.py --run build/runs/logic --jobs 2`, 2026-12-21 15:52 UTC, RTL
on the model), bit 5 locks at try 8, and its upper probe moves five times, from V* 105 to 115,
where its lower probe follows it. It trains at vref 115, trims +2 and +5, -0.12 and +0.03 codes
from the model's centre. Bit 2 locks at try 4 and trains, -0.54 and -0.70 codes from it. Failure 1
above is gone. The case still fails, on bit 1, which has no offset: its even trim lies 1.01 codes
from the model's centre (its lower probe moved once; the note above gives why). It stays a listed
miss with that reason.

Later the same day the upper probe came to follow a moved lower probe (its upper edges verified
again there), and the case passes: bit 1's edges are met at one vref code, 67, and its trims lie
0.84 and 0.44 codes from the model's centre (docs/notes/logic-trim7-search.md, "The probes'
reach, and the upper probe following the lower one"). offset_bits is no longer a listed miss.
