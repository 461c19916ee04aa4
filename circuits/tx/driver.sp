* driver: the DQ output driver, six 240 ohm pull-up and six 240 ohm pull-down legs (40 ohm each
*   way), and its receive termination (four pull-up legs, 60 ohm to VDDQ)
* Ports: pad (out, the DQ pad) d (in, serial data from ser8, CMOS on vdd; high = pad high)
*        oe (in, output enable; low = both sides off) odt (in, receive termination, static, CMOS on
*        vdd: high holds pull-up legs 1 to 4 on and every pull-down leg off, whatever d and oe are)
*        un0 un1 un2 un3 un4 (in, ZQ pull-up code,
*        active-low, static, un0 the LSB: un = 31 - u, the complement of the calibrated pull-up
*        code u (larger u = stronger), as the code register's inverted output; un_i = 0 adds
*        finger i) w0 w1 w2 w3 w4 (in, ZQ pull-down code, active-high, static, w0 the LSB,
*        larger = stronger) vdd vss (core supply: the pre-drivers) vddq vssq (I/O supply: the legs)
* Modes: transmit oe = 1, odt = 0; off oe = 0, odt = 0 (all legs off); receive oe = 0, odt = 1:
*   four pull-up legs on at the ZQ pull-up code, 4 x 240 = 60 ohm to VDDQ, the controller's own
*   termination (the specification's "odt holds 4 PU legs on"). oe = 1 with odt = 1 is not a mode:
*   legs 1 to 4 then pull up while legs 5 and 6 follow d.
* Port changes from docs/blocks.md (pad d oe odt u0..u4 w0..w4 ...): none but the pull-up code,
*   which enters active-low (un0..un4): the pull-up legs' code switches are PMOS, and a register
*   holds both a code and its complement, so the complement drives their gates directly and the
*   six legs carry no code inverters (60 static devices fewer; circuits/tx/drv_pu_leg.sp). w stays
*   active-high: it drives the pull-down legs' NMOS code switches directly, as before. tx ties
*   odt to vss (tx's ports in docs/blocks.md have no odt); the receiver's ODT is its own four
*   drv_pu_leg with g tied to vssq, in rx.
* Holds leaf instances only: six predrv (Xpre1..6) and six pairs of legs; predrv k drives pull-up
*   leg Xpuk through pgk and pull-down leg Xpdk through ngk. blocks.md lists 12 pre-drivers; six
*   is the arrangement that makes break-before-make mean something: each predrv watches the two
*   gate nets it drives (its NOR2 waits for ngk low, its NAND3 for pgk high), so the interlock
*   acts on the very nets of the pair, at the pair, with no wire between the gate it senses and the
*   gate it holds off. Twelve single-output pre-drivers would each see only one side; one shared
*   pre-driver would sense a net whose far legs lag it by the wiring.
* Receive mode: predrv 1 to 4 take odt, whose AOI21 input gate holds x low, so pgk low (pull-up
*   leg on) and ngk low (pull-down leg off) through the same interlock as a data edge
*   (circuits/tx/predrv.sp); predrv 5 and 6 take vss on odt, so with oe = 0 their legs are off.
*   All six are the same cell, so d sees six equal loads as before. The termination is the
*   transmit legs themselves at the pull-up code that ZQ set: no leg and no gate is added, and
*   its resistance follows the calibration as the pull-up's does.
* Codes: all six pull-up legs take un (= 31 - u), all six pull-down legs take w. First-cut codes
*   (scripts/zq_sweep.py, benches/driver_ron.sp, tt): u = w = 15, so un = 16 (un4 high, un3..un0
*   low).
* Devices: 192 (six predrv of 20, six drv_pu_leg of 6, six drv_pd_leg of 6); 180 before the odt
*   port (the predrv's 18), 252 with the 20-device predrv and the 16-device pull-up leg of the
*   first cut.
* Assumes: d from the serialiser's last mux; it sees six predrv inputs, 2.80 fF at tt (charge
*   into d over a rising edge, over VDD; 2.49 fF ss, 3.29 fF ff; driver_tran). oe, odt and the codes
*   static, from a register on the same rails (un and w at vssq/vddq levels); odt reaches 388 fins
*   (four predrvs' odt devices); each code bit reaches six legs' gates (un4: 672 fins, w4: 384) and
*   wants a stiff source near the legs
*   (docs/notes/driver-code-coupling.md). The pad is loaded by the package, the pad/ESD
*   capacitance and the channel, outside the IP.
* Figures (schematic, no layout; runs by hand with scripts/runspice.py, 2026-12-20):
*   benches/driver_ron.sp, pad at VDDQ/2 (code read as the active-high u = w, un = 31 - u): six
*     legs 80.2 ohm (code 0) to 27.8 ohm (code 31) pull-down, 84.9 to 26.9 ohm pull-up, at tt;
*     nearest 40 ohm at code 15 at tt (pd 40.13, pu 40.01; four pull-up legs 60.02), code 24 at ss
*     (40.12, 39.92; 59.88) and code 9 at ff (39.51, 39.67; 59.50), through scripts/zq_sweep.py.
*     docs/sweeps/zq_tt.csv holds the tt table. Unchanged to the printed digits (0.0001 ohm) at
*     every code and corner by the odt port.
*   benches/driver_at_code.sp, the receive mode through this driver (oe = 0, odt = 1, d toggling
*     at 12.8 Gb/s) at the lane's codes, pad at 0.2 / 0.5 / 0.8 of VDDQ: tt (u = 15) 60.78 /
*     60.02 / 59.50 ohm, ss (u = 24) 61.64 / 59.87 / 58.73 ohm, ff (u = 9) 59.87 / 59.50 / 59.25
*     ohm; d's toggling moves it by 0.011 to 0.012 ohm peak to peak; within 0.004 ohm of four
*     bare legs as rx holds them, on the same deck (the off legs 5 and 6 and the six off
*     pull-downs leak that little). The blocks bench prints it as odt_drv_ohm at every corner.
*   benches/driver_tran.sp, 12.8 Gb/s, 40 ohm line of 330 ps into 60 ohm to VDDQ, 200 fF at the
*     pad, codes and oe through 100 ohm, odt = 0 from a 0 V source through 100 ohm; tt at codes 15,
*     ss at 24, ff at 9 (u = w; un = 16, 7, 22):
*     pad fall 20-80 % (incident step)  14.0 ps tt, 15.4 ss, 13.4 ff
*     pad rise 20-80 % (incident step)  25.4 ps tt, 33.6 ss, 20.5 ff
*     d to pad, falling / rising        62.6 / 57.6 ps tt, 79.9 / 64.6 ss, 52.3 / 50.2 ff
*     pad levels at tt: 0.700 V high, 0.280 V low (settled)
*     break-before-make on pair 1: 10.9 ps (pad rising), 9.7 ps (pad falling) tt; 14.8 / 11.9 ss;
*       8.3 / 7.7 ff
*     shoot-through (data devices' channel currents, six pairs): peak 0.30 uA tt, 4.6 uA ss,
*       0.09 uA ff (leakage; break-before-make holds); 1.6 fC over 127 bits at tt (19.0 ss, 0.64 ff)
*     mean currents over one PRBS7 period, tt: vdd 0.561 mA, vddq 0.532 mA (into the driver),
*       vssq 3.75 mA (out of it), far-end termination 3.21 mA
*     energy per bit, tt: vdd 30.7 fJ, vddq 29.1 fJ, termination supply 175.7 fJ (235.5 fJ in all);
*       ss 24.8 / 22.4 / 151.0 fJ; ff 39.0 / 36.1 / 200.4 fJ
*   Against the 180-device driver (18-device predrv, no odt) on the same bench, the same day: pad
*     fall 13.9 / 15.4 / 13.4 ps and rise 25.4 / 33.6 / 20.5 ps (tt / ss / ff), d to pad 62.1 / 57.2
*     ps tt, 79.2 / 64.2 ss, 51.9 / 50.0 ff, energy at tt 30.6 / 29.1 / 176.0 fJ: the pad's delays
*     are 0.2 to 0.7 ps later (falling +0.52 ps at tt, +0.71 ss, +0.42 ff; rising +0.32, +0.39,
*     +0.23: the predrv's delays on x's rise, +0.53 ps at tt), its edges the same to 0.01 ps, break-
*     before-make the same to 0.05 ps. CPU time of a run: 88.7 s at tt against 87.4 s the same day
*     (76.6 / 84.0 s ss, 70.7 / 58.8 s ff, on a machine whose other load varied).
*   Against the 252-device driver on the same bench at tt: pad fall 13.4 ps and rise 27.9 ps, d to
*     pad 61.9 / 57.1 ps, energy 30.7 / 28.1 / 177.2 fJ. The fall is 0.5 ps slower because the
*     code nets come straight from the bench's 100 ohm (docs/notes/driver-code-coupling.md);
*     the rise is 2.5 ps faster from the predrv's sharper pg edge.
.subckt driver pad d oe odt un0 un1 un2 un3 un4 w0 w1 w2 w3 w4 vdd vddq vss vssq
Xpre1 d oe odt pg1 ng1 vdd vss predrv
Xpre2 d oe odt pg2 ng2 vdd vss predrv
Xpre3 d oe odt pg3 ng3 vdd vss predrv
Xpre4 d oe odt pg4 ng4 vdd vss predrv
Xpre5 d oe vss pg5 ng5 vdd vss predrv
Xpre6 d oe vss pg6 ng6 vdd vss predrv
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
