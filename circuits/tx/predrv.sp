* predrv: pre-driver of one leg pair: gates the data with the enable and the receive mode,
*   break-before-make
* Ports: d (in, data, CMOS levels; high = pad high) en (in, enable; the driver's oe, static)
*        odt (in, receive termination, static: high holds the pull-up leg on and the pull-down leg
*        off) pg (out, to one drv_pu_leg's g: low = pull-up leg on) ng (out, to one drv_pd_leg's g:
*        high = pull-down leg on) vdd vss (core supply)
* Port change from the specification's block list (d en pg ng vdd vss; docs/blocks.md now lists
*   odt): odt added after en, so that the driver's odt ("odt holds 4 PU legs on") acts through the
*   leg pairs' own pre-drivers, with no gate of its own on the 280-fin pull-up switch.
* Function: odt = 0: en = 1: d = 1 gives pg low, ng low; d = 0 gives pg high, ng high. en = 0:
*   pg high, ng low (both legs off, the pad left to the line's termination). odt = 1: pg low,
*   ng low whatever d and en are (the pull-up leg on as termination, the pull-down leg off).
* Topology (20 devices): x = AOI21 = not((d and en) or odt): not d while en = 1, held high while
*   en = 0, and held low while odt = 1. Pull-up network: the PMOS on d and on en in parallel, in
*   series with one PMOS on odt (next to vdd, its drain on the inner node s1, not on x);
*   pull-down network: the NMOS stack d over en, in parallel with one NMOS on odt.
*   p1 = NOR2(x, ng), pg = not p1: the pull-up turns on only once ng is low (pull-down off).
*   n1 = NAND3(x, en, pg), ng = not n1: the pull-down turns on only once pg is high (pull-up off).
*   With x low the NAND3 holds ng low, and the NOR2 then turns pg low once ng is low, so the
*   receive mode passes through the same interlock as a data edge.
*   Each gate watches the other output net itself, so the second leg of the pair waits for the
*   first leg's gate to have crossed, whatever the load on either. When a leg turns off, its path
*   (x through the NOR2's parallel NMOS, or through the NAND3's parallel PMOS) does not wait.
*   The enable enters the input gate, not an inverter of its own and a third NOR input: x high
*   forces the pull-up off, en in the NAND3 forces the pull-down off. This leaves out the enable
*   inverter (two devices that only invert a static level) and the NOR's third input (20 devices
*   before the input gate took en, 18 after; 12 fewer in the driver), and the NOR's PMOS stack is
*   two deep instead of three (docs/notes/driver-predrv-sizing.md). The odt devices make it 20
*   again (docs/notes/driver-odt-mode.md).
* Sizing (fins): input gate PMOS 5 on d, 1 on en (static: it only holds x high while en = 0), in
*   series with 96 on odt (static); NMOS stack 3 on d (next to x) over 16 on en (static, next to
*   vss, so that the stack acts nearly as its 3-fin device alone: with 8 the pull-down's release,
*   and with it the pad's rising delay, came 2 ps late), and 1 on odt in parallel (static; x needs
*   only to be held low, against no pull-up, as the odt PMOS is off). The odt PMOS is in series
*   with x's rise (d falling): at 20 fins that edge's two delays came 1.7 ps late at tt, at 64
*   fins 0.7 ps, at 96 fins 0.5 ps, at 128 fins 0.45 ps (predrv_bbm with an x probe, tt,
*   2026-12-20); 0.2 ps of the rest is the 1-fin odt NMOS's drain on x, which also delays the two
*   other delays by 0.3 ps. 96 fins is where a further fin buys little: the four predrvs on odt
*   put 388 fins on the driver's odt (the pull-up code's un4 reaches 672), and odt is static.
*   d sees 5p + 3n as before (the serialiser drives six of them); en sees 35 fins (oe is static).
*   NOR2 stack 8 PMOS (two deep; 10 when three deep), parallel NMOS 8;
*   NAND3 stack 8 NMOS, parallel PMOS 10 (n1 rises faster, the pull-down's release back on time);
*   the sensing devices (Npr_b on ng, Nna_a on pg) are rvt, so the NOR2 waits for ng nearer
*   0 and the NAND3 for pg nearer VDD. Output inverters: pg 20n/24p against the pull-up leg's
*   280-fin data switch (about 17 fF); ng 14n/26p against the pull-down's 160 fins (about 10 fF).
*   The pull-down's turn-on path is the faster, to even out the pad's two delays (the line helps
*   the rising edge while both legs are off).
* Assumes: d, en and odt rail to rail from CMOS gates on vdd/vss; en and odt static (oe, and the
*   controller's receive mode); pg and ng each load one leg's gate and the wire between them (the
*   driver places one predrv beside each leg pair).
* Figures (schematic, no layout): benches/predrv_bbm.sp, loads one drv_pu_leg and one drv_pd_leg
*   at code 15, d edges 15 ps 20-80 % through 200 ohm, odt = 0 but in its own check (runs by hand
*   with scripts/runspice.py, 2026-12-20):
*   tt: d to pg falling 57.8 ps, d to ng falling 33.5 ps (d rising); d to pg rising 30.2 ps,
*       d to ng rising 53.7 ps (d falling); pg fall/rise 15.0/11.0 ps, ng fall/rise 9.3/11.3 ps
*       (20-80 %); break-before-make: ng below 10 % to pg below 90 % 10.4 ps, pg above 90 % to ng
*       above 10 % 9.3 ps; with en = 0 and d toggling, pg stays above 0.6998 V and ng below 18 uV;
*       charge into d over its rising edge, over VDD, 0.465 fF; x's rise (d falling): d to x
*       10.2 ps, 20-80 % 9.1 ps.
*       odt = 1 (en = 0, d toggling): pg below 19 uV, ng below 28 uV; odt to pg falling 91.2 ps (the
*       1-fin NMOS pulls x down; a static mode's entry).
*   ss: delays 73.0 / 40.1 / 37.3 / 68.8 ps in the same order; margins 13.9 and 11.4 ps; d 0.414 fF;
*       odt = 1: pg below 48 uV, ng below 74 uV; odt to pg 118.7 ps.
*   ff: delays 48.5 / 29.0 / 25.8 / 44.6 ps; margins 8.0 and 7.4 ps; d 0.545 fF; odt = 1: pg below
*       15 uV, ng below 23 uV; odt to pg 68.7 ps.
*   Against the 18-device predrv (no odt) on the same bench, the same day: tt 57.6 / 33.2 / 29.7 /
*   53.1 ps, margins 10.4 and 9.3 ps, d 0.465 fF, x's rise 9.8 and 8.7 ps; ss 72.6 / 39.8 / 36.6 /
*   68.1 ps; ff 48.3 / 28.7 / 25.4 / 44.1 ps. The odt devices move the two delays on x's rise by
*   +0.53 ps at tt (+0.72 ss, +0.44 ff), the two on x's fall by +0.28 ps (+0.34, +0.22) and x's own
*   rise by +0.38 ps; the margins and d's load are unchanged to 0.04 ps and 0.001 fF.
*   The 20-device predrv of the first cut (two input inverters, NOR3) gave tt 60.8 / 33.1 / 30.6 /
*   53.1 ps, margins 12.5 and 8.6 ps.
*   In the driver (benches/driver_tran.sp, tt), the same margins on pair 1 under the real line
*   load: 10.9 ps (pad rising) and 9.7 ps (pad falling).
.subckt predrv d en odt pg ng vdd vss
.param aj=7.29e-16 pj=27e-9
.param pin=5 pen=1 pio=96 nind=3 nine=16 nio=1 nr2=8 pr2=8 na3=8 pa3=10 nop=20 pop=24 non=14 pon=26
* x = aoi21(d, en, odt) = not((d and en) or odt): not d while en = 1 and odt = 0, high while
* en = 0 and odt = 0, low while odt = 1
Npin_o s1 odt vdd vdd pmos_lvt l=20n nfin={pio} asej={pio*aj} adej={pio*aj} psej={(2*pio+2)*pj} pdej={(2*pio+2)*pj}
Npin_d x d s1 vdd pmos_lvt l=20n nfin={pin} asej={pin*aj} adej={pin*aj} psej={(2*pin+2)*pj} pdej={(2*pin+2)*pj}
Npin_e x en s1 vdd pmos_lvt l=20n nfin={pen} asej={pen*aj} adej={pen*aj} psej={(2*pen+2)*pj} pdej={(2*pen+2)*pj}
Nnin_d x d s0 vss nmos_lvt l=20n nfin={nind} asej={nind*aj} adej={nind*aj} psej={(2*nind+2)*pj} pdej={(2*nind+2)*pj}
Nnin_e s0 en vss vss nmos_lvt l=20n nfin={nine} asej={nine*aj} adej={nine*aj} psej={(2*nine+2)*pj} pdej={(2*nine+2)*pj}
Nnin_o x odt vss vss nmos_lvt l=20n nfin={nio} asej={nio*aj} adej={nio*aj} psej={(2*nio+2)*pj} pdej={(2*nio+2)*pj}
* p1 = nor2(x, ng)
Npr_a s2 x vdd vdd pmos_lvt l=20n nfin={pr2} asej={pr2*aj} adej={pr2*aj} psej={(2*pr2+2)*pj} pdej={(2*pr2+2)*pj}
Npr_b p1 ng s2 vdd pmos_rvt l=20n nfin={pr2} asej={pr2*aj} adej={pr2*aj} psej={(2*pr2+2)*pj} pdej={(2*pr2+2)*pj}
Nnr_a p1 x vss vss nmos_lvt l=20n nfin={nr2} asej={nr2*aj} adej={nr2*aj} psej={(2*nr2+2)*pj} pdej={(2*nr2+2)*pj}
Nnr_b p1 ng vss vss nmos_lvt l=20n nfin={nr2} asej={nr2*aj} adej={nr2*aj} psej={(2*nr2+2)*pj} pdej={(2*nr2+2)*pj}
* n1 = nand3(x, en, pg)
Npa_a n1 x vdd vdd pmos_lvt l=20n nfin={pa3} asej={pa3*aj} adej={pa3*aj} psej={(2*pa3+2)*pj} pdej={(2*pa3+2)*pj}
Npa_b n1 en vdd vdd pmos_lvt l=20n nfin={pa3} asej={pa3*aj} adej={pa3*aj} psej={(2*pa3+2)*pj} pdej={(2*pa3+2)*pj}
Npa_c n1 pg vdd vdd pmos_lvt l=20n nfin={pa3} asej={pa3*aj} adej={pa3*aj} psej={(2*pa3+2)*pj} pdej={(2*pa3+2)*pj}
Nna_a n1 pg t1 vss nmos_rvt l=20n nfin={na3} asej={na3*aj} adej={na3*aj} psej={(2*na3+2)*pj} pdej={(2*na3+2)*pj}
Nna_b t1 x t2 vss nmos_lvt l=20n nfin={na3} asej={na3*aj} adej={na3*aj} psej={(2*na3+2)*pj} pdej={(2*na3+2)*pj}
Nna_c t2 en vss vss nmos_lvt l=20n nfin={na3} asej={na3*aj} adej={na3*aj} psej={(2*na3+2)*pj} pdej={(2*na3+2)*pj}
* output inverters
Npo_p pg p1 vdd vdd pmos_lvt l=20n nfin={pop} asej={pop*aj} adej={pop*aj} psej={(2*pop+2)*pj} pdej={(2*pop+2)*pj}
Nno_p pg p1 vss vss nmos_lvt l=20n nfin={nop} asej={nop*aj} adej={nop*aj} psej={(2*nop+2)*pj} pdej={(2*nop+2)*pj}
Npo_n ng n1 vdd vdd pmos_lvt l=20n nfin={pon} asej={pon*aj} adej={pon*aj} psej={(2*pon+2)*pj} pdej={(2*pon+2)*pj}
Nno_n ng n1 vss vss nmos_lvt l=20n nfin={non} asej={non*aj} adej={non*aj} psej={(2*non+2)*pj} pdej={(2*non+2)*pj}
Cw_x x vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_pg pg vss {cwire}
Cw_ng ng vss {cwire}
.ends predrv
