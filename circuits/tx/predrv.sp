* predrv: pre-driver of one leg pair: gates the data with the enable, break-before-make
* Ports: d (in, data, CMOS levels; high = pad high) en (in, enable; the driver's oe, static)
*        pg (out, to one drv_pu_leg's g: low = pull-up leg on) ng (out, to one drv_pd_leg's g:
*        high = pull-down leg on) vdd vss (core supply)
* Function: en = 1: d = 1 gives pg low, ng low; d = 0 gives pg high, ng high. en = 0: pg high,
*   ng low (both legs off, the pad left to the line's termination).
* Topology (18 devices): x = NAND2(d, en), which is not d while en = 1 and held high while en = 0.
*   p1 = NOR2(x, ng), pg = not p1: the pull-up turns on only once ng is low (pull-down off).
*   n1 = NAND3(x, en, pg), ng = not n1: the pull-down turns on only once pg is high (pull-up off).
*   Each gate watches the other output net itself, so the second leg of the pair waits for the
*   first leg's gate to have crossed, whatever the load on either. When a leg turns off, its path
*   (x through the NOR2's parallel NMOS, or through the NAND3's parallel PMOS) does not wait.
*   The enable enters the input gate, not an inverter of its own and a third NOR input: x high
*   forces the pull-up off, en in the NAND3 forces the pull-down off. This leaves out the enable
*   inverter (two devices that only invert a static level) and the NOR's third input (20 devices
*   before, 18 now; 12 fewer in the driver), and the NOR's PMOS stack is two deep instead of three
*   (docs/notes/driver-predrv-sizing.md).
* Sizing (fins): input NAND2 PMOS 5 on d, 1 on en (static: it only holds x high while en = 0);
*   NMOS stack 3 on d (next to x) over 16 on en (static, next to vss, so that the stack acts
*   nearly as its 3-fin device alone: with 8 the pull-down's release, and with it the pad's rising
*   delay, came 2 ps late); d sees 5p + 3n as before (the serialiser drives six of them); en sees
*   35 fins (oe is static). NOR2 stack 8 PMOS (two deep; 10 when three deep), parallel NMOS 8;
*   NAND3 stack 8 NMOS, parallel PMOS 10 (n1 rises faster, the pull-down's release back on time);
*   the sensing devices (Npr_b on ng, Nna_a on pg) are rvt, so the NOR2 waits for ng nearer
*   0 and the NAND3 for pg nearer VDD. Output inverters: pg 20n/24p against the pull-up leg's
*   280-fin data switch (about 17 fF); ng 14n/26p against the pull-down's 160 fins (about 10 fF).
*   The pull-down's turn-on path is the faster, to even out the pad's two delays (the line helps
*   the rising edge while both legs are off).
* Assumes: d and en rail to rail from CMOS gates on vdd/vss; en static (oe); pg and ng each load
*   one leg's gate and the wire between them (the driver places one predrv beside each leg pair).
* Figures (schematic, no layout): benches/predrv_bbm.sp, loads one drv_pu_leg and one drv_pd_leg
*   at code 15, d edges 15 ps 20-80 % through 200 ohm:
*   tt: d to pg falling 57.6 ps, d to ng falling 33.2 ps (d rising); d to pg rising 29.7 ps,
*       d to ng rising 53.1 ps (d falling); pg fall/rise 15.0/11.0 ps, ng fall/rise 9.3/11.3 ps
*       (20-80 %); break-before-make: ng below 10 % to pg below 90 % 10.4 ps, pg above 90 % to ng
*       above 10 % 9.3 ps; with en = 0 and d toggling, pg stays above 0.6998 V and ng below 16 uV;
*       charge into d over its rising edge, over VDD, 0.465 fF.
*   ss: delays 72.6 / 39.8 / 36.6 / 68.1 ps in the same order; margins 14.0 and 11.4 ps; d 0.414 fF.
*   ff: delays 48.3 / 28.7 / 25.4 / 44.1 ps; margins 8.0 and 7.4 ps; d 0.545 fF.
*   The 20-device predrv (two input inverters, NOR3) gave, on the same bench: tt 60.8 / 33.1 /
*   30.6 / 53.1 ps, margins 12.5 and 8.6 ps, d 0.465 fF; ss margins 16.7 and 10.3 ps; ff 9.6 and
*   6.8 ps: no delay is slower now by more than 0.2 ps, the smaller margin is larger at each
*   corner, and d's load is the same.
*   In the driver (benches/driver_tran.sp, tt), the same margins on pair 1 under the real line
*   load: 10.9 ps (pad rising) and 9.7 ps (pad falling).
.subckt predrv d en pg ng vdd vss
.param aj=7.29e-16 pj=27e-9
.param pin=5 pen=1 nind=3 nine=16 nr2=8 pr2=8 na3=8 pa3=10 nop=20 pop=24 non=14 pon=26
* x = nand2(d, en): not d while en = 1, high while en = 0
Npin_d x d vdd vdd pmos_lvt l=20n nfin={pin} asej={pin*aj} adej={pin*aj} psej={(2*pin+2)*pj} pdej={(2*pin+2)*pj}
Npin_e x en vdd vdd pmos_lvt l=20n nfin={pen} asej={pen*aj} adej={pen*aj} psej={(2*pen+2)*pj} pdej={(2*pen+2)*pj}
Nnin_d x d s0 vss nmos_lvt l=20n nfin={nind} asej={nind*aj} adej={nind*aj} psej={(2*nind+2)*pj} pdej={(2*nind+2)*pj}
Nnin_e s0 en vss vss nmos_lvt l=20n nfin={nine} asej={nine*aj} adej={nine*aj} psej={(2*nine+2)*pj} pdej={(2*nine+2)*pj}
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
Cw_s2 s2 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_pg pg vss {cwire}
Cw_ng ng vss {cwire}
.ends predrv
