# Vepod DQ slice: datasheet

Vepod is one DQ bit of a DRAM interface: pseudo-open-drain (POD) signalling at 12.8 Gb/s, with ZQ
calibration and per-slicer reference-voltage training, on the ASAP7 predictive FinFET models, at
VDDQ 0.7 V +-5 % from 0 to 95 C. It is a pre-layout design: every analog figure below comes from the
transistor schematic or from the model built on it; no analog layout, extraction or silicon exists. Sign-off
verdict in the CI run CI16 named below: `SIGNOFF OPEN`, not signed off (spec check 35 of 36
items, logic_failures open on the pending list: the logic bench's offset case; fault check 3 of
3); CI12, before the slices at both ends of the lane, was `SIGNOFF PASS`. On the sources since
CI16 (the trims taken through the trim's curve, the strobe's tie at the trims' own strobe) the
logic bench by hand has no failed case (LOG11), and the lane, blocks, mismatch and flow benches
by hand (LANE4, BLK4, MM11, FLOW3) meet their rows. The clean-clone CI run of those sources
(commit 4ba863a) passed its spec check, 36 of 36, with the same figures, and failed its fault check
(2 of 3: the lane at ff found no clean operating point in the planted DQ termination's run;
`SIGNOFF FAIL`); the lane's shunts were then made nine (README, "Results"). What is not met beyond
the rows (the stretch row vref_training_time, the model's worst case against the transistors, the
centre aim, CI's time, the layout fault's release run) is in "What was not run, and the rows
unmet"; the release run REL's verdict is in the README, "Faults".

**How each figure is marked.** "Given by" says what produced it:

- **T**: the transistor schematic (hand-written ngspice subcircuits, the kit's BSIM-CMG cards,
  junction geometry on every device, 0.15 fF on every local net; no layout, nothing extracted).
- **M**: the peak-distortion model (vepod/model), built in the same run from that corner's block
  simulations.
- **R**: the RTL (vepod_ctrl) under Verilator and cocotb, its loops closed around the model.
- **Layout**: the logic's layout from the kit's stock OpenROAD flow, timed on its extracted
  parasitics (section "The logic's layout"); the only layout in the project.

**Runs named below.**

| tag | run |
|---|---|
| REL | `signoff run signoff/vepod.toml --release` in a clean clone after `.ci/run`'s own steps (421 tests passed), 2026-12-20, started 04:02 UTC, 8 cores, empty HOME, CI=true: the sources of that day but for the bench order, the layout fault's release flag, .ci/run's `-j`, signoff/pending and the docs (README, "Results"); its spec check 27 of 31 items passed in 4588 s (the two flow hold rows, first measured there, were put on the pending list after it); its lane and block figures equal CI's to the digits this datasheet showed before CI2 |
| CI | `.ci/run` on a clean clone of commit 9c4b939, 2026-12-19, started 23:20 UTC, 8 cores: `signoff run signoff/vepod.toml` at tt, ss and ff side by side (78 minutes, exit 0, `SIGNOFF OPEN`, 23 of 31 items passed) |
| CI2 | `.ci/run` on a clean clone of commit 45fa65a, 2026-12-20, started 10:30:56 UTC, 8 cores, empty HOME (`make test`: 423 passed; `signoff run signoff/vepod.toml -j 12`): its spec check 29 of 31 items passed in 3799 s, slicer_offset and logic_failures missed, both on the pending list; its fault check 3 of 3 items passed in 1328 s; exit 0, `SIGNOFF OPEN`; README, "Results" |
| CI3 | `.ci/run` on a clean clone of commit e1a4b47, 2026-12-20, started 12:11:51 UTC, 8 cores, empty HOME: exit 0 in 94 minutes, `SIGNOFF OPEN`, spec check 29 of 31 items in 4,145 s, fault check 3 of 3 in 1,419 s; its flow figures and slicer_offset equal CI2's (the other figures were not compared), and it measured the driver's receive mode at the codes found |
| FIG | the blocks bench writing its block figures, `python benches/blocks/blocks.py --corner C --figures-only`, 2026-12-20, started 09:58 UTC at tt, ss and ff side by side, on the driver with its odt port (docs/notes/driver-odt-mode.md); files benches/mismatch/figures/C.json (tt also tests/cases/model/figures_tt.json, the same file) |
| FLOW | the flow bench by hand, `benches/flow/flow.py --run <scratch folder> --cores 8`, 2026-12-20 from 09:08 to 10:21 UTC, 8 cores, beside other runs for part of it, on the rtl/ and flow/ of that day (docs/notes/flow-bring-up.md, section 6) |
| MM | `taskset -c 3,4 signoff sim signoff/vepod.toml mismatch --corner C`, 2026-12-19, started 22:26 (tt), 22:11 (ss), 22:31 UTC (ff); docs/notes/mismatch-bench.md |
| LOG | `benches/logic/logic.py --run build/runs/training-base` (what `make logic` runs), 2026-12-19 20:18 UTC, loop model on tests/cases/model/figures_tt.json; docs/regs.md, "Figures" |
| CI4 | `.ci/run` on a clean clone of commit 16e767b (the byte's training engine), 2026-12-20, started 21:42:53 UTC, 8 cores, empty HOME (`make test`: 505 passed; `signoff run signoff/vepod.toml -j 12`): exit 0 in 4,186 s, `SIGNOFF OPEN`; spec check 29 of 31 items in 2,848 s (slicer_offset and logic_failures missed, both pending), fault check 3 of 3 in 1,203 s; the README's results table gives its figures (the rows of the specification and the codes found, which moved at ss); this datasheet's other analog figures stay tagged with the runs that gave them and were not compared with CI4's |
| CI5 | `.ci/run` on a clean clone of commit 6e5c087 (the review's mends: the engine re-synthesised with a redundant branch of the bit's step dropped, post_cts.tcl's duplicate sourcing removed), 2026-12-20, started 23:06:41 UTC, 8 cores, empty HOME (`make test`: 516 passed): exit 0 in 3,454 s, `SIGNOFF OPEN`, spec check 29 of 31 in 2,384 s, fault check 3 of 3 in 970 s; its block, lane, mismatch and logic figures are CI4's (those that the README's table shows compared), its layout's below |
| CI6 | `.ci/run` on a clean clone of commit 1811b5e (the 7-bit DDR5-range vref DAC, the search whose probes move, the lock's vref tries, the CTLE's degenerated tails, the mismatch bench's residual as the measurement page defines it), 2026-12-21, started 03:03:41 UTC, 8 cores, empty HOME (`make test`: 560 passed): exit 0 in 4,162 s, `SIGNOFF OPEN`, spec check 29 of 31 in 2,693 s (slicer_offset at ss and logic_failures missed, both pending), fault check 3 of 3 in 1,348 s; the README's results table gives its figures |
| FLOW2 | the flow bench by hand, `benches/flow/flow.py --run <scratch folder> --cores 8`, 2026-12-20 from 21:00 to 21:40 UTC, 8 cores, on commit 2685638's rtl/ and flow/ (the same as 16e767b's); CI4's flow bench gave the same figures to every digit printed, in 2,746 s and 12,708 CPU s beside the other benches |
| WL | `make wire-loads` (scripts/wire_loads.py), by hand, 2026-12-19 from 23:20 UTC, commit 9c4b939; docs/wire-loads.md |
| CI7 | `.ci/run` on a clean clone of commit 41a9de3 (the model's worst case over every pattern and its budget over the neighbours' patterns, the lane on the model's worst neighbours' pattern, dq_slice), 2026-12-21, started 09:10:18 UTC, 8 cores, empty HOME, beside a release run for its first hour (`make test`: 663 passed): exit 0 in 4,900 s, `SIGNOFF OPEN`, spec check 29 of 31 in 3,510 s (slicer_offset at ss and logic_failures missed, both pending), fault check 3 of 3 in 1,140 s; its codes, block, mismatch, logic and flow figures equal CI6's to every digit this datasheet shows; the README's results table gives its figures |
| WP | `make worst-patterns` (benches/lane/worst_patterns.py): the model's worst-case patterns through the transistor lane, five runs side by side, 2026-12-21 from 08:30 to 09:06 UTC on commit 71bdd28's bench and model; the generated report docs/worst-patterns.md |
| WP2 | `make worst-patterns JOBS=4` again, 2026-12-22 from 02:49 to 03:32 UTC on commit e5b6a06 (the model with the boost's two sides, its figures files as committed; four runs at once beside by-hand lane runs); the generated report docs/worst-patterns.md is this run's |
| CUT | the blocks bench writing its block figures with the boost's two sides, `python benches/blocks/blocks.py --corner C --figures-only`, 2026-12-22 from 02:39 UTC at tt, ss and ff side by side on commit e5b6a06's code; files benches/mismatch/figures/C.json and tests/cases/model/figures_tt.json; every other figure equal to the files committed before to every digit |
| CI10 | `.ci/run` on a clean clone of commit 8e18438 (the CTLE's boost with its two sides in the lane model), 2026-12-22, started 03:36:25 UTC, 8 cores, empty HOME, beside by-hand runs (`make test`: 780 passed): exit 1 in 3,132 s, `SIGNOFF FAIL`: spec check 31 of 31 in 2,145 s, every lane's transistor figure CI9's to every digit; fault check 2 of 3 in 796 s (the boost-decode slip stopped the blocks bench's new fit before its rows: the note "Model: the boost's two sides") |
| CI11 | `.ci/run` on a clean clone of commit 89f8d2b (the neighbours aligned with DQ at the pads, the budget over their skews, the fit's premise), 2026-12-22, started 04:51:10 UTC, 8 cores, empty HOME, beside two by-hand lanes (`make test`: 791 passed): spec check 31 of 31 in 1,938 s; fault check 2 of 3 in 1,009 s, exit 1, `SIGNOFF FAIL`: under the DQ termination pasted twice the lane at tt found no clean operating point on any of its six shunts (the neighbours' own phases set their drivers at time 0, where before, all inverted, they sat high), so model_eye_height had no value there; the neighbours are since held high until their first bit, and by hand the same faulty lane at tt then found its operating point on the second shunt; the README's results table gives its figures |
| CI12 | `.ci/run` on a clean clone of commit 6b362ee (the neighbours held high until their first bit, the lane's own blocks run without the budget over the skews), 2026-12-22, started 05:53:35 UTC, 8 cores, empty HOME, nothing beside it (`make test`: 791 passed): spec check 31 of 31 in 2,000 s; fault check 3 of 3 items passed in 857 s (the boost-decode slip, the boost register out of reset and the DQ termination pasted twice, each caught; the layout fault is planted at a release only); exit 0 in 3,147 s (52 minutes); its model figures equal CI11's to every digit this datasheet shows; the README's results table gives its figures |
| NB | the PRBS7 lane at tt by hand with each neighbours' pattern (`lane.py --corner tt --codes 15,16,3,74,-1,-1,19 --figures tests/cases/model/figures_tt.json --neighbours NAME`), 2026-12-21 on commit 33e58b6; the note "Lane: the ordinary PRBS7 lane at tt with each of the neighbours' patterns" |
| SLICE | benches/dq_slice_modes.sp and benches/driver_at_code.sp by hand through vepod/bench.py's `Env.from_environment` and `run_deck` (the blocks bench's own way), 2026-12-21 at 08:21 UTC, tt, ss and ff side by side on a machine running other work, at the committed codes (tt u = 15, w = 16; ss 24, 25; ff 9, 9) |
| FIG7 | the block figures of commit b2d85f7 on the slicer's 7-bit trim: `make figures` and `make mismatch-figures` (benches/blocks/blocks.py --figures-only), 2026-12-21 from 15:21 to 15:30 UTC, tt, ss and ff, schematic (tests/cases/model/figures_tt.json, benches/mismatch/figures) |
| LOG7 | the logic bench by hand on the search of the 7-bit trim, `benches/logic/logic.py --run build/runs/logic --jobs 2`, 2026-12-21 15:52 UTC, loop model on FIG7's tt figures; its known answers `benches/logic/known_answers.py --jobs 2`, 15:51 UTC, on FIG7's tt, ss and ff figures; the test double `logic.py --model double`, 15:58 UTC; docs/notes/logic-trim7-search.md |
| LOG8 | the logic bench by hand on the search whose upper probe follows a moved lower probe (commit 85e8193, the logic of da6e9fa), `benches/logic/logic.py --run build/runs/logic --jobs 2`, 2026-12-21 17:11 UTC, loop model on FIG7's tt figures; its known answers regenerated, `benches/logic/known_answers.py --jobs 2`, 17:10 UTC, on FIG7's tt, ss and ff figures; the test double `logic.py --model double`, 17:03 UTC; docs/notes/logic-trim7-search.md, "The probes' reach, and the upper probe following the lower one" |
| MMR | the mismatch bench's training step alone on the sample models that its run by hand at tt, ss and ff of 2026-12-21 16:09 UTC saved (that run on the logic of ab33755, FIG7's figures), `benches/mismatch/retrain.py RUN --figures benches/mismatch/figures/C.json --compare`, on the logic of da6e9fa, 16:59 (tt, ss) and 17:03 UTC (ff); the RTL on each sample's model, no transistor; the same note |
| CI8 | `.ci/run` on a clean clone of commit f173bca (the slicer's 7-bit two's complement trim, the search of both edges of each slicer at one vref code with its step restructured for the slow corner, the model's and the loops' far pad, each mismatch sample's CTLE transfer at its own vref, the lane's operating-point shunt probe), 2026-12-21, started 21:40:55 UTC, 8 cores, empty HOME (`make test`: 758 passed; `signoff run signoff/vepod.toml -j 12`): spec check 31 of 31 items passed in 1,737 s; fault check 2 of 3 in 727 s (the CTLE decode fault uncaught: the loop model's CTLE kernel too short at ss under it, since fixed); exit 1 in 2,596 s, last line `SIGNOFF FAIL vepod (not signed off): 2 passed; failed: faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals`; of its benches' output folders its lane at tt, its blocks at ss and its mismatch bench at tt were kept (the next CI run cleared the rest), so its figures at the other corners are those of its log and of the README's results table, which gives CI8's figures (there "CI f173bca"); the lane at tt runs the blocks bench's steps again before its deck, and the block figures at tt below are that run's |
| CI9 | `.ci/run` on a clean clone of commit 9c6c000 (CI8's design with the loop model's CTLE kernel grown until its taps hold its unit DC gain), 2026-12-21, started 22:30:52 UTC, 8 cores, empty HOME, beside by-hand runs of a flow and a mismatch bench (`make test`: 759 passed; `signoff run signoff/vepod.toml -j 12`): exit 0 in 3,314 s, `SIGNOFF PASS`; spec check 31 of 31 in 2,253 s, fault check 3 of 3 in 894 s (logic_reset 2 bits, ctle_boost_lowest 6.70 to 7.16 dB, model_eye_height 49.1 to 54.0 % under their faults); its blocks bench at ss, lane at tt and mismatch bench at tt printed every line of CI8's but the times (every line compared), and the figures this datasheet takes from the other corners' lanes, blocks and mismatch benches, the logic and the flow equal CI8's (those compared one by one) |
| FIG8 | the block figures of commit 0480097 (the tx's Thevenin source for the model's far pad): `make mismatch-figures` (benches/blocks/blocks.py --figures-only), 2026-12-21, started 15:55 UTC, tt, ss and ff, schematic, files benches/mismatch/figures/C.json, and `make figures`, 16:06 UTC, tests/cases/model/figures_tt.json (the same file as tt's); its tt and ss files equal CI8's in every field, and its ff figures that the README's table shows (CTLE boost, strobe) equal CI8's; used below for ff's block figures only |
| LOG9 | the logic bench by hand on the loop model's far pad and the offset case with bits at +-200 mV beside those at +-150 mV, `logic.py --run build/runs/logic-m4`, 2026-12-21 17:59 UTC, RTL on the tt model; the note [Training in the figure's domain: both edges with the trim at one vref, a 7-bit linear trim](notes/slicer-wide-trim.md), "Figures"; its training case 1682 word clocks from reset to done, as in CI8 |
| PAD | the blocks bench writing its block figures with the slices' pads (benches/slice_pad_c.sp and its fit, pad_branch_fit), `python benches/blocks/blocks.py --corner C --figures-only`, 2026-12-22 from 09:51 to 09:56 UTC, tt, ss and ff side by side, on commit 7fa4280's code; files benches/mismatch/figures/C.json and tests/cases/model/figures_tt.json, committed in 8f43583 |
| LANE3 | the lane bench by hand at each corner (`benches/lane/lane.py --corner C`: the blocks bench, the logic's loops on its model, the lane on the codes found), 2026-12-22 from 09:59 to 10:20 UTC, three at once beside WP3, on commit 8f43583 (a dq_slice at each end of the lane, the model's pads with the slices' fitted shunts) |
| WP3 | `make worst-patterns` (JOBS=4), 2026-12-22 from 09:59 to 10:28 UTC on commit 8f43583, each pattern in a run of its own from its held initial bit; the generated report docs/worst-patterns.md is this run's |
| CI13 | `.ci/run` on a clean clone of commit 4276da5 (LANE3's code and figures with the notes on them), 2026-12-22, started 10:20 UTC, 8 cores, empty HOME, beside WP3 for its first 8 minutes (`make test`: 906 passed): its spec check 30 of 31 items in 2,165 s, logic_failures missed (the offset case, 1 of 11; on the pending list since); its fault check was stopped by hand, unfinished, to run CI14 on the commit with that pending row, so it judged nothing; its blocks benches' model figures (the worst case, the budget, the timing margin) are quoted from its run folders, read before CI14's run cleared them |
| CI14 | `.ci/run` on a clean clone of commit 6e2141c (CI13's with logic_failures on the pending list and the notes on it), 2026-12-22, started 11:09 UTC, 8 cores, empty HOME, nothing beside it (`make test`: 906 passed): its spec check 30 of 31 items in 1,953 s, logic_failures missed: its pending row's key (logic_failures) did not name the sign-off's item, so the sign-off counted the miss; stopped by hand in its fault check; the README's results table gives its figures |
| CI15 | `.ci/run` on a clean clone of commit 8addf5b (CI14's sources with the pending row under the sign-off's key vepod:spec:logic_failures), 2026-12-22, started 11:49:46 UTC, 8 cores, empty HOME, nothing beside it (`make test`: 906 passed): exit 0 in 3,115 s, `SIGNOFF OPEN`; spec check 30 of 31 in 1,940 s (logic_failures open), fault check 3 of 3 in 979 s (logic_reset 2 bits, ctle_boost_lowest 6.70 to 7.16 dB, model_eye_height 40.9 to 44.5 %); its spec check's table equals CI14's in every row and its lanes printed every line of CI14's but the times |
| ZQM0 | `python benches/zq_mismatch/zq_mismatch.py --corner C --workers 3` by hand, 2026-12-23 from 00:56 to 01:01 UTC, tt, ss and ff side by side, on commit 74574c1's circuits and logic (the comparator's trim at code 0) with the bench of commit 0842681; docs/notes/zq-comparator-offset.md |
| ZQM | the same bench by hand on the comparator's trim search (the circuits, the logic and the bench of the change that brought it, in the work tree on commit 0842681), 2026-12-23 from 01:19 to 01:24 UTC, tt, ss and ff side by side |
| ZQT | benches/zq_trim_step.sp by hand (`scripts/runspice.py ... -D cm=VDDQ/2`), 2026-12-23 at 01:21 and 01:22 UTC, tt, ss and ff |
| FIGZQ | the blocks bench writing its block figures with the ZQ comparator's auto-zero decisions and trim step, `python benches/blocks/blocks.py --corner C --figures-only`, 2026-12-23 from 01:24 to 01:29 UTC, tt, ss and ff side by side, on ZQM's code; files benches/mismatch/figures/C.json and tests/cases/model/figures_tt.json; every other figure the same as PAD's but the ZQ sweep's sense voltages (within 4 uV) |
| KA10 | `benches/logic/known_answers.py --jobs 3` by hand, 2026-12-23 at 01:30 UTC, on FIGZQ's figures and ZQM's logic: tests/cases/logic/known_answers.json |
| LOG10 | the logic bench by hand, `benches/logic/logic.py --run build/runs/logic-final --jobs 2`, 2026-12-23 at 01:37 UTC, RTL on FIGZQ's tt model: 14 cases, 1 failure (offset_bits, pending); known answers as recorded (KA10) |
| CI16 | `.ci/run` on a clean clone of commit 18e6917 (ZQ's trim search: the comparator's own trim found with both its inputs on mid, then both phases at it; the ZQ mismatch bench and its rows), 2026-12-23, started 01:59:03 UTC, 8 cores, empty HOME, nothing beside it (`make test`: 1006 passed): exit 0 in 3,745 s, `SIGNOFF OPEN`; spec check 35 of 36 in 2,416 s (logic_failures open), fault check 3 of 3 in 1,128 s; its ZQ mismatch bench printed every figure of ZQM but the CPU times; the README's results table gives its figures |
| KA11 | `benches/logic/known_answers.py --jobs 3` by hand, 2026-12-23 from 07:24 to 07:26 UTC, on FIGZQ's figures and the logic with each trim taken through the trim's curve (rtl/trim_mid.sv) and the strobe's tie at the trims' own strobe, in the work tree on commit 55b58d0: tests/cases/logic/known_answers.json (against KA10: bit 0's strobe a code lower at every corner, three trims of other bits at tt a code further from 0, every word clock count the same) |
| LOG11 | the logic bench by hand, `benches/logic/logic.py --jobs 2`, 2026-12-23 from 07:26 to 07:32 UTC, KA11's logic on FIGZQ's tt model: 14 cases, 0 failures; known answers as recorded (KA11); docs/notes/logic-offset-trim-centre.md |
| MM11 | `benches/mismatch/mismatch.py --corner C` by hand, 2026-12-23 from 07:26 to 07:36 UTC, tt, ss and ff side by side (beside LANE4), KA11's logic |
| LANE4 | the lane bench by hand at each corner (`benches/lane/lane.py --corner C`: the blocks bench, the logic's loops on its model, the lane on the codes found), 2026-12-23 from 07:26 to 07:58 UTC, the three corners side by side (beside MM11, then FLOW3 and BLK4), KA11's logic |
| BLK4 | the blocks bench by hand at each corner (`benches/blocks/blocks.py --corner C`), 2026-12-23 from 07:48 to 07:57 UTC, side by side beside LANE4 and FLOW3, KA11's logic: the timing margin, the codes, the training's time; every block figure equal to CI16's |
| FLOW3 | the flow bench by hand (`benches/flow/flow.py`), 2026-12-23 from 07:35 to 08:06 UTC, beside LANE4 and BLK4, KA11's logic |
| HDR | a block bench run by hand (`python3 scripts/runspice.py benches/X.sp --corner C`) on the block as its header in circuits/ describes it, as that header records the figures; the headers do not record the runs' dates |

The specification's rows are cited by the names of signoff/vepod.limits.toml (the locked limits);
their definitions are the specification's measurement page ("How each figure of the limits file is
measured").

## Overview and block diagram

The transmit half (the controller's) is an RTL 16:8 gearbox into a transistor 8:1 serialiser that
ends in a half-rate 2:1 mux, six pre-drivers with break-before-make, and six 240 ohm pull-up and six
240 ohm pull-down legs (40 ohm each way). The receive half (that of a second slice, standing for the
DRAM) sits at the far end of a 50 mm 40 ohm trace between two packages: 60 ohm ODT to VDDQ (four
legs), a 7-bit resistor-string Vref DAC on the receiving die's VDDQ, a pseudo-differential
source-degenerated CTLE with four boost codes, and two StrongARM slicers, each with its own signed
offset trim, clocked by the two edges of a delayed strobe (DQS_t against DQS_c). A ZQ block (replica
legs, a VDDQ/2 divider and a slicer as comparator) calibrates the legs against a board 240 ohm.
vepod_ctrl (SystemVerilog, 800 MHz word clock) sequences power-up, ZQ and training, holds every code
in registers, and generates and checks PRBS7 on each of the byte's 8 bits.

Two choices set the design apart: each slicer's trim shifts its own threshold, so one search centres
that slicer in the eye and removes its offset in the same step; and vref comes from a resistor
string on the receiving die's VDDQ with its decoupling split between VDDQ and VSSQ in the tap's
ratio, so it moves with the POD high level when the byte's switching moves that rail.

```
 word clk 800 MHz     bench clocks 1.6/3.2/6.4 GHz + complements            ZQ codes u, w (logic)
 PRBS7 -> gear16to8 --8 x 1.6 Gb/s--> ser8 --12.8 Gb/s--> 6 predrv -> 6 PU + 6 PD legs -> pad
  (RTL, vepod_ctrl)                  (ser_latch, ser_mux2) (predrv)   (drv_pu_leg, drv_pd_leg)  |
              package + 50 mm 40 ohm trace + package, 200 fF pads (bench parts, not IP)         |
 7 neighbour bench drivers ==== shared package supplies (TX VSSQ/VDDQ, RX VDDQ/VSSQ) ====       v
   RX VDDQ -> 4 PU legs (ODT, 60 ohm) ------------------------------------------------------ far pad
   vref_dac (R string on RX VDDQ, split decap) --vref--> ctle (pad vs vref, boost b1:b0) -+-> slicer even (trim) -> q_e
                                                                                         +-> slicer odd  (trim) -> q_o
 DQS_t, DQS_c bench drivers (40 ohm) -> channels -> 4 ODT legs each -> dqs_rx -> dly_line (s4:s0) -> clk_e, clk_o
 bias (constant-gm, start-up) -> vbn to dqs_rx
 ZQ: replica PU leg vs board 240 ohm, replica PD vs replica PU, zq_div (VDDQ/2), zq_sel, slicer -> zq_cal
```

The serialiser's clocks, the DQS transmitter, the seven neighbours, the channel and the package
supplies are bench parts (benches/parts), not IP. The receive deserialiser is not built: vepod_ctrl
takes the received 16-bit words as inputs. The `dq_slice` parent joins tx and rx on one pad (write,
read and idle through oe and the terminations' enable odtn, which the logic's MODE register sets
through slice_mode, never both driving and terminating), and the lane runs a whole dq_slice at each
end: the controller's writing with its receive half idle on its pad, the DRAM's reading with its
transmit half off on its pad (docs/notes/lane-slice-both-ends.md).

## Features

- 12.8 Gb/s a pin, half-rate receive (two slicers on a 6.4 GHz strobe), PRBS7 on every bit.
- Driver: 6 + 6 legs of 240 ohm, 5-bit ZQ trim on each side (pull-up code taken active-low),
  break-before-make per leg pair; output enable.
- ODT: 60 ohm to VDDQ (four pull-up legs) on DQ and on each strobe pad, on the pull-up ZQ code.
- ZQ calibration: one comparator for both phases, so the pull-down code carries none of its offset;
  the comparator's own 7-bit trim found first with both its inputs on mid (an auto-zero setting of
  its selector), so the pull-up code and the ODT carry at most one trim step of it.
- Vref DAC: 128 taps, VDDQ (70 + code)/200 (0.35 to 0.985 VDDQ; DDR5's VrefDQ range 0.35 to
  0.975 VDDQ at codes 0..125, which the training uses), monotonic by construction.
- CTLE: one linear DC degeneration at every code; boost stepped in four codes by a high-frequency
  branch; tails biased locally for headroom, each with a 100 ohm source resistor against its
  threshold mismatch.
- Slicers: StrongARM with SR latch, 7-bit two's complement trim (-64..+63) each.
- Strobe: differential DQS receiver, 5-bit delay line of switched MOS loads (32 codes).
- Logic: sequencer with time-outs and status codes, register bus, ZQ loop, per-bit Vref, per-slicer
  trim and strobe training of 8 bits in parallel, PRBS7 generators and checkers, 16:8 gearboxes.
- Not built: write leveling, per-bit deskew, the receive deserialiser. The driver's own ODT mode
  is built (its odt port) but not used by tx, which ties it to vss.

## Ports and pins

The IP's halves as built (docs/blocks.md, "Vepod blocks and ports", gives every leaf cell). Codes
are static rail levels from registers. Pin capacitances are T, HDR at tt unless said.

**tx** (ser8 and the driver): `d0..d7 c1 c1b c2 c2b c3 c3b pad oe un0..un4 w0..w4 vdd vddq vss vssq`

| pin | dir | meaning |
|---|---|---|
| d0..d7 | in | 8 x 1.6 Gb/s from gear16to8, changing together once a 625 ps c1 period; d0 first on the line; 0.38 to 0.42 fF each (benches/ser8_tran.sp) |
| c1/c1b, c2/c2b, c3/c3b | in | 1.6, 3.2 and 6.4 GHz clocks and complements; 1.54/1.57, 0.77/0.77, 0.46/0.46 fF |
| pad | inout | the DQ pad |
| oe | in | output enable (0: both sides off) |
| un0..un4 | in | pull-up ZQ code, active-low: un = 31 - u (u larger = stronger) |
| w0..w4 | in | pull-down ZQ code, active-high |
| vdd, vss / vddq, vssq | supply | core (serialiser, pre-drivers) / I/O (legs) |

**rx**: `pad dqs_t dqs_c q_e q_o un0..un4 c0..c6 b0 b1 te0..te6 to0..to6 s0..s4 vdd vddq vss vssq vddq_tdq vddq_tdqs odtn`

| pin | dir | meaning |
|---|---|---|
| pad | in | the DQ pad (0.28 V to VDDQ at DC); CTLE input 3.2 (code 0) to 4.9 fF (code 3) at 6.4 GHz at tt (benches/ctle_ac.sp, HDR; 4.91 fF at code 3 in CI8, the slicers' wider input pair as its load) beside the ODT legs; the whole pad's capacitance is not measured (the bench puts 200 fF of pad and ESD on it) |
| dqs_t, dqs_c | in | the strobe pair; dqs_rx input 0.19 fF each at 6.4 GHz (benches/dqs_rx_tran.sp), beside four ODT legs each |
| q_e, q_o | out | even and odd decisions, CMOS on vdd, valid a full 156 ps clock period; each drives one small inverter in the lane |
| un0..un4 | in | ODT pull-up code, active-low (the pull-up ZQ code) |
| c0..c6 | in | vref code (c0 the LSB; the block's header gives each pin's load, benches/vref_track.sp) |
| b0, b1 | in | CTLE boost code, 2 b1 + b0 |
| te0..te6, to0..to6 | in | even and odd slicer trims, two's complement -64..+63: t6 the sign (weight -64), t5:t0 weights 32..1; the threshold rises with the code |
| s0..s4 | in | strobe delay code |
| vddq_tdq, vddq_tdqs | supply | the DQ and the strobe pair's termination supplies (join vddq on a die; separate so that a bench meters them) |
| odtn | in | the DQ and strobe terminations' enable, static, active-low: 0 holds the four DQ ODT legs on (60 ohm to VDDQ) and the strobe pair's four on each pad, VDDQ turns all twelve off |

**dq_slice** (tx and rx on one pad, the IP as a whole): tx's pins but pad, then `pad`, then rx's pins
but pad (rx's c0..c6 as vc0..vc6), then `odtn vdd vddq vss vssq vddq_tdq vddq_tdqs` (docs/blocks.md).
Modes, static: write oe = 1, odtn = VDDQ; read oe = 0, odtn = 0; idle oe = 0, odtn = VDDQ. The
logic's MODE register sets them (slice_mode: never oe = 1 with odtn = 0). Its pad in each mode, T
(benches/slice_pad_c.sp, the blocks bench's pad task, PAD below), at its mean level in the lane,
6.4 GHz: read (the DRAM's, the driver's twelve legs off, the ODT on) 303.5 / 302.3 / 311.0 fF at
tt / ss / ff, of which 271.1 / 277.5 / 271.3 fF sit behind 16.9 / 17.6 / 14.6 ohm (the off legs'
fingers' resistors) and 41.4 / 35.1 / 46.6 fF beside them; the receive half idle beside a
transmitting driver (rx's four ODT legs off, the CTLE's input) 127.3 / 129.1 / 126.9 fF, all behind
33.4 / 35.3 / 29.3 ohm, beyond the tx's own, which the model's Thevenin source holds.

**zq**: `zqpad un0..un4 w0..w4 sel az t0..t6 cmp clk vdd vddq vss vssq`: zqpad carries the board's
240 ohm to VSSQ; sel 0 = pull-up phase, 1 = pull-down phase; az 1 puts VDDQ/2 on both comparator
inputs (the setting in which the logic finds the trim); t0..t6 the comparator's trim (two's
complement, t6 the sign), from the logic; cmp = 1 when the selected node is above VDDQ/2 by more
than the trip point at that trim, at the last rising clk (the 800 MHz word clock). With both
inputs on mid it decides 1 at trims -4..-1 and 0 at 0..+3 at tt, ss and ff, so the search keeps
-1; the latch resolves within 58 / 82 / 47 ps of the clock edge at tt / ss / ff (benches/zq_cmp.sp,
T, HDR; docs/notes/zq-sel-auto-zero.md).

**Transmit clocking** (the bench supplies it; a clock generator must meet it): c2 rises 110 ps after
c1, c3 70 ps after c2; the data change 470 ps after a c1 rise. Zero wrong bits of 104 for a data
change 310 to 600 ps after c1, c3 moved alone +-30 ps, c2 alone +-30 ps, c2 and c3 together
+-60 ps (benches/ser8_window.sp and ser8_skew.sp, tt only, T, HDR; docs/notes/ser-tree.md). c1 rise
to d0 at the serialiser's output: 205 / 214 / 201 ps at tt / ss / ff (benches/ser8_tran.sp, T, HDR).

**vepod_ctrl** (rtl/vepod_ctrl.sv):

| port | dir | width | meaning |
|---|---|---|---|
| clk_i | in | 1 | 800 MHz word clock |
| clk2x_i | in | 1 | 1.6 GHz serialiser clock, rising edges on clk_i's |
| rst_ni | in | 1 | asynchronous reset, active low; release while clk_i is low |
| reg_req_i, reg_we_i, reg_addr_i, reg_wdata_i | in | 1, 1, 8, 32 | register bus request |
| reg_rdata_o, reg_rvalid_o | out | 32, 1 | read data, valid the cycle after a read |
| tx_data_o | out | 8 x 8 | each bit's byte to its ser8, d0 first |
| rx_data_i | in | 8 x 16 | each bit's received word (even positions from the even slicer) |
| vref_o | out | 8 x 7 | per-bit vref code |
| trim_even_o, trim_odd_o | out | 8 x 7 each | per-bit slicer trims (two's complement, the slicer's t6:t0) |
| strobe_o | out | 8 x 5 | per-bit strobe code |
| boost_o | out | 2 | CTLE boost code |
| zq_u_o, zq_un_o, zq_w_o, zq_sel_o | out | 5, 5, 5, 1 | ZQ codes (un = ~u) and the comparator's phase |
| zq_trim_o, zq_az_o | out | 7, 1 | the ZQ comparator's trim (two's complement, its t6:t0) and its auto-zero setting (1 while the trim search runs) |
| zq_cmp_i | in | 1 | the ZQ comparator |
| oe_o, odt_n_o | out | 1, 1 | the byte's slices' oe and odtn (slice_mode from MODE: write 1, 1; read 0, 0; idle 0, 1; never 1, 0; one word clock of 0, 1 between write and read) |
| done_o, error_o | out | 1, 1 | sequence ended; ended on an error or a failed bit |

## Supplies and operating conditions

VDDQ 0.7 V +-5 %, 0 to 95 C on codes trained at the temperature of use (section "Training
sequence and time"). vdd (core) and vddq follow the corner's supply. Resistors and
capacitors are ideal elements scaled by rscale and cscale (the specification's 20 % spread); every
local net carries cwire; threshold mismatch is vt_sigma on every transistor (drawn by the mismatch
bench through delvtrand; the kit has no mismatch models). The corners, as signoff/vepod.limits.toml
defines them:

| corner | process | supply | temperature | rscale | cscale | cwire | vt_sigma |
|---|---|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 C | 1.0 | 1.0 | 0.15 fF | 12 mV |
| ss | ss | 0.665 V | 95 C | 1.2 | 1.2 | 0.15 fF | 12 mV |
| ff | ff | 0.735 V | 0 C | 0.8 | 0.8 | 0.15 fF | 12 mV |

Bench conditions (not IP): the channel loses 7.26 dB at 6.4 GHz pad to pad between 40 ohm ports
(benches/parts/channel.sp: ABCD of its elements, checked against ngspice's AC within 0.05 dB by
tests/test_channel.py; docs/img/channel_loss.png); each package supply is 70 pH and 7 mohm a rail
with 800 pF of on-die decoupling (benches/parts/pkg_supply.sp); DQS_t, DQS_c and the 7 neighbours
are 40 ohm bench drivers; the board's ZQ resistor is 240 ohm, not scaled by rscale.

![channel loss](img/channel_loss.png)

## Codes and the register map

| code | bits | law | reset |
|---|---|---|---|
| ZQ pull-up u (legs take un = 31 - u) | 5 | larger = stronger; six legs 84.9 ohm (u = 0) to 26.9 ohm (u = 31) at tt (CI8, T) | 16 |
| ZQ pull-down w | 5 | larger = stronger; six legs 80.2 to 27.8 ohm at tt (CI8, T) | 16 |
| ZQ comparator trim | 7 | two's complement, -64..+63 (t6 the sign); the comparator's trip point at VDDQ/2 rises 0.93 / 0.86 / 1.14 mV a code at tt / ss / ff (benches/zq_trim_step.sp, T, ZQT); found by the logic with both inputs on mid | 0 |
| vref | 7 | VDDQ (70 + code)/200, codes 0..127 (the training uses 0..125, DDR5's VrefDQ range; an upper probe may reach 126, 127); 3.500 mV a step at tt, INL 0.0013 LSB, DNL 0.0004 LSB (benches/vref_dc.sp, T, HDR) | 70 (0.70 VDDQ) |
| boost | 2 | 0 least, 3 most; not trained | 3 |
| trim even, odd | 7 each | two's complement, -64..+63 (t6 the sign, weight -64); trip point at the CTLE's output common mode -121.9 to +121.9 mV at tt, +-103.6 mV ss (CI8, T), +-144.9 mV ff (FIG8, T), about 1.9 / 1.6 / 2.3 mV a step | 0 |
| strobe | 5 | delay rises with the code, 32 codes | 16 |

Register map: one synchronous bus on the word clock, 8-bit word addresses, 32-bit data. Global
registers 0x00 to 0x19: CTRL (run, zq_skip, train_skip), CMD (clear, resync), STATUS (step, done,
error, status code), BITS, the sequence's waits and time-outs (PWRUP_WAIT 16, ZQ_SETTLE 4,
ZQ_TIMEOUT 256, TRAIN_TIMEOUT 32000 word clocks), the training's trial lengths (SETTLE 2, LOCK_WORDS 16,
LOCK_WAIT 40, TRIAL_VREF/TRIM/STROBE 4 words, TRIAL_EDGE 16 words, STOP_AFTER 4), BOOST, ZQ_CODE,
ZQ_STATUS, MISSION_WORDS, the word-clock counts CYC_PWRUP, CYC_ZQ, CYC_TRAIN, CYC_TOTAL, MODE
(the slices' mode: 0 idle, 1 write, 2 read; 3 taken as 0; reset idle), and ZQ_TRIM (the ZQ
comparator's trim, written only while ZQ calibration does not run). Per bit k
at 0x80 + 16 k: VREF, TRIM_E, TRIM_O, STROBE (written only while no bit trains), BIT_STATUS, ERR_E,
ERR_O and the windows the searches found (WIN_VREF, WIN_TRIM, WIN_STROBE, WIN_PROBE). The full map, with every
field, reset value, status code and reason: docs/regs.md, "Vepod register map".

## Training sequence and time

After reset the sequence runs by itself (rtl/seq.sv): power-up wait (PWRUP_WAIT word clocks), ZQ
calibration (first the comparator's own trim, with both its inputs on VDDQ/2: a successive
approximation over its 7 bits, most significant first, that keeps the highest trim at which the
comparator decides 1, 7 trials of ZQ_SETTLE + 1 word clocks; then, at that trim, the pull-up code
against the board's 240 ohm and the pull-down code against the calibrated pull-up replica, each an
up/down loop from code 16 that ends at its first reversal, ZQ_SETTLE after each step; a time-out
for the search and for each phase), training (all 8 bits in step under one engine: checker lock at trims 0
with up to twelve tries, vref 70, 30 and 110, each with strobe 16, 24, 8 and 0, so that a receive
path offset by about 150 mV at the pad locks; strobe centring; a coarse vref sweep over codes 0, 4,
.., 124 at trims 0 for each slicer's window, V* and H; both vref probes at V*, where each slicer's
trim is swept upward over -64..+63 (every second code), which gives both its edges; each edge
verified by bisection with long trials, a probe moving outward by 2 codes a move for its first
four moves and 4 after them, twelve moves at most, only while a verified edge lies at the end of
the trims' range, the lower probe taking the upper one's code when its sweeps there hold the lower
edges, and an upper probe that never moved taking a moved lower probe's code when its upper edges,
verified again there, lie inside the range; vref set to the probes' midpoint and each
trim to the midpoint of its two edges taken through the trim's nominal trip curve (rtl/trim_mid.sv,
a table generated from the tt block figures: the trim's steps grow toward its range's ends),
rounded, halves away from 0; the strobe set to the middle of its
error-free run, halves up, or, where the middle is a half code, its lower neighbour when that is
the strobe at which the trims' edges were verified; docs/notes/logic-trim7-search.md,
docs/notes/logic-offset-trim-centre.md), then mission (every checker counting).
The codes are found once and then held. They hold only near the temperature at which they were
found: codes found at ss 95 C and held while the die cooled to 0 C fail with bit errors. Train
again (CTRL.run 0, then 1) after the die's temperature has moved.
A ZQ time-out (the trim search's or a phase's) or the training time-out halts with a status code;
a trim search that ends at an end of the trim's range sets a flag (ZQ_STATUS) and the sequence
goes on; a failed bit is flagged and the other bits run. One word clock is 1.25 ns. The bit's step was restructured for the slow corner's
word clock (each outcome of the bisection made in parallel from the state, the widths it needs
written with the bit's state), with the same next state for every input, proved so by a SAT miter
against the step before (the note [Logic: the search of the 7-bit trim, both edges of each slicer
at one vref code](notes/logic-trim7-search.md), "Timing of the search's step"). The loops decide
on the model's far pad over the channel's whole tail in its cyclic steady state (the note [Model:
the far pad that the loops decide on, and its cyclic steady state](notes/model-loop-far-pad.md)).

| figure | tt | ss | ff | given by | run |
|---|---|---|---|---|---|
| Vref training of all 8 bits, reset to done (vref_training_time, stretch: at most 2 us), the loops on each corner's block figures, the model as it is (what the blocks bench runs) | 2.8125 us (2250 word clocks) | 2.235 us (1788) | 2.11875 us (1695) | R | KA11, equal to KA10's (missed at every corner: pending) |
| power-up, ZQ, training, word clocks (the same runs) | 16, 61, 2172 (2250 in all) | 16, 131, 1640 (1788) | 16, 126, 1552 (1695) | R | KA11 and KA10 |
| the same before ZQ's trim search (the known answers on PAD's figures, the model oracle) | 16, 26, 2172 (2215 in all) | 16, 96, 1630 (1743) | 16, 91, 1544 (1652) | R | PAD (LANE3: 2.76875 / 2.17875 / 2.065 us) |
| the same before the slices' pads, CI8 | 1682 word clocks (2.1025 us) | 1765 (2.20625 us) | 1672 (2.09 us) | R | CI8 |
| the logic bench on the tt block figures, the training case; the offset case (bits at +200, +150, -150 and -200 mV at the pad) | 1682 word clocks (2.10 us); 10615, 8 of 8 bits trained | | | R | CI8; the offset case LOG9 |
| codes found on bit 0 (ZQ trim, u, w, boost, vref, trim e, trim o, strobe) | -1, 15, 16, 3, 78, -7, -7, 19 | -1, 24, 25, 3, 84, -2, -2, 18 | -1, 9, 9, 3, 76, -6, -6, 10 | R | KA11 (the strobe's tie at the trims' own strobe; KA10 before it: strobes 20, 19, 11; before the trim search, LANE3: 15, 16, 3, 76, -5, -4, 20; 24, 25, 3, 85, -4, -3, 19; 9, 9, 3, 75, -5, -5, 11) |
| the mismatch bench's samples, 20 at tt: bits whose training failed; probe moves (bits that moved); bits that locked at a later try | 0; 81 (11 bits); 0 | not kept | not kept | R on each sample's model | CI8 |
| the former search (the 6-bit trim, probes at V* +- H): training, reset to done; bit 0's codes | 2.325 / 2.4325 / 2.25875 us; 15, 16, 3, 74, -1, -1, 19 at tt | | | R | CI6 |

Without a probe's move the search takes 1500 to 1600 word clocks of training, 2.1 us from reset
with power-up and ZQ; each round of the lower probe's moves adds about 400 and the upper probe's
following about 150 (the same note, "The probes' reach, and the upper probe following the lower
one"). The ZQ codes are checked on the transistor zq block at the codes found and one step
beyond, at the trim found (benches/zq_cmp.sp's check mode, T, HDR; the blocks bench runs it at
every corner): at (trim, u, w) = (-1, 15, 16) at tt, (-1, 24, 25) at ss and (-1, 9, 9) at ff the
comparator reads 1 / 0 at u / u-1, 0 / 1 at w / w-1, and with both inputs on mid 1 / 0 at the trim
/ the trim + 1, at every corner. At tt the zq pad stands 23 uV below mid at u = 15, inside one trim
step: the pull-up code is 15 at the trim found (its trip point half a step below 0) and 16 at trim
0 (the note "ZQ selector: the auto-zero setting, and two gates on every path"); the six legs are
40.01 ohm at 15 and 38.75 ohm at 16. ZQ takes 61 / 131 / 126 word clocks at the reset settings
(the search's 35 among them; KA10), 76 / 164 / 158 ns. Training trace of bit 0 on the model at ss (`scripts/plot_training.py`
on BLK4's blocks bench at ss, its figures.json and loops.json; the probes at V*, one sweep holding
both edges, the verifications' trials marked):

![training trace, model, ss, BLK4](img/training_ss.png)

## Impedances after calibration

Pad held at VDDQ/2 unless said; six legs for the driver, four pull-up legs for the ODT, at the codes
the logic found (above). Given by T; run CI8 at tt and ss and at ff at VDDQ/2 (CI16, at the same
codes, printed the same to every digit shown at VDDQ/2); ff at 0.2 and 0.8
VDDQ CI2 and CI3 (the same codes, 9 and 9, and the same legs: CI8's figures at tt and ss equal
CI2's to every digit shown; CI8's ff folder was not kept).

| figure (row, limit) | tt | ss | ff |
|---|---|---|---|
| driver pull-down (driver_pulldown, 36 to 44 ohm) | 38.96 ohm | 39.30 ohm | 39.51 ohm |
| driver pull-up (driver_pullup, 36 to 44 ohm) | 40.01 ohm | 39.92 ohm | 39.67 ohm |
| ODT (odt, 54 to 66 ohm) | 60.02 ohm | 59.88 ohm | 59.50 ohm |
| pull-down at 0.2 / 0.5 / 0.8 VDDQ | 38.42 / 38.96 / 39.96 | 38.29 / 39.30 / 41.32 | 39.22 / 39.51 / 40.04 (CI2) |
| pull-up at 0.2 / 0.5 / 0.8 VDDQ | 40.52 / 40.01 / 39.67 | 41.10 / 39.92 / 39.17 | 39.92 / 39.67 / 39.50 (CI2) |
| ODT at 0.2 / 0.5 / 0.8 VDDQ | 60.78 / 60.02 / 59.50 | 61.64 / 59.88 / 58.74 | 59.87 / 59.50 / 59.25 (CI2) |
| the driver's receive mode (oe = 0, odt = 1, d toggling) at 0.2 / 0.5 / 0.8 VDDQ | 60.78 / 60.02 / 59.50 | 61.64 / 59.87 / 58.73 | 59.87 / 59.50 / 59.25 (CI3) |
| ZQ codes u, w | 15, 16 | 24, 25 | 9, 9 |

With the ZQ comparator's threshold mismatch: the logic's ZQ calibration (vepod_ctrl from reset,
in Icarus) closed around the transistor ZQ block (benches/zq_mismatch/zq_mismatch.py), on the
mismatch-free circuit and 12 seeded samples of delvtrand from N(0, 12 mV) on every transistor of
the comparator and of its selector, the legs at the codes each found, pad at VDDQ/2 (the rows
zq_mismatch_pullup, _pulldown, _odt of signoff/vepod.toml: every sample within the driver's and
the ODT's ranges; the replica legs and the driver's legs without mismatch). Given by T (the
block) and R (the logic), run ZQM (CI16 printed the same but the CPU times); before the trim search
(the comparator's trim at code 0), ZQM0:

| figure | tt | ss | ff |
|---|---|---|---|
| the trim found (the mismatch-free circuit's) | -39 to +34 (-1) | -43 to +37 (-1) | -32 to +27 (-1) |
| pull-up code, pull-down code | 15, 16 on every sample | 24, 25 on every sample | 9 on every sample; 9 (9 samples), 10 (4) |
| driver pull-up, six legs (36 to 44 ohm) | 40.01 ohm | 39.92 ohm | 39.67 ohm |
| driver pull-down, six legs (36 to 44 ohm) | 38.96 ohm | 39.30 ohm | 39.51 / 37.98 ohm |
| ODT, four legs (54 to 66 ohm) | 60.02 ohm | 59.88 ohm | 59.50 ohm |
| word clocks from the reset's release to the deck's stop, two after zq_cal ends (the power-up wait 16 and the search 35 among them) | 78 | 148 | 138 to 143 |
| before the search, ZQM0: pull-up code; pull-up; ODT | 11 to 22; 32.7 to 46.2 ohm; 49.1 to 69.3 ohm, 3 of 12 outside | 17 to 31; 34.7 to 47.6; 52.1 to 71.5, 3 of 12 outside (seed 1 on the pull-up time-out, its pull-down 48.6 ohm) | 6 to 14; 32.6 to 45.8; 48.9 to 68.8, 3 of 12 outside |

At ff the pull-down node at w = 9 stands 0.74 mV below mid on the mismatch-free circuit, inside
one trim step, so what a sample's trim leaves of its offset picks 9 or 10; both within the range.
The note [ZQ calibration: the comparator's offset went into the pull-up code, and so into the
ODT](notes/zq-comparator-offset.md) gives the cause and the fix.

The whole slice (dq_slice: tx and rx on one pad, benches/dq_slice_modes.sp), pad at VDDQ/2 at the
codes found, T, CI8 (ff to the README's two decimals); at tt and ss each within 0.012 ohm of its
block's figure on benches/driver_at_code.sp at the same codes (38.956 / 39.304, 40.012 / 39.921,
60.018 / 59.876):

| mode | tt | ss | ff |
|---|---|---|---|
| write, d = 0 (oe = 1, odtn = VDDQ): pull-down | 38.955 ohm | 39.310 ohm | 39.51 ohm |
| write, d = 1: pull-up | 40.016 ohm | 39.914 ohm | 39.68 ohm |
| read (oe = 0, odtn = 0): the ODT | 60.029 ohm | 59.864 ohm | 59.51 ohm |
| idle (oe = 0, odtn = VDDQ): the pad's current | 0.37 uA | 4.44 uA | 1.06 uA |

Driver edges into the bench line (benches/driver_tran.sp, 40 ohm line into 60 ohm to VDDQ, T, HDR):
pad fall 20-80 % 14.0 / 15.4 / 13.4 ps, rise 25.4 / 33.6 / 20.5 ps, d to pad 62.6 / 57.6 ps at tt
(falling / rising), break-before-make 10.9 / 9.7 ps at tt, pad levels 0.700 V and 0.280 V at tt.

## CTLE curves

Pad (single-ended, vref at its DC value) to outp - outn, both slicers as the load (their input
pair of 12 fins with the 7-bit trim). Given by T; run CI8 at tt and ss, every code; at ff CI8 for
codes 0 and 3 and the DC gains, FIG8 for codes 1 and 2.

| boost at 6.4 GHz over DC | code 0 | code 1 | code 2 | code 3 | DC gain, codes 0..3 |
|---|---|---|---|---|---|
| tt | 0.60 dB | 2.45 dB | 4.94 dB | 7.27 dB | -4.28 to -4.22 dB |
| ss | 0.78 dB | 2.30 dB | 4.48 dB | 6.82 dB | -4.79 to -4.74 dB |
| ff | 0.39 dB | 2.45 dB (FIG8) | 4.95 dB (FIG8) | 6.85 dB | -3.96 to -3.90 dB |

Rows: ctle_boost_lowest (at most 1 dB), ctle_boost_highest (at least 5 dB), ctle_dc_gain (at least
-6 dB at each code): met at every corner. Code 3 is the reset code (nearest the channel's 7.26 dB).
Output common mode 0.582 / 0.557 V (CI8), 0.597 V (FIG8); incremental gain at code 3 within
-0.61 dB of its value at vref at tt and -0.90 dB at ss over vref +-150 mV (CI8's
ctle_dc_compress_db, -0.605 to -0.611 dB at tt over the four codes, -0.891 to -0.897 at ss). From
benches/ctle_ac.sp and ctle_dc.sp (T, HDR, hand runs of 2026-12-21 01:47 to 01:51 UTC, on the
slicer before its 7-bit trim): code 3 peaks at 3.46 dB at 15.0 GHz (tt); supply current
0.480 / 0.369 / 0.703 mA; incremental gain within -0.61 / +0.52 dB of its value at vref over vref
+-150 mV at tt (-0.90 / +0.46 dB ss, -0.60 / +0.64 dB ff: the tails' degeneration expands the gain
below vref, where the pad-side tail nears its knee). No plot
of the CTLE's curves is in docs/img: the AC responses are in the figures files (ctle_h_re, ctle_h_im).

**Temperature ends outside the sign-off.** The part's range is 0 to 95 C at every process corner;
the sign-off's corners put ss at 95 C and ff at 0 C. The CTLE's own benches were also run at the
other two ends, ff at 95 C and ss at 0 C, each with its corner's process, supply and passives
(ff 0.735 V, ss 0.665 V): by-hand schematic runs (T) outside the sign-off,
`python3 scripts/runspice.py BENCH --corner ff --temp 95` and `--corner ss --temp 0` for BENCH
benches/ctle_ac.sp, ctle_dc.sp and ctle_tran.sp, 2026-12-21 from 15:02 to 15:04 UTC; the tt, ss
and ff columns of the DC transfer are benches/ctle_dc.sp's runs of 15:02 to 15:03 UTC (T, the
sign-off corners, by hand); all of them on the slicer before its 7-bit trim (the CTLE's load), not
run again.

| boost at 6.4 GHz over DC | code 0 | code 1 | code 2 | code 3 | DC gain, codes 0..3 |
|---|---|---|---|---|---|
| ff, 95 C | 0.37 dB | 2.25 dB | 4.58 dB | 6.46 dB | -4.15 to -4.09 dB |
| ss, 0 C | 0.83 dB | 2.43 dB | 4.70 dB | 7.00 dB | -4.83 to -4.78 dB |

The three CTLE rows hold at both ends: boost at code 0 at most 1 dB (0.37, 0.83 dB), at code 3 at
least 5 dB (6.46, 7.00 dB), DC gain at least -6 dB (-4.83 dB at the lowest, ss 0 C, code 0).
Output common mode 0.570 V (ff 95 C) and 0.585 V (ss 0 C); supply current 0.840 / 0.274 mA.

| DC transfer, code 3 (benches/ctle_dc.sp) | ff 95 C | ss 0 C | tt | ss | ff |
|---|---|---|---|---|---|
| small-signal gain at vref | -4.09 dB | -4.78 dB | -4.22 dB | -4.74 dB | -3.90 dB |
| incremental gain at vref + 210 mV, from that at vref | -5.69 dB | -1.86 dB | -2.55 dB | -3.25 dB | -2.85 dB |
| the same at vref - 210 mV | +1.65 dB | -2.77 dB | +0.34 dB | -0.56 dB | +1.21 dB |
| outp - outn at vref - 210 / + 210 mV | -143 / +114 mV | -116 / +115 mV | -133 / +122 mV | -124 / +112 mV | -141 / +126 mV |
| 1 dB points, below / above vref | -140 / +126 mV | -180 / +176 mV | -242 / +174 mV | -220 / +156 mV | -182 / +172 mV |
| output common mode | 0.570 V | 0.585 V | 0.582 V | 0.557 V | 0.597 V |

At ff 95 C both 1 dB points lie inside the pad's +-150 mV (the gain within vref +-150 mV spans
-1.82 / +1.15 dB of its value at vref): the current is the largest there, the output common mode
lower than at ff 0 C, and the pad-side input device leaves saturation before vref + 150 mV
(circuits/rx/ctle.sp, header). No row of the specification judges the DC transfer.
benches/ctle_tran.sp (127 bits of PRBS7 through its one-pole stand-in channel): eye at outp - outn
145 mV, 0.84 UI at code 0 and 263 mV, 0.95 UI at code 3 at ff 95 C (pad 224 mV, 0.84 UI); 127 mV,
0.87 UI and 212 mV, 0.82 UI at ss 0 C (pad 203 mV, 0.84 UI). Not run at these two ends: the lane,
the mismatch bench, the other blocks.

## Vref DAC and slicers

Vref DAC (T, HDR: the block's header, hand runs of 2026-12-21 02:01 to 02:07 UTC; 283 transistors,
a tree of nmos switches for the lowest quarter of the taps and pmos above it, docs/notes/
vref-7bit-range.md): 0.2450 V (code 0), 0.4900 V (code 70), 0.6825 V (code 125) and 0.6895 V
(code 127) at tt; a step of 3.500 / 3.324 / 3.675 mV at tt / ss / ff, INL 0.0013 / 0.040 / 0.0003
LSB, DNL 0.0004 / 0.0097 / 0.0001 LSB, monotonic at every corner; 35.05 / 28.27 / 45.96 uA from
VDDQ at code 70 (benches/vref_dc.sp); vref/VDDQ over its DC ratio 0.9974 / 0.9982 / 0.9961 at
100 MHz and 0.9983 / 0.9993 / 0.9970 at 1 GHz at code 70; a 20 mV VDDQ step with a 20 ps edge
leaves vref 0.22 / 0.30 / 0.21 mV off during the edge (benches/vref_track.sp); a code change
settles within 0.1 LSB in 0.33 ns at most, and a change of every bit (64 to 63) glitches by up to
59 LSB for under 0.33 ns, inside the training's settle of 2 word clocks (benches/vref_settle.sp).
Slicers (T): the 7-bit two's complement trim (circuits/rx/slicer.sp, header; the note [Training in
the figure's domain: both edges with the trim at one vref, a 7-bit linear trim](notes/slicer-wide-trim.md)):
complementary binary-weighted MOS varactors on the two drain nodes, 127 fins on each whatever the
code, so every step moves the threshold by the same amount. Its reach at the CTLE's output common
mode, trim -64..+63 (benches/slicer_trim.sp's 18 codes, linear between them): +-121.9 mV at tt
(0.582 V) and +-103.6 mV at ss (0.557 V), CI8; +-144.9 mV at ff (0.597 V), FIG8; about 1.9, 1.6
and 2.3 mV a step. At 0.45 V common mode over all 128 codes: +-86.2 / +-78.8 / +-99.1 mV, steps
1.19 to 1.44 mV at tt, none negative or zero at any corner (benches/slicer_trip.sp, HDR). Sampling
point 7.9 / 9.8 ps after the clock's mid point and clock to q 42.8 / 54.5 ps at tt / ss (CI8, at
the CTLE's output common mode), 6.5 and 35.6 ps at ff (FIG8). 74.9 uA from vdd at 6.4 GHz, 8.20 fJ
a decision at tt, cm 0.40 V; clock to q at 1 mV 79.2 ps at ss and 0.40 V, 71.8 ps at 0.55 V (near
the CTLE's 0.56 V there) against the clock period's half of 78 ps, the decision itself (the latch
buffered) made within 56.4 ps (benches/slicer_tran.sp, HDR).

## Strobe range and step

From the DQS_t/DQS_c crossing at dqs_rx's inputs to clk_e at the even slicer's clock pin, both
slicers attached (the slicer of the 7-bit trim), every code. Given by T; run CI8
(the delays and the symmetric skew at ff FIG8).

| figure (row, limit) | tt | ss | ff |
|---|---|---|---|
| range, code 31 less code 0 (strobe_range, at least 78 ps) | 101.4 ps | 113.8 ps | 97.1 ps |
| largest step (strobe_step, at most 5 ps) | 3.65 ps | 4.16 ps | 3.54 ps |
| smallest step (strobe_monotonic, at least 0 ps) | 2.74 ps | 2.57 ps | 2.48 ps |
| delay at code 0 and code 31 | 265.4, 366.8 ps | 359.0, 472.8 ps | 205.1, 302.2 ps (FIG8) |
| even/odd skew, symmetric DQS at dqs_rx | -0.25 ps | -0.84 ps | +0.38 ps (FIG8) |
| even/odd skew in the lane | +0.28 ps | +0.25 ps | +0.29 ps |

The mean step is the range over 31 codes: 3.27 / 3.67 / 3.13 ps. dqs_rx and the delay line draw
148.4 uA and 98.0 to 128.4 uA at tt (15.1 fJ a bit; benches/dly_sweep.sp, T, HDR; that header
takes a slicer's clock pin as about 1.1 to 1.3 fF, the cell's before its 7-bit trim, against
1.46 fF now at tt in reset).

## Eyes and margins

The transistor lane: PRBS7 from the RTL through the controller's dq_slice (writing, its receive
half idle on its pad), the channel and the DRAM's dq_slice (reading, its transmit half off on its
pad) at 12.8 Gb/s, seven neighbours switching through the shared package supplies, DQS as a pair,
on the codes that the logic found on that corner's model; 344 bits simulated, 256 compared after a
16-bit preamble at each corner; the 3 ps trapezoidal step at every corner (lane_step_fell_back 0).
The neighbours are launched with DQ's transmit latency, so that they switch with DQ at the pads
(388.96 / 410.03 / 375.21 ps after the data grid at tt / ss / ff: the note "Lane and model: the
byte's switching aligned at the pads"), on the aligned pattern that the model finds worst for its
stream at each corner (their own PRBS7 phases at every corner). Its operating point runs on the
first node-to-ground shunt of nine whose probe (a copy of the deck stopped 100 ps in) ran clean:
10 Gohm at every corner in LANE4 (the first probe; in CI16 1 Gohm at ss, the third, and 3 Gohm at
ff, the second) (the note
[Lane: the operating point's singular matrix with the slicer's 7-bit trim](notes/lane-op-singular.md)).
Run LANE4 (the lane by hand at each corner, with its blocks bench and loops; the timing margin from
BLK4, the blocks bench by hand), on the codes of the trims taken through the trim's curve and the
strobe's tie at the trims' own strobe (bit 0's strobe a code lower than in CI16 at every corner:
section "Training sequence and time"); in brackets, CI16's, where the figure moved.

| figure (row, limit) | tt | ss | ff | given by |
|---|---|---|---|---|
| bit errors (prbs_errors_tt at tt, prbs_errors; 0) | 0 | 0 | 0 | T |
| bits compared (prbs_bits_tt, prbs_bits; at least 254) | 256 | 256 | 256 | T |
| bit rate from the simulated 6.4 GHz clock (prbs_rate; at least 12.8 Gb/s) | 12.8 Gb/s | 12.8 Gb/s | 12.8 Gb/s | T |
| neighbours switching in the compared window (prbs_aggressors; at least 7) | 7 | 7 | 7 | T |
| the neighbours' pattern, aligned at the pads (the model's worst for the lane's stream) | their own phases | their own phases | their own phases | M |
| CTLE-output eye height (ctle_eye_height, set at ss; at least 70 mV) | 204.6 mV (204.2) | **148.4 mV** (146.9) | 212.1 mV (215.7) | T |
| CTLE-output eye width (ctle_eye_width, set at ss; at least 0.40 UI) | 0.89 UI | **0.79 UI** | 0.88 UI (0.87) | T |
| the model's same-bits eye (its neighbours on the same pattern) | 212.3 mV, 0.89 UI | 150.8 mV, 0.79 UI | 222.5 mV, 0.89 UI (222.6) | M |
| model eye height against the lane's (model_eye_height; at most 20 %) | 3.8 % (4.0) | 1.6 % (2.7) | 4.9 % (3.2) | M against T |
| model eye width against the lane's (model_eye_width; at most 20 %) | 0.0 % | 0.2 % (0.3) | 1.4 % (1.5) | M against T |
| each slicer's sampling margin, even then odd: lowest 1 above, highest 0 below its threshold (printed, not judged) | 107.2, 96.8; 107.8, 96.7 mV | 78.3, 70.1; 78.3, 70.0 mV | 112.1, 98.9; 112.3, 99.3 mV | T |
| the same on the model's lane waveform | 109.1, 103.3; 109.2, 103.1 mV | 76.3, 70.0; 75.4, 69.5 mV | 113.2, 109.1; 114.3, 109.4 mV | M |
| each slicer's threshold less its eye's centre at its sampling instants, even, odd (centre_err_e_mv, centre_err_o_mv; printed, aim within 3 mV) | -5.2, -5.5 mV (-4.8, -5.3) | -4.1, -4.1 mV (-6.1, -6.1) | -6.6, -6.5 mV (-7.3, -7.6) | T |
| the same on the model (model_centre_err_e_mv, model_centre_err_o_mv) | -2.9, -3.0 mV (-3.4, -3.4) | -3.1, -2.9 mV (-4.6, -4.2) | -2.0, -2.4 mV (-2.5, -3.1) | M |
| package bounce, tx VSSQ / tx VDDQ / rx VDDQ, lane (model) | 95.8 (89.6) / 90.5 (85.0) / 21.1 (20.3) mV | 91.6 (86.0) / 84.9 (80.0) / 20.1 (19.4) mV | 101.4 (94.2) / 100.5 (92.3) / 22.5 (21.3) mV | T (M) |
| vref peak-to-peak in the lane (model) | 42.1 (40.2) mV | 39.5 (38.0) mV | 45.0 (42.5) mV | T (M) |
| lane deck: CPU s a compared bit (a simulated bit) | 2.84 (2.11) | 2.67 (1.99) | 3.11 (2.31) | T |
| the model's worst-case eye (every pattern, ideal rails) | 189.0 mV, 0.89 UI | 134.2 mV, 0.80 UI | 196.5 mV, 0.90 UI | M |
| the same less its bounce budget (the neighbours' patterns and skews) | 98.1 mV, 0.76 UI | 58.9 mV, 0.64 UI | 99.8 mV, 0.78 UI | M |
| timing margin at 1e-12 about each slicer's own sampling instant (timing_margin, stretch; at least 0.25 UI) | 0.45 UI (0.43) | **0.30 UI** (0.32) (met) | 0.46 UI (0.48) | M, an estimate |

With the two slices' pads the eye fell by 12.7 / 26.6 / 4.8 mV against CI12 (the DRAM's driver's
twelve legs off, about 280 fF behind their fingers' resistors, and the controller's idle receive
half, about 130 fF): the note [Lane: a whole dq_slice at each end](notes/lane-slice-both-ends.md).
Each rail's bounce on the model lies within 8.4 % of the transistors' at every corner. The aim of
each slicer's threshold within 3 mV of its eye's centre is missed at every corner on the
transistors (4.8 to 7.6 mV below the centre) and at every corner on the model (2.5 to 4.6 mV); the
training's trials see a quiet byte (the loop model has ideal rails and no neighbours), while the
lane's eye is taken with the neighbours switching (pending, centre_aim). The lane deck's CPU
seconds a bit are CI16's, its three lanes beside the sign-off's other benches on 8 cores.

### The model's worst case, its budget and its check on the transistors

The model's far pad is the ladder channel driven by the tx's own Thevenin source with its
measured run-dependent edges, from the level held before a stream (the note [Model: the far pad's
channel, the tx's edges and the start; within 0.7 mV mean of the transistors](notes/model-far-pad.md));
the loops decide on that far pad over the channel's whole tail, and the loop model's CTLE kernel
grows from 8 UI (up to 64) until its taps hold the unit DC gain within 2e-3, which leaves boost 3,
the code the logic trains at, at 8 UI at every corner (the note [Loop model: a CTLE kernel too
short for the slower boost codes, and a fault left uncaught](notes/loop-ctle-kernel-length.md)); CI8
ran before that fix, which leaves every figure at boost 3 as it was.

The worst case (M; CI16's blocks bench at the lane's codes, the model's pads with the slices' fitted shunts; CI13's before ZQ's trim search moved the codes, in brackets where it moved): at each phase, the sequence with the
lowest 1 and the one with the highest 0 of the chain's linear part, found by dynamic programming
on the double-edge responses with the transmitter's run-dependent edges over 256 UI, each then run
through the whole chain (docs/notes/model-worst-case-bound.md), and at the best phase searched one
bit at a time through the whole chain (the boost's two sides bend the chain: the note "Model: the
boost's two sides"). The budget: each term the worst over the neighbours' patterns aligned with DQ
at the pads (their own PRBS7 phases, all in phase with DQ, all inverted) and over in phase and
inverted at skews of -1 to +1 UI in quarter UI (the note "Lane and model: the byte's switching
aligned at the pads"); the lane at each corner ran the aligned pattern with the largest timing
term.

| figure | tt | ss | ff | given by |
|---|---|---|---|---|
| worst-case eye, ideal rails | 189.0 mV, 0.89 UI (188.7) | 134.2 mV, 0.80 UI (134.4) | 196.5 mV, 0.90 UI (196.2) | M |
| the same less the budget | 98.1 mV, 0.76 UI (98.0) | 58.9 mV, 0.64 UI | 99.8 mV, 0.78 UI | M |
| budget dv1 / dv0 / dt | 45.9 / 45.1 mV / 10.2 ps (45.8 / 44.9) | 37.7 / 37.7 mV / 12.6 ps (37.8, 12.7) | 47.5 / 49.2 mV / 9.4 ps (47.4 / 49.0) | M |
| the pattern and skew that set dv1 / dv0 / dt | inverted -0.5 UI / in phase +0.5 / in phase +0.75 | in phase +0.5 / in phase +0.5 / in phase +0.75 | inverted -0.5 / inverted -0.5 / their own phases, 0 | M |
| aligned (skew 0): dt on the neighbours' own phases / in phase / inverted | 9.7 / 3.4 / 1.2 ps | 10.0 / 6.2 / 2.7 ps | 9.4 / 2.4 / 1.1 ps | M |
| aligned: dv1 / dv0 on their own phases / in phase / inverted | 2.6 / 3.2, 1.2 / 4.0, 6.1 / 2.7 mV | 2.1 / 3.1, 3.0 / 5.9, 5.8 / 1.6 mV | 3.7 / 3.4, 0.0 / 2.5, 7.9 / 4.9 mV | M |

The voltage terms come from a half-UI skew, which puts the neighbours' edges and the rails' ring
on DQ's sampling instant; aligned, the byte's switching moves the levels at the eye's centre by
7.9 mV at most. The timing margin takes dt, the even/odd skew, half the largest strobe step and
each slicer's sampling instant's offset from the middle of its own bathtub, counted twice (the
slicer can use only the nearer side: LaneModel.timing_margin_ui): at tt / ss / ff the bathtub's
width at 1e-12 0.642 / 0.563 / 0.663 UI, less dt 0.130 / 0.161 / 0.121, skew 0.003 / 0.011 /
0.005, the strobe step 0.023 / 0.027 / 0.023 and the offsets 0.055 / 0.049 / 0.038 UI (CI16).

The check the field makes, not part of CI: the model's worst patterns through the transistor lane
(`make worst-patterns`, the generated report docs/worst-patterns.md; WP3: 2026-12-22 from 09:59 to
10:28 UTC on commit 8f43583, a dq_slice at each end of the lane, the model's pads with the slices'
fitted shunts, bit 0's known-answer codes, the neighbours held high), each pattern now in a run of
its own from its initial bit held since forever, as the model's worst case assumes (before, the
second pattern of a case followed the first's tail, which had not faded: the note [Lane worst-case
patterns: each pattern from its DC state, and the serialiser's free
latches](notes/lane-patterns-dc-start.md)). The check is one-sided: where the transistors open the model's
own patterns no less than its worst case, that worst case is not refuted; where they open them
less, it is missed. WP2 (2026-12-22 02:49 to 03:32 UTC, commit e5b6a06, one instance's tx joined
to another's rx, the model without the slices' pads, each pattern after the other's tail) in
brackets:

| case | the model's worst case (M, WP3) | the transistors' opening of its patterns, best phase / the model's (T, WP3) | |
|---|---|---|---|
| tt, boost 0 | 37.2 mV (56.6) | 29.6 / 28.2 mV (52.1 / 50.3) | missed by 7.6 mV (pending, worst_case_bound) |
| tt, boost 1 | 94.1 mV (118.6) | 93.8 / 91.9 mV (124.4 / 123.9) | missed by 0.3 mV |
| tt, boost 3 | 188.7 mV (206.6) | 183.3 / 182.1 mV (213.2 / 206.7) | missed by 5.4 mV |
| ss, 24,25,3,85,-4,-3,19 | 134.4 mV (160.8) | 136.6 / 133.5 mV (173.7 / 173.7) | not refuted at the best phase |
| ff, 9,9,3,75,-5,-5,11 | 196.2 mV (204.0) | no operating point found (208.3 / 203.1) | not judged |

The model's same-bits eye lies 3.6 % above the lane's at tt (LANE3; 4.0 % in CI16, 3.8 % in LANE4), so its worst case carries
that optimism; before the slices' pads the model lay 3.3 % above as well, and the patterns' second
halves started on the first's tail.

The boost's two sides (the model's CTLE; the note "Model: the boost's two sides"): the stage gives
a falling edge's boosted excursion less than its small-signal response does. The blocks bench
fits, at each corner and code, the share of the boost's excursion over code 0's response that
the transistor CTLE does not give below and above it (ctle_cut_fall, ctle_cut_rise), on the
transistor CTLE driven by the model's own far pad (M against T, the blocks bench's figures runs
of 2026-12-22 02:39 UTC, whose figures files are committed):

| corner | code 1 fall / rise | code 2 | code 3 | the model's CTLE output less the transistors', rms, code 3: the plain form / with the cuts |
|---|---|---|---|---|
| tt | 0.171 / 0.015 | 0.140 / 0.035 | 0.155 / 0.040 | 5.80 / 2.33 mV |
| ss | 0.194 / 0.022 | 0.155 / 0.044 | 0.169 / 0.049 | 5.49 / 2.54 mV |
| ff | 0.164 / 0.020 | 0.120 / 0.029 | 0.121 / 0.022 | 4.21 / 2.13 mV |

The lane model's waveforms and its worst case carry the cuts; the loops' model, on which the
logic trains, keeps the plain form (trained on the cuts, the transistors' thresholds at ss moved
5.7 mV away from their eye's centre, and the logic bench's offset case failed).

## Energy per bit

Energy from vdd and vddq into this lane's two slices over the compared bits, driver and
terminations included, neighbours and bench drivers excluded (energy_per_bit, set at tt; at most
1.5 pJ/bit). Each end of the lane is a whole dq_slice: the controller's slice, writing, holds its
receive half idle on its pad, and the DRAM's slice, reading, its transmit half off, and both halves
of each are counted. Given by T; run CI16 (LANE3, on the codes before ZQ's trim search, gave the
same to every digit shown). The parts add up to the whole.

| part | tt | ss | ff |
|---|---|---|---|
| the controller's slice from vdd (serialiser, pre-drivers; its idle receive half's bias, CTLE, strobe path) | 0.063 | 0.049 | 0.086 |
| the controller's slice from vddq (the DQ driver's legs; its idle receive half's vref DAC) | 0.036 | 0.028 | 0.044 |
| DQ termination (ODT), the DRAM's VDDQ | 0.174 | 0.148 | 0.197 |
| strobe pair's termination, the DRAM's VDDQ | 0.372 | 0.337 | 0.411 |
| the DRAM slice's core (vdd, and vref_dac on VDDQ; its transmit half off) | 0.052 | 0.041 | 0.074 |
| **total, pJ/bit** | **0.70** | 0.60 | 0.81 |

Against one instance's tx joined to another's rx (CI12: 0.66 / 0.58 / 0.76) the controller's idle
receive half adds 0.034 / 0.026 / 0.049 pJ/bit (at tt its core 0.029 from vdd and its vref DAC's
string 0.005 from VDDQ): no block of rx has a power-down, and the specification's ports give it
none; not built. The DRAM's transmit half, off, adds its leakage only (its core within 0.001 pJ
of rx's alone).

The lane carries one DQ bit and the whole strobe pair, so the strobe termination's share is charged
to that one bit; a byte's eight bits would share it. The project gives no per-byte figure.

## Block figures written by the blocks bench

The figures files from which the model is built, written by the blocks bench (T, each block alone,
loaded by its next stage): tt and ss CI8 (tt from the lane's own blocks run), ff FIG8. The
mismatch bench reads them; the logic bench reads tt's.

| figure | tt | ss | ff |
|---|---|---|---|
| tx: data grid to pad 50 %, rising / falling edge, after a long run | 393.6 / 398.3 ps | 410.1 / 424.0 ps | 381.2 / 383.2 ps |
| tx: rising edges after runs of 1 / 5 or more bits | 376.2 / 392.4 ps | 386.3 / 407.2 ps | 369.9 / 380.6 ps |
| tx: falling edges after runs of 1 / 5 or more bits | 391.3 / 396.9 ps | 411.7 / 422.4 ps | 377.8 / 381.9 ps |
| tx's Thevenin source (the model's far-pad driver): data grid to each edge's centroid, rising / falling, after runs of 1 / 5 or more bits | 380.0 / 386.1, 391.4 / 396.3 ps | 392.7 / 403.6, 411.5 / 421.6 ps | 371.1 / 375.4, 378.2 / 381.4 ps |
| tx: pad step 20-80 %, rise / fall (channel ended in 60 ohm) | 26.0 / 15.8 ps | 34.5 / 17.3 ps | 20.7 / 15.2 ps |
| CTLE input capacitance at 6.4 GHz | 4.91 fF | 4.56 fF | 5.18 fF |
| CTLE output common mode | 0.582 V | 0.557 V | 0.597 V |
| slicer trip range (trim -64..+63, at that common mode) | -121.9..+121.9 mV | -103.6..+103.6 mV | -144.9..+144.9 mV |
| slicer sampling point after the clock's mid point; clock to q | 7.9 ps; 42.8 ps | 9.8 ps; 54.5 ps | 6.5 ps; 35.6 ps |
| legs at VDDQ/2, codes 0 and 31: pull-down / pull-up / ODT (ohm) | 80.2-27.8 / 84.9-26.9 / 127.4-40.3 | 97.2-35.2 / 103.1-34.7 / 154.7-52.1 | 64.2-22.1 / 67.7-21.0 / 101.6-31.5 |

The tx figures are of benches/model_tx.sp and model_tx_prbs.sp at ZQ u = w (15, 24, 9). The
Thevenin source is v_pad + Ron_pd(w) i_pad from the same decks, which the model's far pad drives
the ladder channel with; each of its edges is placed at its centroid, the mean of its crossings of
2.5 to 97.5 % of VDDQ (the note on the model's far pad, "Fix").

## Mismatch

The ZQ comparator's mismatch and what the calibration does with it: section "Impedances after
calibration" (ZQM). The slicers' offsets: 20 seeded samples (seeds 1 to 20) at each corner: delvtrand from N(0, 12 mV) on every transistor of
the CTLE, both slicers and the vref DAC; trip points on the transistors; the training by the RTL on
a model of each sample: its own CTLE transfer measured on its transistors at 14 vref codes (0, 10,
.., 120 and 127) and taken at the code it is evaluated at, between them by interpolation at each
pad voltage (the note [Mismatch bench: each sample's CTLE transfer at its own
vref](notes/mismatch-sample-vref.md)), its slicers' trips and the trim's reach at its common mode,
the loops' far pad over the channel's whole tail, evaluated at each sampling instant. The
residual, as the measurement page defines it: each slicer's trip point at its trained trim less the
centre of the eye it sees, both at its own input, the sample's CTLE at its trained vref code driven
by the corner's far-pad PRBS7 waveform (the transistor tx and channel, simulated in the same bench,
after a run-in of 381 bits) and read at the slicer's sampling instants (the model's strobe timing).
Given by T (offsets, eyes, residuals) and R (training); run CI8 (ss and ff: the figures of its log
and of the README's table; the rest of their folders was not kept), and where marked CI14, whose
far pad carries the slices' fitted shunts at both pads (benches/mismatch/mismatch.py, far_pad) and
whose samples' models take the figures with the slices' pads: at tt its largest residual rose from
8.41 to 11.65 mV, within the row's 12 mV by 0.35 mV (not taken apart); and CI16, on ZQ's trim
search, whose training's trials run 35 word clocks later and so find other codes (section
"Training sequence and time"): 11.54 / 7.09 / 8.38 mV; and MM11, the bench by hand on the trims
taken through the trim's curve and the strobe's tie at the trims' own strobe (2026-12-23 07:26 to
07:36 UTC, the three corners side by side): 11.42 / 7.92 / 9.73 mV. The table gives MM11, CI16's
in brackets.

| figure | tt | ss | ff |
|---|---|---|---|
| largest residual after training, at the slicer's input (slicer_offset, at most 12 mV), MM11 (CI16; CI14; CI8) | 11.42 mV, seed 12, odd (11.54; 11.65; 8.41) | 7.92 mV, seed 12, odd (7.09; 8.03; 9.10) | 9.73 mV, seed 4, even (8.38; 9.94; 10.67) |
| samples (slicer_offset_samples, at least 20) | 20 | 20 | 20 |
| residuals within 12 mV, of 40 slicers, MM11 (CI16; CI14) | 40 (40; 40) | 40 (40; 40) | 40 (40; 40) |
| residual sigma / mean, MM11 (CI16; CI14; CI8) | 3.1 / -5.1 mV (3.3 / -4.9; 3.2 / -5.0; 2.2 / -3.1) | 2.4 / -2.7 mV (2.5 / -3.0; 2.9 / -3.0; 4.0 / -2.7) | 2.2 / -4.6 mV (2.1 / -4.7; 2.3 / -5.0; 2.5 / -4.5) |
| the largest residual referred to the pad (by each CTLE's DC gain), MM11 (CI16; CI14; CI8) | 19.8 mV (20.0; 20.2; 12.6) | 14.7 mV (13.2; 15.1; 17.0) | 16.3 mV (14.0; 14.6; 15.1) |
| offset at trim 0 at the slicer's input, sigma / largest | 20.3 / 47.5 mV | 20.9 / 50.5 mV | 19.9 / 45.0 mV |
| offset at trim 0, referred to the pad, sigma / largest | 48.4 / 86.4 mV | 48.3 / 94.0 mV | 49.0 / 90.2 mV |
| the former figure: pad-referred trip against the mismatch-free circuit's, largest | 17.0 mV | not kept | not kept |
| the mismatch-free circuit's residual (its 8 bits) | -1.4 to -3.6 mV | not kept | not kept |
| largest gap between the transistors' eye centre and the sample model's | 9.0 mV | not kept | not kept |
| each sample's model curve at its trained code against its transistors' transfer, over +-200 mV at the pad, largest | 0.22 mV (seed 13) | not kept | not kept |
| bits whose training failed; probe moves (bits that moved); bits that locked at a later try | 0; 81 (11); 0 | not kept | not kept |
| smallest eye opening at a slicer's instants | 196.9 mV | not kept | not kept |

The row is met at every corner (CI6: 9.78 / 12.58 / 9.70 mV, missed at ss; the former figure
before it: 48.2 / 45.9 / 48.2 mV at attempt 1, 137.7 / 130.4 / 157.2 mV at attempt 2, 40.0 / 43.6 /
28.6 mV at attempt 3: docs/notes/mismatch-bench.md, slicer-offset-attempt-2.md, -3.md). What met
it: both edges of each slicer measured with its own trim at one vref code, at the slicer's input
where the figure is defined, on the 7-bit trim whose reach holds both (the note [Training in the
figure's domain: both edges with the trim at one vref, a 7-bit linear
trim](notes/slicer-wide-trim.md)); the model's and the loops' far pad (the model's far pad within
0.7 mV of the transistors' on average over the eye's window at every corner: the note on the
model's far pad, "Figures before and after"); and each sample's CTLE transfer at its own
vref, which the code-70 curve moved along pad - vref missed by up to 16.5 mV at tt
(ctle_reset_curve_err_trained_max_mv, CI8). The largest gaps left (9.0 mV at tt) are on samples
whose curve is within 0.22 mV at their trained code, so their cause is not the DC transfer; the
model keeps the figures' CTLE filter shape for every sample (the note on each sample's CTLE
transfer, "What it leaves"). At tt the probes moved on 11 bits (81 moves in all; a probe moves
while a verified edge lies at the end of the trims' range, as where a sample's eye at the slicer is
taller than the trim's reach at its common mode); every bit trained.

What each device group adds to the offset at trim 0, referred to the pad, sigma at tt before and
after the tails' degeneration (docs/notes/mismatch-groups.md, benches/mismatch/groups.py by hand,
vref code 30, on the slicer before its 7-bit trim; the slicers' share and the whole path's were
not measured again on the slicer of today, whose whole-path figure in CI8 is the table's 48.4 mV
above):

| group | sigma at tt |
|---|---|
| CTLE input pair | 11.7 mV, then 11.7 mV |
| CTLE tails | 38.1 mV, then 24.7 mV |
| vref DAC | 0.000 mV, then 0.000 mV |

The offsets before and after training at tt, at each slicer's input, from MM11's mismatch bench at
tt (`scripts/plot_mismatch.py` on its mismatch.json):

![slicer offsets, tt, MM11](img/mismatch_tt.png)

## Wire loads doubled

Every row that judges the transistors, at 0.15 fF (1x, the CI run's own output) and 0.30 fF (2x) on
every local net, the circuits unchanged (run WL; T, M where the row is the model's). "2x, 1x codes":
the lane at 0.30 fF on the codes found at 0.15 fF. Full table: docs/wire-loads.md. WL ran on commit
9c4b939, before the 7-bit vref DAC, the CTLE's degenerated tails, the slicer's 7-bit
trim, the search of today and the model's far pad; `make wire-loads` was not run again on this
design, so this section is of the design as it was then.

| figure | tt 1x | tt 2x | tt 2x, 1x codes | ff 1x | ff 2x | ff 2x, 1x codes |
|---|---|---|---|---|---|---|
| bit errors of 256 | 0 | 0 | 0 | 0 | 0 | **3** |
| CTLE-output eye | 218.4 mV, 0.881 UI | 220.8 mV, 0.864 UI | 221.8 mV, 0.864 UI | 213.1 mV, 0.904 UI | 224.0 mV, 0.889 UI | 216.9 mV, 0.889 UI |
| energy, pJ/bit | 0.658 | 0.661 | 0.661 | 0.756 | 0.76 | 0.76 |
| strobe range / largest step | 101.3 / 3.62 ps | 98.7 / 3.62 ps | not run | 97.1 / 3.48 ps | 95.9 / 3.56 ps | not run |
| slicer_offset | 48.2 mV | 43.5 mV | not run | 48.2 mV | 55.7 mV | not run |
| timing margin (M) | 0.592 UI | 0.567 UI | not run | 0.711 UI | 0.702 UI | not run |
| Vref training time (R) | 1.78 us | 1.81 us | not run | 1.79 us | 1.89 us | not run |
| strobe code found | 19 | 25 | 19 | 11 | 21 | 11 |

At ss the 2x lane and the 2x block figures stopped in the strobe sweep (its transient ends before
the slowest codes' edges at 0.30 fF: a bench limit), so ss at 2x was not measured past it; the ss
lane at 2x on the 1x codes made 0 errors with a 136.5 mV, 0.749 UI eye. The 3 errors at ff come from
the strobe code, which moves 10 codes with the load; training again clears them
(docs/notes/wire-loads-first-run.md). Every other judged row but slicer_offset (unmet at 1x too)
keeps a positive margin at 2x at tt and ff. Margin scan: docs/img/wire_loads.png.

## The logic

vepod_ctrl: regs, seq, zq_cal, vref_train (the byte's training engine: one sequencer, a bank of
each bit's state, one vref_train_bit with run_track and edge_bisect serving the 8 bits in turn,
and 8 prbs7_chk), 8 x prbs7, 8 x gear16to8; one module a file, no divider. The engine replaced
eight trainers (one a bit, commit 380c70e); its search is now that of the 7-bit trim, both edges
of each slicer at one vref code, with the bit's step restructured for the slow corner's word clock
(the same next state for every input; section "Training sequence and time"). The known answers
(tests/cases/logic/known_answers.json, benches/logic/known_answers.py) were regenerated on the
restructured step and the loop model's far pad (every answer as before the restructuring); CI8
found each again on the phase-free oracle and on the model as it is at tt, ss and ff.
Yosys 0.69 generic synthesis (`synth -flatten`, no Liberty; by hand, 2026-12-20, on the engine as
it was then): 19.5k cells, 3,191 flip-flops for the engine in one copy before its pass got its
second and third stage (28.7k and 3,431 for the eight trainers). Cells, area and timing on the
kit's library come from the flow (next section).

| logic bench figure | value | given by | run |
|---|---|---|---|
| cases (logic_cases, at least 4) | 14 (the known answers, the offset case and the ZQ cases zq, zq_directions, zq_offset, zq_trim_reach, zq_trim_timeout, open_zq among them; 10 in CI8) | R on the tt model | LOG11 (CI16) |
| failed cases (logic_failures, 0) | 0 (in CI16 1, offset_bits: bit 6's odd trim 6 against the model's centre 7.12, before the trims through the trim's curve and the strobe's tie; 0 in CI8) | R on the tt model | LOG11 |
| known answers: bits not as recorded, phase-free oracle / the model as it is (of 8 a corner) | 0 / 0 at tt, ss and ff (KA11's answers) | R on the committed block figures' models | LOG11 |
| output bits unknown after reset, Icarus (logic_reset, 0) | 0 of 335 | R | LOG11 (CI16) |
| the training case: reset to done on the block figures at tt | 2250 word clocks (2.81 us; ZQ 61 of them); 1682 in CI8 | R on the tt model | LOG11 (CI16) |
| the ZQ cases: the trim search's result against the model's (refs) | -1 on the figures; -17 and +15 with the comparator offset by +30 and -30 mV, u and w the offset-free 15 and 16; at +-70 mV (10 mV beyond the reach) -64 and +63 with the rail flag, the sequence going on; ZQ_SETTLE 40 with ZQ_TIMEOUT 100: halt with 0xC0 | R on the tt model | LOG10 |
| the training case: largest distance of a trim from the loop model's centre (at most 1 code) | within 0.71 codes (bit 6 even: -8 against -7.29); 0.85 in LOG9 | R on the tt model | LOG11 |
| the offset case (bits at +200, +150, -150 and -200 mV at the pad): reset to done; the trims against the model's centre | 8854 word clocks (11.07 us), every bit trained, the +-200 mV bits locked at vref 30 and 110; every slicer within one code, the farthest 0.975 codes (bit 5, -150 mV, odd: 7 against 6.03; bit 1, +200 mV: -7 and -3 against -7.26 and -2.87; bit 6, -200 mV: 4 and 7 against 3.79 and 6.81); in LOG9, 10615 word clocks | R on the tt model | LOG11 |
| the former search (the 6-bit trim): failed cases; reset to done at tt | 2 (training: trims 0.5 to 8 codes above the model's centre; offset_bits); 1860 word clocks | R on the former tt model | CI6 |

On the search of the 7-bit trim the training case and the offset case pass (CI8: 10 cases, 0
failures). In CI8's blocks benches' loops at tt and ss every one of the 8 bits locks at its first
try (vref 70, strobe 16) and no probe moves; at tt bit 0's edges lie at trims -60 and +55 (even
and odd alike) at vref 73, its trims -3 (the code midpoint -2.5, halves away from 0, as the
search then rounded; the curve's table gives -3 too). The former search left every
trim 0.5 to 8 codes above the model's centre, and the -150 mV bit failed with reason 10 (CI6;
docs/notes/logic-offset-upper-edge.md). One copy of the search logic serves the 8 bits in passes
of 8 word clocks (docs/notes/logic-byte-engine.md). The figures of LOG7, LOG8 and MMR (the search
on the loop model before its far pad) are not repeated here: the model under them changed.

Earlier runs, as vepod_ctrl's header (rtl/vepod_ctrl.sv) recorded them until 2026-12-21: RTL,
register defaults; the logic bench benches/logic/logic.py (Verilator 5.046 with cocotb 2.1, the
loops closed around the model named), 2026-12-20. Each is of the logic as it stood at its run, before
the runs of the table above.

| earlier run's figure | value | given by | run, as the header stated it |
|---|---|---|---|
| the test double (tests/logic_double.py) | 8 cases, 0 failures; all 8 bits trained from reset to done in 1963 word clocks (2.45 us: power-up 16, ZQ 41, training 1905) | R | by hand, 2026-12-20 22:57 UTC |
| the loop model on the block figures at tt (tests/cases/model/figures_tt.json) | 9 cases, 1 failure (the training case's check of the trims against the model's centre: every trim 3.7 to 6.4 codes above it); 1879 word clocks (2.35 us) from reset to done; the known answers: on the phase-free oracle every bit as recorded at tt, ss and ff, on the model as it is 14 of 24 bits not (the trials' phase: docs/notes/logic-trial-phase.md) | R on the tt model | CI4 (the CI run of commit 16e767b, 21:43 UTC) |
| the loop model on the development figures (benches/logic/dev_figures.py) | the training case fails (every trim 17.3 to 22.8 codes above the model's centre), as it does for the eight trainers of commit 380c70e on the same figures (17.3 to 22.8, 20:05 UTC); 2123 word clocks | R | by hand, 2026-12-20 22:57 UTC |
| Icarus 13 reset test (benches/logic/reset_tb.sv) | 0 of the 301 output bits x or z after reset (all 301 before it) | R | 2026-12-20 (no time stated) |

The header's cell counts were the Yosys figures above (19.5k cells, 3,191 flip-flops; the eight
trainers of commit 380c70e 28.7k and 3,431; docs/notes/logic-byte-engine.md) and CI5's flow
figures: 23,473 cells, 3,682 flip-flops and 3,310 um^2 at synthesis; 27,386 routed cells that
took 3,608 um^2 in its 9,422 um^2 core; none of its worst hold paths was on the gearboxes'
crossing.

## The logic's layout

vepod_ctrl through the kit's stock OpenROAD flow scripts for asap7 by one short configuration
(flow/config.mk, flow/vepod_ctrl.sdc, flow/post_cts.tcl); the final layout timed by the flow
bench on its OpenRCX parasitics with one Liberty corner loaded at a time. Given by Layout; run
FLOW3, the flow bench by hand on the logic with the trims taken through the trim's curve and the
strobe's tie at the trims' own strobe (2026-12-23 07:35 to 08:06 UTC, beside the lanes and BLK4),
with CI16's (the logic with ZQ's trim search; the flow by hand on that code, 2026-12-23 01:29 to
01:56 UTC, gave the same figures to every digit) in brackets and CI8's in the last column: CI8 was on the search of the 7-bit trim with the bit's step restructured for the slow corner's word
clock (the run of the step before it missed flow_setup_slow by 118.6 ps: the note [Logic: the
search of the 7-bit trim, both edges of each slicer at one vref code](notes/logic-trim7-search.md),
"Timing of the search's step"), with CI6's (the search whose probes move, on the 6-bit trim) in
brackets. CI8's flow folder was not kept: its figures are those of its sign-off report and of the
README's table, and its worst paths are not given. The flow's `make lvs` is not run (it fails as
installed); no DRC other than the router's own check was run on this layout, and no power or IR
figure is given.

| figure (row, limit) | FLOW3 (CI16) | CI8 |
|---|---|---|
| word clock period as timed, the clock on port clk_i (flow_period, at most 1.25 ns) | 1.25 ns (serialiser clock 0.625 ns) | 1.25 ns |
| violations left by the detailed router (flow_violations, 0) | 0 | 0 (CI6 0, after five passes: 6,310, 616, 252, 1, 0) |
| worst setup slack, slow Liberty SS 0.63 V 100 C, 5 % derate (flow_setup_slow, at least 0) | +42.6 ps (+30.2) | +37.4 ps (CI6 +27.4) |
| worst hold slack, slow (flow_hold_slow, at least 0) | +42.8 ps (+42.4) | +46.0 ps (CI6 +43.7) |
| worst setup slack, fast Liberty FF 0.77 V 0 C (flow_setup_fast, at least 0) | +232.9 ps (+217.3) | +205.7 ps (CI6 +221.9) |
| worst hold slack, fast (flow_hold_fast, at least 0) | +19.6 ps (+18.2) | +17.9 ps (CI6 +19.7) |
| register clock pins unclocked; endpoints unconstrained (each corner) | 0; 0 | 0; 0 |
| cells at the flow's synthesis (its report); flip-flops; area | 29,298; 4,355; 4,060 um^2 (27,914; 4,305; 3,910) | 27,879; 4,286; 3,910 um^2 (CI6 25,456; 4,017; 3,590 um^2; the eight trainers' logic: 32,025 cells) |
| cells with a signal pin; core area | 33,800; 11,559.3 um^2 (32,209; 11,116.5) | 32,199; 11,116.5 um^2 (CI6 29,739; 10,219 um^2, its die 105.3 um square) |
| the flow's time and CPU (8 threads) | 1,779 s, 7,650 CPU s beside the lanes and BLK4 (1,643 s, 6,640 CPU s beside the other benches) | 1,647 s, 6,657 CPU s (CI6 2,586 s, 11,442 CPU s) |

42.6 ps of setup margin at the slow corner (FLOW3) is 3.4 % of the word clock, on the register
interface's read path (reg_addr_i to rdata_o); the training pass's own worst path, from the
engine's step register into the state written (w_st_q), has 44.3 ps: the two trim_mid tables a
bit and the strobe of the trims' edges (5 flip-flops a bit) added 1,384 cells and 50 flip-flops
at synthesis. The next change to the step meets the same path (the note's section). Most of the area is the bits' own state (the bank,
each flip-flop with the multiplexer that holds it), the checkers with their 16-bit counts and the
register interface's read multiplexer, not sequencing (docs/notes/logic-byte-engine.md).

Port budgets (the SDC's header): inputs on clk_i 40 to 375 ps of the 1.25 ns from the registers'
mean clock arrival; rst_ni released 40 to 120 ps after a falling edge of clk_i; outputs on clk_i
500 ps before the next edge, 0 ps hold; tx_data_o 190 ps of clk2x_i's 625 ps; inputs driven by
BUFx2, outputs loaded with 4 fF; clock uncertainty 20 ps setup, 10 ps hold. The gearboxes'
crossing from the word clock to the serialiser clock has half a word clock of setup and of hold
by construction (gear16to8 takes each word on the clk2x_i edge half a word clock after word_q
changes; its clk2x_i registers leave reset through a synchroniser of their own), timed as such
(a hold multicycle on the paths from word_q); the stock clock tree step builds both trees and
nothing balances them by hand (the earlier balance and its misses: docs/notes/flow-bring-up.md).
The routed layout, M3 to M7 (scripts/plot_layout.py from CI8's final GDS):

![vepod_ctrl routed, M3 to M7, CI8](img/layout_ctrl.png)

## What was not run, and the rows unmet

Not run or not built:

- No analog layout on ASAP7, so no extraction of the analog blocks and no DRC or LVS of them; every
  analog figure is the schematic's, with estimated wire loads (0.15 fF; 0.30 fF in WL). The only
  layout is the logic's (section "The logic's layout").
- No silicon.
- `make worst-patterns` (the model's worst patterns through the transistor lane) ran on the
  lane with a dq_slice at each end and the model with the slices' pads (WP3), at bit 0's
  known-answer codes; its ff case found no operating point and is not judged; `make wire-loads` was
  not run again on this design: docs/wire-loads.md (WL) is of commit 9c4b939.
- No long error-rate run: 256 bits compared (344 simulated) at each corner, 768 compared in all;
  this proves no low error rate. The 1e-12 timing margin is a model estimate (0.01 UI rms jitter,
  1 mV rms noise assumed). The model's mission check covers 4096 bits a bit (R on M).
- No transient noise or random jitter (ngspice's devices are silent in transient); no noise
  analysis of the CTLE, slicers or dqs_rx.
- Mismatch only on the CTLE, the slicers and the vref DAC (the mismatch bench), and on the ZQ
  block's comparator and selector (ZQM): none on dqs_rx, the delay line, the serialiser, the
  driver's legs or the ZQ block's replica legs (a replica against the legs it stands for); the
  device groups' shares not measured again on the slicer of today.
- The temperature ends: the lane at ss 0 C on codes held from 95 C fails, with bit errors (codes
  found at ss 95 C and held while the die cooled to 0 C; retrain after the temperature has moved:
  section "Training sequence and time"); the ends at tt process not run; at ff 95 C and ss 0 C the
  CTLE's own benches only otherwise, by hand (section "CTLE curves"), on the slicer before its
  7-bit trim.
- Corners other than the three above (passives spread with the process; no slow-device,
  low-resistor corner); supply steps beyond those stated.
- Not built: the receive deserialiser, the DQS transmitter and the
  serialiser's clock generator (bench parts stand in), write leveling and per-bit deskew. The
  driver's own ODT mode is built but not used: tx ties its odt to vss (the slice terminates with
  rx's legs; the driver's mode with rx's DQ legs taken out would carry 122 fF less at the
  controller's pad: dq_slice's header). No power-down of an idle receive half (its bias, CTLE and
  vref DAC draw 0.034 pJ a bit at tt in the controller's slice). A training that sees the byte's
  switching (the neighbours sending during the trials) is not built.
- Not measured: the CTLE's curves as a plot, a per-byte energy, standby current. The pads'
  capacitance is measured (section "Ports and pins", dq_slice), small-signal at the pads' mean
  level only.
- Not kept from CI8: its output folders but the lane at tt, the blocks bench at ss and the mismatch
  bench at tt (the next CI run cleared them), so the training time's split at ff, the mismatch
  bench's details at ss and ff, dt by pattern at ff and the flow's worst paths are not given.

Rows unmet (signoff/pending), each with its best figure and reason:

| row | best figure | reason |
|---|---|---|
| vref_training_time (stretch, at most 2 us) | 2.8125 / 2.235 / 2.11875 us at tt / ss / ff (KA11 and KA10, R; the loops on each corner's committed figures; 2.76875 / 2.17875 / 2.065 before ZQ's trim search, LANE3; 2.1025 / 2.20625 / 2.09 in CI8 before the slices' pads) | the search of the 7-bit trim takes 1500 to 1600 word clocks without a probe's move, 2.1 us from reset with power-up and ZQ (ZQ's trim search adds 35); it sweeps every second trim code and verifies each edge by bisection, and one copy of the search logic serves the 8 bits in passes of 8 word clocks; the sweeps every fourth code met it in a CI run (1.78 to 1.89 us) but were taken out, since the mismatch bench's mismatch-free circuit then trained a code apart in two of its runs (docs/notes/logic-trim7-search.md, "The sweeps every fourth code (tried, not kept)"; docs/notes/logic-byte-engine.md) |
| worst_case_bound (the project's own row: the model's worst case checked on the transistors) | WP3 (section "The model's worst case"): missed at tt (29.6 / 93.8 / 183.3 mV against 37.2 / 94.1 / 188.7 at boost 0 / 1 / 3), not refuted at ss (136.6 against 134.4), ff not judged; best of the attempts WP2: not refuted at tt for boost 1 and 3, at ss and ff, 52.1 against 56.6 mV at tt, boost 0 | three attempts: the double-edge worst case of the linear part (docs/notes/model-worst-case-bound.md), the CTLE's edges by run class (measured, not kept: docs/notes/model-ctle-run-edges.md), the boost's two sides (kept in the lane model: docs/notes/model-ctle-boost-sides.md); code 0 is that form's reference, so nothing moves boost 0 |
| centre_aim (the project's own aim: each slicer's threshold within 3 mV of its eye's centre) | LANE4: tt -5.2 / -5.5 mV (model -2.9 / -3.0), ss -4.1 / -4.1 (-3.1 / -2.9), ff -6.6 / -6.5 (-2.0 / -2.4) (T and M); CI16, the strobe a code higher: -4.8 / -5.3, -6.1 / -6.1, -7.3 / -7.6; LANE3, before ZQ's trim search: -5.1 / -3.7, -6.3 / -4.8, -7.8 / -8.1; best, CI9: met at ss | the training sees a quiet byte, the lane's eye the byte's switching; three attempts: the search of both edges at the slicer (docs/notes/logic-trim7-search.md), the CTLE's edges by run class, the boost's two sides in the loops (moved the transistors' thresholds by under 0.2 mV at tt and ff, 5.7 mV away at ss: not kept) |
| ci_time (45 minutes on 8 cores, 14,000 CPU s) | CI8: 2,596 s (43 minutes), within the wall-time aim; about 14,950 CPU s by the benches' own counts (the flow 6,657, three lanes about 1,925, three blocks benches about 985, three mismatch runs about 1,880, the logic about 250; the faults' reruns about 3,250), past the 14,000 | the note [CI's time: what it costs, and what would cut it](notes/ci-time.md), "The run on the 7-bit trim, the search at one vref and the restructured step"; what would move it: fewer flip-flops, a cheaper router setting, cheaper blocks benches, none tried |
| fault_layout_timeout | no release run has judged the layout fault | the release run of 2026-12-20 (REL) stopped its rerun of the flow at signoff's 60-minute time-out for a fault's run; the configuration now doubles every time-out (patience = 2), which no release run has tried; a release run of commit 41a9de3 beside CI7 was stopped unfinished in its spec check |

Left the pending list since CI7: slicer_offset, met at every corner (8.41 / 9.10 / 10.67 mV, 40 of
40 slicers within 12 mV at each; CI8, section "Mismatch"); timing_margin, met (0.45 / 0.26 / 0.58
UI, 0.264 UI at ss against 0.25; CI8). logic_failures, met from CI8 (0 of 10 cases) to CI12 and
missed from CI13 to CI16 (the offset case on the block figures with the slices' pads), is met
again on the trims taken through the trim's curve and the strobe's tie at the trims' own strobe
(LOG11, by hand: 14 cases, 0 failures) and has left the list (the note [Logic: the offset case's
trims a code and a fifth from the model's centre](notes/logic-offset-trim-centre.md)).

Faults: CI16's fault check passed 3 of 3 items in 1,128 s: logic_reset 2 bits under the boost
register out of reset, ctle_boost_lowest 6.70 to 7.16 dB under the boost-decode slip,
model_eye_height 41.7 to 44.6 % under the DQ termination pasted twice (CI15: 979 s, 40.9 to
44.5 %; the patch remade on rx's netlist with the strobe pair's termination on odtn). CI8's fault check passed 2 of 3 items in 727 s. The DQ termination pasted twice was caught
by model_eye_height (49.1 to 54.0 %, 54.0 % at tt) and the boost register left out of reset by
logic_reset (2 bits). The CTLE decode's missing inverter went uncaught: at tt and ff the blocks
bench gave ctle_boost_code0_db 7.16 and 6.78 dB, past the row's 1 dB, but at ss it stopped in its
loops case (the loop model's CTLE kernel of 8 UI could not hold the unit DC gain for the code the
fault makes, about code 2), so the row had no value at ss and signoff counted no catch. The loop
model now lengthens the kernel up to 64 UI; the blocks bench at ss on a copy with the fault's patch,
by hand (2026-12-21, 22:24 to 22:28 UTC, schematic), ran to its end with ctle_boost_lowest 6.70 dB,
missed as the fault should make it; the fault check itself is judged by the next CI run (the note
[Loop model: a CTLE kernel too short for the slower boost codes, and a fault left
uncaught](notes/loop-ctle-kernel-length.md)). Earlier fault checks: CI7 3 of 3 in 1,140 s
(model_eye_height 45.2 to 48.6 %, ctle_boost_lowest 6.70 to 7.16 dB, logic_reset 2 bits); CI6 3
of 3 in 1,348 s; CI4 3 of 3 in 1,203 s; CI2 3 of 3 in 1328 s; CI (9c4b939) the same three in 2249
s; REL's fault check is in the README, "Faults" (docs/notes/faults-circuit.md). The layout fault
(the router's quick-look setting, DETAILED_ROUTE_END_ITERATION = 1, left in flow/config.mk; caught
by flow_violations) is planted at a release only, so no CI run has run it; in REL its rerun of the
flow passed the fault check's 60-minute time-out and was not judged (signoff/pending).
