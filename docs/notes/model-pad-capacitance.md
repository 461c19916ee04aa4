# Model: the slices' pad capacitance at both ends of the lane

In the product both ends of the lane are a dq_slice: the controller's writes (oe = 1, odtn at VDDQ:
its rx's four DQ ODT legs off, its CTLE's input on the pad), the DRAM's reads (oe = 0: the
driver's twelve legs off; odtn = 0: its four DQ ODT legs on). The model put only the CTLE's input
capacitance (ctle_cin_f, about 5 fF) at the far pad and nothing at the near pad beyond the tx's
Thevenin source, so it left out the DRAM pad's off driver legs and its ODT legs' own capacitance,
and the controller pad's idle receive half.

## What is measured, and where

benches/slice_pad_c.sp (a blocks-bench task, benches/blocks/blocks.py sim_pad_c): the pad's
small-signal admittance Y = G + jwC, C = Im(Y)/w, of three DUTs, one a run, at the tx decks' codes
(the driver sweep's nearest 40 ohm: the figures go into the model that the loops run on, so the ZQ
loop's codes are not known yet; it meets these within a code):

- read: dq_slice with oe = 0 and odtn = 0 (the ODT on, the driver off, the CTLE's input and every
  wire on the pad): the model's far pad load, slice_pad_c_read_f;
- idle rx: rx alone with odtn at VDDQ (its DQ ODT off): what the controller's pad holds beyond its
  tx, slice_pad_c_idle_rx_f. The tx's own capacitance is in the near-end source already: the
  model's source is v_s = v_pad + R_s i_pad from benches/model_tx.sp, whose i_pad is the current
  out of tx into the channel (the 0 V source sits between tx's pad and the channel), so whatever tx
  holds at its pad is inside the source (vepod/model/driver.py, measured_source);
- rx read: rx alone with odtn = 0: the far pad less tx's legs, to set beside ctle_cin_f.

Each at the pad's mean level in the lane, the middle of the POD swing: the high level VDDQ (pull-up
and ODT on one rail), the low level the divider of Ron_pd(w), the channel's DC resistance (1.533
ohm) and the ODT R_odt(u) to VDDQ, (Ron_pd + R_dc)/(Ron_pd + R_dc + R_odt) at the far pad and
Ron_pd/(...) at the near one: 0.705 and 0.697 of VDDQ at every corner. vref code 64, boost 3, trims
0, strobe 16; the serialiser's clocks static. The operating point and its traps: the note "The pads'
capacitance deck: its operating point".

## Figures

Transistor schematic, no layout. The blocks bench's figures runs (`benches/blocks/blocks.py
--corner C --figures-only`, as `make mismatch-figures` runs it), working tree of branch wt-a at
commit 535df40's sources, 2026-12-22: tt from 09:02 UTC, ss from 09:04, ff from 09:07 (and tt again
from 09:09, `make figures`' run, the same figures to every digit). At 6.4 GHz:

| figure | tt | ss | ff |
|---|---|---|---|
| codes u, w | 15, 15 | 24, 24 | 9, 9 |
| read: the DRAM's slice (slice_pad_c_read_ff) | 303.53 fF | 302.29 fF | 311.01 fF |
| idle rx: the controller's rx, ODT off (slice_pad_c_idle_rx_ff) | 127.25 fF | 129.09 fF | 126.88 fF |
| rx read: rx alone, ODT on (slice_pad_c_rx_read_ff) | 26.12 fF | 22.12 fF | 32.80 fF |
| the driver's twelve legs off: read less rx read (slice_pad_c_tx_off_ff) | 277.41 fF | 280.17 fF | 278.21 fF |
| the ODT on and its wires: rx read less ctle_cin_f (slice_pad_c_odt_on_ff) | 21.21 fF | 17.56 fF | 27.62 fF |
| what the far pad lacked: read less ctle_cin_f (slice_pad_c_lacked_ff) | 298.62 fF | 297.73 fF | 305.83 fF |
| ctle_cin_f (benches/ctle_ac.sp) | 4.91 fF | 4.56 fF | 5.18 fF |
| spread of C over 1 to 6.4 GHz, read / idle rx / rx read | 2.7 / 2.7 / 6.6 % | 3.1 / 3.2 / 6.2 % | 2.0 / 1.9 / 5.5 % |
| read: 1/G at 6.4 GHz (slice_pad_r_read_ohm) | 53.86 ohm | 53.36 ohm | 54.12 ohm |
| shunt that the operating point took, read / idle rx / rx read | none / none / none | none / 10 G / 10 G | none / none / none |
| blocks_task_pad_c_cpu_s | 23.7 (18.1 in the second run) | 34.0 | 19.6 |

The estimates before the deck were 278 fF for the twelve legs off (31 fF a pull-up leg, 16 fF a
pull-down leg) and 122 fF for rx's four ODT legs off: the measured 277 to 280 fF, and 127 fF less
the CTLE's 5 fF, agree.

Is C one number? Read mode and idle rx fall with frequency (at tt 311.6 to 303.5 fF and 130.7 to
127.3 fF from 1 to 6.4 GHz, from the tt run's files): the off legs' capacitance sits behind their
resistors. Rx with its ODT on rises from 24.4 to 26.1 fF over the band (not taken apart). The model
takes C at 6.4 GHz, the Nyquist frequency; at 1 GHz the read mode's C is 8 fF (2.7 %) more, 0.2 ps
of RC against the far pad's 24 ohm: flat enough to be one number. What is not one number is G:
1/G of the read mode is 60.0 ohm at 1 GHz and 53.9 ohm at 6.4 GHz at tt (the same
series R-C branches give a conductance that grows with frequency), where the model keeps the ODT at
odt_ohm at every frequency (not modelled; a series R-C branch beside the ODT would hold it).

CPU: the task runs three ngspice processes, each an operating point by gmin stepping (1200 to 1500
Newton iterations at tt) and 28 AC points. 13.6 CPU s at tt by hand on a quieter machine (7.3 s the
slice, 3.3 and 3.1 s the two rx runs, u = 15, w = 16, vpad 0.7014, 08:45 UTC), 18.1 and 23.7 s inside the
figures runs beside the other decks, 34 s at ss, where the two rx runs each failed their first
operating point and ran again on a shunt. Before this change the bench had no such task (0 s); no
other task's deck changed (ctle_runs drives the same deck on another far pad). The aim of 15 CPU s
a corner is met only on a quiet machine; the rx-read run (3 to 5 s) serves only the printed
decomposition (tx_off, odt_on) and could be left out of the bench for about a fifth of the cost.

## The model

vepod/model/channel.py's Link has c_near, a shunt at port 1 beside the source (the module's text
gives the equations: with k = 1 + R_s jw C_near, delta = k (A + B Y_L) + R_s (C + D Y_L), H_far_t's
numerator k B + R_s D, H_near and H_near_t as before over the new delta). vepod/model/link.py's
dq_link, and through it every DQ response (dq_far, dq_far_dc, dq_far_cyclic, run), takes
BlockFigures.far_pad_c_f (slice_pad_c_read_f, in place of ctle_cin_f) at the far pad and
near_pad_c_f (slice_pad_c_idle_rx_f) at the near pad; figures files without them load as before
and give the links as before (with the code of this change but not yet the worst case's search
below, both eyes on the figures of b3d19aa equalled that commit's at every corner to the last
digit). The neighbours'
links (bench drivers into 60 ohm) and DQS's (a bench driver into the ODT) take no capacitance at
either pad, as before: their pads are bench parts of the lane. The loops' far pad
(vepod/model/farpad.py, from LaneModel.far_pad: _far_steps and _far_tail are dq_far, the levels
dq_far_dc) and the loop model's cyclic far pad (dq_far_cyclic) come from the same link responses;
their caches are the in-memory ones, keyed by the codes (LaneModel) and by the link's four values
(LinkModel._cached_link), so no cached response can mix the two far pads.

Not modelled: the near pad's capacitance draws its current through R_s (in the drivers' rail
currents) but returns it to the model's ground, not to the transmit die's rails; the read mode's
conductance above its DC value (above).

## The worst case's local search

With the new figures tests/test_model_lane_worst.py failed at tt, boost 3 (the lane's codes of
that test): one bit changed in the worst 0's sequence (the bit before the sampled one) raised it
2.2 mV more. Cause: the search (LaneModel._worst) improves the sequences at the best phase only;
each search there lowered that phase's opening, the best phase stepped on by one grid point
(ui/64, 1.2 ps) to a neighbour still holding the linear part's sequence, and after FLIP_PHASES (4)
searches it ended on a phase never searched. Fix: a sequence the search finds is run at every
phase and taken wherever it lies further than the phase's own (two more runs of the chain a
search); at that case the second search then found nothing more and the best phase was one
searched. On the figures of b3d19aa the fix alone moved the worst case at the old codes by -0.3
(tt), -1.7 (ss) and -0.3 mV (ff) and its width by at most 0.0001 UI; the same-bits eyes do not use
it.

## The model's eyes before and after

The model's same-bits eye (LaneModel.eye_same_bits: the lane's sent bits, with the bounce) and its
worst case (eye_pda), bit 0's codes, by a script run by hand (2026-12-22, before at 08:59 UTC, after
at 09:20 UTC; each 4 to 9 CPU s a corner): before, the code of commit b3d19aa on the block figures
committed there; after, this branch's code (the pads and the search) on the regenerated figures.
"Old codes" are tests/cases/logic/known_answers.json's of b3d19aa (oracle model, bit 0: u, w,
boost, vref, trim_e, trim_o, strobe), "new codes" those regenerated on the new figures.

| corner | codes (old; new) | same bits before | after, old codes | after, new codes | worst case before | after, old codes | after, new codes |
|---|---|---|---|---|---|---|---|
| tt | 15,16,3,73,-3,-3,17; 15,16,3,75,-5,-5,20 | 224.3 mV, 0.900 UI | 217.4 mV, 0.888 UI | 218.0 mV, 0.888 UI | 206.3 mV, 0.913 UI | 194.8 mV, 0.898 UI | 195.3 mV, 0.897 UI |
| ss | 24,25,3,80,-3,-3,17; 24,25,3,83,-3,-3,19 | 172.6 mV, 0.810 UI | 159.5 mV, 0.794 UI | 160.2 mV, 0.794 UI | 161.5 mV, 0.829 UI | 142.9 mV, 0.806 UI | 143.5 mV, 0.806 UI |
| ff | 9,9,3,71,-1,-1,9; 9,9,3,74,-4,-4,11 | 223.8 mV, 0.904 UI | 220.5 mV, 0.887 UI | 221.9 mV, 0.888 UI | 203.0 mV, 0.916 UI | 196.0 mV, 0.896 UI | 196.9 mV, 0.898 UI |

The pads' 430 fF (300 at the far pad behind 24 ohm, 127 at the near pad behind the source) close
the same-bits eye by 3 to 13 mV and the worst case by 7 to 19 mV (0.016 to 0.023 UI); the trained
strobe moves 2 to 3 codes later (the far pad's edges arrive some 10 ps later) and vref 1 to 4
codes higher.

## The loops' known answers

benches/logic/known_answers.py on the regenerated figures (2026-12-22, started 09:12 UTC): every corner's
codes moved on both oracles; ZQ (tt 15/16, ss 24/25, ff 9/9) and boost (3) did not. Bit 0 (model
oracle): tt vref 73 to 75, trims -3/-3 to -5/-5, strobe 17 to 20; ss vref 80 to 83, strobe 17 to
19; ff vref 71 to 74, trims -1/-1 to -4/-4, strobe 9 to 11; the strobe moved on every bit at every
corner. The model oracle's training at tt now takes 2215 word clocks from reset to done (2.77 us)
against 1682 (2.10 us): bits 2, 3 and 4 set their status word's bit 20 (an even lower trim edge
verified at -64, which then moved); ss 1782 (1765 before), ff 1660 (1672).

## The lane against it: a capacitance alone is not the pad (attempt 2, kept)

With both ends of the transistor lane a dq_slice (docs/notes/lane-slice-both-ends.md) the lane
ran at each corner on these figures (benches/lane/lane.py by hand, blocks, logic and lane,
2026-12-22 09:28 to 09:45 UTC, transistor schematic; the codes the logic found, the model's as
above): the transistors' eye fell from 217.1 / 173.4 / 220.8 mV (one instance's tx to another's
rx, CI b3d19aa) to 204.5 / 146.9 / 215.8 at tt / ss / ff, the model's same-bits eye to 218.0 /
160.2 / 221.9, so the model's eye height error grew from 3.3 / 0.5 / 1.4 % to 6.6 / 9.1 / 2.8 %.
The model took half of what the pads took from the transistors, and the zeros' side lost most
(at ss the lowest 1 above threshold 85.3 to 81.4 mV, the highest 0 below it 82.2 to 63.9).

Cause: the pads' admittance is not a capacitance. Over 1 to 6.4 GHz each pad's conductance grows
as f^2 and its capacitance falls (read mode at ss: 16.69 mS at 1 GHz, 18.74 at 6.4; 311.7 fF
falling to 302.3), as a capacitance behind a series resistance does: the off legs' drains sit
behind their fingers' resistors. Fitted as

    Y = G0 + jw c_a + jw c_b / (1 + jw r_b c_b)

(benches/blocks/blocks.py, pad_branch_fit; least squares on the 28 points of each file), every
file is met within 0.2 % of its admittance:

| pad (figures runs of 2026-12-22 09:51 to 09:56 UTC) | tt | ss | ff |
|---|---|---|---|
| far, read: c_a; c_b behind r_b; 1/G0 | 41.4 fF; 271.1 fF, 16.9 ohm; 60.15 ohm | 35.1; 277.5, 17.6; 60.12 | 46.6; 271.3, 14.6; 59.58 |
| near, rx idle: c_a; c_b behind r_b | 0; 131.4 fF, 33.4 ohm | 0; 133.9, 35.3 | 0; 129.9, 29.3 |
| fit's largest error, far / near | 0.06 / 0.20 % | 0.05 / 0.13 % | 0.05 / 0.20 % |

1/G0 lies within 0.13 ohm of the ODT figure at its code (60.02 ohm at tt): the branch holds the
rest. On the model, before the change (a script by hand, 2026-12-22 09:48 UTC, the figures and
codes of the lane runs above, the branch put in place of the capacitance alone), the same-bits eye
fell from 218.0 to 210.8 mV at tt and from 160.2 to 150.5 at ss: within 3.1 and 2.4 % of the
transistors' 204.5 and 146.9. Kept: the figures hold the fit (slice_pad_read_ca_f, _cb_f, _rb_ohm
and slice_pad_idle_*; optional, all or none), the model's Link takes a branch at each pad
(vepod/model/channel.py), the mismatch bench's far pad carries the same elements, and the figures
and the known answers were regenerated (bit codes moved by 1 to 2 vref codes and a trim code or
two; ZQ, boost and strobe did not).

## Left

- The mismatch bench's transistor far pad (benches/mismatch/mismatch.py, far_pad) carries the
  model's shunts at both pads (pad_shunt_lines), with the ODT as an ideal resistor.
- The model keeps the ODT at its DC figure; the pads' capacitances' currents return to the
  model's ground, not to the dies' rails.
