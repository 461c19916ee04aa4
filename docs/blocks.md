# Vepod blocks and ports

One DQ slice holds a transmit half and a receive half. The lane bench joins the transmit half of one
instance (the controller) to the receive half of a second (the DRAM) through pads, packages and a
50 mm trace. Leaf blocks are signoff cells; parents are `.include`d by the decks. Code widths are
first cuts: a designer may change one, with its reason in the block's header, and update this page's
copy in the project (docs/blocks.md).

```
 word clk 800 MHz      bench clocks 1.6/3.2/6.4 GHz + complements           zq codes (logic)
 PRBS7 -> gear16to8 ---8 x 1.6 Gb/s---> ser8 ---12.8 Gb/s---> predrv x12 -> 6 PU + 6 PD legs -> pad
  (RTL, logic)                           (ser_latch, ser_mux2)             (drv_pu_leg, drv_pd_leg)  |
                                                                                  package + 50 mm, 40 ohm trace + package
 7 neighbour bench drivers ===== shared package supply RLC (TX VSSQ/VDDQ, RX VDDQ) =====            |
                                                                                                     v
   RX VDDQ -> 4 PU legs (ODT, 60 ohm) ---------------------------------------------------------- far pad
   vref_dac (R string on RX VDDQ) --vref--+--> ctle (pad vs vref, boost b1:b0) --+--> slicer even (trim) -> q_e
                                          |                                     +--> slicer odd  (trim) -> q_o
 DQS bench driver (40 ohm) -> package + matched trace -> dqs_rx (vs vref) -> dly_line (s4:s0) -> clk_e / clk_o
 bias (constant-gm, start-up) -> vbn to ctle and dqs_rx
 ZQ: replica PU/PD legs + bench 240 ohm to VSSQ + zq_div (VDDQ/2) + slicer as comparator -> logic
```

## Leaf cells (one file each, under circuits/)

| cell | ports, in order | what it is |
|---|---|---|
| ser_latch | d q clk vdd vss | level-sensitive latch that retimes one input of a 2:1 stage |
| ser_mux2 | d0 d1 y clk clkb vdd vss | half-rate 2:1 selector: y follows d0 while clk is high, d1 while low |
| predrv | d en pg ng vdd vss | one leg pair's pre-driver: gates data with the enable (NAND2 input), break-before-make on the pair's own gate nets (18 devices) |
| drv_pu_leg | pad g zn0 zn1 zn2 zn3 zn4 vddq | 240 ohm pull-up leg to VDDQ: data switch (gate g, low = on) and binary-weighted PMOS fingers with series resistors; zn = ZQ pull-up code, active-low (zn = 31 - u, zn_i = 0 adds finger i), driving the fingers' gates directly (6 devices) |
| drv_pd_leg | pad g z0 z1 z2 z3 z4 vssq | 240 ohm pull-down leg to VSSQ: data switch (gate g, high = on) and binary-weighted NMOS fingers; z = ZQ pull-down code, active-high (6 devices) |
| bias | vbn vdd vss | constant-gm bias with start-up (the thesis's bias circuit, section 3.1) |
| vref_dac | vref c0 c1 c2 c3 c4 c5 vddq vssq | resistor string from RX VDDQ to VSSQ, tap select, decoupling |
| ctle | inp inn outp outn b0 b1 vbn vdd vss | pseudo-differential source-degenerated stage; triode degeneration stepped by b1:b0, with Cs |
| slicer | inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd vss | StrongARM latch with output SR latch and a signed offset trim t5:t0 |
| dqs_rx | dqs vref clk clkb vbn vdd vss | pseudo-differential DQS receiver against vref, to CMOS clocks |
| dly_cell | a y s vdd vss | one delay stage with its load switched by s |
| zq_div | mid vddq vssq | VDDQ/2 reference for the ZQ comparator |

## Parents (included, not listed)

| block | ports | holds |
|---|---|---|
| ser8 | d0..d7 y c1 c1b c2 c2b c3 c3b vdd vss | 8:4 at 1.6 GHz, 4:2 at 3.2 GHz, 2:1 at 6.4 GHz, with retiming latches |
| driver | pad d oe un0..un4 w0..w4 vdd vddq vss vssq | 6 predrivers (one a leg pair), 6 PU legs (code un = 31 - u, active-low, the register's inverted output), 6 PD legs (code w, active-high); no odt port: the receiver's ODT is 4 drv_pu_leg in rx (180 devices) |
| dly_line | a clk_e clk_o s0..s4 vdd vss | dly_cell chain with its decoder; clk_o is the complement of clk_e |
| tx | d0..d7 c1 c1b c2 c2b c3 c3b pad oe u0..u4 w0..w4 vdd vddq vss vssq | ser8 and driver |
| rx | pad dqs q_e q_o codes... vdd vddq vss vssq | ODT legs, vref_dac, bias, ctle, two slicers, dqs_rx, dly_line |
| zq | zqpad codes... cmp_out clk vdd vddq vss vssq | replica legs, zq_div and a slicer as comparator |
| dq_slice | tx and rx on one pad | the IP as a whole |

## Bench parts (benches/parts/, not IP)

| part | what it is |
|---|---|
| channel | package, 50 mm 40 ohm trace (RLGC ladder, loss k1 sqrt(w) + k2 w, 7 dB at 6.4 GHz), package; 200 fF pad and ESD at each end |
| pkg_supply | RLC of the package supply rails, shared by the 8 bits, with the byte's on-die decoupling |
| bench_drv | 40 ohm driver with real edges, for DQS and the 7 neighbours |
| zq_res | the 240 ohm calibration resistor to VSSQ |

## Logic (rtl/, SystemVerilog, 800 MHz word clock)

vepod_ctrl (top) holds: seq (sequencer with time-outs), prbs7 (generator and checker), regs (register
file), zq_cal (pull-up then pull-down code search on the ZQ comparator), vref_train (per-slicer trim
search, 8 bits x 2 slicers), gear16to8 (16-bit words in, 8 bits at 1.6 GHz out to ser8).

Supplies: vdd is the core supply (serialiser, pre-drivers, receiver); vddq and vssq are the I/O rails,
reached through pkg_supply. vdd and vddq follow the corner's {vdd}. Resistors and capacitors are ideal
elements scaled by {rscale} and {cscale}; every local net carries {cwire}.
