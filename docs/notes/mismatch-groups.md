# Mismatch: what each device group adds to the offset at the pad, and the CTLE's tails degenerated

## Method

benches/mismatch/groups.py (`make mismatch-groups CORNER=C`, by hand, not in CI) takes the mismatch
bench's own seeded draws (vepod/mismatch.py: a hash of seed, instance and device, so seed k gives
each device the same shift as in the bench), 12 mV sigma, seeds 1 to 20, and keeps them on one
group of devices at a time, every other device's shift removed. For each group it runs the bench's
steps 1 to 4 with the bench's own functions: the DAC at code 30, the CTLE's DC transfer at boost
3 over the figures' grid, both slicers' trip points at trim 0 at the sample's CTLE output common
mode, and the pad voltage at which each slicer trips. A sample's offset is that pad voltage less
the mismatch-free circuit's (same slicer); sigma is over both slicers and all 20 samples (40
values), "largest" the largest magnitude. Groups: the CTLE's input devices (Nin_p, Nin2_p, Nin_n,
Nin2_n), its two tails (Ntail_p, Ntail_n), its other devices (the tail reference Nv and Ndt, the
degeneration switches, the decode), both slicers, the vref DAC. "all" keeps every draw: it is the
bench's own sample, and at tt it gave the bench's figures to the digit (57.9 mV sigma, 116.4 mV
largest, against 57.9 and 116.4 in the mismatch bench's note).

Transistor schematic, no layout; figures files of the committed block figures used only for the DC
grid.

## Before: the cell as committed (ctle.sp of 463e620)

Runs: `.venv/bin/python benches/mismatch/groups.py --corner C --workers 1 --run
build/runs/groups-before-C`, 2026-12-21, tt 01:13 to 01:24 UTC (six groups, 638 CPU s), ss 01:24
to 01:33 UTC (five, 505 CPU s), ff 01:33 to 01:47 UTC (five, 790 CPU s), one ngspice at a time.

| group | tt: sigma / largest (mV) | ss | ff |
|---|---|---|---|
| CTLE input devices | 11.7 / 27.5 | 11.7 / 27.4 | 11.8 / 27.7 |
| CTLE tails | **38.1 / 90.2** | 30.7 / 72.3 | **44.5 / 104.6** |
| CTLE reference, switches, decode | 0.02 / 0.04 | 0.02 / 0.05 | 0.02 / 0.04 |
| slicers | 35.7 / 90.9 | **39.1 / 100.7** | 33.2 / 84.0 |
| vref DAC | 0.000 / 0.000 | 0.003 / 0.009 | 0.000 / 0.000 |
| all (the bench's sample) | 57.9 / 116.4 | not run | not run |

(The slicers' own offset at their inputs: 22.3 / 57.0 mV at tt, 22.9 / 59.5 ss, 21.7 / 55.0 ff;
the table refers it to the pad through the CTLE's DC gain.) The loads and Rs0 are resistors and
get no draw. The CTLE's reference (Nv, Ndt) moves no offset but the output common mode, which both
sides share: 30.0 mV sigma (77.5 mV largest) from it alone at tt, 23.5 ss, 35.5 ff; the tails add
23.2 mV (tt) to it. The vref DAC's switches carry no DC current, so its threshold shifts leave the
tap's voltage where it was.

The tails are the largest contributor at tt and ff, the slicers at ss. The stage is
pseudo-differential: a difference dI of the two tails' currents must flow through Rs0 to balance
the outputs, which takes an input of about (Rs0/2) dI; at 1.2 uA a fin, near weak inversion, a
12 mV shift moves a tail's current by about a fifth (38 mV at the input over Rs0/2 = 550 ohm is
69 uA of 236 uA, for the 17 mV sigma of the difference of two draws), and Rs0 I / 2 is 0.13 V.

## Design: source degeneration of the tails

A resistor Rt under each tail (and Rdt = 25 Rt under the reference diode Ndt, so that the mirror
keeps its ratio; Rv lowered from 10.3 to 7.85 kohm to hold the current) moves a tail's current by
gm dVt / (1 + gm Rt) instead of gm dVt. More overdrive was not tried: near weak inversion Vdsat
hardly falls with gm/I, so degeneration buys more per mV of headroom. Trials (scratch copies of the
cell, scripts/runspice.py and groups.py by hand, 2026-12-21 01:16 to 01:26 UTC, not kept):

| Rt (I Rt at tt) | tails at the pad, tt: sigma / largest (mV) | 1 dB point below vref, tt / ss / ff (mV) | gain expansion over vref +-150 mV, ff (dB) |
|---|---|---|---|
| none | 38.1 / 90.2 | -240 / -220 / -272 | +0.27 |
| 100 ohm (24 mV), kept | 24.7 / 58.4 | -242 / -220 / -182 | +0.62 |
| 150 ohm (35 mV) | 20.9 / 49.3 | -240 / -218 / -162 | +0.84 |
| 212 ohm (50 mV) | 17.6 / 41.2 | -236 / -216 / -142 | +1.14 |

(code 3; 212 ohm with Rv 5.1 kohm, 150 ohm with 6.6 kohm.) The drop comes out of the pad-side
tail's Vds at vref - 150 mV, which had 20 mV (tt), -0.3 mV (ss) and 34 mV (ff) left over its Vdsat:
the tail then leaves saturation there, the pad side's current falls with its source, and the gain
below vref expands. ff is the corner that limits: its current (345 uA a side) is the largest, so
its drop is. With 212 ohm the 1 dB point came inside the pad's +-150 mV at ff (vref - 142 mV), a
failure of the headroom aim (docs/notes/ctle-headroom.md); 150 ohm left 12 mV of it; 100 ohm keeps
32 mV. A trial with 300-fin tails (lower Vdsat) and 150 ohm raised the current and the source
nodes' capacitance: code 0's boost 1.07 dB at ss (row at most 1 dB), 1 dB at vref - 148 mV at ff.

Kept: Rt = 100 ohm, Rdt = 2.5 kohm, Rv = 7.85 kohm (circuits/rx/ctle.sp, header: sizes and
figures). vbn and the bias block are untouched, so dqs_rx (the other user of vbn) is as it was.

## The CTLE's rows and headroom, before and after

scripts/runspice.py on benches/ctle_ac.sp and ctle_dc.sp (both slicers as the load), 2026-12-21,
before 01:14 to 01:16 UTC, after 01:47 to 01:50 UTC; benches/ctle_tran.sp before at tt 01:25, at
ss and ff 01:50 to 01:51, after 01:47 to 01:50 UTC. ctle_dc.sp now takes a tail's Vds to its own
source (st_p, st_n, over Rt). Code 3 unless named.

| figure (row) | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| boost code 0 (at most 1 dB) | 0.57 / 0.60 | 0.75 / 0.78 | 0.37 / 0.40 |
| boost code 1 / 2 (dB) | 2.38, 4.83 / 2.45, 4.94 | 2.25, 4.41 / 2.30, 4.48 | 2.36, 4.80 / 2.45, 4.95 |
| boost code 3 (at least 5 dB) | 7.14 / 7.27 | 6.74 / 6.82 | 6.67 / 6.86 |
| DC gain, lowest of the codes (at least -6 dB) | -4.14 / -4.28 | -4.69 / -4.79 | -3.77 / -3.96 |
| output common mode (V; slicers 0.35 to 0.6) | 0.582 / 0.582 | 0.556 / 0.557 | 0.597 / 0.597 |
| supply current (mA) | 0.481 / 0.480 | 0.370 / 0.369 | 0.704 / 0.703 |
| incremental gain over vref +-150 mV (dB) | -0.59 +0.19 / -0.61 +0.49 | -0.88 +0.22 / -0.90 +0.42 | -0.60 +0.27 / -0.60 +0.62 |
| 1 dB point above / below vref (mV) | +172 -240 / +174 -242 | +156 -220 / +156 -220 | +170 -272 / +172 -182 |
| pad-side tail, Vds - Vdsat at vref - 150 mV (mV) | 20 / -1 | -0.3 / -19 | 34 / 8 |
| ctle_tran eye, code 0 / code 3 (mV, UI) | 142 0.84, 255 0.87 / 141 0.84, 253 0.87 | 128 0.84, 220 0.82 / 128 0.84, 218 0.82 | 152 0.87, 278 0.95 / 150 0.84, 275 0.95 |

(At code 0 after: expansion +0.52, +0.46, +0.64 dB and the 1 dB point below vref at ff -178 mV.)
Every row met before is met after; the cost is the expansion below vref (up to +0.64 dB at ff
against +0.29) and the 1 dB point below vref at ff, moved from -272 to -178 mV, still outside the
pad's +-150 mV.

CPU s (user + system of the run and its wrapper, one run each at tt, 2026-12-21 02:05 UTC, beside
one other run): ctle_ac.sp 1.4 before, 1.2 after; ctle_dc.sp 8.1 before, 7.8 after; ctle_tran.sp
23.2 before, 24.8 after (the blocks bench runs the first two at each corner).

## After: the contributions with Rt = 100 ohm

Runs: the same command with --run build/runs/groups-after-C, 2026-12-21, tt 01:51 to 02:03 UTC
(six groups, 735 CPU s), ff 01:51 to 02:03 UTC (five, 692 CPU s), ss 02:03 to 02:12 UTC (five,
505 CPU s), two at a time, one ngspice each.

| group | tt: sigma / largest (mV), before -> after | ss | ff |
|---|---|---|---|
| CTLE input devices | 11.7 / 27.5 -> 11.7 / 27.5 | 11.7 / 27.4 -> 11.7 / 27.4 | 11.8 / 27.7 -> 11.8 / 27.7 |
| CTLE tails | 38.1 / 90.2 -> 24.7 / 58.4 | 30.7 / 72.3 -> 21.2 / 49.7 | 44.5 / 104.6 -> 27.3 / 64.3 |
| CTLE reference, switches, decode | 0.02 / 0.04 -> 0.01 / 0.02 | 0.02 / 0.05 -> 0.01 / 0.03 | 0.02 / 0.04 -> 0.01 / 0.02 |
| slicers | 35.7 / 90.9 -> 36.2 / 92.0 | 39.1 / 100.7 -> 39.5 / 101.2 | 33.2 / 84.0 -> 34.0 / 85.5 |
| vref DAC | 0.000 / 0.000 -> 0.000 / 0.000 | 0.003 / 0.01 -> 0.003 / 0.01 | 0.000 / 0.000 -> 0.000 / 0.000 |
| all (the bench's sample) | 57.9 / 116.4 -> 50.0 / 93.8 | not run | not run |
| output common mode from the CTLE reference alone (mV) | 30.0 / 77.5 -> 17.7 / 42.7 | 23.5 / 60.0 -> 15.0 / 36.2 | 35.5 / 90.7 -> 19.5 / 46.8 |
| output common mode from the tails alone (mV) | 23.2 / 38.4 -> 14.6 / 22.6 | 18.5 / 30.2 -> 12.5 / 19.3 | 27.4 / 45.0 -> 16.2 / 24.9 |
| output common mode, all (mV) | 45.2 / 120.3 -> 26.9 / 64.0 | not run | not run |

The tails' share falls by a factor of 1.45 to 1.63 and the whole path's spread at tt from 57.9 to
50.0 mV sigma (116.4 to 93.8 mV largest). The slicers' share at the pad rises by 1 to 2 % with the
lower DC gain (their own offset at their inputs is unchanged: 22.3 / 22.9 / 21.7 mV sigma). The
output common mode that mismatch leaves falls by about 40 %, which keeps the slicers' inputs nearer
their range at ff (0.597 V nominal, against their 0.6 V).

## Left

- The committed block figures (benches/mismatch/figures/*.json, tests/cases/model/figures_tt.json)
  are the old cell's: the mismatch bench's figures check fails on this cell until they are made
  again (`make figures`, `make mismatch-figures`), and the mismatch bench, the blocks and the lane
  benches were not run on it.
- The slicers are now the largest contributor at every corner; the CTLE's input devices are
  third.
- The bench draws 12 mV on every device whatever its size (a 200-fin tail as a 1-fin device): a
  stack of two tails (a longer device) would average two draws, which the bench credits while a
  wider device of the same area gets no credit. No stack was tried; the gain here rests on the
  tails' sensitivity alone.
