* slice_pad_c: the DQ pad's small-signal admittance Y = G + jwC at the lane's ends, one DUT a run
* DUTs (.param dut), each with its pad on the bench's source:
*   0  dq_slice in read mode (oe = 0: the driver's twelve legs off; odtn = 0: rx's four DQ ODT legs
*      on), the DRAM's end of the lane: its pad's C is the model's far pad load (the ODT on, the
*      driver off, the CTLE's input and every wire on the pad)
*   1  rx alone with odtn at VDDQ (its four DQ ODT legs off): the controller's receive half idle
*      beside its transmitting driver, what the near pad holds beyond the tx's own capacitance.
*      The model's near-end Thevenin source holds the tx's own: it is fitted from
*      benches/model_tx.sp, tx alone into the channel, v_s = v_pad + R_s i_pad with i_pad the
*      current out of tx into the channel (its 0 V source sits between tx's pad and the channel),
*      so whatever tx's pad holds is inside the source (vepod/model/driver.py, measured_source)
*   2  rx alone with odtn = 0 (its ODT on): the far pad less tx's twelve legs, to set beside the
*      CTLE's input alone (ctle_cin_f, benches/ctle_ac.sp), all that the model put at the far pad
*      before these figures
* Why one DUT a run: the operating point (gmin stepping) takes about as many Newton iterations for
*   one DUT as for three in one circuit (about 1300 to 1500 at tt), each costing the whole
*   circuit's load: the three DUTs in one run cost 29.5 CPU s at tt, one a run 13.6 in all.
* Codes: .param u w (the ZQ codes, the pull-up active-high; its bits enter as un = 31 - u, as a
*   register's inverted outputs give them; default tt's 15 and 16); vref (the vref code, default
*   64: 0.67 VDDQ, some 20 mV below the pad's mean level, so that the CTLE's output and the
*   evaluating slicer are decided); boost 3 (the code trained at every corner, and the one at
*   which ctle_ac.sp takes ctle_cin_f), both trims 0, strobe 16, all as static rail levels.
* Pad level: .param vpad, a fraction of VDDQ: the pad's mean level in the lane, the middle of the
*   POD swing: the high level VDDQ, the low level the divider of the driver's pull-down Ron_pd(w),
*   the channel's DC resistance R_dc and the far ODT R_odt(u) to VDDQ, at the far pad
*   (Ron_pd + R_dc)/(Ron_pd + R_dc + R_odt), at the near pad Ron_pd/(...). The blocks bench
*   (benches/blocks/blocks.py, pad_levels) takes them from its driver sweep at the same codes
*   (the far level for DUTs 0 and 2, the near one for 1); the default is tt's far level (38.96,
*   1.533 and 60.02 ohm: 0.7014; the near one 0.6938).
* Sources (behavioural, not IP): the pad on an ideal voltage source (DC at the level, ac 1),
*   whose current gives Y = -I/V; the serialiser's clocks held static (c1 c2 c3 low, their
*   complements high), the eight data inputs low; DQS_t at VDDQ and DQS_c at 0.6 VDDQ (static:
*   their ODT draws from them); the decisions q_e and q_o each drive one 2-fin inverter with
*   {cwire} on its output, as in the lane and benches/dq_slice_modes.sp.
* Method: the operating point by gmin stepping from the start (.option noopiter: without it the
*   direct Newton step printed "singular matrix" at a slicer's node at ss for DUT 0 and at ff for
*   DUT 1). Not by a short transient (optran, as dq_slice_modes.sp takes it): the CTLE's
*   degeneration nodes reach their DC level through 50 kohm beside 240 fF (12 ns), so after a
*   50 ps optran its output common mode sat at 0.69 V, not 0.58 V, and C moved by 0.8 fF at each
*   DUT. Then ac lin from 1 GHz to 6.4 GHz in 0.2 GHz steps (28 points). The blocks bench
*   (pad_capacitance) reads slice_pad_c.txt: C = Im(Y)/(2 pi f) at 6.4 GHz, its spread over the
*   band, and G = Re(Y).
* Operating point retried: where gmin stepping fails or prints "singular matrix" (at ss for both rx
*   runs), the blocks bench runs the deck again with a shunt from every node to ground (pad_c_run:
*   .option rshunt, the lane's list), which moved no C by more than 0.0002 fF where both ran
*   (docs/notes/slice-pad-c-op.md).
* Writes slice_pad_c.txt (wrdata, a name line, then the columns frequency [Hz], Re(Y), Im(Y) [S]),
*   then prints bench_end = 1.
* Figures (transistor schematic, no layout; the blocks bench's figures runs, benches/blocks/blocks.py
*   --corner C --figures-only, 2026-12-22 from 09:02 UTC, working tree of branch wt-a at commit
*   535df40's sources; the codes tt u = w = 15, ss 24, ff 9), C at 6.4 GHz, tt / ss / ff:
*     dut 0, read        303.53 / 302.29 / 311.01 fF
*     dut 1, rx idle     127.25 / 129.09 / 126.88 fF
*     dut 2, rx read      26.12 /  22.12 /  32.80 fF   (ctle_cin_f 4.91 / 4.56 / 5.18 fF)
*   C's spread over 1 to 6.4 GHz: 3.2 % at most for duts 0 and 1 (falling with f), 6.6 % for dut 2
*   (rising); docs/notes/model-pad-capacitance.md has the rest.
* Cost: 3 to 7 CPU s a run at tt (13.6 s for the three, hand runs at 08:45 UTC; 18 to 24 s inside the
*   figures runs beside the other decks), more where an operating point is retried (34 s at ss).
.param dut=0 u=15 w=16 vpad=0.7014 vref=64
.include header.spice
.include circuits/tx/ser_latch.sp
.include circuits/tx/ser_mux2.sp
.include circuits/tx/predrv.sp
.include circuits/tx/drv_pu_leg.sp
.include circuits/tx/drv_pd_leg.sp
.include circuits/rx/vref_dac.sp
.include circuits/rx/bias.sp
.include circuits/rx/ctle.sp
.include circuits/rx/slicer.sp
.include circuits/rx/dqs_rx.sp
.include circuits/rx/dly_cell.sp
.include circuits/rx/dly_split.sp
.include circuits/tx/ser8.sp
.include circuits/tx/driver.sp
.include circuits/tx/tx.sp
.include circuits/rx/dly_line.sp
.include circuits/rx/rx.sp
.include circuits/dq_slice/dq_slice.sp
.option noopiter
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vdd}
Vhi hi 0 {vdd}
* ZQ code bits as static rail levels; the pull-up side takes its code active-low
Vw0 w0 0 {vdd*(w - 2*floor(w/2))}
Vw1 w1 0 {vdd*(floor(w/2) - 2*floor(w/4))}
Vw2 w2 0 {vdd*(floor(w/4) - 2*floor(w/8))}
Vw3 w3 0 {vdd*(floor(w/8) - 2*floor(w/16))}
Vw4 w4 0 {vdd*(floor(w/16) - 2*floor(w/32))}
Vun0 un0 0 {vdd*(1 - u + 2*floor(u/2))}
Vun1 un1 0 {vdd*(1 - floor(u/2) + 2*floor(u/4))}
Vun2 un2 0 {vdd*(1 - floor(u/4) + 2*floor(u/8))}
Vun3 un3 0 {vdd*(1 - floor(u/8) + 2*floor(u/16))}
Vun4 un4 0 {vdd*(1 - floor(u/16) + 2*floor(u/32))}
* vref code bits
Vc0 vc0 0 {vdd*(vref - 2*floor(vref/2))}
Vc1 vc1 0 {vdd*(floor(vref/2) - 2*floor(vref/4))}
Vc2 vc2 0 {vdd*(floor(vref/4) - 2*floor(vref/8))}
Vc3 vc3 0 {vdd*(floor(vref/8) - 2*floor(vref/16))}
Vc4 vc4 0 {vdd*(floor(vref/16) - 2*floor(vref/32))}
Vc5 vc5 0 {vdd*(floor(vref/32) - 2*floor(vref/64))}
Vc6 vc6 0 {vdd*(floor(vref/64) - 2*floor(vref/128))}
* the strobe pair's pads
Vdqst dqs_t 0 {vdd}
Vdqsc dqs_c 0 {0.6*vdd}
* the pad: DC at its lane level, ac 1
Vpad pad 0 dc {vpad*vdd} ac 1
.if (dut == 0)
* dq_slice in read mode: data 0, clocks static (c1 c2 c3 low), oe = 0, codes u w, the vref code,
* boost 3 (b0 b1 high), trims 0, strobe 16 (s4), odtn = 0
xs 0 0 0 0 0 0 0 0 0 hi 0 hi 0 hi 0 un0 un1 un2 un3 un4 w0 w1 w2 w3 w4 pad
+ dqs_t dqs_c q_e q_o vc0 vc1 vc2 vc3 vc4 vc5 vc6 hi hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hi
+ 0 vdd vddq 0 0 vddq vddq dq_slice
.elseif (dut == 1)
* rx alone, odtn at VDDQ (its DQ ODT off)
xr pad dqs_t dqs_c q_e q_o un0 un1 un2 un3 un4 vc0 vc1 vc2 vc3 vc4 vc5 vc6 hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hi vdd vddq 0 0 vddq vddq hi rx
.else
* rx alone, odtn = 0 (its DQ ODT on)
xr pad dqs_t dqs_c q_e q_o un0 un1 un2 un3 un4 vc0 vc1 vc2 vc3 vc4 vc5 vc6 hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hi vdd vddq 0 0 vddq vddq 0 rx
.endif
* the decisions' next stage: one small inverter each
Nld_e_n q_e_l q_e 0 0 nmos_lvt l=20n nfin=2
Nld_e_p q_e_l q_e vdd vdd pmos_lvt l=20n nfin=2
Cld_e q_e_l 0 {cwire}
Nld_o_n q_o_l q_o 0 0 nmos_lvt l=20n nfin=2
Nld_o_p q_o_l q_o vdd vdd pmos_lvt l=20n nfin=2
Cld_o q_o_l 0 {cwire}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 28 1e9 6.4e9
let y = -i(Vpad)/v(pad)
let g = real(y)
let b = imag(y)
wrdata slice_pad_c.txt g b
echo bench_end = 1
.endc
.end
