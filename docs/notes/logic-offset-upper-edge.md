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
