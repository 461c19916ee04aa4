# Lane: a whole dq_slice at each end

**What was wrong.** The lane joined one instance's transmit half (tx) to another instance's receive
half (rx), so neither pad carried what the slice puts there: at the DRAM's pad a real slice also
holds its own transmit half, off (twelve driver legs' drains), and at the controller's pad its own
receive half, idle (rx's four DQ termination legs, off, and the CTLE's input). The eye, the
energy and the model's agreement were those of a lane that the product never is.

## What changed

- benches/lane/lane.py (write_deck): the two ends are each a dq_slice
  (circuits/dq_slice/dq_slice.sp). The controller's slice `xctl` writes: oe high, odtn at its
  VDDQ (its terminations off), its receive half idle at static codes (vref, boost, trims and
  strobe 0), its strobe pads at rail levels (dqs_t at vdd, dqs_c at 0), its decisions unused. The
  DRAM's slice `xdram` reads: oe low (its driver's twelve legs off), odtn = 0 (its terminations on),
  its serialiser held still (data 0, each clock low and its complement high). The measurements
  read the DRAM slice's receive half (`xdram.xrx`: its CTLE output, its slicers' clocks, its vref).
- circuits/rx/rx.sp: the strobe pair's eight termination legs take their data gate from odtn, as
  the DQ pad's four do (before, they were held on in every mode). A slice that writes sends the
  strobe as well, and a termination left on there would load that strobe transmitter with 60 ohm
  to VDDQ on each pad; in the lane the controller's idle receive half would otherwise have drawn
  11.7 mA from VDDQ on a strobe pad held low, or sat with dqs_rx at balance on two pads held at
  VDDQ (its clocks then at no defined level). odtn now reaches twelve 280-fin gates.
- circuits/dq_slice/dq_slice.sp: the terminations' supplies vddq_tdq and vddq_tdqs are ports of the
  slice, as of rx (a chip ties them to vddq), so that the lane can meter the terminations' energy
  apart; benches/dq_slice_modes.sp ties them to its vddq.
- The slice's modes are interlocked in the logic: regs' MODE register (0 idle, 1 write, 2 read)
  and rtl/slice_mode.sv, whose two flip-flops give the slices' oe and odtn, never oe = 1 with
  odtn = 0, with one word clock of both off between write and read either way (break before
  make, against the driver's 90 ps from oe to its legs off at ss). The logic bench's case
  slice_mode walks every change of MODE and samples both pins at every word clock; with the
  break-before-make taken out of slice_mode (the pins decoded from MODE alone), the case failed
  (by hand, 2026-12-22 08:40 UTC, on the logic bench's test double).
- The energy's parts follow the slices: energy_ctl_vdd_pj_per_bit and energy_ctl_vddq_pj_per_bit
  (the controller's slice: serialiser, pre-drivers and driver legs, and its idle receive half's
  bias, CTLE, strobe path and vref DAC), energy_term_dq_pj_per_bit and energy_term_dqs_pj_per_bit
  (the DRAM slice's terminations), energy_dram_core_pj_per_bit (the DRAM slice's receive core with
  its vref DAC, and its transmit half off).

## First run (tt, by hand)

benches/lane/lane.py --corner tt --codes 15,16,3,73,-3,-3,17 --figures (the block figures of the
clean-clone CI run of b3d19aa at tt), 2026-12-22 08:36 to 08:48 UTC, transistor schematic, the
model as before (its pads without the slices' capacitance):

| figure | one instance's tx to another's rx (CI b3d19aa) | dq_slice at each end |
|---|---|---|
| bit errors / compared | 0 / 256 | 0 / 256 |
| CTLE-output eye | 217.1 mV, 0.907 UI | 207.8 mV, 0.886 UI |
| slicer centre errors e / o | -3.4 / -3.9 mV | -8.8 / -9.0 mV |
| energy per bit | 0.662 pJ | 0.697 pJ |
| controller side from vdd / vddq | 0.034 / 0.031 pJ (tx alone) | 0.063 / 0.036 pJ |
| DQ termination / strobe termination / DRAM core | 0.173 / 0.372 / 0.052 pJ | 0.174 / 0.372 / 0.052 pJ |
| model's eye height error | 3.3 % | 7.9 % |
| lane deck's ngspice CPU | 452.5 s | 677 s |

The eye fell by 9.3 mV (4.3 %), about as a linear estimate of the two slices' added capacitance
at tt, boost 3 had put it (208 mV against 216). The controller's idle receive half costs
0.034 pJ a bit (its bias, CTLE and strobe path from vdd, 0.029 pJ, and its vref DAC's string from
VDDQ, 0.005 pJ): no block of rx has a power-down, which the specification's ports do not give;
not built. The zeros' side of the eye rose against the ones' (margins 92 against 110 mV), so the
thresholds, trained on a model whose pads lack the capacitance, sit 9 mV below the eye's centre.
The deck's cost rose by half: the second half of each slice adds its devices to every Newton
iteration though it switches nothing (35,525 iterations and 9,019 time points against 35,590 and
9,016).

## The three corners, the model's pads with the slices' capacitance, then with its branches

The lane bench by hand at each corner (benches/lane/lane.py --corner C: the blocks bench, the
logic's loops on its model and the lane on the codes found; transistor schematic), twice: on the
model whose pads carry the slices' capacitance at 6.4 GHz alone (2026-12-22 09:28 to 09:45 UTC,
commit cdf5ff7), and on the model whose pads carry the fitted shunts, a capacitance beside a branch
of a capacitance behind a resistance (10:00 to 10:20 UTC, commit 4276da5's code; the note "Model:
the slices' pad capacitance at both ends of the lane"). Beside them the clean-clone CI run of
b3d19aa, whose lane joined one instance's tx to another's rx on a model without the slices'
pads:

| figure | tt | ss | ff |
|---|---|---|---|
| bit errors of 256, each run | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| CTLE-output eye (mV, UI): b3d19aa; capacitance alone; branches | 217.1, 0.907; 204.5, 0.886; 204.4, 0.886 | 173.4, 0.815; 146.9, 0.790; 146.8, 0.789 | 220.8, 0.90; 215.8, 0.875; 216.0, 0.875 |
| the model's same-bits eye (mV): the same three | 224.3; 218.0; 211.8 | 172.6; 160.2; 151.0 | 223.9; 221.9; 222.2 |
| model eye height error (%): the same three | 3.3; 6.6; 3.6 | 0.5; 9.1; 2.8 | 1.4; 2.8; 2.9 |
| slicer centre errors e / o (mV): the same three | -3.4 / -3.9; -7.1 / -7.6; -5.1 / -3.7 | -4.0 / -4.2; -8.7 / -8.8; -6.3 / -4.8 | -5.4 / -5.3; -7.4 / -7.7; -7.8 / -8.1 |
| the model's centre errors (mV), branches | -3.8 / -2.0 | -5.7 / -3.8 | -2.8 / -3.3 |
| bit 0's codes, branches (u, w, boost, vref, trims, strobe) | 15, 16, 3, 76, -5 / -4, 20 | 24, 25, 3, 85, -4 / -3, 19 | 9, 9, 3, 75, -5 / -5, 11 |
| energy per bit (pJ): b3d19aa; slices | 0.662; 0.697 | 0.576; 0.603 | 0.758; 0.812 |
| rail bounce, branches, lane (model): tx VSSQ, tx VDDQ, rx VDDQ (mV) | 95.8 (89.6), 90.5 (85.0), 21.1 (20.3) | 91.6 (86.0), 84.9 (80.0), 20.1 (19.4) | 101.4 (94.2), 100.8 (92.3), 22.5 (21.3) |
| lane deck's ngspice CPU s: b3d19aa; capacitance alone; branches | 452.5; 680.9; 689.3 | 419.4; 645.1; 637.9 | 456.5; 796.9; 856.0 |

What the two slices cost the eye is the transistors' alone (the first and second columns of each
corner: 12.6, 26.5 and 5.0 mV): the model's pads do not move the transistor lane, only its codes
(by a vref code or two, a trim code, 2 to 3 strobe codes). The model with capacitance alone took
half of that loss; with the branches its eye lies within 3.6 % of the transistors' at every
corner. Each rail's bounce on the model lies within 8.4 % of the transistors' (ff's tx VDDQ) at
every corner. The thresholds still sit 4 to 8 mV below the eye's centre on the transistors and 2
to 6 mV on the model (centre_aim on signoff/pending: the training's trials see a quiet byte).

## An operating point not found: the worst patterns at ff

make worst-patterns on this lane (2026-12-22 09:59 to 10:28 UTC, docs/worst-patterns.md) ran its
ff case's `one` pattern through the lane's six node-to-ground shunts without a clean operating
point: each probe printed a singular matrix at a trim varactor's node of a slicer, mostly the
controller's idle ones (n.xctl.xrx.xsle.nvar_*, whose trims sit at 0 with their clocks held
still), once the DRAM's. The PRBS7 lane at ff found its point on the third shunt (1 Gohm) in the
runs by hand of 10:00 UTC. Not mended: the case is listed as a failed run in the report, and ff
is not judged there. What would mend it is the operating point's search at that node class (the
note "Lane: the operating point's singular matrix with the slicer's 7-bit trim"), not tried for
the idle half.
