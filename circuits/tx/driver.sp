* driver: the DQ output driver, six 240 ohm pull-up and six 240 ohm pull-down legs (40 ohm each way)
* Ports: pad (out, the DQ pad) d (in, serial data from ser8, CMOS on vdd; high = pad high)
*        oe (in, output enable; low = both sides off) un0 un1 un2 un3 un4 (in, ZQ pull-up code,
*        active-low, static, un0 the LSB: un = 31 - u, the complement of the calibrated pull-up
*        code u (larger u = stronger), as the code register's inverted output; un_i = 0 adds
*        finger i) w0 w1 w2 w3 w4 (in, ZQ pull-down code, active-high, static, w0 the LSB,
*        larger = stronger) vdd vss (core supply: the pre-drivers) vddq vssq (I/O supply: the legs)
* Port changes from docs/blocks.md (pad d oe odt u0..u4 w0..w4 ...): no odt port. The controller's
*   receive mode (four pull-up legs held on as termination) is not built here; the receiver's ODT
*   is four drv_pu_leg with g tied to vssq, in rx. The pull-up code enters active-low (un0..un4):
*   the pull-up legs' code switches are PMOS, and a register holds both a code and its
*   complement, so the complement drives their gates directly and the six legs carry no code
*   inverters (60 static devices fewer; circuits/tx/drv_pu_leg.sp). w stays active-high: it
*   drives the pull-down legs' NMOS code switches directly, as before.
* Holds leaf instances only: six predrv (Xpre1..6) and six pairs of legs; predrv k drives pull-up
*   leg Xpuk through pgk and pull-down leg Xpdk through ngk. blocks.md lists 12 pre-drivers; six
*   is the arrangement that makes break-before-make mean something: each predrv watches the two
*   gate nets it drives (its NOR3 waits for ngk low, its NAND3 for pgk high), so the interlock
*   acts on the very nets of the pair, at the pair, with no wire between the gate it senses and the
*   gate it holds off. Twelve single-output pre-drivers would each see only one side; one shared
*   pre-driver would sense a net whose far legs lag it by the wiring.
* Codes: all six pull-up legs take un (= 31 - u), all six pull-down legs take w. First-cut codes
*   (scripts/zq_sweep.py, benches/driver_ron.sp, tt): u = w = 15, so un = 16 (un4 high, un3..un0
*   low).
* Assumes: d from the serialiser's last mux; it sees six predrv inputs, 2.80 fF
*   at tt (charge into d over a rising edge, over VDD; 2.48 fF ss, 3.28 fF ff; driver_tran).
*   The pad is loaded by the package, the pad/ESD capacitance and the channel, outside the IP.
* Figures (schematic, no layout):
*   benches/driver_ron.sp, pad at VDDQ/2: six legs 80.2 ohm (code 0) to 27.8 ohm (code 31)
*     pull-down, 84.9 to 26.9 ohm pull-up, at tt; nearest 40 ohm at code 15 at tt (pd 40.13, pu
*     40.01; four pull-up legs 60.02), code 24 at ss (40.12, 39.92; 59.88) and code 9 at ff
*     (39.51, 39.67; 59.50). docs/sweeps/zq_tt.csv holds the tt table.
*   benches/driver_tran.sp, 12.8 Gb/s, 40 ohm line of 330 ps into 60 ohm to VDDQ, 200 fF at the
*     pad, codes through 100 ohm; tt at codes 15, ss at 24, ff at 9:
*     pad fall 20-80 % (incident step)  13.4 ps tt, 14.5 ss, 13.0 ff
*     pad rise 20-80 % (incident step)  27.9 ps tt, 37.0 ss, 22.4 ff
*     d to pad, falling / rising        61.9 / 57.1 ps tt, 78.8 / 63.3 ss, 51.8 / 51.2 ff
*     pad levels at tt: 0.700 V high, 0.280 V low (settled)
*     shoot-through (data devices' channel currents, six pairs): peak 0.31 uA tt, 4.8 uA ss,
*       0.10 uA ff (leakage; break-before-make holds); 1.6 fC over 127 bits at tt
*     mean currents over one PRBS7 period, tt: vdd 0.562 mA, vddq 0.514 mA (into the driver),
*       vssq 3.76 mA (out of it), far-end termination 3.24 mA
*     energy per bit, tt: vdd 30.7 fJ, vddq 28.1 fJ, termination supply 177.2 fJ (236 fJ in all);
*       ss 24.4 / 21.3 / 154.1 fJ; ff 39.1 / 35.0 / 201.6 fJ
.subckt driver pad d oe un0 un1 un2 un3 un4 w0 w1 w2 w3 w4 vdd vddq vss vssq
Xpre1 d oe pg1 ng1 vdd vss predrv
Xpre2 d oe pg2 ng2 vdd vss predrv
Xpre3 d oe pg3 ng3 vdd vss predrv
Xpre4 d oe pg4 ng4 vdd vss predrv
Xpre5 d oe pg5 ng5 vdd vss predrv
Xpre6 d oe pg6 ng6 vdd vss predrv
Xpu1 pad pg1 un0 un1 un2 un3 un4 vddq drv_pu_leg
Xpu2 pad pg2 un0 un1 un2 un3 un4 vddq drv_pu_leg
Xpu3 pad pg3 un0 un1 un2 un3 un4 vddq drv_pu_leg
Xpu4 pad pg4 un0 un1 un2 un3 un4 vddq drv_pu_leg
Xpu5 pad pg5 un0 un1 un2 un3 un4 vddq drv_pu_leg
Xpu6 pad pg6 un0 un1 un2 un3 un4 vddq drv_pu_leg
Xpd1 pad ng1 w0 w1 w2 w3 w4 vssq drv_pd_leg
Xpd2 pad ng2 w0 w1 w2 w3 w4 vssq drv_pd_leg
Xpd3 pad ng3 w0 w1 w2 w3 w4 vssq drv_pd_leg
Xpd4 pad ng4 w0 w1 w2 w3 w4 vssq drv_pd_leg
Xpd5 pad ng5 w0 w1 w2 w3 w4 vssq drv_pd_leg
Xpd6 pad ng6 w0 w1 w2 w3 w4 vssq drv_pd_leg
.ends driver
