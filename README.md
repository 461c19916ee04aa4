# Vepod: a 12.8 Gb/s POD DQ slice on ASAP7

Vepod is the DQ slice of a DRAM interface: one DDR-style pseudo-open-drain (POD) data bit at
12.8 Gb/s, with ZQ calibration and reference-voltage training, on the ASAP7 predictive FinFET
models, at VDDQ 0.7 V +-5 % from 0 to 95 C. The transmit half is an RTL 16:8 gearbox into a
transistor 8:1 serialiser ending in a half-rate 2:1 mux, and a driver of 240 ohm legs (six to
VDDQ, six to VSSQ: 40 ohm). The receive half, at the far end of a 50 mm 40 ohm trace between two
packages, has 60 ohm ODT to VDDQ, a resistor-string Vref DAC, a source-degenerated CTLE and two
StrongARM slicers clocked by the two edges of a delayed DQS. Two choices set it apart, and the first
lane carries both: **each slicer has its own signed offset trim that shifts its threshold**, so one
search can centre that slicer in the eye and remove its offset in the same step; and **vref comes
from a resistor string on the receiving die's VDDQ**, with its decoupling split between VDDQ and
VSSQ in the tap's ratio, so that it moves with the POD high level (the termination's rail) when the
byte's switching moves that rail through the package.

```
 word clk 800 MHz       bench clocks 1.6/3.2/6.4 GHz + complements
 PRBS7 -> gear16to8 ---8 x 1.6 Gb/s---> ser8 ---12.8 Gb/s---> 6 predrv -> 6 PU + 6 PD legs -> pad
  (RTL)                                 (ser_latch, ser_mux2)  (predrv)   (drv_pu_leg, drv_pd_leg)  |
                                         package + 50 mm 40 ohm trace (RLGC ladder) + package, 200 fF pads
 7 neighbour bench drivers ===== shared package supply RLC (TX VSSQ/VDDQ, RX VDDQ/VSSQ) =====      |
                                                                                                     v
   RX VDDQ -> 4 PU legs (ODT, 60 ohm) ---------------------------------------------------------- far pad
   vref_dac (R string on RX VDDQ, split decap) --vref--+--> ctle (pad vs vref, boost b1:b0) --+--> slicer even (trim) -> q_e
                                                        |                                     +--> slicer odd  (trim) -> q_o
 DQS bench driver (40 ohm) -> package + matched trace -> 4 ODT legs, dqs_rx (vs vref) -> dly_line (s4:s0) -> clk_e / clk_o
 bias (constant-gm, start-up) -> vbn to ctle and dqs_rx
```

## Results

Every figure below is the `lane` bench's, printed in the sign-off run `signoff run
signoff/vepod.toml` of 2026-12-19 (started 04:27 UTC, 29 min, the three corners side by side), on
the **transistor schematic** (no layout extracted; no model). Codes as in "First-cut codes" below.

| figure (row of the specification) | limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors (prbs_errors_tt at tt; prbs_errors at every corner) | 0 | **0** | 0 | 12, unmet (pending) |
| bits compared after a 16-bit preamble (prbs_bits_tt, prbs_bits) | at least 254 | **256** | 256 | 256 |
| bit rate, from the simulated 6.4 GHz clock (prbs_rate) | at least 12.8 Gb/s | 12.8 | 12.8 | 12.8 |
| neighbours switching in the compared window (prbs_aggressors) | at least 7 | 7 | 7 | 7 |
| CTLE-output eye height (ctle_eye_height, set at ss) | at least 70 mV | 297 mV | **236 mV** | 289 mV |
| CTLE-output eye width (ctle_eye_width, set at ss) | at least 0.40 UI | 0.84 UI | **0.81 UI** | 0.85 UI |
| energy per bit, tx and rx with driver and ODT (energy_per_bit, set at tt) | at most 1.5 pJ/bit | **0.47** (vdd 0.08, vddq 0.39) | 0.41 | 0.54 |

Bold: the corner at which the specification sets the row. At ff the odd slicer makes 12 errors:
the strobe code is the typical corner's at every corner, and there both clocks sample late against
the eye (docs/notes/lane-ff-strobe-duty.md); the row stands in signoff/pending. The eye at the
CTLE output at tt, from the same run's waveforms (`lane.py --reuse --plot`):

![CTLE-output eye, transistor lane, tt](docs/img/eye_ctle_tt.png)

Not measured yet: the blocks' rows (driver and ODT impedance, CTLE boost and gain, strobe range
and steps), the slicer offsets after training, the model's eye against the lane's, the logic's
and the flow's rows. The blocks' own benches (benches/, by hand) give first figures in each
block's header; the rows wait for the blocks, mismatch, logic and flow benches (signoff/pending).

Only `SIGNOFF PASS`, the last line of `signoff run signoff/vepod.toml`, is signed off. The
project's verdict today is `SIGNOFF OPEN`: every row not yet met, and every part of the
specification not yet built, is listed in [signoff/pending](signoff/pending), which CI prints.

## Two commands

```
make lane     # the transistor lane at typical: PRBS7 through tx, channel and rx; prints the bit
              # errors, bits compared and the CTLE-output eye, writes docs/img/eye_ctle_tt.png
make test     # the tests (pytest, RTL lint, RTL against the PRBS7 reference); .ci/run calls it
```

Each makes its own Python environment (.venv: numpy, scipy, scikit-rf, matplotlib, pytest, cocotb)
on first use. `make` alone lists the other targets (`make signoff`, `make channel`, `make plots`,
`make zq-sweep`). CI (`.ci/run`) installs what is missing, rebuilds the channel from its generator,
runs `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Tools

- `signoff` (the machine's sign-off command; `signoff help`): it judges what the project builds
  against the specification's rows in signoff/vepod.limits.toml, an exact copy of the locked file.
  The project writes no runner, parser or judge for what it checks. Its last line is the verdict;
  only `SIGNOFF PASS` is signed off.
- ngspice 45 with the kit's BSIM-CMG OSDI model, Icarus Verilog (the RTL's stimulus run),
  Verilator (lint), Python 3.11 or later.

## Where things are

| path | what |
|---|---|
| circuits/tx, circuits/rx | the blocks, one SPICE subcircuit a file, each with its topology, the reason for each size and its bench's figures in its header (docs/circuit-conventions.md says how they are written) |
| rtl/ | prbs7 (generator) and gear16to8, synthesisable SystemVerilog |
| benches/ | one bench a block and analysis (run by hand: `python3 scripts/runspice.py benches/X.sp --corner tt`) |
| benches/parts | bench parts, not IP: channel (generated by vepod/channel.py), pkg_supply, bench_drv, ser_clocks |
| benches/behavioural | the behavioural stand-ins the lane was first closed on (signoff never runs them) |
| benches/lane | the lane command bench (lane.py), its settings (lane.toml, clocks.toml) and the RTL stimulus bench |
| vepod/ | Python: the channel's RLGC law and ladder, PWL sources, the PRBS7 reference, the measurement code (eye, bits, edges, energy, waveform files) |
| tests/ | pytest cases; tests/cases holds the inputs the project wrote |
| docs/notes | one note a design failure or trap, with its cause and fix |
| docs/blocks.md | the blocks and ports as built (the specification's page, with this design's changes) |
| signoff/ | vepod.toml (cells and benches), vepod.limits.toml (locked copy), pending |

## First-cut codes

The lane runs with codes chosen by the rules below (benches/lane/lane.toml holds them with their
rules). The ZQ codes are chosen at each corner from that corner's recorded sweep, standing in for
the ZQ loop; the others are chosen at the typical corner and used at every corner. The
specification's lane uses the codes that the logic found on the model at each corner; that logic is
not built yet (signoff/pending).

| code | value | rule |
|---|---|---|
| ZQ pull-up u, pull-down w | tt 15, 15; ss 24, 24; ff 9, 9 | recorded sweep at each corner (docs/sweeps/zq_tt.csv, zq_ss.csv, zq_ff.csv; `make zq-sweep CORNER=...`, schematic, pad at VDDQ/2): the code whose six legs are nearest 40 ohm (tt 40.01 and 40.13 ohm, ss 39.92 and 40.12, ff 39.67 and 39.51; the ODT's four legs at u: 60.02, 59.88 and 59.50 ohm). The pull-up code reaches the fingers active-low, un = 31 - u. The typical corner's code at every corner left the ODT at 47 ohm at ff and the lane's odd slicer sampling late (docs/notes/lane-ff-strobe-duty.md) |
| vref | 30 | rule: the tap nearest the mid-level of the far-end DC levels, (VDDQ + VOL)/2 with VOL = VDDQ x 40/(40 + 60): 0.490 V = 70 % of VDDQ, which the string gives exactly at code 30 |
| CTLE boost | 3 | rule: the channel loses 7.26 dB at 6.4 GHz pad to pad (benches/parts/channel.sp); the code whose boost at 6.4 GHz is nearest that loss: code 3, 7.66 dB at tt (benches/ctle_ac.sp); code 2 gives 4.58 dB |
| slicer trims | 0, 0 | rule: mid-scale (no shift); training, which sets them, is not built |
| strobe | 16 | rule: mid-code, so that training has range both ways; the bench's DQS phase puts the even slicer's clock at mid-code at the centre of the CTLE-output eye at tt (below) |

## Clocking and timing of the lane bench

The serialiser's phases come from the bench (benches/parts/ser_clocks.sp, pulses with 12 ps edges
behind 75 ohm): c2 rises 110 ps after c1 and c3 70 ps after c2, and the RTL's bytes change 470 ps
after a c1 rise, the middles of the windows that benches/ser8_skew.sp and benches/ser8_window.sp
measured at tt (docs/notes/ser-clock-phases.md). The seven neighbours are launched on DQ's edge grid
at the tx pad (22.6 ps after the data grid, measured in the lane at tt), so that they switch with
it. DQS, a 6.4 GHz clock from a 40 ohm bench driver over the same channel, is launched 16.5 ps
after that grid: a lane run at tt (by hand, transistor schematic, the strobe line as committed)
with DQS 11.6 ps before the grid put the CTLE-output eye's best phase 0.36 UI (28 ps) after the
even slicer's clock edge at strobe code 16, where the eye was open by 27 mV only, and gave 3 bit
errors of 256; DQS was moved 28.1 ps later (benches/lane/lane.toml; docs/notes/lane-strobe-phase.md),
and the best phase was then 0.03 UI after the edge at tt (the sign-off run of "Results").
Decisions are read half a clock period after each slicer's clock edge, and the even and odd
decisions are interleaved by their edges' times.

## Not built yet

The ZQ and Vref loops and the rest of the logic (sequencer, registers, PRBS checker), the
peak-distortion model, the blocks and mismatch benches, the rows at the slow and fast corners
beyond what the lane prints, the wire-load report, the OpenROAD flow, the four faults, the ZQ cells
and the datasheet. Each stands in signoff/pending with its reason.
