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

RESULTS

Only `SIGNOFF PASS`, the last line of `signoff run signoff/vepod.toml`, is signed off. The
project's verdict today is `SIGNOFF OPEN`: every row not yet met, and every part of the
specification not yet built, is listed in [signoff/pending](signoff/pending), which CI prints.

## Two commands

```
make lane     # the lane at typical: each block alone, the model, the logic's ZQ calibration and
              # training on it, then PRBS7 through the transistor lane on the codes found; prints
              # the bit errors, the eyes of the lane and of the model, the codes; writes
              # docs/img/eye_ctle_tt.png (about 40 CPU minutes)
make test     # the tests (pytest, RTL lint, RTL known-answer runs); .ci/run calls it
```

Each makes its own Python environment (.venv: numpy, scipy, scikit-rf, matplotlib, pytest, cocotb)
on first use. `make` alone lists the other targets (`make blocks CORNER=ss`, `make logic`,
`make figures`, `make signoff`, `make channel`, `make plots`, `make zq-sweep`). CI (`.ci/run`)
installs what is missing, rebuilds the channel from its generator, runs `make test`, then
`signoff run` on every configuration in signoff/, and prints signoff/pending.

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
