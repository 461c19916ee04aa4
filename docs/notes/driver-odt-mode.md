# Driver: the receive-termination mode (odt)

**Built.** The driver's port `odt`, which the specification's block list gives the driver ("odt
holds 4 PU legs on"). With oe = 0 and odt = 1 four of the six pull-up legs are on at the ZQ
pull-up code, 4 x 240 = 60 ohm to VDDQ, and every pull-down leg is off, whatever d is.

- circuits/tx/predrv.sp: a port `odt` after `en` (d en odt pg ng vdd vss). The input gate is now
  an AOI21, x = not((d and en) or odt): its pull-up network is the PMOS on d and on en in
  parallel, in series with a PMOS on odt (next to vdd, so its drain sits on the inner node s1 and
  not on x); its pull-down network is the NMOS stack d over en, in parallel with an NMOS on odt.
  With odt = 1, x = 0: the NAND3 holds ng low (pull-down off), and the NOR2 then takes pg low
  once ng is low (pull-up on), through the same interlock as a data edge. With odt = 0 it is the
  18-device predrv it was. 20 devices.
- circuits/tx/driver.sp: ports `pad d oe odt un0..un4 w0..w4 vdd vddq vss vssq`. Predrivers 1 to
  4 take odt, 5 and 6 take vss, so all six are the same cell and load d alike. 192 devices (180
  before).
- circuits/tx/tx.sp ties the driver's odt to vss: tx's ports in the block list have no odt, and
  the receiver terminates with its own four legs (circuits/rx/rx.sp, unchanged). No parent uses
  the mode yet.
- Every other instance takes the new port: the transmit benches drive odt from a 0 V bench source
  through the same resistance as oe (driver_tran, driver_ron, driver_at_code); the serialiser
  benches' predriver loads (ser8_tran, ser8_skew, ser8_window) tie it to their ground; the
  behavioural driver (benches/behavioural/driver.sp) takes odt with the same meaning. The lane
  (benches/lane/lane.py) instantiates tx, whose ports did not change.

## Sizes and why

The odt PMOS is in series with x's rise, which is the start of both delays on a falling d (d to
pg rising, d to ng rising). It is static, so only its resistance and its drain matter to the data
path. predrv_bbm with a probe on x, tt, by hand (scripts/runspice.py), 2026-12-20; the delay on
x's rise path against the 18-device predrv's 29.65 ps (d to pg rising) and 53.12 ps (d to ng
rising):

| odt PMOS fins | d to pg rising | d to ng rising | d to x rising | x 20-80 % rise |
|---|---|---|---|---|
| (no odt devices) | 29.65 ps | 53.12 ps | 9.79 ps | 8.74 ps |
| 5 | +6.29 | +6.41 | +3.94 | +6.53 |
| 10 | +3.24 | +3.29 | +2.11 | +3.04 |
| 20 | +1.73 | +1.75 | +1.16 | +1.51 |
| 32 | +1.17 | +1.18 | +0.80 | +0.96 |
| 64 | +0.69 | +0.69 | +0.48 | +0.53 |
| 96 (chosen) | +0.53 | +0.54 | +0.38 | +0.38 |
| 128 | +0.45 | +0.46 | +0.32 | +0.32 |
| 256 | +0.33 | +0.34 | +0.24 | +0.23 |

An lvt device on odt barely differs from an slvt one (at 32 fins, slvt gave +1.09 against +1.17
ps). About 0.2 ps of the rise's change and all of the fall's (+0.28 ps on d to pg falling and d
to ng falling) is the 1-fin odt NMOS's drain on x: without it, at 96 fins, the rise moved +0.32
ps and the fall 0.00. 96 fins puts the four delays within 0.55 ps of the old ones at tt; beyond
it each further fin buys little (128: 0.08 ps more). The four predrivers on odt then load it with
388 fins, less than the pull-up code's un4 (672 fins), on a static net. The odt NMOS is 1 fin: it
only holds x low, and with odt = 1 the PMOS on odt is off, so nothing opposes it; a larger one
would add its drain to x on every data edge. Entering the mode takes 91 ps at tt from odt to pg
(119 ss, 69 ff), which a static mode does not mind.

## Figures

All schematic, runs by hand with scripts/runspice.py on one core, 2026-12-20, against runs of the
unchanged files made the same day (before / after).

benches/predrv_bbm.sp (odt = 0 unless said), codes at 15:

| figure | tt | ss | ff |
|---|---|---|---|
| d to pg falling | 57.55 / 57.84 ps | 72.64 / 72.98 | 48.27 / 48.49 |
| d to ng falling | 33.20 / 33.48 | 39.75 / 40.09 | 28.74 / 28.96 |
| d to pg rising | 29.65 / 30.18 | 36.63 / 37.35 | 25.40 / 25.83 |
| d to ng rising | 53.12 / 53.66 | 68.06 / 68.79 | 44.14 / 44.58 |
| break-before-make, pull-up on / pull-down on | 10.40, 9.34 / 10.42, 9.32 ps | 13.95, 11.36 / 13.92, 11.37 | 7.97, 7.39 / 7.96, 7.38 |
| charge into d, over VDD | 0.465 / 0.465 fF | 0.414 / 0.414 | 0.545 / 0.545 |
| odt = 1, en = 0, d toggling: pg and ng highest | - / 18, 27 uV | - / 48, 74 uV | - / 15, 22 uV |

benches/driver_tran.sp, odt = 0 (a 0 V source through 100 ohm), codes 15 / 24 / 9:

| figure | tt | ss | ff |
|---|---|---|---|
| d to pad falling | 62.11 / 62.63 ps | 79.18 / 79.89 | 51.88 / 52.30 |
| d to pad rising | 57.24 / 57.56 | 64.24 / 64.63 | 49.99 / 50.22 |
| pad fall, rise 20-80 % | 13.95, 25.43 / 13.95, 25.43 ps | 15.43, 33.59 / 15.43, 33.58 | 13.41, 20.51 / 13.42, 20.51 |
| break-before-make, pair 1 | 10.87, 9.69 / 10.87, 9.67 ps | 14.78, 11.86 / 14.79, 11.88 | 8.27, 7.63 / 8.26, 7.68 |
| energy per bit, vdd / vddq / termination | 30.6, 29.1, 176.0 / 30.7, 29.1, 175.7 fJ | 24.7, 22.4, 151.4 / 24.8, 22.4, 151.0 | 38.9, 36.1, 200.7 / 39.0, 36.1, 200.4 |

benches/driver_ron.sp: every ron_pd, ron_pu and odt reading at every code and corner is the same
as before to the printed digits (0.0001 ohm).

The receive mode through the driver (oe = 0, odt = 1, d toggling at 12.8 Gb/s) is measured by
benches/driver_at_code.sp at the codes found, beside the legs it already checks there, so the
blocks bench reads it at every corner (odt_drv_ohm, at VDDQ/2; no row judges it). By hand
(scripts/runspice.py, 2026-12-20) at the lane's codes, pad at 0.2 / 0.5 / 0.8 of VDDQ:

| corner (u, w) | 0.2 VDDQ | 0.5 VDDQ | 0.8 VDDQ | ripple from d | rx's four legs at 0.5 VDDQ |
|---|---|---|---|---|---|
| tt (15, 16) | 60.78 ohm | 60.02 | 59.50 | 0.011 | 60.02 |
| ss (24, 25) | 61.64 | 59.87 | 58.73 | 0.011 | 59.88 |
| ff (9, 9) | 59.87 | 59.50 | 59.25 | 0.012 | 59.50 |

A first version measured the mode in benches/driver_ron.sp instead: a third driver in the
32-code sweep and a second run at a code picked inside the deck by the sweep's nearest-40-ohm
rule (the rule that scripts/zq_sweep.py and the blocks bench already hold). Over all 32 codes at
VDDQ/2 with d held it was within 0.002 ohm (tt), 0.017 (ss) and 0.001 (ff) of rx's four bare
legs, the same figures at the corner's code as above, and it took the deck from 20.5 to 45.8 s
of CPU at tt; it was moved to driver_at_code.sp, which already runs at the codes found, and
driver_ron.sp is again the sweep of the legs alone.

The blocks bench at tt (`taskset -c 7 signoff sim signoff/vepod.toml blocks --corner tt`,
2026-12-20), one run on one core, from 09:34 to 09:50 UTC, schematic figures and the model built from them. Against the
README's results table at tt (the release run), only the two figures that rest on the model's
transmitter moved: timing_margin_ui 0.597 UI (0.59 in the table; 0.592 in the datasheet's
wire-load table) and vref_train_us 1.8025 us (1.78 in the table; 1.78375 us, 1427 word clocks,
in the blocks runs by hand of 2026-12-19), with the trims found at 4 and 4 (3 and 3 in the lane
cost's codes of 2026-12-19) and u, w, boost, vref and strobe at 15, 16, 3, 32 and 19 as before.
The rest are the table's to its digits: ron_pd_ohm 38.956, ron_pu_ohm 40.012, odt_ohm 60.018,
CTLE boost 0.566 dB (code 0) and 7.137 dB (code 3), DC gain -4.143 to -4.087 dB, strobe range
101.33 ps, steps 3.623 and 2.793 ps. Against tests/cases/model/figures_tt.json (the committed tt
figures), the transmitter's figures moved as the decks by hand say: tx_delay_fall_s +0.51 ps,
tx_delay_s +0.34 ps, the run-class delays by up to +0.51 ps, the edges by 0.02 ps, the pad's
step response (tx_step_v) by up to 1.8 mV; the other blocks' figures by their last digit only (1e-5 dB in the
CTLE's DC gain, 1.6e-6 in vref_frac, 1 fs in the strobe delays).

`taskset -c 7 make test`, 2026-12-20, after every change here: 423 passed.

## Run afterwards, and not run

After the runs above: the block figures that the logic bench and the mismatch bench read
(tests/cases/model/figures_tt.json, benches/mismatch/figures/*.json) were written again by
`benches/blocks/blocks.py --corner C --figures-only` at tt, ss and ff (2026-12-20, from 09:58
UTC); the lane at tt (`signoff sim signoff/vepod.toml lane --corner tt`, 2026-12-20 from 10:16
UTC) gave 0 errors of 256, a 218.8 mV and 0.881 UI CTLE-output eye, 0.658 pJ a bit and the model
within 0.26 % and 0.30 %; the CI run of 45fa65a (README, "Results") then ran every bench at every
corner. Not run: the serialiser decks that load the predriver (ser8_tran, ser8_skew,
ser8_window: their load on y is the same, 0.465 fF a predriver, and they tie odt to ground).
