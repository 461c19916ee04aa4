# Vepod: a 12.8 Gb/s POD DQ slice on ASAP7

Vepod is the DQ slice of a DRAM interface: one DDR-style pseudo-open-drain (POD) data bit at
12.8 Gb/s, with ZQ calibration and reference-voltage training, on the ASAP7 predictive FinFET
models, at VDDQ 0.7 V +-5 % from 0 to 95 C. The transmit half is an RTL 16:8 gearbox into a
transistor 8:1 serialiser ending in a half-rate 2:1 mux, and a driver of 240 ohm legs (six to
VDDQ, six to VSSQ: 40 ohm). The receive half, at the far end of a 50 mm 40 ohm trace between two
packages, has 60 ohm ODT to VDDQ, a resistor-string Vref DAC, a source-degenerated CTLE and two
StrongARM slicers clocked by the two edges of a delayed strobe, DQS_t against DQS_c. The logic
(SystemVerilog, 800 MHz word clock) calibrates the legs against a board 240 ohm through a replica
and a slicer as comparator, whose own offset trim it first finds with both comparator inputs on
VDDQ/2, and trains every slicer of the byte; a peak-distortion model, built
at each corner from that corner's block simulations, is what the logic trains on, and the
transistor lane then runs on the codes it found. Both ends of the lane are a whole slice
(dq_slice: tx and rx on one pad): the controller's writes with its receive half idle on its pad,
the DRAM's reads with its transmit half off on its pad, their modes set by the logic's MODE
register, which never drives and terminates a pad at once.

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
                      the controller's dq_slice (write): its rx idle on the same pad, terminations off  |
                                         package + 50 mm 40 ohm trace (RLGC ladder) + package, 200 fF pads
 7 neighbour bench drivers ===== shared package supply RLC (TX VSSQ/VDDQ, RX VDDQ/VSSQ) =====      |
                                                                                                     v
   the DRAM's dq_slice (read): its tx off (12 legs) on the same pad ---------------------------- far pad
   RX VDDQ -> 4 PU legs (ODT, 60 ohm) ---------------------------------------------------------- far pad
   vref_dac (R string on RX VDDQ, split decap) --vref--+--> ctle (pad vs vref, boost b1:b0) --+--> slicer even (trim) -> q_e
                                                                                             +--> slicer odd  (trim) -> q_o
 DQS_t, DQS_c bench drivers (40 ohm) -> packages + matched traces -> 4 ODT legs each (odtn) -> dqs_rx (t vs c)
                                                                      -> dly_line (s4:s0) -> clk_e / clk_o
 bias (constant-gm, start-up) -> vbn to dqs_rx
 ZQ: replica PU leg vs board 240 ohm, replica PD leg vs replica PU leg, zq_div (VDDQ/2), zq_sel
     (az: VDDQ/2 on both inputs), slicer as comparator on the word clock, its trim t6:t0 from the
     logic -> zq_cal (logic: the comparator's trim on mid, then u, then w)
 vepod_ctrl: seq (power-up, ZQ, training, mission; time-outs, status), regs, slice_mode (oe, odtn),
     prbs7 + checker a bit, zq_cal, vref_train (one engine for the byte's 8 bits x 2 slicers),
     gear16to8 a bit
```

## Results

The last CI run on the design before the change below is **CI 18e6917**: `.ci/run` on a clean clone of commit 18e6917
(ZQ calibration with the comparator's own trim found first, both its inputs on mid; the ZQ
mismatch bench and its rows), 2026-12-23, started 01:59:03 UTC, on 8 cores with an empty HOME,
nothing beside it (tools, `make deps`, the channel's generator, `make test`: 1006 passed; then
`signoff run signoff/vepod.toml -j 12`): exit 0 in 3,745 s (62 minutes), its spec check 35 of 36
items in 2,416 s with logic_failures open (the offset case, 1 of 14), its fault check 3 of 3 items
passed in 1,128 s (the boost register out of reset caught by logic_reset, 2 bits; the
boost-decode slip by ctle_boost_lowest, 6.70 to 7.16 dB; the DQ termination pasted twice by
model_eye_height, 41.7 to 44.6 %; the layout fault is planted at a release only). Its last line:
`SIGNOFF OPEN vepod (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs,
reference, rebuilt, goals`. Its ZQ mismatch bench printed every figure of the by-hand runs of
the same code (2026-12-23 01:19 to 01:24 UTC) but the CPU times. The block rows (the legs, the CTLE, the strobe) equal CI 8addf5b's to every digit shown;
the lane's codes moved with the training's trials, which now start 35 word clocks later (ZQ's
trim search), and its eyes with them. CI d5d8e0a (the review's mends on the same design: one
shunt-retry helper, one figure printer; 2026-12-23, started 03:13:25 UTC, 8 cores, empty HOME,
nothing beside it; `make test` 1013 passed) ended the same way, exit 0 in 4,282 s, spec check 35
of 36 in 2,672 s, fault check 3 of 3 in 1,387 s, `SIGNOFF OPEN`; every figure of this table that
was compared (the lanes' errors, eyes, model error, energy and centres, the blocks' legs, margin,
training time and worst case, the mismatch residuals, the ZQ mismatch bench's every line but its
CPU times, the flow's slacks, the logic's cases) equals CI 18e6917's.

Since CI 18e6917 the training takes each trim as its two edges' midpoint through the trim's trip
curve, and a strobe whose window's middle is a half code as its lower neighbour when the trims'
edges were verified there (the note [Logic: the offset case's trims a code and a fifth from the
model's centre](docs/notes/logic-offset-trim-centre.md)). That moved bit 0's strobe down one code
at every corner, and the lane's figures with it. **The table's rows below are from runs by hand
of these sources** (2026-12-23, 07:24 to 08:06 UTC; each named in the datasheet's "Runs named
below"): the lane (LANE4: `benches/lane/lane.py --corner C`, the three corners side by side),
the blocks bench (BLK4: `benches/blocks/blocks.py --corner C`), the mismatch bench (MM11), the
logic bench (LOG11: 14 cases, 0 failures) and the flow (FLOW3); the ZQ mismatch bench's rows are
CI 18e6917's (the logic up to ZQ's end is unchanged; not run again). The blocks bench's block
rows (the legs, the CTLE, the strobe) equal CI 18e6917's to every digit shown. The clean-clone CI
run of commit 4ba863a (these sources; 2026-12-23, started 08:11:56 UTC, 8 cores, empty HOME,
nothing beside it; `make test` 1031 passed) passed its spec check, 36 of 36 items in 2,215 s,
every figure of the lane, blocks, mismatch, logic and flow benches equal to those runs' (the
CPU times aside), and failed its fault check, 2 of 3 in 934 s: in the planted DQ termination's
run the lane at ff found no clean operating point on any of its six shunts, so that fault gave
no value at ff (its lanes at tt and ss gave 41.7 and 44.6 %), and `SIGNOFF FAIL`, exit 1 in
3,351 s. The lane's list of shunts now holds nine (the note [Lane: the operating point's
singular matrix with the slicer's 7-bit trim](docs/notes/lane-op-singular.md), "Again: the
planted DQ termination at ff").
"Transistors" is the transistor schematic (no layout extracted; no analog layout
exists on ASAP7 here); "model" is the peak-distortion model built in the same run from that
corner's block simulations; "RTL on the model" is vepod_ctrl under cocotb and Verilator closing
its loops around that model; "the logic's layout" is vepod_ctrl routed by the kit's stock OpenROAD
flow and timed on its extracted parasitics. Bold: the corner at which the specification sets the
row.

| figure (row of the specification) | limit | from | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors (prbs_errors_tt at tt; prbs_errors at every corner) | 0 | transistors | **0** | 0 | 0 |
| bits compared after a 16-bit preamble (prbs_bits_tt, prbs_bits) | at least 254 | transistors | **256** | 256 | 256 |
| bit rate, from the simulated 6.4 GHz clock (prbs_rate) | at least 12.8 Gb/s | transistors | 12.8 | 12.8 | 12.8 |
| neighbours switching in the compared window (prbs_aggressors) | at least 7 | transistors | 7 | 7 | 7 |
| the neighbours' pattern the lane ran, aligned with DQ at the pads: the model's worst for its stream at that corner (printed, not judged) | | model | their own phases | their own phases | their own phases |
| CTLE-output eye height (ctle_eye_height, set at ss) | at least 70 mV | transistors | 204.6 mV | **148.4 mV** | 212.1 mV |
| CTLE-output eye width (ctle_eye_width, set at ss) | at least 0.40 UI | transistors | 0.89 UI | **0.79 UI** | 0.88 UI |
| the model's same-bits eye (its neighbours on the same pattern) | | model | 212.3 mV, 0.89 UI | 150.8 mV, 0.79 UI | 222.5 mV, 0.89 UI |
| model eye height against the lane's (model_eye_height) | at most 20 % | model against transistors | 3.8 % | 1.6 % | 4.9 % |
| model eye width against the lane's (model_eye_width) | at most 20 % | model against transistors | 0.0 % | 0.2 % | 1.4 % |
| energy per bit, both slices with driver and terminations (energy_per_bit, set at tt) | at most 1.5 pJ/bit | transistors | **0.70** | 0.60 | 0.81 |
| driver pull-down, six legs, pad at VDDQ/2, at the code found (driver_pulldown) | 36 to 44 ohm | transistors | 38.96 | 39.30 | 39.51 |
| driver pull-up, the same (driver_pullup) | 36 to 44 ohm | transistors | 40.01 | 39.92 | 39.67 |
| ODT, four pull-up legs at the pull-up code found (odt) | 54 to 66 ohm | transistors | 60.02 | 59.88 | 59.50 |
| the same three with the ZQ comparator's mismatch, every sample of 12 and the mismatch-free circuit: pull-down / pull-up / ODT (zq_mismatch_pulldown, _pullup, _odt; signoff/vepod.toml) | 36 to 44 / 36 to 44 / 54 to 66 ohm | the logic around the transistor ZQ block (zq_mismatch bench) | 38.96 / 40.01 / 60.02 on all 13 | 39.30 / 39.92 / 59.88 on all 13 | 37.98 to 39.51 / 39.67 / 59.50 |
| ZQ calibrations ended on a time-out, of those 13 (zq_mismatch_calibrations); samples (zq_mismatch_samples) | 0; at least 12 | the same | 0; 12 | 0; 12 | 0; 12 |
| dq_slice's pad at VDDQ/2 at the codes found: write pull-down / write pull-up / read (ODT) (ohm); idle leakage (printed, not judged) | | transistors | 38.96 / 40.02 / 60.03; 0.37 uA | 39.31 / 39.91 / 59.87; 4.44 uA | 39.51 / 39.68 / 59.51; 1.06 uA |
| CTLE boost at 6.4 GHz, code 0 (ctle_boost_lowest) | at most 1 dB | transistors | 0.60 | 0.78 | 0.39 |
| CTLE boost at 6.4 GHz, code 3 (ctle_boost_highest) | at least 5 dB | transistors | 7.27 | 6.82 | 6.85 |
| CTLE DC gain, each code (ctle_dc_gain) | at least -6 dB | transistors | -4.28 to -4.22 | -4.79 to -4.74 | -3.96 to -3.90 |
| strobe delay range, DQS pair at dqs_rx to the even slicer's clock pin (strobe_range) | at least 78 ps | transistors | 101.4 | 113.8 | 97.1 |
| largest strobe step (strobe_step) | at most 5 ps | transistors | 3.65 | 4.16 | 3.54 |
| smallest strobe step (strobe_monotonic) | at least 0 ps | transistors | 2.74 | 2.57 | 2.48 |
| slicer offset after training: each slicer's trip point less the centre of the eye it sees, at its own input, the largest over both slicers and 20 samples (slicer_offset) | at most 12 mV | transistors, training on each sample's model (mismatch bench) | 11.42 mV | 7.92 mV | 9.73 mV |
| slicers within 12 mV after training, of 40; the residual's mean and sigma; the same residual referred to the pad (largest) | | transistors | 40; -5.1, 3.1 mV; 19.8 mV | 40; -2.7, 2.4 mV; 14.7 mV | 40; -4.6, 2.2 mV; 16.3 mV |
| mismatch samples, seeds 1 to 20 (slicer_offset_samples) | at least 20 | transistors | 20 | 20 | 20 |
| offset before training (trim 0): at the slicer's input, sigma / largest; referred to the pad | | transistors | 20.3 / 47.5 mV; 48.4 / 86.4 mV | 20.9 / 50.5; 48.3 / 94.0 | 19.9 / 45.0; 49.0 / 90.2 |
| timing margin at 1e-12, 0.01 UI rms jitter, 1 mV rms noise, about each slicer's own sampling instant (timing_margin, stretch) | at least 0.25 UI | model, an estimate | 0.45 | **0.30** | 0.46 |
| Vref training of all 8 bits, reset to done (vref_training_time, stretch) | at most 2 us | RTL on the model | 2.81 (missed) | 2.24 (missed) | 2.12 (missed) |
| the logic bench's failed cases (logic_failures) | 0 | RTL on the tt model | 0 of 14 | | |
| the logic bench's cases (logic_cases) | at least 4 | RTL on the tt model | 14 | | |
| the known answers: bits not as recorded, phase-free oracle / the model as it is (of 8 a corner) | | RTL on the committed block figures' models | 0 / 0 | 0 / 0 | 0 / 0 |
| output bits unknown after reset, Icarus (logic_reset) | 0 | RTL | 0 | | |
| each slicer's sampling margin, even and odd: lowest '1' above, highest '0' below its threshold (printed, not judged) | | transistors (model) | 107.2, 96.8; 107.8, 96.7 mV (109.1, 103.3; 109.2, 103.1) | 78.3, 70.1; 78.3, 70.0 (76.3, 70.0; 75.4, 69.5) | 112.1, 98.9; 112.3, 99.3 (113.2, 109.1; 114.3, 109.4) |
| each slicer's threshold less its eye's centre at the sampling instant, even, odd (printed; aim within 3 mV) | | transistors (model) | -5.2, -5.5 mV (-2.9, -3.0) | -4.1, -4.1 (-3.1, -2.9) | -6.6, -6.5 (-2.0, -2.4) |
| word clock period as timed on the final layout, the clock on port clk_i (flow_period) | at most 1.25 ns | the logic's layout | 1.25 | | |
| violations left by the detailed router (flow_violations) | 0 | the logic's layout | 0 | | |
| worst setup slack, slow Liberty (SS 0.63 V 100 C), 5 % derate (flow_setup_slow) | at least 0 | the logic's layout, extracted | +42.6 ps | | |
| worst hold slack, slow Liberty (flow_hold_slow) | at least 0 | the logic's layout, extracted | +42.8 ps | | |
| worst setup slack, fast Liberty (FF 0.77 V 0 C) (flow_setup_fast) | at least 0 | the logic's layout, extracted | +232.9 ps | | |
| worst hold slack, fast Liberty (flow_hold_fast) | at least 0 | the logic's layout, extracted | +19.6 ps | | |

### What is missed

Every row of the specification is built. What is missed, each on [signoff/pending](signoff/pending)
with its best figure:

- **vref_training_time** (a stretch row): 2.81 / 2.24 / 2.12 us against 2 us, reset to done on
  the committed figures (the known answers by hand, 2026-12-23 01:30 UTC; ZQ's trim search before
  the phases adds 35 word clocks; 2.77 / 2.18 / 2.07 before it; 2.10 / 2.21 / 2.09 before the
  model's pads carried the slices' shunts: at tt three bits' lower trim edge, verified at -64,
  then moved, and the training took 533 word clocks more). The search of the
  7-bit trim sweeps every second trim code and verifies each edge by bisection; one copy of the
  search logic serves the 8 bits in turn. Sweeping every fourth code met the row in the CI run of
  93688e9 (1.78 to 1.89 us, every code trained as before) but its mismatch bench stopped at tt,
  the mismatch-free circuit's bit 5 trained a code apart in two of its runs: taken out. Notes:
  [Logic: the search of the 7-bit trim, both edges of each slicer at one vref
  code](docs/notes/logic-trim7-search.md), [One training engine for the
  byte](docs/notes/logic-byte-engine.md).
- **worst_case_bound** (the model's worst case, checked on the transistors the field's way:
  make worst-patterns, 2026-12-22 09:59 to 10:28 UTC, transistor schematic, each pattern now in a
  run of its own from its held initial bit, as the model's worst case assumes): missed at tt (the
  transistors open the model's patterns 29.6 / 93.8 / 183.3 mV at boost 0 / 1 / 3 against its
  37.2 / 94.1 / 188.7), not refuted at ss (136.6 against 134.4; a one-sided check), not judged at
  ff (that run found no clean operating point). The model's same-bits eye lies 3.6 % above the
  lane's at tt in that run's code (4.0 % in CI 18e6917, 3.8 % in LANE4), and its worst case with it. Three attempts are recorded. Notes: [Model: the
  boost's two sides](docs/notes/model-ctle-boost-sides.md) and the two before it, [Model: the
  slices' pad capacitance at both ends of the lane](docs/notes/model-pad-capacitance.md).
- **ci_time**: CI 18e6917 took 3,745 s (62 minutes) on 8 cores with nothing beside it, past the
  45 aimed at, and CI's CPU seconds are past the 14,000 that 2 cores could carry in 120 minutes
  (the flow alone 6,640; the ZQ mismatch bench 2,138 over its three corners, new in this run; the
  lane decks with a slice at each end some 570 CPU s more than one instance's tx to another's rx;
  CI 8addf5b took 3,115 s). Note: [CI's time](docs/notes/ci-time.md).
- **fault_layout_timeout**: the layout fault is planted at a release only, and no release run has
  judged it (the one of 2026-12-20 stopped its flow at a fault's time-out).

- **centre_aim** (not a row, an aim): each slicer's threshold within 3 mV of its eye's centre on
  the transistors and on the model. With a dq_slice at each end of the lane the transistors'
  thresholds sit 4.1 to 6.6 mV below the centre of the lane's eye (-5.2 / -5.5 at tt, -4.1 / -4.1
  at ss, -6.6 / -6.5 at ff, LANE4), the model's 2.0 to 3.1 mV. The training's trials see a quiet byte
  (the loop model has ideal rails and no neighbours), while the lane's eye is taken with the
  neighbours switching. Notes: [Training in the figure's domain](docs/notes/slicer-wide-trim.md),
  [Model: the boost's two sides](docs/notes/model-ctle-boost-sides.md), [Lane: a whole dq_slice
  at each end](docs/notes/lane-slice-both-ends.md).

### Codes, and more from the same runs

The codes that the logic found on each corner's model (bit 0, the lane's; BLK4 and LANE4), and the ZQ codes
checked on the transistor zq block (the comparator at the code found and one step beyond, at the
comparator's trim found; with both inputs on mid at that trim and the one above it; the model's
comparator beside it):

| corner | ZQ trim; u, w | boost | vref | trims even, odd | strobe | comparator at u / u-1, at w / w-1, on mid at trim / trim+1: transistors (model) |
|---|---|---|---|---|---|---|
| tt | -1; 15, 16 | 3 | 78 | -7, -7 | 19 | 1 / 0, 0 / 1, 1 / 0 (1 / 0, 0 / 1, 1 / 0) |
| ss | -1; 24, 25 | 3 | 84 | -2, -2 | 18 | 1 / 0, 0 / 1, 1 / 0 (1 / 0, 0 / 1, 1 / 0) |
| ff | -1; 9, 9 | 3 | 76 | -6, -6 | 10 | 1 / 0, 0 / 1, 1 / 0 (1 / 0, 0 / 1, 1 / 0) |

At tt the zq pad stands 23 uV below mid at u = 15, inside one trim step (0.93 mV): at the trim
found, whose trip point lies half a step below 0, the comparator reads 1 there, so the loop keeps
15 (six legs 40.01 ohm); at trim 0 it read 0 and the loop kept 16 (38.75 ohm; benches/zq_cmp.sp by
hand, the note "ZQ selector: the auto-zero setting, and two gates on every path").

| figure | tt | ss | ff |
|---|---|---|---|
| energy parts: the controller's slice from vdd / from vddq (its tx, and its idle receive half) / DQ termination / strobe termination / the DRAM slice's core (pJ/bit) | 0.063 / 0.036 / 0.174 / 0.372 / 0.052 | 0.049 / 0.028 / 0.148 / 0.337 / 0.041 | 0.086 / 0.044 / 0.197 / 0.411 / 0.074 |
| bounce, lane (model), on the pattern run: tx VSSQ, tx VDDQ, rx VDDQ (mV) | 95.8 (89.6), 90.5 (85.0), 21.1 (20.3) | 91.6 (86.0), 84.9 (80.0), 20.1 (19.4) | 101.4 (94.2), 100.5 (92.3), 22.5 (21.3) |
| vref peak-to-peak, lane (model) (mV) | 42.1 (40.2) | 39.5 (38.0) | 45.0 (42.5) |
| even/odd skew in the lane (ps) | +0.28 | +0.23 | +0.31 |
| the pads, at 6.4 GHz (the blocks bench's pad task): the DRAM slice reading; the controller's receive half idle beside its driver (fF) | 303.5; 127.3 | 302.3; 129.1 | 311.0; 126.9 |
| the same fitted over 1 to 6.4 GHz as c_a beside c_b behind r_b (the model's pads): far; near | 41.4 fF, 271.1 fF behind 16.9 ohm; 0, 131.4 fF behind 33.4 ohm | 35.1, 277.5 behind 17.6; 0, 133.9 behind 35.3 | 46.6, 271.3 behind 14.6; 0, 129.9 behind 29.3 |
| the model's worst-case eye (every pattern, ideal rails: the double-edge worst case, searched one bit at a time until its best phase is searched) | 189.0 mV, 0.89 UI | 134.2 mV, 0.80 UI | 196.5 mV, 0.90 UI |
| the same less its bounce budget (each term the worst over the neighbours' patterns and skews) | 98.1 mV, 0.76 UI | 58.9 mV, 0.64 UI | 99.8 mV, 0.78 UI |
| the budget: dv1, dv0 (mV), dt (ps), and the neighbours' pattern and skew (UI) that set each | 45.9 inverted -0.5, 45.1 in phase +0.5, 10.2 in phase +0.75 | 37.7 in phase +0.5, 37.7 in phase +0.5, 12.6 in phase +0.75 | 47.5 inverted -0.5, 49.2 inverted -0.5, 9.4 their own phases 0 |
| the timing margin's terms: the bathtub's width at 1e-12, less dt, even/odd skew, half the strobe step, the sampling instants' offset counted twice (UI) | 0.642 - 0.130 - 0.003 - 0.023 - 0.037 | 0.563 - 0.161 - 0.011 - 0.027 - 0.068 | 0.663 - 0.121 - 0.005 - 0.023 - 0.054 |
| lane deck: CPU s a compared bit (a simulated bit), 256 compared of 344, 3 ps trapezoidal step; the shunt its operating point ran on (probes) | 2.84 (2.11); 10 Gohm (1) | 2.67 (1.99); 10 Gohm (1) | 3.11 (2.31); 10 Gohm (1) |

The lane's transient ran on its 3 ps trapezoidal step at every corner (lane_step_fell_back 0).
Its operating point's shunt is the first of nine whose probe ran clean (the note "Lane: the
operating point's singular matrix with the slicer's 7-bit trim"): in LANE4 the first ran clean at every corner (in CI
18e6917, on the strobe a code higher, at ss the first two probes and at ff the first printed a
singular-matrix line). The model's worst
patterns through the transistor lane (`make worst-patterns`, docs/worst-patterns.md, 2026-12-22
from 09:59 to 10:28 UTC on commit 8f43583, a dq_slice at each end, each pattern in a run of its
own from its held initial bit, the neighbours held high): missed at tt (29.6 / 93.8 / 183.3 mV
against the model's 37.2 / 94.1 / 188.7 at boost 0 / 1 / 3), not refuted at ss (136.6 against
134.4), ff without an operating point (pending, worst_case_bound).

The eye at the CTLE output at tt (`lane.py --reuse --plot` on a copy of LANE4's lane folder at
tt, which measured it again to the same 204.602 mV and 0.885 UI), the model's bathtub at ss and
bit 0's training trace at ss (`scripts/plot_bathtub.py` and `scripts/plot_training.py` on BLK4's
blocks bench at ss: its figures.json and loops.json), and the offsets before and after training
at tt at each slicer's input (`scripts/plot_mismatch.py` on MM11's mismatch.json at tt); each
drawn from the run folders of those runs by hand:

![CTLE-output eye, transistor lane, tt, LANE4](docs/img/eye_ctle_tt.png)
![bathtub, model, ss, BLK4](docs/img/bathtub_ss.png)
![training trace, model, ss, BLK4](docs/img/training_ss.png)
![slicer offsets, tt, MM11](docs/img/mismatch_tt.png)

Wire loads doubled (`make wire-loads`, a recorded run outside CI, of commit 9c4b939, 2026-12-19:
[docs/wire-loads.md](docs/wire-loads.md)) predates the 7-bit trim and the search of today, and was
not run again.

### The logic's layout

vepod_ctrl through the kit's stock OpenROAD flow scripts for asap7 (flow/config.mk: synthesis at
the slow Liberty, placement, clock trees, repair and routing at the slow and fast Liberty at once;
flow/vepod_ctrl.sdc: the 800 MHz word clock and the 1.6 GHz serialiser clock, 5 % derate early and
late, the ports' budgets, the gearboxes' crossing as half a word clock of setup and of hold;
flow/post_cts.tcl: the SDC again once the trees are built, and the flow's repair; the stock clock
tree step builds both trees, and nothing balances them by hand), then the final layout timed by the
flow bench (benches/flow) on its OpenRCX parasitics one Liberty corner at a time, the project's SDC
read again with the tree built. The flow's `make lvs` is not run: it fails as installed on this
machine. In FLOW3 (the flow bench by hand, `benches/flow/flow.py`, 2026-12-23 07:35 to 08:06 UTC,
on the logic with the trims through the trim's curve and the strobe's tie): 29,298 cells, 4,355
flip-flops and 4,060 um^2 at synthesis; 33,800 cells with a signal pin in a core of 11,559.3 um^2
on the final layout; 0 violations left by the router; no register clock pin unclocked and no
endpoint unconstrained at either corner; setup +42.6 ps (slow) and +232.9 ps (fast), hold +42.8 ps
(slow) and +19.6 ps (fast). The flow took 1,779 s and 7,650 CPU s. In CI 18e6917 (the logic with
ZQ's trim search, before them): 27,914 cells, 4,305 flip-flops and 3,910 um^2 at synthesis; setup
+30.2 / +217.3 ps, hold +42.4 / +18.2 ps; 1,643 s and 6,640 CPU s (CI 6e2141c, before the search:
27,712 cells and 4,290 flip-flops at synthesis, setup +40.4 / +239.0 ps, hold +41.5 / +19.3 ps,
1,399 s and 6,266 CPU s). The bit's step of the training engine was restructured for the slow corner's word
clock (the run before missed setup by 118.6 ps; the note "Logic: the search of the 7-bit trim",
section "Timing of the search's step"). Most of the area is the bits' own state (the bank, each
flip-flop with the multiplexer that holds it), the checkers with their 16-bit counts and the
register interface's read multiplexer, not sequencing (the note "One training engine for the
byte"). The routed layout, M3 to M7 (scripts/plot_layout.py from a flow run's final GDS;
generated, from CI f173bca's final GDS):

![vepod_ctrl routed, M3 to M7](docs/img/layout_ctrl.png)

Only `SIGNOFF PASS`, the last line of `signoff run signoff/vepod.toml`, is signed off. CI
18e6917's last line is `SIGNOFF OPEN`, not signed off: every row of the specification met at
every corner it applies to, and every row of signoff/vepod.toml's own (the ZQ mismatch bench's),
but logic_failures (the offset case) and the stretch row vref_training_time, which signoff prints
as missed and does not fail. On these sources the logic bench by hand (LOG11) has no failed case,
so logic_failures is met there, and the stretch row is still missed. What is not met beyond the
rows (the model's worst case against the transistors, the centre aim, CI's time, the layout
fault's release run) is listed in [signoff/pending](signoff/pending), which CI prints. The run of
6b362ee was `SIGNOFF PASS`, before the offset case's miss.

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

CI's cost (the note "CI's time: what it costs, and what would cut it"): CI 18e6917 took 3,745 s
(62 minutes) on 8 cores with nothing beside it: `make test` about 3 minutes; the spec check 2,416
s (by the benches' own counts: the flow bench 6,640 CPU s; the lanes 1,252 / 1,116 / 1,225 at tt /
ss / ff, their blocks' work and their decks 652 / 683 / 788; the blocks benches 591 / 435 / 440;
the mismatch runs 716 / 681 / 697; the ZQ mismatch bench 472 / 805 / 861); the fault check 1,128
s. CI 8addf5b, before the ZQ mismatch bench, took 3,115 s. That is within CI's limit of 120
minutes, past the project's aim of 45 on 8 cores and the specification's aim of 30; 2 cores would
need well over 120 minutes for its CPU seconds: on signoff/pending (ci_time). The layout fault, a
second run of the flow, is planted at a release only (`release = true`): fault_layout_timeout. The
lane deck costs 2.5 to 3.1 CPU s a compared bit in CI 18e6917 (1.19 to 1.25 in the run of f173bca,
before the slices at both ends: docs/notes/lane-cost.md); `make lane-cost` measures it at tt.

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
| benches/zq_mismatch | the ZQ mismatch command bench: the logic (vepod_ctrl from reset, in Icarus through ngspice's d_cosim, benches/zq_loop.sp) around the transistor ZQ block on 12 seeded threshold-mismatch samples of its comparator and selector, the driver and ODT at the codes each found |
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
other seven bits offsets drawn with a fixed seed), trained at that corner; codes held from another
temperature can fail (datasheet, "Training sequence and time").

- ZQ (zq_cal): first the ZQ comparator's own trim, with both its inputs on VDDQ/2 (zq_sel's
  auto-zero setting): a successive approximation over its 7 bits that keeps the highest trim at
  which the comparator decides 1, which leaves its trip point within one step (0.9 to 1.1 mV)
  below 0, so its threshold-mismatch offset (sigma about 20 mV at its input) stays out of the
  pull-up code. Then, at that trim, an up/down tracking loop from mid-code, a settle time after
  each step, done at the first reversal. The pull-up code is the one at which a replica leg is at
  or below the board's 240 ohm next to one above; the pull-down code the one at which the
  pull-down replica is at or below the calibrated pull-up replica. The ODT takes the pull-up code.
  The search and each phase have a time-out; with the board resistor open the pull-up phase ends
  on it. At the reset settings ZQ takes 61 / 131 / 126 word clocks at tt / ss / ff on the model,
  35 of them the search. With the comparator's mismatch (12 seeds at each corner, the logic around
  the transistor ZQ block: benches/zq_mismatch) every sample found the mismatch-free circuit's
  codes, but 4 of 12 at ff whose pull-down code came one higher, all within their ranges (the note
  [ZQ calibration: the comparator's offset went into the pull-up code, and so into the
  ODT](docs/notes/zq-comparator-offset.md)).
- Training (vref_train, one engine for the byte: the 8 bits sweep in step under one sequencer, each
  on its own checker, trackers and bisections, one copy of the search logic serving them in turn;
  a bit whose sweep has ended waits for the others): the checker locks on the received stream, at
  vref 70, 30 or 110 with strobe 16, 24, 8 or 0 (twelve tries, so that a receive path offset by about
  150 mV at the pad locks), and the strobe is centred coarsely; a coarse vref scan (codes 0, 4, ..,
  124 of the 7-bit DAC's DDR5 range, trims at 0) gives each slicer's window and V*; both vref probes
  start at V*, where each slicer's 7-bit trim (-64..+63, about +-120 mV at tt) is swept upward
  over its whole range (every second code, then +63), which holds both its edges; each edge is verified by bisection with long
  trials, and a probe moves outward, 2 codes a move for its first four moves and 4 after them
  (twelve moves at most; a move that cannot be made fails the bit with its reason), only while a
  verified edge lies at the end of the trims' range, the lower probe taking the upper one's code
  when its sweeps there hold the lower edges, and an upper probe that never moved taking a moved
  lower probe's code when its upper edges, verified again there, lie inside the range; vref is
  set to the probes' midpoint and each trim to its two edges' midpoint taken through the trim's
  nominal trip curve (rtl/trim_mid.sv, generated from the tt block figures: the trim's steps grow
  toward the ends of its range, so a midpoint in codes lies nearer code 0 than the midpoint in
  volts); then the strobe code is
  set to the middle of its error-free run, halves up, or at a half code to its lower neighbour
  when the trims' edges were verified there (docs/notes/logic-trim7-search.md,
  docs/notes/logic-offset-trim-centre.md). So both edges of
  each slicer are measured with its own trim at one vref code, at the slicer's input, where the
  slicer's offset after training is defined.
- Boost: not trained; the register's reset value 3, the code whose boost at 6.4 GHz is nearest the
  channel's 7.26 dB loss pad to pad.

## Clocking and timing of the lane bench

The serialiser's phases come from the bench (benches/parts/ser_clocks.sp, pulses with 12 ps edges
behind 75 ohm): c2 rises 110 ps after c1 and c3 70 ps after c2, and the RTL's bytes change 470 ps
after a c1 rise, the middles of the windows that benches/ser8_skew.sp and benches/ser8_window.sp
measured at tt (docs/notes/ser-clock-phases.md). The seven neighbours are launched DQ's transmit
latency after the data grid, less a bench driver's own delay to its pad (389.0 ps at tt, 410.0 at
ss, 375.2 at ff, from each corner's tx figures; printed as neighbour_delay_ps), so that their bit n
leaves their pads with DQ's bit n (the note "Lane and model: the byte's switching aligned at the
pads"; before, they were five bits early), each held high, the bus's idle level, until its first bit, in the aligned pattern that the model finds worst for
the run's stream at that corner (their own PRBS7 phases, DQ's own bits, or DQ's bits inverted: the
one with the largest timing term of the model's bounce budget at skew 0; printed as
neighbour_pattern). The model's budget also takes in-phase and inverted neighbours at skews of -1
to +1 UI. DQS_t and DQS_c, a 6.4 GHz complementary pair from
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

Hand runs of the circuit faults, with their figures: docs/notes/faults-circuit.md. In CI 8addf5b
(a dq_slice at each end) the fault check caught all three that CI plants (3 of 3 items in 979 s):
logic_reset 2 bits, ctle_boost_lowest 6.70 to 7.16 dB, model_eye_height 40.9 to 44.5 % under the
DQ termination pasted twice (its patch remade on rx's netlist with the strobe pair's termination on
odtn). In CI 9c6c000 the fault check caught all three as well (3 of 3 items in 894 s): logic_reset 2 bits unknown
after reset under the boost register out of reset, ctle_boost_lowest 6.70 to 7.16 dB under the
decode slip, model_eye_height 49.1 to 54.0 % under the DQ termination pasted twice. In the run of
f173bca before it the decode slip went uncaught, since the loop model could not be built at ss
under it and the blocks bench stopped there (the note "Loop model: a CTLE kernel too short for the
slower boost codes, and a fault left uncaught"). The layout fault is planted at a release only; the
one release run so far (2026-12-20, `signoff run signoff/vepod.toml --release` in a clean clone of
an earlier commit) caught the three circuit and logic faults but stopped its rerun of the flow at
signoff's 60-minute time-out for a fault's run (its router stopped after pass 1 with 1,282
violations), an error and no catch; signoff/vepod.toml now doubles every time-out (patience = 2),
which no release run has tried yet. That run's last line: `SIGNOFF FAIL vepod (not signed off): 1
passed; failed: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals`.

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
