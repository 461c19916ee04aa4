* dq_slice: one DQ bit of the interface, the IP as a whole: the transmit half (tx) and the receive
*   half (rx) on one pad.
* Ports: d0..d7 (in, 1.6 Gb/s each, d0 first on the line), c1 c1b c2 c2b c3 c3b (in, serialiser
*        clock phases 1.6, 3.2, 6.4 GHz and complements), oe (in, output enable, static), un0..un4
*        (in, pull-up ZQ code, active-low: un = 31 - u; shared by the driver's six pull-up legs and
*        the ODT's four), w0..w4 (in, pull-down ZQ code, active-high), pad (inout, the DQ pad),
*        dqs_t dqs_c (in, the strobe pair's pads), q_e q_o (out, even and odd decisions, CMOS on
*        vdd), vc0..vc6 (in, vref code, rx's c0..c6), b0 b1 (in, CTLE boost code), te0..te6
*        to0..to6 (in, even and odd slicer trims, two's complement, t6 the sign), s0..s4 (in, strobe delay code),
*        odtn (in, the DQ and strobe terminations' enable, static, active-low), vdd vss (core),
*        vddq vssq (I/O), vddq_tdq vddq_tdqs (in, the supplies of the DQ pad's four ODT legs and of
*        the strobe pair's eight: a chip ties both to vddq)
* Port names: rx's vref code c0..c6 enters as vc0..vc6, since tx's clock ports c1, c2 and c3 hold
*   those names (ngspice's names are one name space; the positions are the ones of the blocks
*   page's order: tx's inputs, the pad, rx's pins, odtn, the supplies, the terminations'
*   supplies last).
* Modes (oe and odtn static, as a register holds them):
*   write  oe = 1, odtn = VDDQ: the driver drives the pad (40 ohm each way at the calibrated
*          codes), the slice's own terminations off (the DQ pad's and the strobe pair's)
*   read   oe = 0, odtn = 0: the four ODT legs terminate the pad (60 ohm to VDDQ), the strobe
*          pair's eight its two pads, the driver's twelve legs off; rx decides on the pad
*   idle   oe = 0, odtn = VDDQ: every leg on the pads off, the pads high-impedance
*   oe = 1 with odtn = 0 is not a mode: the driver would fight its own 60 ohm to VDDQ.
* Holds: tx (ser8 and the driver, whose own odt input tx ties to vss) and rx (the DQ ODT, the
*   strobe pair's ODT, vref_dac, bias, CTLE, two slicers, dqs_rx, dly_line), both on pad.
*   rx's termination supplies vddq_tdq and vddq_tdqs are ports of the slice, as they are of rx:
*   a chip joins them to vddq, as rx's header says; the lane keeps them apart only to meter the
*   terminations' energy apart from the rest of the slice's. The pull-up ZQ code un0..un4 reaches
*   both halves: the driver's pull-up legs and the ODT legs are the same drv_pu_leg at the same
*   code, so one calibration sets both (40 ohm for six, 60 ohm for four).
* The termination: rx's four DQ legs (odtn), not the driver's odt mode (predrv 1 to 4 holding four
*   of its pull-up legs on; tx ties that input off, as tx's ports have no odt). The pad's
*   capacitance and the eye were the reasons weighed (benches/slice_pad_c.sp, the blocks bench's
*   pad task, transistor schematic, 2026-12-22 09:02 to 09:11 UTC): the specification's block list
*   puts the DQ legs in rx and the odt mode in the driver, so the pad holds both whichever
*   terminates; the choice alone moves nothing. What would move the eye is the driver's odt mode
*   with rx's DQ legs taken out: rx's four legs off add 122 fF at the controller's pad (127.3 fF
*   of rx idle at tt, 129.1 ss, 126.9 ff, the CTLE's input 4.6 to 5.2 fF of it), on they add
*   about 21 fF beside the driver's twelve off at the DRAM's. On the model (the committed figures,
*   bit 0's known-answer codes, by hand 2026-12-22 09:35 UTC) the 122 fF at the near pad cost
*   3.6 / 2.6 / 1.1 mV of the same-bits eye at tt / ss / ff (218.0 against 221.6 mV at tt) and
*   4.3 / 3.7 / 2.5 mV of the worst case: under 2 %, against a deviation from the block list and
*   a termination current that would then share the driver's supply. Not built; rx's legs also
*   keep their own supply port, so the lane meters the termination's energy apart.
* Interlock: nothing in the cell keeps oe = 1 from odtn = 0; the logic does: the byte's MODE
*   register (0 idle, 1 write, 2 read) drives oe and odtn through rtl/slice_mode.sv, two
*   flip-flops that never hold oe = 1 with odtn = 0 and pass one word clock with both off between
*   write and read either way (the logic bench's slice_mode case walks every change).
* A parent: instances only (tx and rx); every net is a port or a child's own, with its {cwire}
*   in that child.
* Figures (transistor schematic, no layout; benches/dq_slice_modes.sp by hand through
*   vepod/bench.py's run_deck, 2026-12-21, at the committed codes tt u = 15 w = 16, ss 24 25,
*   ff 9 9; pad at VDDQ/2), the slice against its blocks on benches/driver_at_code.sp (ron_pd_v50,
*   ron_pu_v50, odt_v50) at the same codes:
*     (ohm, tt / ss / ff)  the slice                  its block
*     write, pull-down     38.955 / 39.310 / 39.509   38.956 / 39.304 / 39.509
*     write, pull-up       40.016 / 39.914 / 39.678   40.012 / 39.921 / 39.670
*     read (the ODT)       60.029 / 59.864 / 59.509   60.018 / 59.876 / 59.504
*     idle, pad current    0.37 / 4.45 / 1.06 uA (0.23 uA at tt on a full DC operating point)
*   Each mode within 0.012 ohm of its block. On a full DC operating point at tt (gmin stepping,
*   not the bench's 50 ps optran) each is within 0.001 ohm (38.957, 40.012, 60.017 ohm): the rest
*   is what the short operating point leaves unsettled, and the legs that a mode leaves off (the
*   ODT's four in write, the driver's twelve in read) and the CTLE's input load the pad less.
.subckt dq_slice d0 d1 d2 d3 d4 d5 d6 d7 c1 c1b c2 c2b c3 c3b oe un0 un1 un2 un3 un4
+ w0 w1 w2 w3 w4 pad dqs_t dqs_c q_e q_o vc0 vc1 vc2 vc3 vc4 vc5 vc6 b0 b1
+ te0 te1 te2 te3 te4 te5 te6 to0 to1 to2 to3 to4 to5 to6 s0 s1 s2 s3 s4 odtn vdd vddq vss vssq
+ vddq_tdq vddq_tdqs
xtx d0 d1 d2 d3 d4 d5 d6 d7 c1 c1b c2 c2b c3 c3b pad oe un0 un1 un2 un3 un4
+ w0 w1 w2 w3 w4 vdd vddq vss vssq tx
xrx pad dqs_t dqs_c q_e q_o un0 un1 un2 un3 un4 vc0 vc1 vc2 vc3 vc4 vc5 vc6 b0 b1
+ te0 te1 te2 te3 te4 te5 te6 to0 to1 to2 to3 to4 to5 to6 s0 s1 s2 s3 s4 vdd vddq vss vssq vddq_tdq
+ vddq_tdqs odtn rx
.ends dq_slice
