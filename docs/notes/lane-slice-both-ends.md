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
