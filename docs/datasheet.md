# Vepod DQ slice: datasheet

Vepod is one DQ bit of a DRAM interface: pseudo-open-drain (POD) signalling at 12.8 Gb/s, with ZQ
calibration and per-slicer reference-voltage training, on the ASAP7 predictive FinFET models, at
VDDQ 0.7 V +-5 % from 0 to 95 C. It is a pre-layout design: every analog figure below comes from the
transistor schematic or from the model built on it; no analog layout, extraction or silicon exists. Sign-off
verdict in the CI run CI7 named below: `SIGNOFF OPEN`; the release run REL's verdict is in the README, "Faults" (the rows unmet are in "What was not run, and the rows unmet").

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
| REL | `signoff run signoff/vepod.toml --release` in a clean clone after `.ci/run`'s own steps (421 tests passed), 2026-12-20, started 04:02 UTC, 8 cores, empty HOME, CI=true: this datasheet's sources but for the bench order, the layout fault's release flag, .ci/run's `-j`, signoff/pending and the docs (README, "Results"); its spec check 27 of 31 items passed in 4588 s (the two flow hold rows, first measured there, were put on the pending list after it); its lane and block figures equal CI's to the digits this datasheet showed before CI2 |
| CI | `.ci/run` on a clean clone of commit 9c4b939, 2026-12-19, started 23:20 UTC, 8 cores: `signoff run signoff/vepod.toml` at tt, ss and ff side by side (78 minutes, exit 0, `SIGNOFF OPEN`, 23 of 31 items passed) |
| CI2 | `.ci/run` on a clean clone of commit 45fa65a (this datasheet's sources), 2026-12-20, started 10:30:56 UTC, 8 cores, empty HOME (`make test`: 423 passed; `signoff run signoff/vepod.toml -j 12`): its spec check 29 of 31 items passed in 3799 s, slicer_offset and logic_failures missed, both on the pending list; its fault check 3 of 3 items passed in 1328 s; exit 0, `SIGNOFF OPEN`; README, "Results" |
| CI3 | `.ci/run` on a clean clone of commit e1a4b47, 2026-12-20, started 12:11:51 UTC, 8 cores, empty HOME: exit 0 in 94 minutes, `SIGNOFF OPEN`, spec check 29 of 31 items in 4,145 s, fault check 3 of 3 in 1,419 s; its flow figures and slicer_offset equal CI2's (the other figures were not compared), and it measured the driver's receive mode at the codes found |
| FIG | the blocks bench writing its block figures, `python benches/blocks/blocks.py --corner C --figures-only`, 2026-12-20, started 09:58 UTC at tt, ss and ff side by side, on the driver with its odt port (docs/notes/driver-odt-mode.md); files benches/mismatch/figures/C.json (tt also tests/cases/model/figures_tt.json, the same file) |
| FLOW | the flow bench by hand, `benches/flow/flow.py --run <scratch folder> --cores 8`, 2026-12-20 from 09:08 to 10:21 UTC, 8 cores, beside other runs for part of it, on this datasheet's rtl/ and flow/ (docs/notes/flow-bring-up.md, section 6) |
| MM | `taskset -c 3,4 signoff sim signoff/vepod.toml mismatch --corner C`, 2026-12-19, started 22:26 (tt), 22:11 (ss), 22:31 UTC (ff); docs/notes/mismatch-bench.md |
| LOG | `benches/logic/logic.py --run build/runs/training-base` (what `make logic` runs), 2026-12-19 20:18 UTC, loop model on tests/cases/model/figures_tt.json; docs/regs.md, "Figures" |
| CI4 | `.ci/run` on a clean clone of commit 16e767b (the byte's training engine), 2026-12-20, started 21:42:53 UTC, 8 cores, empty HOME (`make test`: 505 passed; `signoff run signoff/vepod.toml -j 12`): exit 0 in 4,186 s, `SIGNOFF OPEN`; spec check 29 of 31 items in 2,848 s (slicer_offset and logic_failures missed, both pending), fault check 3 of 3 in 1,203 s; the README's results table gives its figures (the rows of the specification and the codes found, which moved at ss); this datasheet's other analog figures stay tagged with the runs that gave them and were not compared with CI4's |
| CI5 | `.ci/run` on a clean clone of commit 6e5c087 (the review's mends: the engine re-synthesised with a redundant branch of the bit's step dropped, post_cts.tcl's duplicate sourcing removed), 2026-12-20, started 23:06:41 UTC, 8 cores, empty HOME (`make test`: 516 passed): exit 0 in 3,454 s, `SIGNOFF OPEN`, spec check 29 of 31 in 2,384 s, fault check 3 of 3 in 970 s; its block, lane, mismatch and logic figures are CI4's (those that the README's table shows compared), its layout's below |
| CI6 | `.ci/run` on a clean clone of commit 1811b5e (the 7-bit DDR5-range vref DAC, the search whose probes move, the lock's vref tries, the CTLE's degenerated tails, the mismatch bench's residual as the measurement page defines it), 2026-12-21, started 03:03:41 UTC, 8 cores, empty HOME (`make test`: 560 passed): exit 0 in 4,162 s, `SIGNOFF OPEN`, spec check 29 of 31 in 2,693 s (slicer_offset at ss and logic_failures missed, both pending), fault check 3 of 3 in 1,348 s; the README's results table gives its figures |
| FLOW2 | the flow bench by hand, `benches/flow/flow.py --run <scratch folder> --cores 8`, 2026-12-20 from 21:00 to 21:40 UTC, 8 cores, on commit 2685638's rtl/ and flow/ (the same as 16e767b's); CI4's flow bench gave the same figures to every digit printed, in 2,746 s and 12,708 CPU s beside the other benches |
| WL | `make wire-loads` (scripts/wire_loads.py), by hand, 2026-12-19 from 23:20 UTC, commit 9c4b939; docs/wire-loads.md |
| CI7 | `.ci/run` on a clean clone of commit 41a9de3 (the model's worst case over every pattern and its budget over the neighbours' patterns, the lane on the model's worst neighbours' pattern, dq_slice), 2026-12-21, started 09:10:18 UTC, 8 cores, empty HOME, beside a release run for its first hour (`make test`: 663 passed): exit 0 in 4,900 s, `SIGNOFF OPEN`, spec check 29 of 31 in 3,510 s (slicer_offset at ss and logic_failures missed, both pending), fault check 3 of 3 in 1,140 s; its codes, block, mismatch, logic and flow figures equal CI6's to every digit this datasheet shows; the README's results table gives its figures |
| WP | `make worst-patterns` (benches/lane/worst_patterns.py): the model's worst-case patterns through the transistor lane, five runs side by side, 2026-12-21 from 08:30 to 09:06 UTC on commit 71bdd28's bench and model; the generated report docs/worst-patterns.md |
| NB | the PRBS7 lane at tt by hand with each neighbours' pattern (`lane.py --corner tt --codes 15,16,3,74,-1,-1,19 --figures tests/cases/model/figures_tt.json --neighbours NAME`), 2026-12-21 on commit 33e58b6; the note "Lane: the ordinary PRBS7 lane at tt with each of the neighbours' patterns" |
| SLICE | benches/dq_slice_modes.sp and benches/driver_at_code.sp by hand through vepod/bench.py's `Env.from_environment` and `run_deck` (the blocks bench's own way), 2026-12-21 at 08:21 UTC, tt, ss and ff side by side on a machine running other work, at the committed codes (tt u = 15, w = 16; ss 24, 25; ff 9, 9) |
| FIG7 | the block figures of commit b2d85f7 on the slicer's 7-bit trim: `make figures` and `make mismatch-figures` (benches/blocks/blocks.py --figures-only), 2026-12-21 from 15:21 to 15:30 UTC, tt, ss and ff, schematic (tests/cases/model/figures_tt.json, benches/mismatch/figures) |
| LOG7 | the logic bench by hand on the search of the 7-bit trim, `benches/logic/logic.py --run build/runs/logic --jobs 2`, 2026-12-21 15:52 UTC, loop model on FIG7's tt figures; its known answers `benches/logic/known_answers.py --jobs 2`, 15:51 UTC, on FIG7's tt, ss and ff figures; the test double `logic.py --model double`, 15:58 UTC; docs/notes/logic-trim7-search.md |
| LOG8 | the logic bench by hand on the search whose upper probe follows a moved lower probe (commit 85e8193, the logic of da6e9fa), `benches/logic/logic.py --run build/runs/logic --jobs 2`, 2026-12-21 17:11 UTC, loop model on FIG7's tt figures; its known answers regenerated, `benches/logic/known_answers.py --jobs 2`, 17:10 UTC, on FIG7's tt, ss and ff figures; the test double `logic.py --model double`, 17:03 UTC; docs/notes/logic-trim7-search.md, "The probes' reach, and the upper probe following the lower one" |
| MMR | the mismatch bench's training step alone on the sample models that its run by hand at tt, ss and ff of 2026-12-21 16:09 UTC saved (that run on the logic of ab33755, FIG7's figures), `benches/mismatch/retrain.py RUN --figures benches/mismatch/figures/C.json --compare`, on the logic of da6e9fa, 16:59 (tt, ss) and 17:03 UTC (ff); the RTL on each sample's model, no transistor; the same note |
| HDR | a block bench run by hand (`python3 scripts/runspice.py benches/X.sp --corner C`) on the block as its header in circuits/ describes it, as that header records the figures; the headers do not record the runs' dates |

The specification's rows are cited by the names of signoff/vepod.limits.toml (the locked limits);
their definitions are the specification's measurement page ("How each figure of the limits file is
measured").

## Overview and block diagram

The transmit half (the controller's) is an RTL 16:8 gearbox into a transistor 8:1 serialiser that
ends in a half-rate 2:1 mux, six pre-drivers with break-before-make, and six 240 ohm pull-up and six
240 ohm pull-down legs (40 ohm each way). The receive half (a second instance, standing for the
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
read and idle through oe and rx's termination enable odtn); the lane still joins one instance's tx
to another's rx.

## Features

- 12.8 Gb/s a pin, half-rate receive (two slicers on a 6.4 GHz strobe), PRBS7 on every bit.
- Driver: 6 + 6 legs of 240 ohm, 5-bit ZQ trim on each side (pull-up code taken active-low),
  break-before-make per leg pair; output enable.
- ODT: 60 ohm to VDDQ (four pull-up legs) on DQ and on each strobe pad, on the pull-up ZQ code.
- ZQ calibration: one comparator for both phases, so the pull-down code carries none of its offset.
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
| pad | in | the DQ pad (0.28 V to VDDQ at DC); CTLE input 3.4 (code 0) to 5.1 fF (code 3) at 6.4 GHz (benches/ctle_ac.sp) beside the ODT legs; the whole pad's capacitance is not measured (the bench puts 200 fF of pad and ESD on it) |
| dqs_t, dqs_c | in | the strobe pair; dqs_rx input 0.19 fF each at 6.4 GHz (benches/dqs_rx_tran.sp), beside four ODT legs each |
| q_e, q_o | out | even and odd decisions, CMOS on vdd, valid a full 156 ps clock period; each drives one small inverter in the lane |
| un0..un4 | in | ODT pull-up code, active-low (the pull-up ZQ code) |
| c0..c6 | in | vref code (c0 the LSB; the block's header gives each pin's load, benches/vref_track.sp) |
| b0, b1 | in | CTLE boost code, 2 b1 + b0 |
| te0..te6, to0..to6 | in | even and odd slicer trims, two's complement -64..+63: t6 the sign (weight -64), t5:t0 weights 32..1; the threshold rises with the code |
| s0..s4 | in | strobe delay code |
| vddq_tdq, vddq_tdqs | supply | the DQ and the strobe pair's termination supplies (join vddq on a die; separate so that a bench meters them) |
| odtn | in | DQ termination enable, static, active-low: 0 holds the four DQ ODT legs on (60 ohm to VDDQ), VDDQ turns them off; the strobe pair's termination is always on |

**zq**: `zqpad un0..un4 w0..w4 sel cmp clk vdd vddq vss vssq`: zqpad carries the board's 240 ohm to
VSSQ; sel 0 = pull-up phase, 1 = pull-down phase; cmp = 1 when the selected node is above VDDQ/2 at
the last rising clk (the 800 MHz word clock), resolved within 51 ps at worst (ss) and at its rail
within 0.4 ns (benches/zq_cmp.sp, HDR).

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
| zq_cmp_i | in | 1 | the ZQ comparator |
| done_o, error_o | out | 1, 1 | sequence ended; ended on an error or a failed bit |

## Supplies and operating conditions

VDDQ 0.7 V +-5 %, 0 to 95 C. vdd (core) and vddq follow the corner's supply. Resistors and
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
| ZQ pull-up u (legs take un = 31 - u) | 5 | larger = stronger; six legs 84.9 ohm (u = 0) to 26.9 ohm (u = 31) at tt (FIG, T) | 16 |
| ZQ pull-down w | 5 | larger = stronger; six legs 80.2 to 27.8 ohm at tt (FIG, T) | 16 |
| vref | 7 | VDDQ (70 + code)/200, codes 0..127 (the training uses 0..125, DDR5's VrefDQ range; an upper probe may reach 126, 127); 3.500 mV a step at tt, INL 0.0013 LSB, DNL 0.0004 LSB (benches/vref_dc.sp, T, HDR) | 70 (0.70 VDDQ) |
| boost | 2 | 0 least, 3 most; not trained | 3 |
| trim even, odd | 7 each | two's complement, -64..+63 (t6 the sign, weight -64); trip point at the CTLE's output common mode -121.9 to +121.9 mV at tt, +-103.6 mV ss, +-144.9 mV ff (FIG7, T) | 0 |
| strobe | 5 | delay rises with the code, 32 codes | 16 |

Register map: one synchronous bus on the word clock, 8-bit word addresses, 32-bit data. Global
registers 0x00 to 0x17: CTRL (run, zq_skip, train_skip), CMD (clear, resync), STATUS (step, done,
error, status code), BITS, the sequence's waits and time-outs (PWRUP_WAIT 16, ZQ_SETTLE 4,
ZQ_TIMEOUT 256, TRAIN_TIMEOUT 32000 word clocks), the training's trial lengths (SETTLE 2, LOCK_WORDS 16,
LOCK_WAIT 40, TRIAL_VREF/TRIM/STROBE 4 words, TRIAL_EDGE 16 words, STOP_AFTER 4), BOOST, ZQ_CODE,
ZQ_STATUS, MISSION_WORDS and the word-clock counts CYC_PWRUP, CYC_ZQ, CYC_TRAIN, CYC_TOTAL. Per bit k
at 0x80 + 16 k: VREF, TRIM_E, TRIM_O, STROBE (written only while no bit trains), BIT_STATUS, ERR_E,
ERR_O and the windows the searches found (WIN_VREF, WIN_TRIM, WIN_STROBE, WIN_PROBE). The full map, with every
field, reset value, status code and reason: docs/regs.md, "Vepod register map".

## Training sequence and time

After reset the sequence runs by itself (rtl/seq.sv): power-up wait (PWRUP_WAIT word clocks), ZQ
calibration (pull-up code against the board's 240 ohm, then pull-down against the calibrated
pull-up replica; an up/down loop from code 16 that ends at its first reversal, ZQ_SETTLE after each
step, a time-out a phase), training (all 8 bits in step under one engine: checker lock at trims 0
with up to twelve tries, vref 70, 30 and 110, each with strobe 16, 24, 8 and 0, so that a receive
path offset by about 150 mV at the pad locks; strobe centring; a coarse vref sweep over codes 0, 4,
.., 124 at trims 0 for each slicer's window, V* and H; both vref probes at V*, where each slicer's
trim is swept upward over -64..+63 (every second code), which gives both its edges; each edge
verified by bisection with long trials, a probe moving outward by 2 codes a move for its first
four moves and 4 after them, twelve moves at most, only while a verified edge lies at the end of
the trims' range, the lower probe taking the upper one's code when its sweeps there hold the lower
edges, and an upper probe that never moved taking a moved lower probe's code when its upper edges,
verified again there, lie inside the range; vref set to the probes' midpoint and each
trim midway between its two edges, halves away from 0; the strobe set to the middle of its
error-free run; docs/notes/logic-trim7-search.md), then mission (every checker counting).
A ZQ time-out or the training time-out halts with a status code; a failed bit is flagged and the
other bits run. One word clock is 1.25 ns.

| figure | tt | ss | ff | given by | run |
|---|---|---|---|---|---|
| Vref training of all 8 bits, reset to done, the search of the 7-bit trim (vref_training_time, stretch: at most 2 us), by the loops on each corner's block figures | 2.805 us (2244 word clocks; the lower probe moved once on 4 bits, and their upper probe followed it) | 2.1425 us (1714) | 2.08125 us (1665) | R | LOG8 (its known-answer runs, the model as it is; the blocks benches' loops were not run) |
| the same, by the logic bench on the tt block figures; with two bits offset by +-150 mV at the pad | 2244 word clocks (2.805 us); 6891 (8.61 us), 8 of 8 bits trained | | | R | LOG8 |
| the same on the mismatch bench's samples, 20 a corner (the longest of its four training runs, 8 bits each) | 8514 word clocks; every bit trained (2 failed before, reason 10) | 8576; every bit trained (2 failed before) | 7098; every bit trained | R on each sample's model | MMR |
| power-up, ZQ, training, word clocks (logic bench, tt figures) | 16, 26, 2201 (2244 in all) | 16, 96, 1601 (1714) | 16, 91, 1557 (1665) | R | LOG8 |
| codes found on bit 0 (u, w, boost, vref, trim e, trim o, strobe) | 15, 16, 3, 73, -5, -5, 18 | 24, 25, 3, 78, -4, -4, 18 | 9, 9, 3, 76, -7, -7, 9 | R | LOG8 |
| the former search (the 6-bit trim, probes at V* +- H): training, reset to done; bit 0's codes | 2.325 / 2.4325 / 2.25875 us; 15, 16, 3, 74, -1, -1, 19 at tt | | | R | CI6 |

The ZQ codes were checked on the transistor zq block at the code found and one step beyond (cmp
1 / 0 at u / u-1 and 0 / 1 at w / w-1 at every corner; the model's comparator said the same; CI2).
Training trace of bit 0 on the model at ss (CI run of 2026-12-19, started 15:49 UTC, its blocks bench
at ss; `make plots`):

![training trace, model, ss](img/training_ss.png)

## Impedances after calibration

Pad held at VDDQ/2 unless said; six legs for the driver, four pull-up legs for the ODT, at the codes
the logic found (above). Given by T; run CI2.

| figure (row, limit) | tt | ss | ff |
|---|---|---|---|
| driver pull-down (driver_pulldown, 36 to 44 ohm) | 38.96 ohm | 39.30 ohm | 39.51 ohm |
| driver pull-up (driver_pullup, 36 to 44 ohm) | 40.01 ohm | 39.92 ohm | 39.67 ohm |
| ODT (odt, 54 to 66 ohm) | 60.02 ohm | 59.88 ohm | 59.50 ohm |
| pull-down at 0.2 / 0.5 / 0.8 VDDQ | 38.42 / 38.96 / 39.96 | 38.29 / 39.30 / 41.32 | 39.22 / 39.51 / 40.04 |
| pull-up at 0.2 / 0.5 / 0.8 VDDQ | 40.52 / 40.01 / 39.67 | 41.10 / 39.92 / 39.17 | 39.92 / 39.67 / 39.50 |
| ODT at 0.2 / 0.5 / 0.8 VDDQ | 60.78 / 60.02 / 59.50 | 61.64 / 59.88 / 58.74 | 59.87 / 59.50 / 59.25 |
| the driver's receive mode (oe = 0, odt = 1, d toggling) at 0.2 / 0.5 / 0.8 VDDQ; run CI3 | 60.78 / 60.02 / 59.50 | 61.64 / 59.87 / 58.73 | 59.87 / 59.50 / 59.25 |
| ZQ codes u, w | 15, 16 | 24, 25 | 9, 9 |

The whole slice (dq_slice: tx and rx on one pad, benches/dq_slice_modes.sp), pad at VDDQ/2 at the
committed codes, T, SLICE; each within 0.012 ohm of its block's figure on benches/driver_at_code.sp
at the same codes (38.956 / 39.304 / 39.509, 40.012 / 39.921 / 39.670, 60.018 / 59.876 / 59.504):

| mode | tt | ss | ff |
|---|---|---|---|
| write, d = 0 (oe = 1, odtn = VDDQ): pull-down | 38.955 ohm | 39.310 ohm | 39.509 ohm |
| write, d = 1: pull-up | 40.016 ohm | 39.914 ohm | 39.678 ohm |
| read (oe = 0, odtn = 0): the ODT | 60.029 ohm | 59.864 ohm | 59.509 ohm |
| idle (oe = 0, odtn = VDDQ): the pad's current | 0.37 uA | 4.45 uA | 1.06 uA |

Driver edges into the bench line (benches/driver_tran.sp, 40 ohm line into 60 ohm to VDDQ, T, HDR):
pad fall 20-80 % 14.0 / 15.4 / 13.4 ps, rise 25.4 / 33.6 / 20.5 ps, d to pad 62.6 / 57.6 ps at tt
(falling / rising), break-before-make 10.9 / 9.7 ps at tt, pad levels 0.700 V and 0.280 V at tt.

## CTLE curves

Pad (single-ended, vref at its DC value) to outp - outn, both slicers as the load. Given by T;
run CI6, every code and the DC gains, on the CTLE with its tails degenerated (100 ohm under each
tail against their threshold mismatch: docs/notes/mismatch-groups.md).

| boost at 6.4 GHz over DC | code 0 | code 1 | code 2 | code 3 | DC gain, codes 0..3 |
|---|---|---|---|---|---|
| tt | 0.60 dB | 2.45 dB | 4.94 dB | 7.27 dB | -4.28 to -4.22 dB |
| ss | 0.78 dB | 2.30 dB | 4.48 dB | 6.82 dB | -4.79 to -4.74 dB |
| ff | 0.40 dB | 2.45 dB | 4.95 dB | 6.86 dB | -3.96 to -3.90 dB |

Rows: ctle_boost_lowest (at most 1 dB), ctle_boost_highest (at least 5 dB), ctle_dc_gain (at least
-6 dB at each code): met at every corner. Code 3 is the reset code (nearest the channel's 7.26 dB).
Output common mode 0.582 / 0.557 / 0.597 V. From benches/ctle_ac.sp and ctle_dc.sp (T, HDR, hand
runs of 2026-12-21 01:47 to 01:51 UTC): code 3 peaks at 3.46 dB at 15.0 GHz (tt); supply current
0.480 / 0.369 / 0.703 mA; incremental gain within -0.61 / +0.52 dB of its value at vref over vref
+-150 mV at tt (-0.90 / +0.46 dB ss, -0.60 / +0.64 dB ff: the tails' degeneration expands the gain
below vref, where the pad-side tail nears its knee). No plot
of the CTLE's curves is in docs/img: the AC responses are in the FIG files (ctle_h_re, ctle_h_im).

**Temperature ends outside the sign-off.** The part's range is 0 to 95 C at every process corner;
the sign-off's corners put ss at 95 C and ff at 0 C. The CTLE's own benches were also run at the
other two ends, ff at 95 C and ss at 0 C, each with its corner's process, supply and passives
(ff 0.735 V, ss 0.665 V): by-hand schematic runs (T) outside the sign-off,
`python3 scripts/runspice.py BENCH --corner ff --temp 95` and `--corner ss --temp 0` for BENCH
benches/ctle_ac.sp, ctle_dc.sp and ctle_tran.sp, 2026-12-21 from 15:02 to 15:04 UTC; the tt, ss
and ff columns of the DC transfer are benches/ctle_dc.sp's runs of 15:02 to 15:03 UTC (T, the
sign-off corners, by hand).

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
Slicer (T): sampling point 4.9 / 6.5 / 3.5 ps after the
clock's mid point, clock to q 36.1 / 47.1 / 29.1 ps (FIG, at the CTLE's output common mode); 38.9 uA
at 6.4 GHz, 4.25 fJ a decision at tt, cm 0.40 V (benches/slicer_tran.sp, HDR).

## Strobe range and step

From the DQS_t/DQS_c crossing at dqs_rx's inputs to clk_e at the even slicer's clock pin, both
slicers attached, every code. Given by T; run CI2 unless said.

| figure (row, limit) | tt | ss | ff |
|---|---|---|---|
| range, code 31 less code 0 (strobe_range, at least 78 ps) | 101.3 ps | 113.8 ps | 97.1 ps |
| largest step (strobe_step, at most 5 ps) | 3.62 ps | 4.16 ps | 3.48 ps |
| smallest step (strobe_monotonic, at least 0 ps) | 2.79 ps | 2.58 ps | 2.49 ps |
| delay at code 0 and code 31 (FIG) | 264.3, 365.6 ps | 357.5, 471.3 ps | 204.2, 301.2 ps |
| even/odd skew, symmetric DQS at dqs_rx (FIG) | -0.06 ps | -0.58 ps | +0.61 ps |
| even/odd skew in the lane | +0.49 ps | +0.52 ps | +0.48 ps |

The mean step is the range over 31 codes: 3.27 / 3.67 / 3.13 ps. dqs_rx and the delay line draw
148.4 uA and 98.0 to 128.4 uA at tt (15.1 fJ a bit; benches/dly_sweep.sp, T, HDR).

## Eyes and margins

The transistor lane: PRBS7 from the RTL through tx, channel and rx at 12.8 Gb/s, seven neighbours
switching through the shared package supplies, DQS as a pair, on the codes that the logic found on
that corner's model; 344 bits simulated, 256 compared after a 16-bit preamble at each corner; the
3 ps trapezoidal step at every corner (no fallback); the neighbours on the pattern that the model
finds worst at each corner (all inverted at tt, all in phase with DQ at ss and ff). Run CI7.

| figure (row, limit) | tt | ss | ff | given by |
|---|---|---|---|---|
| bit errors (prbs_errors_tt at tt, prbs_errors; 0) | 0 | 0 | 0 | T |
| bits compared (prbs_bits_tt, prbs_bits; at least 254) | 256 | 256 | 256 | T |
| bit rate from the simulated 6.4 GHz clock (prbs_rate; at least 12.8 Gb/s) | 12.8 Gb/s | 12.8 Gb/s | 12.8 Gb/s | T |
| neighbours switching in the compared window (prbs_aggressors; at least 7) | 7 | 7 | 7 | T |
| the neighbours' pattern (the model's worst: the one that sets its budget's timing term) | all inverted | all in phase | all in phase | M |
| CTLE-output eye height (ctle_eye_height, set at ss; at least 70 mV) | 221.2 mV | **184.3 mV** | 213.7 mV | T |
| CTLE-output eye width (ctle_eye_width, set at ss; at least 0.40 UI) | 0.83 UI | **0.83 UI** | 0.88 UI | T |
| the model's same-bits eye | 222.7 mV, 0.83 UI | 181.0 mV, 0.79 UI | 215.7 mV, 0.92 UI | M |
| model eye height against the lane's (model_eye_height; at most 20 %) | 0.7 % | 1.8 % | 0.9 % | M against T |
| model eye width against the lane's (model_eye_width; at most 20 %) | 0.9 % | 4.1 % | 4.9 % | M against T |
| the model's worst-case eye (every pattern, ideal rails) | 210.4 mV, 0.90 UI | 165.3 mV, 0.83 UI | 206.0 mV, 0.91 UI | M (CI7) |
| the same less its bounce budget | 182.9 mV, 0.72 UI | 138.6 mV, 0.62 UI | 151.3 mV, 0.84 UI | M (CI7) |
| timing margin at 1e-12 (timing_margin, stretch; at least 0.25 UI) | 0.44 UI | **0.23 UI** (missed: pending) | 0.62 UI | M, an estimate (CI7) |
| package bounce, tx VSSQ / tx VDDQ / rx VDDQ, lane (model) | 148.9 (192.2) / 142.5 (182.6) / 29.1 (28.1) mV | 113.7 (128.8) / 116.3 (130.0) / 25.5 (24.4) mV | 133.7 (165.1) / 132.1 (162.9) / 29.7 (28.6) mV | T (M) |
| vref peak-to-peak in the lane (model) | 56.2 (54.3) mV | 50.3 (47.6) mV | 56.7 (54.8) mV | T (M) |

The timing margin is an estimate of the model: the eye width at 1e-12 with Gaussian jitter of
0.01 UI rms and noise of 1 mV rms assumed, less the timing budget. The lane's 256 bits prove no low
error rate, and ngspice's devices are silent in transient (no noise, no random jitter). The
CTLE-output eye at tt (CI run of 2026-12-19, started 15:49 UTC, on the lane's former 2 ps Gear step,
`lane.py --reuse --plot`; that eye is 218.3 mV, CI6's 217.1 mV on the degenerated CTLE tails) and
the model's bathtub at ss (that run's blocks bench at ss); neither was drawn again from CI6:

![CTLE-output eye, transistor lane, tt](img/eye_ctle_tt.png)
![bathtub, model, ss](img/bathtub_ss.png)

### The model's worst case, its budget and its check on the transistors

The worst case (M; CI7's blocks bench at the lane's codes): at each phase, the sequence with the
lowest 1 and the one with the highest 0 of the chain's linear part, found by dynamic programming on
the double-edge responses with the transmitter's run-dependent edges over 256 UI, each then run
through the whole chain (docs/notes/model-worst-case-bound.md). The budget: each term the worst
over the neighbours' patterns (their own PRBS7 phases, all in phase with DQ, all inverted;
docs/notes/model-budget-byte-switching.md); the lane at each corner ran the pattern that set the
timing term.

| figure | tt | ss | ff | given by |
|---|---|---|---|---|
| worst-case eye, ideal rails | 210.4 mV, 0.90 UI | 165.3 mV, 0.83 UI | 206.0 mV, 0.91 UI | M |
| the same less the budget | 182.9 mV, 0.72 UI | 138.6 mV, 0.62 UI | 151.3 mV, 0.84 UI | M |
| budget dv1 / dv0 / dt | 13.3 / 14.2 mV / 14.4 ps | 13.7 / 13.0 mV / 16.8 ps | 25.8 / 28.9 mV / 5.9 ps | M |
| the pattern that set dt (the lane's) | inverted | in phase | in phase | M |
| dt on the neighbours' own phases / in phase / inverted | 7.9 / 13.3 / 14.4 ps | 12.1 / 16.8 / 16.1 ps | 2.3 / 5.9 / 5.6 ps | M |

The check the field makes, not part of CI: the model's worst patterns through the transistor lane
(`make worst-patterns`, the generated report docs/worst-patterns.md; WP: 2026-12-21 from 08:30 to
09:06 UTC on commit 71bdd28, the model's figures files of each corner, the neighbours held high,
each pattern after 264 bits of its initial bit):

| case | the model's worst case (M) | the transistors' opening of its patterns (T) | |
|---|---|---|---|
| tt, boost 0 | 51.8 mV | 50.4 mV | 1.4 mV short: not a bound here (pending, worst_case_bound) |
| tt, boost 1 | 116.6 mV | run failed at its operating point (a singular-matrix warning) | pending |
| tt, boost 3 | 210.4 mV | 207.5 mV | 2.9 mV short (pending) |
| ss, the trained codes | 165.3 mV | 180.5 mV | a bound |
| ff, the trained codes | 206.0 mV | 207.0 mV | a bound |

## Energy per bit

Energy from vdd and vddq into this lane's tx and rx over the compared bits, driver and terminations
included, neighbours and bench drivers excluded (energy_per_bit, set at tt; at most 1.5 pJ/bit).
Given by T; run CI6 (each part equal to CI2's to the digits shown). The parts add up to the whole.

| part | tt | ss | ff |
|---|---|---|---|
| tx from vdd (serialiser, pre-drivers) | 0.034 | 0.027 | 0.043 |
| DQ driver legs, tx VDDQ | 0.031 | 0.024 | 0.038 |
| DQ termination (ODT), rx VDDQ | 0.173 | 0.148 | 0.196 |
| strobe pair's termination, rx VDDQ | 0.372 | 0.337 | 0.411 |
| rx core (vdd, and vref_dac on VDDQ) | 0.048 | 0.037 | 0.068 |
| **total, pJ/bit** | **0.66** | 0.57 | 0.76 |

The lane carries one DQ bit and the whole strobe pair, so the strobe termination's share is charged
to that one bit; a byte's eight bits would share it. The project gives no per-byte figure.

## Block figures written by the blocks bench

The figures files from which the model is built, written by the blocks bench (run FIG; T, each
block alone, loaded by its next stage). The mismatch bench reads them; the logic bench reads tt's.

| figure | tt | ss | ff |
|---|---|---|---|
| tx: data grid to pad 50 %, rising / falling edge, after a long run | 393.2 / 397.8 ps | 409.7 / 423.3 ps | 381.0 / 382.8 ps |
| tx: rising edges after runs of 1 / 5 or more bits | 376.0 / 392.1 ps | 386.0 / 406.8 ps | 369.7 / 380.4 ps |
| tx: pad step 20-80 %, rise / fall (channel ended in 60 ohm) | 26.0 / 15.8 ps | 34.5 / 17.3 ps | 20.6 / 15.2 ps |
| CTLE input capacitance at 6.4 GHz | 5.05 fF | 4.64 fF | 5.40 fF |
| CTLE output common mode | 0.582 V | 0.556 V | 0.597 V |
| slicer trip range (trim -64..+63; FIG7) | -121.9..+121.9 mV | -103.6..+103.6 mV | -144.9..+144.9 mV |
| legs at VDDQ/2, codes 0 and 31: pull-down / pull-up / ODT (ohm) | 80.2-27.8 / 84.9-26.9 / 127.4-40.3 | 97.2-35.2 / 103.1-34.7 / 154.7-52.1 | 64.2-22.1 / 67.7-21.0 / 101.6-31.5 |

## Mismatch

20 seeded samples (seeds 1 to 20) at each corner: delvtrand from N(0, 12 mV) on every transistor of
the CTLE, both slicers and the vref DAC; trip points on the transistors; the training by the RTL on
a model of each sample (its own CTLE transfer measured on its transistors, its slicers' trips and
the trim's reach at its common mode, evaluated at each sampling instant). The residual, as the
measurement page defines it: each slicer's trip point at its trained trim less the centre of the
eye it sees, both at its own input, the sample's CTLE at its trained vref code driven by the
corner's far-pad PRBS7 waveform (the transistor tx and channel, simulated in the same bench) and
read at the slicer's sampling instants (the model's strobe timing). Given by T (offsets, eyes,
residuals) and R (training); run CI6.

| figure | tt | ss | ff |
|---|---|---|---|
| largest residual after training, at the slicer's input (slicer_offset, at most 12 mV) | 9.78 mV | **12.58 mV** | 9.70 mV |
| samples (slicer_offset_samples, at least 20) | 20 | 20 | 20 |
| residuals within 12 mV, of 40 slicers | 40 | 38 | 40 |
| residual sigma / mean | 3.7 / -4.4 mV | 4.1 / -6.2 mV | 4.7 / -3.9 mV |
| the largest residual referred to the pad (by each CTLE's DC gain) | 17.1 mV | 23.5 mV | 16.1 mV |
| the former figure: pad-referred trip against the mismatch-free circuit's, largest | 9.6 mV | 14.1 mV | 15.8 mV |
| offset at trim 0 at the slicer's input, sigma / largest | 21.8 / 55.5 mV | 22.5 / 58.5 mV | 21.3 / 53.5 mV |
| offset at trim 0 and vref code 70, pad-referred, sigma / largest | 50.0 / 93.8 mV | 50.4 / 101.9 mV | 50.4 / 92.8 mV |
| bits whose training failed; probe moves; bits that locked at a later try | 0; 0; 0 | 0; 1; 0 | 0; 0; 0 |
| smallest eye opening at a slicer's instants | 197.9 mV | 149.4 mV | 207.4 mV |

The row is met at tt and ff and missed at ss by 0.58 mV (pending; the first of three new attempts; attempts 5 and 6, not kept, gave 12.28 and 13.15 mV at ss,
docs/notes/training-reach.md). The three attempts before it were measured on the former figure:
48.2 / 45.9 / 48.2 mV at attempt 1, 137.7 / 130.4 / 157.2 mV at attempt 2, and 40.0 / 43.6 / 28.6 mV at
attempt 3 (docs/notes/mismatch-bench.md, slicer-offset-attempt-2.md, -3.md). What is left at ss is
mostly a bias. Each sample's model puts its eye's centre 8 to 16 mV below the transistors', so the
training leaves the mismatch-free circuit 8 mV below its own centre there. Against that, the
search's trims land above the model's own centre.

What each device group adds to the offset at trim 0, referred to the pad, sigma at tt before and
after the tails' degeneration (docs/notes/mismatch-groups.md, benches/mismatch/groups.py by hand):

| group | sigma at tt |
|---|---|
| CTLE input pair | 11.7 mV, then 11.7 mV |
| CTLE tails | 38.1 mV, then 24.7 mV |
| slicers | 35.7 mV, then 36.2 mV |
| vref DAC | 0.000 mV, then 0.000 mV |
| all | 57.9 mV, then 50.0 mV |

The residuals at tt, at each slicer's input, from CI6's mismatch bench at tt
(`python scripts/plot_mismatch.py` on its mismatch.json):

![slicer offsets, tt](img/mismatch_tt.png)

## Wire loads doubled

Every row that judges the transistors, at 0.15 fF (1x, the CI run's own output) and 0.30 fF (2x) on
every local net, the circuits unchanged (run WL; T, M where the row is the model's). "2x, 1x codes":
the lane at 0.30 fF on the codes found at 0.15 fF. Full table: docs/wire-loads.md.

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
eight trainers (one a bit, commit 380c70e) with the same search; the known answers recorded from
those trainers (tests/cases/logic/known_answers.json) are found again bit for bit on the
phase-free oracle at tt, ss and ff, and on the model as it is 14 of 24 bits differ by a code or
two, by the trials' phase (docs/notes/logic-trial-phase.md, docs/notes/logic-byte-engine.md).
Yosys 0.69 generic synthesis (`synth -flatten`, no Liberty; by hand, 2026-12-20): 19.5k cells,
3,191 flip-flops for the engine in one copy before its pass got its second and third stage
(28.7k and 3,431 for the eight trainers). Cells, area and timing on the kit's library come from
the flow (next section).

| logic bench figure | value | given by | run |
|---|---|---|---|
| cases (logic_cases, at least 4) | 10 (the known answers and the offset case among them) | R on the tt model | LOG8 |
| failed cases (logic_failures, 0) | 0 (LOG7: 1, offset_bits, then a listed miss) | R on the tt model | LOG8 |
| the training case: largest distance of a trim from the loop model's centre (at most 1 code) | 0.85 codes (1.60 mV, bit 2 even) | R on the tt model | LOG8 |
| the offset case: largest distance of a trim from the model's centre (at most 1 code) | 0.84 codes (1.58 mV, bit 1 even; LOG7 1.01) | R on the tt model | LOG8 |
| known answers: bits not as recorded, phase-free oracle / the model as it is (of 24) | 0 / 0 (recorded from this logic by benches/logic/known_answers.py) | R | LOG8 |
| output bits unknown after reset, Icarus (logic_reset, 0) | 0 (of 325) | R | LOG8 |
| reset to done on the block figures at tt; with bits 2 and 5 offset by +150 and -150 mV at the pad | 2244 word clocks (2.805 us), ZQ u, w 15, 16; 6891 (8.61 us), 8 of 8 bits trained | R | LOG8 |
| reset to done on the test double (not a simulation) | 1562 (1.95 us); 1 failure (the training case: one trim exactly one code from the double's centre) | R | LOG8 |
| the former search (the 6-bit trim): failed cases; reset to done at tt | 2 (training: trims 0.5 to 8 codes above the model's centre; offset_bits); 1860 word clocks | R on the former tt model | CI6 |

On the search of the 7-bit trim the training case passes (LOG8): every bit locks at the reset vref
and trains, every trim lies within 0.85 codes of the loop model's own centre, every strobe within a
code of its window's middle, and 256 mission words (4096 bits a bit) are error-free. The offset case
passes: both offset bits lock (vref 30 and 110), train and are centred within 0.7 codes, the -150 mV
bit after five moves of its upper probe, which its lower probe follows; bit 1, which has no offset
and whose lower probe moves once, has its upper probe follow it, so its edges are met at one vref
code and its trims lie 0.84 and 0.44 codes from the model's centre (LOG7: 1.01, its edges met 2
codes apart; docs/notes/logic-trim7-search.md). On the mismatch bench's samples (MMR) every bit of
the 20 at tt, ss and ff trains; the two whose eye at the slicer is taller than the trims' range
(seeds 2 and 20: no vref code holds their four edges) train with their probes apart, their trims 4.5
to 9.8 codes above their model's centre, and their residuals on the transistors were not measured.
The former search left every trim 0.5 to 8 codes above the model's centre, and the -150 mV bit
failed with reason 10 (CI6; docs/notes/logic-offset-upper-edge.md). The lane on this logic's codes
was not run: the lane's margins of the former codes (bit 0 at tt 1.6 mV even, 2.4 mV odd below its
eye's centre, CI6) are the former search's. One copy of the search logic serves the 8 bits in passes
of 8 word clocks (docs/notes/logic-byte-engine.md).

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
figures, which the next section gives in brackets, with one more: CI5's 27,386 routed cells
took 3,608 um^2 in its 9,422 um^2 core; none of its worst hold paths was on the gearboxes'
crossing.

## The logic's layout

vepod_ctrl through the kit's stock OpenROAD flow scripts for asap7 by one short configuration
(flow/config.mk, flow/vepod_ctrl.sdc, flow/post_cts.tcl); the final layout timed by the flow
bench on its OpenRCX parasitics with one Liberty corner loaded at a time. Given by Layout; run
CI6, on the search whose probes move (docs/notes/training-reach.md), with CI5's (the byte's engine
before it) in brackets. The flow's `make lvs` is not run (it fails as installed); no DRC other than the router's
own check was run on this layout, and no power or IR figure is given.

| figure (row, limit) | value |
|---|---|
| word clock period as timed, the clock on port clk_i (flow_period, at most 1.25 ns) | 1.25 ns (serialiser clock 0.625 ns) |
| violations left by the detailed router (flow_violations, 0) | 0 (five passes: 6,310, 616, 252, 1, 0; CI5 6,236, 524, 238, 13, 0) |
| worst setup slack, slow Liberty SS 0.63 V 100 C, 5 % derate (flow_setup_slow, at least 0) | +27.4 ps (CI5 +38.2), rst_ni to a checker's error count |
| worst hold slack, slow (flow_hold_slow, at least 0) | +43.7 ps (CI5 +39.9), a gearbox's reset synchroniser to its neighbour's hi_q |
| worst setup slack, fast Liberty FF 0.77 V 0 C (flow_setup_fast, at least 0) | +221.9 ps (CI5 +223.8) |
| worst hold slack, fast (flow_hold_fast, at least 0) | +19.7 ps (CI5 +17.1), the same path as the slow corner's |
| register clock pins unclocked; endpoints unconstrained (each corner) | 0; 0 |
| cells at the flow's synthesis (its report); flip-flops; area | 25,456; 4,017; 3,590 um^2 (CI5 23,473; 3,682; 3,310 um^2; the eight trainers' logic: 32,025 cells) |
| cells with a signal pin; core area; die | 29,739; 10,219 um^2; 105.3 um square (CI5 27,386; 9,422 um^2) |
| the flow's time and CPU (8 threads) | 2,586 s, 11,442 CPU s beside the other benches (detailed routing 1,314 s, 8,964 CPU s); CI5 2,335 s, 10,559 CPU s |

Port budgets (the SDC's header): inputs on clk_i 40 to 375 ps of the 1.25 ns from the registers'
mean clock arrival; rst_ni released 40 to 120 ps after a falling edge of clk_i; outputs on clk_i
500 ps before the next edge, 0 ps hold; tx_data_o 190 ps of clk2x_i's 625 ps; inputs driven by
BUFx2, outputs loaded with 4 fF; clock uncertainty 20 ps setup, 10 ps hold. The gearboxes'
crossing from the word clock to the serialiser clock has half a word clock of setup and of hold
by construction (gear16to8 takes each word on the clk2x_i edge half a word clock after word_q
changes; its clk2x_i registers leave reset through a synchroniser of their own), timed as such
(a hold multicycle on the paths from word_q); the stock clock tree step builds both trees and
nothing balances them by hand (the earlier balance and its misses: docs/notes/flow-bring-up.md).
The routed layout, M3 to M7 (scripts/plot_layout.py from CI6's final GDS):

![vepod_ctrl routed, M3 to M7](img/layout_ctrl.png)

## What was not run, and the rows unmet

Not run or not built:

- No analog layout on ASAP7, so no extraction of the analog blocks and no DRC or LVS of them; every
  analog figure is the schematic's, with estimated wire loads (0.15 fF; 0.30 fF in WL).
- No silicon.
- No long error-rate run: 256 bits compared (344 simulated) at each corner, 768 compared in all;
  this proves no low error rate. The 1e-12 timing margin is a model estimate (0.01 UI rms jitter,
  1 mV rms noise assumed). The model's mission check covers 4096 bits a bit (R on M).
- No transient noise or random jitter (ngspice's devices are silent in transient); no noise
  analysis of the CTLE, slicers or dqs_rx.
- Mismatch only on the CTLE, the slicers and the vref DAC: none on dqs_rx, the delay line, the
  serialiser, the driver or the ZQ block's comparator.
- The temperature ends at tt process; at ff 95 C and ss 0 C the CTLE's own benches only, by hand
  (section "CTLE curves"); corners other than the three above (passives spread with the process;
  no slow-device, low-resistor corner); supply steps beyond those stated.
- Not built: the receive deserialiser, the DQS transmitter and the
  serialiser's clock generator (bench parts stand in), write leveling and per-bit deskew. The
  driver's own ODT mode is built but not used: tx ties its odt to vss.
- Not measured: the whole pad's capacitance, the training time's split at ss and ff, the CTLE's
  curves as a plot, a per-byte energy, standby current.

Rows unmet (signoff/pending), each with its best figure and reason:

| row | best figure | reason |
|---|---|---|
| slicer_offset | 12.58 mV at ss (9.78 tt, 9.70 ff; 38 / 40 / 40 of 40 slicers within 12 mV; CI6, the measurement page's residual at the slicer's input; the former figure 40.0 / 43.6 / 28.6 mV in CI4) | met at tt and ff; at ss mostly a bias: each sample's model puts its eye's centre 8 to 16 mV below the transistors', and the training on that model leaves the mismatch-free circuit 8 mV below its own centre; attempts 1 to 3 on the former figure, new attempts 4 to 6 (docs/notes/training-reach.md; 5 and 6, not kept: 12.28 and 13.15 mV at ss) |
| worst_case_bound (the project's own row: the model's worst case checked on the transistors) | tt: the transistors open the model's worst patterns 50.4 mV (boost 0) and 207.5 mV (boost 3) against its 51.8 and 210.4 mV; met at ss (180.5 against 165.3) and ff (207.0 against 206.0); boost 1's run failed at its operating point (WP) | on those patterns the model's own waveform lies 3.9 and 5.3 mV above the transistors' at tt: its fall lags its rise by 7 to 8 ps at the CTLE output against 12 to 13 on the transistors, and its code 3 main cursor is 268.7 mV against 253.9; attempt 1 (docs/notes/model-worst-case-bound.md) |
| timing_margin (stretch) | 0.23 UI at ss (0.44 tt, 0.62 ff; CI7) | the bathtub on the worst case over every pattern (0.477 UI wide at 1e-12 at ss) less a bounce term of 0.215 UI from the neighbours all in phase with DQ; the worst case's eye at ss is widest at a threshold above the trained one; attempt 1 (docs/notes/model-worst-case-bound.md) |

logic_failures left the pending list: 0 of 10 cases fail by hand on the search whose upper probe
follows a moved lower probe (LOG8; 2 of 10 in CI6 and CI7 on the search before it; CI has not run
this logic). Also pending, outside the rows: the stretch row
vref_training_time (2.33 / 2.43 / 2.26 us in CI6 against 2 us, 2.805 / 2.1425 / 2.08125 us by hand
in LOG8; met by the eight trainers in CI2),
CI's time and the layout fault's run. The stretch row timing_margin is missed at ss (0.23 UI in CI7; 0.44 and 0.62 at tt and ff), on the
worst case over every pattern and the budget's worst neighbours' pattern (it was 0.38 on
the former superposition); the model's worst case misses its check on the transistors at tt by 1.4
and 2.9 mV (WP; worst_case_bound). Faults:
REL's fault check is in the README, "Faults"; CI7's fault check: 3 of 3 items passed in 1,140 s
(model_eye_height 45.2 to 48.6 %, ctle_boost_lowest 6.70 to 7.16 dB, logic_reset 2 bits); a
release run of CI7's commit was started beside it and stopped unfinished after an hour, in its
spec check, so no release run has judged the layout fault yet; CI6's fault check: 3 of 3 items passed in 1,348 s
(model_eye_height 45.1 to 51.5 %, ctle_boost_lowest 6.70 to 7.16 dB, logic_reset 2 bits); CI4's:
3 of 3 in 1,203 s (model_eye_height 43.6 to 53.7 %, ctle_boost_lowest 6.60 to 7.03 dB, logic_reset
2 bits); in CI2 the three faults planted outside a release were each caught by
their rows (its fault check: 3 of 3 items passed, 1328 s): the DQ termination pasted twice
(model_eye_height: eye_height_err_pct 43.6 / 47.3 / 53.7 % at tt / ss / ff, 1324 s), the CTLE
decode's missing inverter (ctle_boost_lowest: ctle_boost_code0_db 7.03 / 6.62 / 6.60 dB, 644 s)
and the boost register left out of reset (logic_reset: 2 bits, 197 s); in CI (9c4b939) the same
three were caught in 2249 s (eye_height_err_pct 43.7 / 47.3 / 54.2 % there);
docs/notes/faults-circuit.md. The layout fault (the router's
quick-look setting, DETAILED_ROUTE_END_ITERATION = 1, left in flow/config.mk; caught by
flow_violations) is planted at a release only, so CI2 did not run it; in REL its rerun of the flow passed the fault
check's 60-minute time-out and was not judged (signoff/pending).
