* pkg_supply: one side's package supply rails for the byte (a bench part, not IP)
* Ports: vddq_brd vssq_brd (board side: the bench's ideal supply and 0), vddq_die vssq_die (die
*        side: the I/O rails of the 8 DQ drivers or ODT legs of the byte and of DQS).
* One instance for the transmit die and one for the receive die.
* Holds, per rail, the byte's share of balls, vias and package planes as a series R-L, and across
* the die rails the byte's on-die decoupling as C with its ESR:
*   vddq_brd -- Rv -- Lv -- vddq_die        vssq_brd -- Rg -- Lg -- vssq_die
*   vddq_die -- Resr -- Cdie -- vssq_die
* Values (bench parts are NOT scaled by {rscale} or {cscale}: the same at every corner):
*   lrail = 70 pH, rrail = 7 mohm a rail: six VDDQ and six VSSQ balls for the byte's nine signals
*     (12 supply balls to 9 signals, the ratio of a package built for 10 Gb/s and more), each
*     ball with its board and package vias and plane path about 0.4 nH and 40 mohm, in
*     parallel; the loop through both rails is 0.14 nH.
*   cdie = 800 pF: the byte's on-die decoupling, about 0.04 mm2 of thin-oxide MOS capacitance
*     at 20 fF/um2. With the 0.14 nH loop it resonates at 1/(2 pi sqrt(0.14n 0.8n)) = 476 MHz.
*   resr = 0.42 ohm: the decap's channel and grid resistance, set equal to sqrt(L/C) =
*     sqrt(0.14n/0.8n) = 0.42 ohm, so the rail-to-rail impedance the die sees is nearly flat at
*     about 0.42 ohm around and above the resonance (damped, Q = 1: no peak to ring at).
* Droop: nine drivers of 40 ohm into 60 ohm ODT each change their rail current by about
*   6 mA in an edge (a low bit draws VDDQ/(40 + 60 + 1.4) = 6.9 mA through the transmit VSSQ;
*   a rising edge launches (0.7 - 0.28)/80 = 5.3 mA from the transmit VDDQ), so a byte switching
*   together steps each rail by about 50 to 60 mA: about 25 mV across 0.42 ohm between the rails.
*   The rails also move together against the board (ground bounce), by L di/dt of the byte's
*   signal current returning through the balls: that is the larger effect, and it lasts an edge.
*   benches/channel_pkg_ssn.sp (nine bench_drv into channel_nb and 60 ohm ODT, all switching
*   together with 15 ps 20-80 % edges, tt, schematic values, no layout) gives:
*     transmit rail (vddq_die - vssq_die) droop 3.7 mV as the byte rises, 17.6 mV as it falls;
*     transmit VSSQ against the board: 141 mV peak, for about one edge (the ground bounce);
*     receive rail droop 12.6 mV and rise 13.4 mV (the ODT current arriving, 60 ohm legs);
*     (ss: 16.7 mV fall droop, 134 mV bounce; ff: 18.4 mV, 148 mV; the same parts at each corner).
*   benches/channel_pkg_quiet.sp (eight switch, one DQ held low, tt): the quiet line's far pad
*     moves +51 / -46 mV around its 0.286 V low level, in spikes an edge long.
* Not modelled: package plane capacitance, the board's own supply network (ideal at vddq_brd),
*   coupling between the signal lines.
.subckt pkg_supply vddq_brd vssq_brd vddq_die vssq_die lrail=70p rrail=7m cdie=800p resr=0.42
Rv vddq_brd v1 {rrail}
Lv v1 vddq_die {lrail}
Rg vssq_brd g1 {rrail}
Lg g1 vssq_die {lrail}
Resr vddq_die c1 {resr}
Cdie c1 vssq_die {cdie}
.ends pkg_supply
