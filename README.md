# Vepod: a 12.8 Gb/s POD DQ slice on ASAP7

Vepod is the DQ slice of a DRAM interface: one DDR-style pseudo-open-drain (POD) data bit at
12.8 Gb/s, with ZQ calibration and reference-voltage training, on the ASAP7 predictive FinFET
models, at VDDQ 0.7 V +-5 % from 0 to 95 C. The transmit half is an RTL 16:8 gearbox into a
transistor 8:1 serialiser ending in a half-rate 2:1 mux, and a driver of 240 ohm legs (six to
VDDQ, six to VSSQ: 40 ohm). The receive half, at the far end of a 50 mm 40 ohm trace between two
packages, has 60 ohm ODT to VDDQ, a resistor-string Vref DAC, a source-degenerated CTLE and two
StrongARM slicers clocked by the two edges of a delayed strobe, DQS_t against DQS_c. The logic
(SystemVerilog, 800 MHz word clock) calibrates the legs against a board 240 ohm through a replica
and a slicer as comparator, and trains every slicer of the byte; a peak-distortion model, built
at each corner from that corner's block simulations, is what the logic trains on, and the
transistor lane then runs on the codes it found.

Two choices set it apart, and the first lane carries both: **each slicer has its own signed
offset trim that shifts its threshold**, so one search centres that slicer in the eye and removes
its offset in the same step; and **vref comes from a resistor string on the receiving die's
VDDQ**, with its decoupling split between VDDQ and VSSQ in the tap's ratio, so that it moves with
the POD high level (the termination's rail) when the byte's switching moves that rail through the
package.

```
 word clk 800 MHz       bench clocks 1.6/3.2/6.4 GHz + complements            ZQ codes u, w (logic)
 PRBS7 -> gear16to8 ---8 x 1.6 Gb/s---> ser8 ---12.8 Gb/s---> 6 predrv -> 6 PU + 6 PD legs -> pad
  (RTL: vepod_ctrl)                     (ser_latch, ser_mux2)  (predrv)   (drv_pu_leg, drv_pd_leg)  |
                                         package + 50 mm 40 ohm trace (RLGC ladder) + package, 200 fF pads
 7 neighbour bench drivers ===== shared package supply RLC (TX VSSQ/VDDQ, RX VDDQ/VSSQ) =====      |
                                                                                                     v
   RX VDDQ -> 4 PU legs (ODT, 60 ohm) ---------------------------------------------------------- far pad
   vref_dac (R string on RX VDDQ, split decap) --vref--+--> ctle (pad vs vref, boost b1:b0) --+--> slicer even (trim) -> q_e
                                                                                             +--> slicer odd  (trim) -> q_o
 DQS_t, DQS_c bench drivers (40 ohm) -> packages + matched traces -> 4 ODT legs each -> dqs_rx (t vs c)
                                                                      -> dly_line (s4:s0) -> clk_e / clk_o
 bias (constant-gm, start-up) -> vbn to dqs_rx
 ZQ: replica PU leg vs board 240 ohm, replica PD leg vs replica PU leg, zq_div (VDDQ/2), zq_sel,
     slicer as comparator on the word clock -> zq_cal (logic)
 vepod_ctrl: seq (power-up, ZQ, training, mission; time-outs, status), regs, prbs7 + checker a bit,
     zq_cal, vref_train (one engine for the byte's 8 bits x 2 slicers), gear16to8 a bit
```

## Results

The table's figures are from one CI run of commit 41a9de3: `.ci/run` on a clean clone of
41a9de3, 2026-12-21, started 09:10:18 UTC, on 8 cores with an empty HOME (tools, `make deps`, the
channel's generator, `make test`: 663 passed; then `signoff run signoff/vepod.toml -j 12`), beside
a release run for its first hour (stopped unfinished then, to leave the machine to CI): exit
0 in 4,900 s (82 minutes). Its spec check: 29 of 31 items passed in 3,510 s; the two missed,
slicer_offset (at ss only) and logic_failures, are both on the pending list. Its fault check:
3 of 3 items passed in 1,140 s (logic_reset 2 bits, ctle_boost_lowest 6.70 to 7.16 dB and
model_eye_height 45.2 to 48.6 % under their faults) (the layout fault is planted at a release only). Its last line: `SIGNOFF OPEN vepod (not signed off): 2 passed; open: spec; not applicable:
logic, liberty, arcs, reference, rebuilt, goals`. A figure
that this run did not print is marked with the run that gave it. The release run of 2026-12-20
(`signoff run signoff/vepod.toml --release` in a clean clone of an earlier commit, started 04:02
UTC; its spec check 27 of 31 items passed in 4588 s) keeps its own record, its fault check and its
verdict line, under "Faults".
"Transistors" is the transistor schematic (no layout extracted; no analog layout exists on ASAP7
here); "model" is the peak-distortion model built in the same run from that corner's block
simulations; "RTL on the model" is vepod_ctrl under cocotb and Verilator closing its loops around
that model; "the logic's layout" is vepod_ctrl routed by the kit's stock OpenROAD flow and timed on
its extracted parasitics. This commit changed the model's worst case (the double-edge worst case
of every pattern over 256 UI: docs/notes/model-worst-case-bound.md) and its bounce budget (each
term the worst over the neighbours' patterns: docs/notes/model-budget-byte-switching.md), the
lane's neighbours (the pattern that the model finds worst at each corner: all inverted at tt, all
in phase with DQ at ss and ff, where they sent their own PRBS7 phases before), and built dq_slice
(tx and rx on one pad, with rx's termination enable). The codes found, the blocks' figures, the
mismatch bench's, the logic's and the flow's are those of the CI run of 1811b5e to every digit
shown; the lane's eyes moved with the neighbours' pattern, and the model's worst case and timing
margin with the worst case. The lane ran on its 3 ps trapezoidal step at every corner
(lane_step_fell_back 0: docs/notes/lane-cost.md).

| figure (row of the specification) | limit | from | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors (prbs_errors_tt at tt; prbs_errors at every corner) | 0 | transistors | **0** | 0 | 0 |
| bits compared after a 16-bit preamble (prbs_bits_tt, prbs_bits) | at least 254 | transistors | **256** | 256 | 256 |
| bit rate, from the simulated 6.4 GHz clock (prbs_rate) | at least 12.8 Gb/s | transistors | 12.8 | 12.8 | 12.8 |
| neighbours switching in the compared window (prbs_aggressors) | at least 7 | transistors | 7 | 7 | 7 |
| the neighbours' pattern the lane ran: the model's worst for its stream at that corner (the one that sets its budget's timing term; printed, not judged) | | model | all inverted | all in phase with DQ | all in phase with DQ |
| CTLE-output eye height (ctle_eye_height, set at ss) | at least 70 mV | transistors | 221.2 mV | **184.3 mV** | 213.7 mV |
| CTLE-output eye width (ctle_eye_width, set at ss) | at least 0.40 UI | transistors | 0.83 UI | **0.83 UI** | 0.88 UI |
| the model's same-bits eye (its neighbours on the same pattern) | | model | 222.7 mV, 0.83 UI | 181.0 mV, 0.79 UI | 215.7 mV, 0.92 UI |
| model eye height against the lane's (model_eye_height) | at most 20 % | model against transistors | 0.7 % | 1.8 % | 0.9 % |
| model eye width against the lane's (model_eye_width) | at most 20 % | model against transistors | 0.9 % | 4.1 % | 4.9 % |
| energy per bit, tx and rx with driver and ODT (energy_per_bit, set at tt) | at most 1.5 pJ/bit | transistors | **0.66** | 0.57 | 0.76 |
| driver pull-down, six legs, pad at VDDQ/2, at the code found (driver_pulldown) | 36 to 44 ohm | transistors | 38.96 | 39.30 | 39.51 |
| driver pull-up, the same (driver_pullup) | 36 to 44 ohm | transistors | 40.01 | 39.92 | 39.67 |
| ODT, four pull-up legs at the pull-up code found (odt) | 54 to 66 ohm | transistors | 60.02 | 59.88 | 59.50 |
| dq_slice's pad at VDDQ/2 at the codes found: write pull-down / write pull-up / read (ODT) (ohm); idle leakage (printed, not judged) | | transistors | 38.96 / 40.02 / 60.03; 0.37 uA | 39.31 / 39.91 / 59.86; 4.45 uA | 39.51 / 39.68 / 59.51; 1.06 uA |
| CTLE boost at 6.4 GHz, code 0 (ctle_boost_lowest) | at most 1 dB | transistors | 0.60 | 0.78 | 0.40 |
| CTLE boost at 6.4 GHz, code 3 (ctle_boost_highest) | at least 5 dB | transistors | 7.27 | 6.82 | 6.86 |
| CTLE DC gain, each code (ctle_dc_gain) | at least -6 dB | transistors | -4.28 to -4.22 | -4.79 to -4.74 | -3.96 to -3.90 |
| strobe delay range, DQS pair at dqs_rx to the even slicer's clock pin (strobe_range) | at least 78 ps | transistors | 101.3 | 113.8 | 97.1 |
| largest strobe step (strobe_step) | at most 5 ps | transistors | 3.62 | 4.16 | 3.48 |
| smallest strobe step (strobe_monotonic) | at least 0 ps | transistors | 2.79 | 2.58 | 2.49 |
| slicer offset after training: each slicer's trip point less the centre of the eye it sees, at its own input, the largest over both slicers and 20 samples (slicer_offset) | at most 12 mV | transistors, training on the model (mismatch bench) | 9.78 mV | **12.58 mV** (pending) | 9.70 mV |
| slicers within 12 mV after training, of 40; the same residual referred to the pad (largest); the former figure, the pad-referred trip against the mismatch-free circuit's (largest) | | transistors | 40; 17.1 mV; 9.6 mV | 38; 23.5 mV; 14.1 mV | 40; 16.1 mV; 15.8 mV |
| mismatch samples, seeds 1 to 20 (slicer_offset_samples) | at least 20 | transistors | 20 | 20 | 20 |
| offset before training (trim 0, vref code 70): at the slicer's input, sigma / largest; referred to the pad | | transistors | 21.8 / 55.5 mV; 50.0 / 93.8 mV | 22.5 / 58.5; 50.4 / 101.9 | 21.3 / 53.5; 50.4 / 92.8 |
| timing margin at 1e-12, 0.01 UI rms jitter, 1 mV rms noise (timing_margin, stretch) | at least 0.25 UI | model, an estimate | 0.44 | **0.23** (missed: pending) | 0.62 |
| Vref training of all 8 bits, reset to done (vref_training_time, stretch) | at most 2 us | RTL on the model | 2.33 | 2.43 | 2.26 (missed: pending) |
| the logic bench's failed cases (logic_failures) | 0 | RTL on the tt model | 2 of 10 (pending; one a listed miss) | | |
| the logic bench's cases (logic_cases) | at least 4 | RTL on the tt model | 10 | | |
| the known answers: bits not as recorded, phase-free oracle / the model as it is (of 8 a corner) | | RTL on the committed block figures' models | 0 / 0 | 0 / 0 | 0 / 0 |
| each slicer's sampling margin, even and odd: lowest '1' above, highest '0' below its threshold (printed, not judged) | | transistors (model) | 106.1, 102.5; 106.9, 101.9 mV (106.9, 115.2; 107.2, 114.2) | 91.8, 78.8; 92.0, 77.8 (94.9, 69.8; 95.3, 72.6) | 94.9, 97.9; 98.8, 95.6 (98.9, 108.3; 103.3, 105.0) |
| output bits unknown after reset, Icarus (logic_reset) | 0 | RTL | 0 | | |
| word clock period as timed on the final layout, the clock on port clk_i (flow_period) | at most 1.25 ns | the logic's layout | 1.25 | | |
| violations left by the detailed router (flow_violations) | 0 | the logic's layout | 0 | | |
| worst setup slack, slow Liberty (SS 0.63 V 100 C), 5 % derate (flow_setup_slow) | at least 0 | the logic's layout, extracted | +27.4 ps | | |
| worst hold slack, slow Liberty (flow_hold_slow) | at least 0 | the logic's layout, extracted | +43.7 ps | | |
| worst setup slack, fast Liberty (FF 0.77 V 0 C) (flow_setup_fast) | at least 0 | the logic's layout, extracted | +221.9 ps | | |
| worst hold slack, fast Liberty (flow_hold_fast) | at least 0 | the logic's layout, extracted | +19.7 ps | | |

Bold: the corner at which the specification sets the row (slicer_offset: its largest, where the
check failed it). Two rows that are built are missed, each on the pending list with its cause.
slicer_offset, now measured as the measurement page defines it (each slicer's trip point at its
trained trim less the centre of the eye it sees, both at its own input, the sample's CTLE driven
by the corner's far-pad PRBS7 waveform and read at the model's sampling instants): 9.78 / 12.58 /
9.70 mV, met at tt and ff, 0.58 mV over at ss (seed 13's even slicer; 38 of 40 within 12 mV). It was
40.0 / 43.6 / 28.6 mV on the former figure with the 6-bit DAC. The vref DAC now spans DDR5's VrefDQ
range, the search moves a probe until each edge lies inside the trims' reach, and the CTLE's tails
are degenerated (docs/notes/training-reach.md, new attempt 4, and attempts 5 and 6, not kept, 12.28 and
13.15 mV at ss; docs/notes/mismatch-eye-centre.md,
the measurement; docs/notes/mismatch-groups.md, the tails). What is left at ss is mostly a bias: the
training runs on each sample's model, whose eye centre lies 8 to 16 mV below the transistors', and
the mismatch-free circuit ends 8 mV below its own centre there. logic_failures: 2 of 10 cases. The
training case's check that each trim lies within one code of the loop model's centre misses: its
trims lie 0.5 to 8 codes above it, more the lower a bit's vref. The new offset case is a listed
miss: a bit offset by +150 mV at the pad locks (at vref 30) and trains, one offset by -150 mV locks
(at vref 110) but fails with reason 10, since no vref code and trim reach its upper edge
(docs/notes/logic-offset-upper-edge.md). On the transistors the lane's bit 0 at tt sits 1.6 mV
(even) and 2.4 mV (odd) below the centre of its eye, by its sampling margins above.
vref_training_time, a stretch row, stays missed (2.33 / 2.43 / 2.26 us), the cost of one copy of the
search logic serving the 8 bits (docs/notes/logic-byte-engine.md). The flow's hold rows are met with
no hand balance of the two clock trees: the gearboxes' crossing has half a word clock of setup and
of hold by construction, and is none of the worst paths (docs/notes/flow-bring-up.md). The offsets
before training and the residuals after it at tt, at each slicer's input, from this run
(`python scripts/plot_mismatch.py` on its mismatch.json):
![slicer offsets, tt](docs/img/mismatch_tt.png)

Wire loads doubled (`make wire-loads`, a recorded run outside CI: [docs/wire-loads.md](docs/wire-loads.md),
generated by scripts/wire_loads.py, with its margin scan docs/img/wire_loads.png; the 1x column is
the output of the CI run of commit 9c4b939, 2026-12-19): at 0.30 fF a local net every judged row
at tt and ff keeps a positive margin on the codes found again, and slicer_offset stays unmet (43.5 mV tt, 55.7 mV ff, on the
mismatch bench as it stood at attempt 1); on the
1x codes the lane at ff makes 3 errors of 256 (its strobe code moves 10 codes with the load:
training again clears them); at ss the strobe sweep's deck ends before the slowest code's edges
at 0.30 fF, so ss at 2x was not measured past it (docs/notes/wire-loads-first-run.md).

The codes that the logic found on each corner's model in this run (bit 0, the lane's), and the
ZQ codes checked on the transistor zq block (zq_cmp.sp's check: the comparator at the code found
and one step beyond; the model's comparator said the same at each):

| corner | u, w (ZQ) | boost | vref | trims even, odd | strobe | comparator at u / u-1, at w / w-1 |
|---|---|---|---|---|---|---|
| tt | 15, 16 | 3 | 74 | -1, -1 | 19 | 1 / 0, 0 / 1 |
| ss | 24, 25 | 3 | 77 | -1, -1 | 19 | 1 / 0, 0 / 1 |
| ff | 9, 9 | 3 | 74 | +1, 0 | 10 | 1 / 0, 0 / 1 |

The strobe code is 10 at ff against 19 at tt and ss: the faster tx puts DQ's edges earlier
against the bench's fixed DQS launch, which the strobe training follows (the committed lane's
12 errors at ff came from its fixed code 16). More from the same run (transistors unless said):

| figure | tt | ss | ff |
|---|---|---|---|
| driver pull-down at 0.2 / 0.5 / 0.8 of VDDQ (ohm) | 38.42 / 38.96 / 39.96 | 38.29 / 39.30 / 41.32 | 39.22 / 39.51 / 40.04 |
| driver pull-up at 0.2 / 0.5 / 0.8 of VDDQ (ohm) | 40.52 / 40.01 / 39.67 | 41.10 / 39.92 / 39.17 | 39.92 / 39.67 / 39.50 |
| ODT at 0.2 / 0.5 / 0.8 of VDDQ (ohm) | 60.78 / 60.02 / 59.50 | 61.64 / 59.88 / 58.74 | 59.87 / 59.50 / 59.25 |
| the driver's receive mode (oe = 0, odt = 1, d toggling) at 0.2 / 0.5 / 0.8 of VDDQ (ohm), from the CI run of e1a4b47 | 60.78 / 60.02 / 59.50 | 61.64 / 59.87 / 58.73 | 59.87 / 59.50 / 59.25 |
| energy parts: driver vdd / driver vddq / DQ termination / strobe termination / rx core (pJ/bit) | 0.034 / 0.031 / 0.173 / 0.372 / 0.048 | 0.027 / 0.024 / 0.148 / 0.337 / 0.037 | 0.043 / 0.038 / 0.196 / 0.411 / 0.068 |
| bounce, lane (model), on the pattern run: tx VSSQ, tx VDDQ, rx VDDQ (mV) | 148.9 (192.2), 142.5 (182.6), 29.1 (28.1) | 113.7 (128.8), 116.3 (130.0), 25.5 (24.4) | 133.7 (165.1), 132.1 (162.9), 29.7 (28.6) |
| vref peak-to-peak, lane (model) (mV) | 56.2 (54.3) | 50.3 (47.6) | 56.7 (54.8) |
| even/odd skew in the lane (ps) | +0.49 | +0.52 | +0.49 |
| the model's worst-case eye (every pattern, ideal rails: the double-edge worst case, docs/notes/model-worst-case-bound.md) | 210.4 mV, 0.90 UI | 165.3 mV, 0.83 UI | 206.0 mV, 0.91 UI |
| the same less its bounce budget (the budget's terms each the worst over the neighbours' patterns) | 182.9 mV, 0.72 UI | 138.6 mV, 0.62 UI | 151.3 mV, 0.84 UI |
| the budget: dv1, dv0 (mV), dt (ps), and the neighbours' pattern that set each | 13.3 inverted, 14.2 in phase, 14.4 inverted | 13.7 inverted, 13.0 in phase, 16.8 in phase | 25.8 inverted, 28.9 in phase, 5.9 in phase |
| its timing term on the neighbours' own phases / all in phase / all inverted (ps) | 7.9 / 13.3 / 14.4 | 12.1 / 16.8 / 16.1 | 2.3 / 5.9 / 5.6 |
| the model's worst patterns through the transistor lane (`make worst-patterns` by hand, 2026-12-21, docs/worst-patterns.md): the transistors' opening against the model's worst case (pending: worst_case_bound) | boost 0: 50.4 against 51.8 mV; boost 1: run failed at its operating point; boost 3: 207.5 against 210.4 mV | 180.5 against 165.3 mV | 207.0 against 206.0 mV |
| lane deck: CPU seconds a compared bit (a simulated bit), 256 compared of 344, 3 ps trapezoidal step (this run beside the flow and eleven other benches, and for its first hour a release run) | 2.34 (1.74) | 2.38 (1.77) | 2.50 (1.86) |
| the same before this run's deck (2 ps Gear step, PWL sources), CI of 2026-12-19 15:49 UTC | 6.3 (4.69) | 5.6 (4.17) | 6.3 (4.68) |
| mismatch bench: CPU seconds (20 samples; of them the far pad's deck, the measurement's eye decks) | 758 (247, 35) | 743 (246, 38) | 764 (257, 35) |

The eye at the CTLE output at tt, from the CI run of 2026-12-19 15:49 UTC on the lane's former
2 ps Gear step (`lane.py --reuse --plot`; that eye is 218.3 mV, this run's 217.1 mV), the model's
bathtub at ss and bit 0's training trace at ss (both from that run's blocks bench at ss:
`make plots` reads a blocks run's figures and loops files):

![CTLE-output eye, transistor lane, tt](docs/img/eye_ctle_tt.png)
![bathtub, model, ss](docs/img/bathtub_ss.png)
![training trace, model, ss](docs/img/training_ss.png)

### The logic's layout

vepod_ctrl through the kit's stock OpenROAD flow scripts for asap7 (flow/config.mk: synthesis at
the slow Liberty, placement, clock trees, repair and routing at the slow and fast Liberty at once;
flow/vepod_ctrl.sdc: the 800 MHz word clock and the 1.6 GHz serialiser clock, 5 % derate early and
late, the ports' budgets, the gearboxes' crossing as half a word clock of setup and of hold;
flow/post_cts.tcl: the SDC again once the trees are built, and the flow's repair; the stock clock
tree step builds both trees, and nothing balances them by hand), then the final layout timed by the
flow bench (benches/flow) on its OpenRCX parasitics one Liberty corner at a time, the project's SDC
read again with the tree built. The flow's `make lvs` is not run: it fails as installed on this
machine. The byte's training engine (rtl/vref_train.sv: one sequencer and one copy of the search
logic for the 8 bits, docs/notes/logic-byte-engine.md) took the logic from 32,025 to 23,477 cells
at the flow's synthesis, short of the 12,000 aimed at; the search whose probes move (each bit's
probes, their moves, the 7-bit vref fields: docs/notes/training-reach.md) took it to 25,456 cells,
4,017 flip-flops and 3,590 um^2 in this run (its report synth_stat.txt). Most of it is the bits'
own state (the bank, each flip-flop with the multiplexer that holds it), the checkers with their
16-bit counts and the register interface's read multiplexer, not sequencing. This run's flow
bench: 29,739 cells with a signal pin in a core of 10,219 um^2 (105.3 um square die), the router's
five passes ending at 0 violations (6,310, 616, 252, 1, 0), no register clock pin unclocked and no
endpoint unconstrained at either corner; setup +27.4 ps (slow, rst_ni to a checker's count) and
+221.9 ps (fast), hold +43.7 ps (slow) and +19.7 ps (fast), both on a gearbox's reset synchroniser
to its neighbour's high byte. The flow took 3,067 s and 12,252 CPU s beside the other benches and,
for its whole run, a release run's (2,586 s and 11,442 CPU s in the CI run of 1811b5e, with its
detailed router 1,314 s and 8,964 CPU s; 2,335 s and 10,559 CPU s in the CI run of
6e5c087: the router's time follows the die's area. The flow's aims of 20 minutes and 5,000 CPU s
on 8 cores are missed (docs/notes/ci-time.md). The routed layout, M3 to M7 (scripts/plot_layout.py
from this run's final GDS; generated):

![vepod_ctrl routed, M3 to M7](docs/img/layout_ctrl.png)

Only `SIGNOFF PASS`, the last line of `signoff run signoff/vepod.toml`, is signed off. The
project's verdict today is `SIGNOFF OPEN`: every row not yet met, and every part of the
specification not yet built, is listed in [signoff/pending](signoff/pending), which CI prints.

## Two commands

```
make lane     # the lane at typical: each block alone, the model, the logic's ZQ calibration and
              # training on it, then PRBS7 through the transistor lane on the codes found; prints
              # the bit errors, the eyes of the lane and of the model, the codes; writes
              # docs/img/eye_ctle_tt.png (about 25 CPU minutes)
make test     # the tests (pytest, RTL lint, RTL known-answer runs); .ci/run calls it
```

Each makes its own Python environment (.venv: numpy, scipy, scikit-rf, matplotlib, pytest, cocotb)
on first use. `make` alone lists the other targets (`make blocks CORNER=ss`, `make logic`,
`make figures`, `make mismatch-figures`, `make signoff`, `make channel`, `make plots`,
`make zq-sweep`, `make lane-cost`, `make worst-patterns` (the model's worst patterns through the transistor lane: docs/worst-patterns.md), `make wire-loads`, `make flow`, `make layout-png`). CI (`.ci/run`)
installs what is missing, rebuilds the channel from its generator, runs `make test`, then
`signoff run` on every configuration in signoff/, and prints signoff/pending.

CI's cost (docs/notes/ci-time.md): the CI run of 41a9de3 above took 82 minutes on 8 cores, beside a
release run for its first hour, and about 26,900 CPU s by the benches' own counts (1811b5e's 69
minutes and about 26,100 on an otherwise idle machine), past the specification's aim of 30 and the
project's aim of 45 for 8 cores, within CI's limit of 120 on 8 cores but not on 2. For 41a9de3:
`make test` about 3 minutes, the spec check 3,510 s and the fault check 1,140 s. The flow bench
sets the spec check's length (3,067 s and 12,252 CPU s beside the release run's own flow); the
simulations run at a lower scheduling priority (nice 10, signoff/vepod.toml) beside it. Each
bench's CPU seconds: flow 12,252; lanes 1,347 / 1,360 / 1,384 at tt / ss / ff (each with its
blocks' work); blocks 753 / 751 / 755 (each task's share printed as blocks_task_*_cpu_s: the slice
check 22 to 25 of them, the model's worst case, budget and timing margin about 8 more than before);
mismatch 758 / 743 / 764; the logic about 180; the faults' reruns about 5,800. The
blocks bench's decks now end where the bench stops reading and its trip search takes fewer trials: 474 CPU s at tt side by side where it
took 542, no printed figure moved at any corner (docs/notes/blocks-cost.md, second round), short of
the 400 aimed at. On 2 cores CI cannot finish within 120 minutes, and the layout fault, a second run
of the flow, is planted at a release only (`release = true`): both on signoff/pending (ci_time,
fault_layout_timeout) with what would move them. The lane deck costs 2.34 to 2.50 CPU s a compared
bit in this run beside the flow (2.11 to 2.17 in the run of 45fa65a; 1.5 aimed at,
docs/notes/lane-cost.md); `make lane-cost` measures it at tt.

## Tools

- `signoff` (the machine's sign-off command; `signoff help`): it judges what the project builds
  against the specification's rows in signoff/vepod.limits.toml, an exact copy of the locked file.
  The project writes no runner, parser or judge for what it checks. Its last line is the verdict;
  only `SIGNOFF PASS` is signed off.
- The kit's stock OpenROAD flow scripts for asap7 ($FLOW_HOME, which the machine sets) with the
  machine's OpenROAD, Yosys (read_slang built in) and KLayout: the logic's flow bench
  (benches/flow), and KLayout's Python module ($PYTHON_EXE) for the layout's picture.
- ngspice 45 with the kit's BSIM-CMG OSDI model; Icarus Verilog (the RTL's stimulus run and the
  logic's reset test); Verilator with g++ and make (lint, and the logic's cocotb benches through
  cocotb 2's runner); Python 3.11 or later with numpy, scipy, scikit-rf (the model's channel
  networks), matplotlib, pytest and cocotb, from PyPI.

## Where things are

| path | what |
|---|---|
| circuits/tx, circuits/rx, circuits/zq | the blocks, one SPICE subcircuit a file, each with its topology, the reason for each size and its bench's figures in its header (docs/circuit-conventions.md says how they are written) |
| rtl/ | vepod_ctrl and its modules, synthesisable SystemVerilog, one module a file; docs/regs.md is the register map |
| benches/ | one bench a block and analysis (run by hand: `python3 scripts/runspice.py benches/X.sp --corner tt`) |
| benches/blocks | the blocks command bench: each block alone at the corner, the model, the logic's loops on it, the legs and ZQ block at the codes found |
| benches/lane | the lane command bench (lane.py: all of blocks, then the transistor lane), its settings (lane.toml, clocks.toml) and the RTL stimulus bench |
| flow/ | the logic's layout inputs for the stock OpenROAD flow: config.mk, vepod_ctrl.sdc (clocks, 5 % derate, the ports' budgets) and post_cts.tcl (the SDC again once the clock trees are built, and the flow's repair; nothing balances the two trees by hand) |
| benches/flow | the flow command bench (flow.py: the flow, the router's count, the final layout timed one Liberty corner at a time by timing.tcl) |
| benches/logic | the logic's cocotb bench around the model (cases, harness, the Icarus reset test) and its command bench logic.py |
| benches/mismatch | the mismatch command bench (seeded delvtrand on the CTLE, the slicers and the vref DAC; the logic's training on the model; trip points on transistors) and the block figures its model is built from (generated by `make mismatch-figures`) |
| scripts/ | hand tools: runspice.py (one deck at a corner), the plots, the ZQ sweep, wire_loads.py (`make wire-loads`), far_pad_check.py (the model's far pad against the mismatch bench's transistor far pad: the note "Model: the far pad's channel, the tx's edges and the start") |
| benches/parts | bench parts, not IP: channel (generated by vepod/channel.py), pkg_supply, bench_drv, ser_clocks, zq_res |
| benches/behavioural | the behavioural stand-ins the lane was first closed on (signoff never runs them) |
| vepod/ | Python: the channel's RLGC law and ladder, PWL sources, the PRBS7 reference, the measurement code (eye, bits, edges, energy, rails, waveform files), the decks' runner for command benches (bench.py), and the model (vepod/model: figures, channel, driver, ctle, receiver, supply, link, pda, lane, loop) |
| tests/ | pytest cases; tests/cases holds the inputs the project wrote (tests/cases/model/figures_tt.json is generated by `make figures`); tests/faults the planted faults |
| docs/notes | one note a design failure or trap, with its cause and fix |
| docs/blocks.md | the blocks and ports as built (the specification's page, with this design's changes) |
| signoff/ | vepod.toml (cells, benches, faults), vepod.limits.toml (locked copy), pending |

## How the codes are found

In each sign-off run, at each corner, the blocks bench (and the lane bench, which does all of it
again before its deck) simulates every block alone, builds the model from those figures, and runs
vepod_ctrl under cocotb and Verilator around that model from reset to done. The lane runs on bit
0's codes (bit 0 is the lane's bit: its slicers carry the transistor slicer's own offsets, the
other seven bits offsets drawn with a fixed seed).

- ZQ (zq_cal): an up/down tracking loop from mid-code on the ZQ comparator, a settle time after
  each step, done at the first reversal. The pull-up code is the one at which a replica leg is at
  or below the board's 240 ohm next to one above; the pull-down code the one at which the
  pull-down replica is at or below the calibrated pull-up replica. The ODT takes the pull-up code.
  Each phase has a time-out; with the board resistor open the pull-up phase ends on it.
- Training (vref_train, one engine for the byte: the 8 bits sweep in step under one sequencer, each
  on its own checker, trackers and bisections, one copy of the search logic serving them in turn;
  a bit whose sweep has ended waits for the others): the checker locks on the received stream, at
  vref 70, 30 or 110 with strobe 16, 24, 8 or 0 (twelve tries, so that a receive path offset by about
  150 mV at the pad locks), and the strobe is centred coarsely; a coarse vref scan (codes 0, 4, ..,
  124 of the 7-bit DAC's DDR5 range, trims at 0) gives each slicer's window and V*; both vref probes
  start at V*, where each slicer's 7-bit trim (-64..+63, about +-120 mV at tt) is swept upward
  over its whole range, which holds both its edges; each edge is verified by bisection with long
  trials, and a probe moves outward, 2 codes a move for its first four moves and 4 after them
  (twelve moves at most; a move that cannot be made fails the bit with its reason), only while a
  verified edge lies at the end of the trims' range, the lower probe taking the upper one's code
  when its sweeps there hold the lower edges, and an upper probe that never moved taking a moved
  lower probe's code when its upper edges, verified again there, lie inside the range; vref is
  set to the probes' midpoint and each trim midway between its two edges; then the strobe code is
  set to the middle of its error-free run (docs/notes/logic-trim7-search.md). So both edges of
  each slicer are measured with its own trim at one vref code, at the slicer's input, where the
  slicer's offset after training is defined.
- Boost: not trained; the register's reset value 3, the code whose boost at 6.4 GHz is nearest the
  channel's 7.26 dB loss pad to pad.

## Clocking and timing of the lane bench

The serialiser's phases come from the bench (benches/parts/ser_clocks.sp, pulses with 12 ps edges
behind 75 ohm): c2 rises 110 ps after c1 and c3 70 ps after c2, and the RTL's bytes change 470 ps
after a c1 rise, the middles of the windows that benches/ser8_skew.sp and benches/ser8_window.sp
measured at tt (docs/notes/ser-clock-phases.md). The seven neighbours are launched on DQ's edge grid
at the tx pad (22.6 ps after the data grid, measured in the lane at tt), so that they switch with
it, in the pattern that the model finds worst for the run's stream at that corner (their own PRBS7
phases, DQ's own bits, or DQ's bits inverted: the one that sets the model's bounce budget's timing
term; printed as neighbour_pattern; the note "Lane: the ordinary PRBS7 lane at tt with each of
the neighbours' patterns" has all three at tt). DQS_t and DQS_c, a 6.4 GHz complementary pair from
two 40 ohm bench drivers over copies of the same channel, are launched 16.5 ps after that grid,
both held at the termination's level until their first edge (docs/notes/lane-dqs-dc-start.md);
where the slicers sample is set by the strobe code that the logic trains at each corner.
Decisions are read half a clock period after each slicer's clock edge, and the even and odd
decisions are interleaved by their edges' times.

The gearboxes (rtl/gear16to8.sv) take each word into the serialiser clock's domain on the clk2x_i
edge half a word clock after word_q changes, with the reset's release through a synchroniser of
their own: no extra latency for any word, and the first word after reset (word_q's reset zeros,
as prbs7 registers its output) is the one left out, so the RTL's bytes to ser8 are those of the
gearbox before, byte for byte (benches/lane/stim_tb.sv in Icarus, 60 words at leads of 0, 3 and 7
cycles, by hand on 2026-12-20 at 21:43 UTC, against commit 380c70e's gearbox). The lane deck
therefore sees the same stimulus; the lane was measured again on it in the CI run of 16e767b ("Results": the same eyes at tt and ff, its
same codes there, and the ss lane on the codes that the byte's engine found).

## Faults

The specification's four planted faults are built, each a patch in tests/faults that the
sign-off's fault check applies to a copy of the project (its first lines say that it is a
deliberate test bug), with the row that must catch it:

| patch | the slip | caught by |
|---|---|---|
| logic_boost_no_reset | the CTLE boost register left out of the logic's reset branch | logic_reset (the Icarus reset test) |
| rx_dq_odt_pasted_twice | the DQ termination's four leg lines pasted twice in rx's netlist (30 ohm, not 60): the blocks and so the model see the legs alone, only the lane sees the slip | model_eye_height (the lane's eye against the model's) |
| ctle_boost_decode_inverter | the CTLE's largest degeneration switch driven by the boost decode's NAND instead of its AND | ctle_boost_lowest (the blocks bench's CTLE AC deck) |
| flow_router_one_pass | in the layout's inputs: a setting for a quick look at the detailed router's violations (DETAILED_ROUTE_END_ITERATION = 1: the router stops after its passes 0 and 1) left in flow/config.mk, so the final layout keeps those passes' violations | flow_violations (the flow bench's router count); planted at a release only |

Hand runs of the circuit faults, with their figures: docs/notes/faults-circuit.md. The release run's fault check (all four at once, 3 of the 12 slots
each, 3607 s) caught three: model_eye_height 43.7 to 54.2 % under the DQ termination pasted twice
(2427 s), ctle_boost_lowest 6.60 to 7.03 dB under the decode slip (922 s), logic_reset 2 bits
under the boost register out of reset (199 s). The layout fault was not judged: its rerun of the
flow (its router stopped after pass 1 with 1,282 violations) was still in the flow's final step
when signoff's 60-minute time-out for a fault's run stopped it, an error and no catch. Since then
signoff/vepod.toml doubles every time-out (patience = 2), which no release run has tried yet. The release run's last line:
`SIGNOFF FAIL vepod (not signed off): 1 passed; failed: spec, faults; not applicable: logic,
liberty, arcs, reference, rebuilt, goals`.

## Not built yet

Every block, parent, row and fault of the specification is built; dq_slice, the parent that joins
tx and rx on one pad, is circuits/dq_slice/dq_slice.sp, checked by the blocks bench in each
of its three modes at the codes found (benches/dq_slice_modes.sp; the note "The slice: tx and rx
on one pad, and rx's termination enable"). The lane still joins one instance's tx
to another's rx through the channel, not two slices. The receive deserialiser is not one of the specification's blocks (docs/blocks.md says why): the
logic takes the received 16-bit words as inputs, and the lane compares the slicers' decisions in
its bench, so none is built and none is on the pending list. The driver's own ODT mode (its odt port: four pull-up
legs held on, 60 ohm) is built and measured on its benches (docs/notes/driver-odt-mode.md), but no
parent uses it yet: tx ties odt to vss, and the receiver terminates with its own four legs.
