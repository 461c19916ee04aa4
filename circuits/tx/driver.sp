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
*   gate nets it drives (its NOR2 waits for ngk low, its NAND3 for pgk high), so the interlock
*   acts on the very nets of the pair, at the pair, with no wire between the gate it senses and the
*   gate it holds off. Twelve single-output pre-drivers would each see only one side; one shared
*   pre-driver would sense a net whose far legs lag it by the wiring.
* Codes: all six pull-up legs take un (= 31 - u), all six pull-down legs take w. First-cut codes
*   (scripts/zq_sweep.py, benches/driver_ron.sp, tt): u = w = 15, so un = 16 (un4 high, un3..un0
*   low).
* Devices: 180 (six predrv of 18, six drv_pu_leg of 6, six drv_pd_leg of 6); 252 with the
*   20-device predrv and the 16-device pull-up leg that held its own code inverters.
* Assumes: d from the serialiser's last mux; it sees six predrv inputs, 2.80 fF at tt (charge
*   into d over a rising edge, over VDD; 2.49 fF ss, 3.29 fF ff; driver_tran). oe and the codes
*   static, from a register on the same rails (un and w at vssq/vddq levels); each code bit
*   reaches six legs' gates (un4: 672 fins, w4: 384) and wants a stiff source near the legs
*   (docs/notes/driver-code-coupling.md). The pad is loaded by the package, the pad/ESD
*   capacitance and the channel, outside the IP.
* Figures (schematic, no layout):
*   benches/driver_ron.sp, pad at VDDQ/2 (code read as the active-high u = w, un = 31 - u): six
*     legs 80.2 ohm (code 0) to 27.8 ohm (code 31) pull-down, 84.9 to 26.9 ohm pull-up, at tt;
*     nearest 40 ohm at code 15 at tt (pd 40.13, pu 40.01; four pull-up legs 60.02), code 24 at ss
*     (40.12, 39.92; 59.88) and code 9 at ff (39.51, 39.67; 59.50), through scripts/zq_sweep.py.
*     docs/sweeps/zq_tt.csv holds the tt table. Unchanged to 0.001 ohm by the active-low code.
*   benches/driver_tran.sp, 12.8 Gb/s, 40 ohm line of 330 ps into 60 ohm to VDDQ, 200 fF at the
*     pad, codes through 100 ohm; tt at codes 15, ss at 24, ff at 9 (u = w; un = 16, 7, 22):
*     pad fall 20-80 % (incident step)  13.9 ps tt, 15.4 ss, 13.4 ff
*     pad rise 20-80 % (incident step)  25.4 ps tt, 33.6 ss, 20.5 ff
*     d to pad, falling / rising        62.1 / 57.2 ps tt, 79.2 / 64.2 ss, 51.9 / 50.0 ff
*     pad levels at tt: 0.700 V high, 0.280 V low (settled)
*     break-before-make on pair 1: 10.9 ps (pad rising), 9.7 ps (pad falling) tt; 14.8 / 11.9 ss;
*       8.3 / 7.6 ff
*     shoot-through (data devices' channel currents, six pairs): peak 0.30 uA tt, 4.6 uA ss,
*       0.09 uA ff (leakage; break-before-make holds); 1.6 fC over 127 bits at tt (19.0 ss, 0.64 ff)
*     mean currents over one PRBS7 period, tt: vdd 0.560 mA, vddq 0.533 mA (into the driver),
*       vssq 3.76 mA (out of it), far-end termination 3.22 mA
*     energy per bit, tt: vdd 30.6 fJ, vddq 29.1 fJ, termination supply 176.0 fJ (235.8 fJ in all);
*       ss 24.7 / 22.4 / 151.4 fJ; ff 38.9 / 36.1 / 200.7 fJ
*   Against the 252-device driver on the same bench at tt: pad fall 13.4 ps and rise 27.9 ps, d to
*     pad 61.9 / 57.1 ps, energy 30.7 / 28.1 / 177.2 fJ. The fall is 0.5 ps slower because the
*     code nets now come straight from the bench's 100 ohm (docs/notes/driver-code-coupling.md);
*     the rise is 2.5 ps faster from the predrv's sharper pg edge. The run took 54 s against 80 s.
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
