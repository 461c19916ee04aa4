# The slice: tx and rx on one pad, and rx's termination enable (odtn)

**Built.** The specification's parent cell dq_slice, "tx and rx on one pad, the IP as a whole", and
the one port it needed from rx.

- circuits/rx/rx.sp: a port `odtn` as the last port (in, static, active-low). It drives the data
  gate g of the four DQ ODT legs (drv_pu_leg), which held g at vssq before: odtn = 0 holds them
  on, 60 ohm to VDDQ at the pull-up code, as before; odtn at VDDQ turns them off. Each leg's data
  switch is a 280-fin PMOS from VDDQ, so the enable adds no device; odtn reaches 1120 fins. The
  strobe pair's eight ODT legs keep g at vssq (always on).
- benches/lane/lane.py: the DRAM instance's rx takes `0` on odtn (it only receives, so its
  termination stays on; before, the legs' gates sat on that die's vssq net). No other instance of
  rx exists; the planted fault that pastes the four DQ ODT leg lines twice was made again on the
  new netlist (the pasted lines carry odtn).
- circuits/dq_slice/dq_slice.sp: tx and rx on the one pad `pad`, instances only. Ports: tx's
  inputs (d0..d7 c1 c1b c2 c2b c3 c3b oe un0..un4 w0..w4), pad, rx's (dqs_t dqs_c q_e q_o vc0..vc6
  b0 b1 te0..te5 to0..to5 s0..s4), odtn, vdd vddq vss vssq. rx's vref code c0..c6 enters as
  vc0..vc6, because tx's clock ports c1, c2 and c3 already hold those names. rx's termination
  supplies vddq_tdq and vddq_tdqs join vddq inside, as a chip joins them. The pull-up code un0..un4
  reaches the driver's six pull-up legs and the ODT's four: the same leg at the same code.
  Modes: write oe = 1, odtn = VDDQ; read oe = 0, odtn = 0; idle oe = 0, odtn = VDDQ.
- benches/dq_slice_modes.sp: one dq_slice, its pad on a bench source at VDDQ/2, the serialiser's
  clocks running (the bench part ser_clocks), all eight data inputs at one level, DQS_t at VDDQ
  and DQS_c at 0.6 VDDQ, the receive codes static (vref 64, boost 2, trims 0, strobe 16). One
  transient in four windows (idle 0 to 300 ps, write d = 1 300 to 500 ps, read 500 to 750 ps,
  write d = 0 750 to 1150 ps), controls through 100 ohm with 10 ps edges, each figure the mean
  over its window's last 100 ps. Prints slice_ron_pd_ohm, slice_ron_pu_ohm, slice_odt_ohm,
  slice_idle_ua, slice_settle_ohm.
- benches/blocks/blocks.py: check_slice runs that deck at the codes that the logic found, beside
  the legs' and the ZQ block's checks, and prints its figures after the legs'; its CPU seconds are
  blocks_task_check_slice_cpu_s.

## Why rx's termination needed an enable

rx terminated its pad always: on the lane's DRAM side, where the pad only receives, that is right.
In a slice that also transmits on the same pad, a termination always on would load the slice's own
driver with 60 ohm to VDDQ while it transmits: the pad's low level would rise from the 40 ohm driver
against the far end's 60 ohm alone to a divider that also holds its own 60 ohm pull-up, and every
bit would draw that termination's current on the transmitting die. The driver's own odt mode
(predrivers 1 to 4 holding four of its pull-up legs on) could have served as the slice's termination
instead, but tx ties that input off and its ports have none; rx's four legs with a gate of their own
needed no device and no change in tx.

## Figures

Transistor schematic, no layout. Runs by hand on 2026-12-21 at 08:21 UTC through vepod/bench.py's
`Env.from_environment` and `run_deck` (the corner headers that scripts/runspice.py writes, the leaf
cells as the blocks bench reads them), tt, ss and ff side by side on a machine running other work,
at the committed codes (tt u = 15 w = 16, ss 24 25, ff 9 9). The blocks' own figures are
benches/driver_at_code.sp's ron_pd_v50, ron_pu_v50 and odt_v50 in the same runs.

| figure | tt | ss | ff |
|---|---|---|---|
| slice, write d = 0: pull-down (block) | 38.955 ohm (38.956) | 39.310 (39.304) | 39.509 (39.509) |
| slice, write d = 1: pull-up (block) | 40.016 ohm (40.012) | 39.914 (39.921) | 39.678 (39.670) |
| slice, read: the ODT (block) | 60.029 ohm (60.018) | 59.864 (59.876) | 59.509 (59.504) |
| slice, idle: the pad's current | 0.37 uA | 4.45 uA | 1.06 uA |
| slice_settle_ohm | 0.0038 | 0.011 | 0.0039 |
| CPU s, dq_slice_modes.sp | 25.5 | 23.4 | 34.7 |
| CPU s, driver_at_code.sp | 13.9 | 14.9 | 12.0 |

Each mode is within 0.012 ohm of its block. The same deck at tt with a full DC operating point (gmin
stepping, not the 50 ps optran) gave 38.957, 40.012 and 60.017 ohm, each within 0.001 ohm of the
blocks, and 0.23 uA in idle, flat from the start: most of the 0.012 ohm and of the 0.37 uA is what
the short operating point leaves unsettled, and the legs that a mode leaves off (the ODT's four in
write, the driver's twelve in read) load the pad by less. The idle figure is leakage: the pad at
VDDQ/2 sees 75 kohm or more (ss, 95 C; 950 kohm at tt, 350 kohm at ff).

The blocks bench by hand at tt (`benches/blocks/blocks.py --corner tt`, 2026-12-21 from 08:24 UTC,
this change's sources) found the codes 15 and 16 and printed the same slice figures to every digit
(38.955, 40.0162, 60.0294 ohm, 0.366823 uA, settle 0.00382 ohm) after the legs' own (ron_pd_v50
38.9559, ron_pu_v50 40.0124, odt_v50 60.0179); blocks_task_check_slice_cpu_s = 20.3 beside
check_legs 17.2 and check_zq 6.3, blocks_cpu_s 716.1, blocks_wall_s 295.7.

## Cost

The first cut, four 600 ps windows after a 300 ps optran, cost 40 CPU s at tt. The operating point
alone was 13 CPU s with the 300 ps optran and 3 CPU s with a 50 ps one; by gmin stepping the whole
run cost 46 CPU s against 23. The transient costs 10 to 18 ms a Newton iteration (the slice has
about 1,100 devices; the serialiser's clocks set the steps: about 390 time points in 1.15 ns). The
windows were then cut to what the delays allow: the driver's legs follow oe some 90 ps late at ss;
d's fall reaches ser8's output 336 to 346 ps later (it changes 490 ps after a c1 rise, inside ser8's
data window), and the pad settles to 1 % 80 ps after that at ss. At 23 to 35 CPU s a corner the
check costs more than the 10 CPU s aimed at. The windows cannot shrink much further: d's way through
ser8 and the legs' delay after oe set them. Cheaper would take fewer devices (the deck is the slice)
or fewer time points (the clocks' edges set most of them), neither tried.

## Left

- The lane still joins one instance's tx to another's rx, not two slices: the controller's side
  has no rx, the DRAM side no tx.
- odtn's own switching (how fast the termination turns on and off, and what its 1120 fins load a
  register with) is not measured; the bench switches it through 100 ohm and reads 150 ps later.
- The planted fault (eight DQ ODT legs, each pasted line on odtn too) shows on the slice's deck:
  slice_odt_ohm 30.012 ohm at tt, the write figures as without it (38.956 and 40.016 ohm, since
  odtn turns the eight legs off there); the slice's deck by hand on a copy with the patch applied,
  2026-12-21 08:30 UTC, 23.9 CPU s. No row judges slice_odt_ohm; the row that catches the fault is
  still the lane's eye.
