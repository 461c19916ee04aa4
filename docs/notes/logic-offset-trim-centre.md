# Logic: the offset case's trims a code and a fifth from the model's centre, on the slices' pads

**Seen.** In the clean-clone CI run of 4276da5 (2026-12-22, started 10:20 UTC) the logic bench's
offset case (offset_bits) failed: at bit 6 (its CTLE input offset by -200 mV referred to the pad)
the training's trims came out 4 (even) and 7 (odd), the model's centres at the trained vref and
strobe 5.22 and 8.14; the case allows one code. Every other case passed (10 of 11), and so did
the offset case on the block figures before the slices' pads (CI 6b362ee). By hand (benches/logic/
logic.py --cases offset_bits, 2026-12-22 11:10 UTC, RTL on the tt model) the same failure on the
committed figures, and on the figures whose pads carry a capacitance alone (commit a6ca793's) a
failure at bit 4 instead (odd trim -6, the centre -4.97).

**Cause (read from the loop model, not mended).** The search takes a trim as the code midpoint of
its clean run (vref_train_bit's step 4: round((t_up + t_dn) / 2)); the model's centre is the
midpoint of the eye's levels carried through the trim's trip curve (LoopModel.centre_trim). At bit
6, vref 121 (the upper probe moved six times, to four codes below the range's top) and strobe 20,
the even slicer's clean run on the loop model is -50..59: its code midpoint is 4.5, its threshold
midpoint 5.22, since the trip curve's steps shrink toward +63; the search's verified lower edge
took -51 (-51 + 59 gives 4). The odd slicer's run is -47..62 (code midpoint 7.5, centre 8.15).
With the slices' pads the eye at the slicer is smaller, so the offset bits' clean runs reach
further toward the trim's ends, where the curve bends.

A second part, read from the same model (a script by hand, 2026-12-22 11:11 UTC, the loop model
with the case's offsets on the committed tt figures): the trims' edges are verified at the strobe
of the search's centring step, not at the final strobe. The even slicer's clean run at vref 121 is
-51..59 at strobe 19 (centre 4.81) and -50..59 at strobe 20 (centre 5.23), -50..59 at 18 (5.30),
-47..60 at 21 (6.71): the search found -51..59, strobe 19's, and its final strobe is 20, the middle
of its strobe window 10..29. So of the 1.22 codes, about 0.8 is the curve (the code midpoint 4
against strobe 19's centre 4.81) and 0.4 the strobe's last move.

**Left open.** logic_failures is on signoff/pending with these figures. What would mend it: a
centre taken through the trim's curve (a table of the trip points in the logic, or the edges
searched in threshold rather than in code), a trim more linear toward its ends, or the trims'
edges verified again at the final strobe (more word clocks, where the training's time is already
past its stretch row); none tried.
