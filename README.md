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
     zq_cal, vref_train (8 bits x 2 slicers), gear16to8 a bit
```

## Results

Every figure below is from one run of `.ci/run` on a clean clone of the project (2026-12-19,
started 15:49 UTC, 44 minutes on 8 cores, empty HOME), whose `signoff run
signoff/vepod.toml` ran the three corners side by side and ended `SIGNOFF OPEN`. "Transistors"
is the transistor schematic (no layout extracted; no analog layout exists on ASAP7 here);
"model" is the peak-distortion model built in the same run from that corner's block simulations;
"RTL on the model" is vepod_ctrl under cocotb and Verilator closing its loops around that model.
The lane ran on its 2 ps internal step at every corner (lane_step_fell_back 0:
docs/notes/lane-time-step.md).

| figure (row of the specification) | limit | from | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors (prbs_errors_tt at tt; prbs_errors at every corner) | 0 | transistors | **0** | 0 | 0 |
| bits compared after a 16-bit preamble (prbs_bits_tt, prbs_bits) | at least 254 | transistors | **256** | 256 | 256 |
| bit rate, from the simulated 6.4 GHz clock (prbs_rate) | at least 12.8 Gb/s | transistors | 12.8 | 12.8 | 12.8 |
| neighbours switching in the compared window (prbs_aggressors) | at least 7 | transistors | 7 | 7 | 7 |
| CTLE-output eye height (ctle_eye_height, set at ss) | at least 70 mV | transistors | 218.3 mV | **179.4 mV** | 211.7 mV |
| CTLE-output eye width (ctle_eye_width, set at ss) | at least 0.40 UI | transistors | 0.88 UI | **0.84 UI** | 0.91 UI |
| the model's same-bits eye | | model | 218.0 mV, 0.88 UI | 183.6 mV, 0.83 UI | 224.6 mV, 0.93 UI |
| model eye height against the lane's (model_eye_height) | at most 20 % | model against transistors | 0.1 % | 2.3 % | 6.0 % |
| model eye width against the lane's (model_eye_width) | at most 20 % | model against transistors | 0.4 % | 1.0 % | 2.2 % |
| energy per bit, tx and rx with driver and ODT (energy_per_bit, set at tt) | at most 1.5 pJ/bit | transistors | **0.66** | 0.57 | 0.76 |
| driver pull-down, six legs, pad at VDDQ/2, at the code found (driver_pulldown) | 36 to 44 ohm | transistors | 38.96 | 39.30 | 39.51 |
| driver pull-up, the same (driver_pullup) | 36 to 44 ohm | transistors | 40.01 | 39.92 | 39.67 |
| ODT, four pull-up legs at the pull-up code found (odt) | 54 to 66 ohm | transistors | 60.02 | 59.88 | 59.50 |
| CTLE boost at 6.4 GHz, code 0 (ctle_boost_lowest) | at most 1 dB | transistors | 0.57 | 0.75 | 0.37 |
| CTLE boost at 6.4 GHz, code 3 (ctle_boost_highest) | at least 5 dB | transistors | 7.14 | 6.74 | 6.67 |
| CTLE DC gain, each code (ctle_dc_gain) | at least -6 dB | transistors | -4.14 to -4.09 | -4.69 to -4.64 | -3.77 to -3.71 |
| strobe delay range, DQS pair at dqs_rx to the even slicer's clock pin (strobe_range) | at least 78 ps | transistors | 101.3 | 113.8 | 97.1 |
| largest strobe step (strobe_step) | at most 5 ps | transistors | 3.62 | 4.16 | 3.48 |
| smallest strobe step (strobe_monotonic) | at least 0 ps | transistors | 2.79 | 2.58 | 2.49 |
| slicer offset after training (slicer_offset, slicer_offset_samples) | at most 12 mV, 20 samples | transistors, mismatch bench | not built (pending) | | |
| timing margin at 1e-12, 0.01 UI rms jitter, 1 mV rms noise (timing_margin, stretch) | at least 0.25 UI | model, an estimate | 0.59 | 0.40 | 0.71 |
| Vref training of all 8 bits, reset to done (vref_training_time, stretch) | at most 2 us | RTL on the model | 1.78 | 1.86 | 1.80 |
| the logic bench's failed cases (logic_failures) | 0 | RTL on the tt model | 1 of 8 (pending) | | |
| the logic bench's cases (logic_cases) | at least 4 | RTL on the tt model | 8 | | |
| output bits unknown after reset, Icarus (logic_reset) | 0 | RTL | 0 | | |
| the flow's rows (flow_period, flow_violations, slack) | | | not built (pending) | | |

Bold: the corner at which the specification sets the row. The one row missed that is built is
logic_failures: the training case's check that each trim lies within one code of the model's own
centre misses by up to 6.4 codes (docs/notes/logic-training-compression.md); the lane trains and
runs without error on those codes at every corner.

The codes that the logic found on each corner's model in that run (bit 0, the lane's), and the
ZQ codes checked on the transistor zq block (zq_cmp.sp's check: the comparator at the code found
and one step beyond; the model's comparator said the same at each):

| corner | u, w (ZQ) | boost | vref | trims even, odd | strobe | comparator at u / u-1, at w / w-1 |
|---|---|---|---|---|---|---|
| tt | 15, 16 | 3 | 32 | +3, +3 | 19 | 1 / 0, 0 / 1 |
| ss | 24, 25 | 3 | 35 | +3, +2 | 19 | 1 / 0, 0 / 1 |
| ff | 9, 9 | 3 | 33 | +3, +3 | 11 | 1 / 0, 0 / 1 |

The strobe code is 11 at ff against 19 at tt and ss: the faster tx puts DQ's edges earlier
against the bench's fixed DQS launch, which the strobe training follows (the committed lane's
12 errors at ff came from its fixed code 16). More from the same run (transistors unless said):

| figure | tt | ss | ff |
|---|---|---|---|
| driver pull-down at 0.2 / 0.5 / 0.8 of VDDQ (ohm) | 38.42 / 38.96 / 39.96 | 38.29 / 39.30 / 41.32 | 39.22 / 39.51 / 40.04 |
| driver pull-up at 0.2 / 0.5 / 0.8 of VDDQ (ohm) | 40.52 / 40.01 / 39.67 | 41.10 / 39.92 / 39.17 | 39.92 / 39.67 / 39.50 |
| ODT at 0.2 / 0.5 / 0.8 of VDDQ (ohm) | 60.78 / 60.02 / 59.50 | 61.64 / 59.88 / 58.74 | 59.87 / 59.50 / 59.25 |
| energy parts: driver vdd / driver vddq / DQ termination / strobe termination / rx core (pJ/bit) | 0.034 / 0.031 / 0.173 / 0.372 / 0.048 | 0.027 / 0.024 / 0.148 / 0.337 / 0.037 | 0.043 / 0.038 / 0.196 / 0.411 / 0.068 |
| bounce, lane (model): tx VSSQ, tx VDDQ, rx VDDQ (mV) | 96.3 (92.1), 92.2 (87.2), 19.9 (19.6) | 90.8 (87.5), 86.2 (82.8), 18.8 (18.6) | 101.3 (96.4), 96.1 (91.2), 20.9 (20.5) |
| vref peak-to-peak, lane (model) (mV) | 39.3 (39.1) | 37.7 (36.8) | 41.2 (40.5) |
| even/odd skew in the lane (ps) | +0.46 | +0.35 | +0.64 |
| the model's worst-case (peak-distortion) eye less its bounce budget | 201 mV, 0.80 UI | 161 mV, 0.71 UI | 183 mV, 0.90 UI |
| lane: CPU seconds a simulated bit (344 bits, 2 ps internal step) | 4.69 | 4.17 | 4.68 |

The eye at the CTLE output at tt, from the run at tt (`lane.py --reuse --plot`), the model's
bathtub at ss and bit 0's training trace at ss (both from that run's blocks bench at ss:
`make plots` reads a blocks run's figures and loops files):

![CTLE-output eye, transistor lane, tt](docs/img/eye_ctle_tt.png)
![bathtub, model, ss](docs/img/bathtub_ss.png)
![training trace, model, ss](docs/img/training_ss.png)

Only `SIGNOFF PASS`, the last line of `signoff run signoff/vepod.toml`, is signed off. The
project's verdict today is `SIGNOFF OPEN`: every row not yet met, and every part of the
specification not yet built, is listed in [signoff/pending](signoff/pending), which CI prints.

## Two commands

```
make lane     # the lane at typical: each block alone, the model, the logic's ZQ calibration and
              # training on it, then PRBS7 through the transistor lane on the codes found; prints
              # the bit errors, the eyes of the lane and of the model, the codes; writes
              # docs/img/eye_ctle_tt.png (about 45 CPU minutes)
make test     # the tests (pytest, RTL lint, RTL known-answer runs); .ci/run calls it
```

Each makes its own Python environment (.venv: numpy, scipy, scikit-rf, matplotlib, pytest, cocotb)
on first use. `make` alone lists the other targets (`make blocks CORNER=ss`, `make logic`,
`make figures`, `make signoff`, `make channel`, `make plots`, `make zq-sweep`). CI (`.ci/run`)
installs what is missing, rebuilds the channel from its generator, runs `make test`, then
`signoff run` on every configuration in signoff/, and prints signoff/pending.

CI's cost: the run of 2026-12-19 above took 44 minutes on 8 cores; a second run, on the commit
that followed it (the eye's and the model's open-span rule made one), took 38 minutes (started
16:37 UTC), and a third, on the commit after that (the blocks bench's workers from the process's
cores), took 79 minutes held to 2 cores (`taskset -c 0,1 bash .ci/run`, started 17:18 UTC, so that
signoff and the blocks bench saw 2 cores); both gave the same figures at every corner and ended
`SIGNOFF OPEN`. A lane whose 2 ps step collapses runs again on 1 ps (about 37 CPU minutes more),
which would bring a 2-core machine to about 100 to 115 minutes of its 120 (an estimate;
docs/notes/lane-time-step.md).

## Tools

- `signoff` (the machine's sign-off command; `signoff help`): it judges what the project builds
  against the specification's rows in signoff/vepod.limits.toml, an exact copy of the locked file.
  The project writes no runner, parser or judge for what it checks. Its last line is the verdict;
  only `SIGNOFF PASS` is signed off.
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
| benches/logic | the logic's cocotb bench around the model (cases, harness, the Icarus reset test) and its command bench logic.py |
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
- Training (vref_train, each bit in parallel): the checker locks on the received stream and the
  strobe is centred coarsely; a coarse vref scan (every second code, trims at 0) gives each slicer's window and the bit's vref, the
  midpoint of the two slicers' windows; each slicer's trim is swept at vref probes above and below
  that, and set midway between the two edges found; then the strobe code is set to the middle of
  its error-free run. The search assumes a linear path from vref to the slicer; the CTLE's
  compression breaks that, and the trims land some codes from the model's centre (signoff/pending,
  docs/notes/logic-training-compression.md).
- Boost: not trained; the register's reset value 3, the code whose boost at 6.4 GHz is nearest the
  channel's 7.26 dB loss pad to pad.

## Clocking and timing of the lane bench

The serialiser's phases come from the bench (benches/parts/ser_clocks.sp, pulses with 12 ps edges
behind 75 ohm): c2 rises 110 ps after c1 and c3 70 ps after c2, and the RTL's bytes change 470 ps
after a c1 rise, the middles of the windows that benches/ser8_skew.sp and benches/ser8_window.sp
measured at tt (docs/notes/ser-clock-phases.md). The seven neighbours are launched on DQ's edge grid
at the tx pad (22.6 ps after the data grid, measured in the lane at tt), so that they switch with
it. DQS_t and DQS_c, a 6.4 GHz complementary pair from two 40 ohm bench drivers over copies of the
same channel, are launched 16.5 ps after that grid, both held at the termination's level until
their first edge (docs/notes/lane-dqs-dc-start.md); where the slicers sample is set by the strobe
code that the logic trains at each corner. Decisions are read half a clock period after each
slicer's clock edge, and the even and odd decisions are interleaved by their edges' times.

## Not built yet

The mismatch bench, the wire-load report, the OpenROAD flow, three of the four faults (both
circuit faults and the layout fault) and the datasheet; the receive deserialiser (the logic takes
received 16-bit words as inputs, and the lane compares the slicers' decisions in its bench), and
the driver's own ODT mode. Each of the specification's stands in signoff/pending with its reason.
