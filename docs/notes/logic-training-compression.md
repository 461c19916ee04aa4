# Training: the trims land several codes from the model's centre (the vref probes and the CTLE's compression)

Seen: the logic bench (benches/logic/logic.py, loops around the model of the tt block figures)
fails its training case: the check that every slicer's trim lies within one code of the model's
own centre for that slicer (LoopModel.centre_trim at the bit's vref and strobe) misses. With the
figures of the first blocks run at tt (the CTLE's DC sweep over vref +-200 mV) 15 of the 16
slicers' trims were 0.7 to 4.3 codes off; with the sweep over +-400 mV (below) all 16 were, by
1.6 to 6.4 codes (bit 1's even slicer: trim -2 against a centre of -7.37). Everything else in the case held: every bit
trained, every strobe centred, and the mission mode error-free.

What the search does (rtl/vref_train_bit.sv): a coarse vref scan at trim 0 gives each slicer's
window [lo, hi]; V* is the midpoint of the two slicers' windows and H their half width; the trim is
swept at vref V* + H and at V* - H, and trim = (t_up + t_dn) / 2. That is exact when the threshold
referred to the slicer moves linearly with vref: with Th = vref + (offset + k t)/G the mean of the
two edges puts the threshold at the eye's centre whatever H is.

Causes, found on the model (the tt figures, bit by bit, the decisions of LoopModel's own cursors):
1. A model fault, fixed: the CTLE's DC transfer was measured over vref +-200 mV
   (benches/ctle_dc.sp), and the model held its end values beyond it. At the vref probes the pad
   sits up to 280 to 300 mV from vref, so the model's eye edges there were clamped flat: the '1'
   edge stood at +109 mV for every vref code below 25 and the '0' edge at -128 mV above 37. The
   sweep now spans +-400 mV (401 points); in the model the eye's edges then move smoothly with vref.
2. The search's premise, not met: the path from vref to the slicer is not linear over the probes'
   span. With the wide sweep the '1' edge falls 91 mV and the '0' edge 130 mV from vref code 9 to
   57 (1.9 and 2.7 mV a code): the '1' levels sit in the stage's compression above vref + 150 mV,
   the '0' levels do not. The probes measure each edge where it is nearly linear and transfer it
   to V*, where the upper edge is compressed, so the centre they give is high by several codes.
3. The eye at the slicers is wider than the vref DAC's reach: at tt the coarse scan passes at every
   code from 0 (or 2) to 62, so the window is cut by the DAC's range and H by the codes left.

Tried on the model, not kept: centring the trim at the eye's two time edges instead (the strobe a
code inside each end of its window, where the vertical opening fits the trim's range), which needs
no vref transfer: the eye's vertical centre there lies about 10 codes above the centre at the best
phase, worse than the probes.

Not fixed: this is attempt 1 on the row logic_failures (signoff/pending, with the best figure). The
case stays in and fails; the lane is not hurt by it (a trim 6 codes off moves a slicer's threshold
by about 11 mV in an eye of about +-110 mV at the CTLE's output). Ways on, for the next attempt: a
second probe pair near each first one, so that each edge's slope against vref is measured and the
transfer to V* follows it; a vref DAC with a wider range, or a trim with a range that spans the
eye (a threshold moved after the CTLE needs no transfer through its compression); or a CTLE that
stays linear over the whole swing of the pad against vref, not only over vref +-150 mV.
