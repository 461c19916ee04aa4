* ctle: pseudo-differential source-degenerated CTLE, far pad against vref, boost stepped by b1:b0
*
* Ports: inp  (in)  the far pad, 0.28 V to VDDQ at DC, about +-100 to 210 mV around vref
*        inn  (in)  vref, DC (about 0.49 V at tt) from the reference DAC
*        outp outn (out) to both slicers' inp and inn; outp - outn follows inp - inn (outn is the
*                   drain of the inp stack)
*        b0 b1 (in) boost code, static rail levels on vdd: code = 2*b1 + b0, 0 = least boost
*        vbn  (in)  not used since the headroom revision (the tails' reference is local, below);
*                   the port stays so that the pin order of docs/blocks.md and of rx.sp holds
*        vdd vss    core rails
*
* Topology (the family of Ahad's source-coupled stage, section 3.6, equations 3.13 to 3.15: one
* zero and one pole set by a tunable element; here the element is the triode devices of the
* degeneration network, which the code steps):
*   input devices: each a stack of two nmos_slvt with one gate (Nin_p over Nin2_p, Nin_n over
*       Nin2_n), which acts as one device of twice the length; Rl_p, Rl_n to vdd
*   tails Ntail_p, Ntail_n (nmos_lvt) on vbt, each over a source resistor (Rt_p, Rt_n) to vss;
*       their reference: Rv from vdd into the diode Nv (node vq) stacked on the diode Ndt (node
*       vbt) over Rdt = Rt ntail/ndt, so I_tail = (ntail/ndt) (vdd - v(vq)) / Rv
*   between the sources: Rs0 alone at DC, the same at every code; beside it the HF branch, Cs in
*       two halves (2 Cs each, with Rby across each to set its inner node's DC level) and, between
*       the halves, three triode segments in parallel, each a resistor in two halves around an
*       nmos_slvt switch (Ndeg_a, Ndeg_b, Ndeg_c, on = vdd at the gate). With Rc the branch's
*       resistance at a code (the segments that are on), each half sees half of
*           Z = Rs0 (1 + s Rc Cs) / (1 + s (Rs0 + Rc) Cs),  a = gm Rs0 / 2:
*       DC gain  = gm Rl / (1 + a) at every code,  zero = 1 / (2 pi (Rs0 + Rc) Cs),
*       pole = (1 + a) / (2 pi Cs (Rs0 + (1 + a) Rc)), and above the pole the gain levels at
*       gm Rl / (1 + a Rc / (Rs0 + Rc)); boost at the plateau (1 + a) / (1 + a Rc / (Rs0 + Rc)).
*       Code 0 leaves the branch open (only the parasitic capacitance of the source nodes acts).
*   Decode, thermometer, static CMOS: ua = OR(b0,b1) (segment a, codes 1 to 3), b1 itself
*       (segment b, codes 2 and 3), uc = AND(b0,b1) (segment c, code 3); NOR and NAND each with
*       an inverter (12 devices). Monotonic by construction; each step sized alone.
*   Why this topology (docs/notes/ctle-headroom.md, ctle-degeneration-linearity.md,
*   ctle-cm-spread.md): the first cut stepped the DC degeneration with bare triode devices and
*   compressed the upper half of the eye (1 dB down at vref + 34 to 92 mV); here the DC gain is
*   set by a linear resistor that no code changes, the code steps the HF branch only, and the
*   output common mode is held near the slicers' upper limit at every corner.
*
* Sizing (tt operating point unless said; the figures below are the benches'):
*   nin = 96 (slvt), two in a stack: 235 uA a side, 2.5 uA a fin, the stack's gm about 4 mS (from
*          the DC gain). The stack holds the upper device's output conductance down near its
*          knee at vref + 150 mV: in trial runs of benches/ctle_dc.sp (schematic, ss) the gain at
*          +150 mV fell 0.87 dB with the stack and 0.97 dB with one 48-fin device at the same
*          current. slvt keeps the sources at 0.22 V (ss 0.20 V) for the tails.
*   ntail = 200 (lvt), ndt = 8: the tails run at 1.2 uA a fin (vbt 0.289 V over Rt's 24 mV),
*          Vdsat 0.082 V (0.095 V at ss), against 0.115 V (0.136 V) at the bias block's 4.9 uA a fin.
*   rt = 100 ohm (Rdt = 25 Rt = 2.5 kohm, the same drop under the reference): source degeneration
*          of each tail against its threshold mismatch. The stage is pseudo-differential, so a
*          difference of the two tails' currents must flow through Rs0 and appears at the input as
*          about (Rs0/2) dI; with a tail's current moved by gm dVt / (1 + gm Rt), I Rt = 24 mV at tt
*          (22 mV ss, 28 mV ff) takes the tails' share of the trim-0 offset at the pad from 38.1 to
*          24.7 mV sigma at tt (44.5 to 27.3 at ff, 30.7 to 21.2 at ss) and the spread of the output
*          common mode that the reference's two diodes leave from 30.0 to 17.7 mV sigma at tt
*          (benches/mismatch/groups.py, docs/notes/mismatch-groups.md). The drop comes out of the
*          pad-side tail's Vds at vref - 150 mV, where the gain then expands: with 150 ohm the
*          1 dB point below vref came to vref - 162 mV at ff, with 212 ohm to vref - 142 mV (inside
*          the pad's +-150 mV), against vref - 182 mV here and vref - 272 mV with no Rt (code 3);
*          the stage has no more headroom for degeneration (docs/notes/ctle-headroom.md).
*   rv = 7.85 kohm, nv = 2: vq sits at ndt's and nv's two gate voltages and Rdt's drop (0.624 V
*          tt, 0.595 V ss, 0.646 V ff), so Rv carries 9.7 uA (0.076 V) at tt, 7.4 uA at ss and
*          14.1 uA at ff (the currents of the cell without Rt, whose 10.3 kohm had 0.100 V): the
*          current grows with vdd much faster than vdd does (tail 181 / 235 / 344 uA, ss / tt / ff),
*          and I Rl grows from ss to ff. The output common mode then spans 0.557 to 0.597 V over
*          the corners (40 mV); the first cut, on the bias block's constant-gm current, spanned
*          0.427 to 0.521 V (94 mV), since a constant-gm current makes I Rl largest at ss, the
*          corner with the least headroom (docs/notes/ctle-cm-spread.md).
*   rl = 500 ohm: I Rl = 0.118 V at tt; output common mode 0.582 V tt, 0.557 V ss and 0.597 V at
*          ff, within the slicers' 0.35 to 0.6 V (circuits/rx/slicer.sp, header) at every corner
*          and as high as ff allows, which sets the input devices' headroom at vref + 150 mV.
*   rs0 = 1.1 kohm: a = gm Rs0 / 2 about 2.2, DC gain about -4.2 dB (tt); a lower DC gain leaves
*          less swing at outn at vref + 150 mV, a higher a more boost but a larger source swing.
*   cs = 120 fF (two 240 fF halves): from the values here the code-3 zero is about 1.1 GHz and
*          its pole about 3.2 GHz, so 6.4 GHz sits near the plateau that Rc sets (corner moves in
*          Rs Cs shift the boost less); trials at 130 to 170 fF met the same rows but gave a
*          narrower eye through the bench channel (scratch runs at tt, not kept: 0.90 UI at
*          170 fF, 0.93 UI at 120 fF).
*   segments, resistor (both halves) + switch, and Rc: a 1.23 kohm + 11 fins (0.56 kohm at tt);
*          b 316 ohm + 19 fins (0.32 kohm); c 43 ohm + 141 fins (43 ohm); Rc = 1.79 kohm (code 1),
*          0.47 kohm (code 2), 73 ohm (code 3). About 164 uS a fin at Vgs near 0.45 V; the
*          resistors carry 70 % of segment a and half of b and c, so the switches' spread over the
*          corners moves the boost less, and the DC path holds no triode device at all (a bare
*          triode degeneration compressed the gain: docs/notes/ctle-degeneration-linearity.md).
*   rbig = 50 kohm: with 240 fF, a corner at 13 MHz, far below the band.
*   cbt = 50 fF on vbt against the tails' drain coupling; nlog = 1: the decode drives gates only.
*
* Assumes: inp driven by the pad (its 200 fF and the 60 ohm ODT are the channel's); inn held by
*          the DAC's decap (1 pF in the benches); each output loaded by two slicer inputs; vdd the
*          core supply at the corner's value (the tail current follows vdd - v(vq), about 0.08 V;
*          benches/ctle_ac.sp at tt with vdd 0.71 V instead of 0.70 V: current +5 %, DC gain
*          +0.08 dB, gain at 6.4 GHz +0.16 dB at code 3, output common mode +4 mV).
*
* Figures (schematic, no layout; loads: both slicers, clock held low, trim code 0; runs by hand
* through scripts/runspice.py, 2026-12-21, 01:47 to 01:51 UTC, but benches/ctle_dc.sp's, run again
* on 2026-12-21 from 15:02 to 15:03 UTC after the fix of its saved vectors,
* docs/notes/ctle-dc-bench-reset.md):
*   benches/ctle_ac.sp:
*   code          0       1       2       3
*   tt  boost   0.60    2.45    4.94    7.27 dB  at 6.4 GHz over DC
*       DC gain -4.28  -4.22   -4.22   -4.22 dB  gain at 6.4 GHz -3.68 / -1.77 / 0.72 / 3.05 dB
*   ss  boost   0.78    2.30    4.48    6.82 dB
*       DC gain -4.79  -4.74   -4.74   -4.74 dB
*   ff  boost   0.40    2.45    4.95    6.86 dB
*       DC gain -3.96  -3.90   -3.90   -3.90 dB
*   peak: code 3 3.46 dB at 15.0 GHz (tt; ss 2.19 dB at 10.6 GHz, ff 4.15 dB at 21.1 GHz); code 0
*   rises from -4.3 dB at DC to 0.78 dB at 50 GHz (tt), the source nodes' parasitic capacitance
*   bypassing Rs0 there, ahead of the output pole.
*   output common mode 0.582 V tt, 0.557 V ss, 0.597 V ff; current (vdd) 0.480 mA tt, 0.369 mA ss,
*   0.703 mA ff; input capacitance at 6.4 GHz: inp 3.2 (code 0) to 4.9 fF (code 3), inn 3.22 fF
*   (tt; ss 3.1 to 4.6 and 3.11, ff 3.5 to 5.2 and 3.53 fF); output pole (phase of the
*   differential output impedance at -45 degrees) 83 GHz tt, 71 GHz ss, 101 GHz ff.
*   benches/ctle_dc.sp (inp swept against vref, 401 points over +-400 mV, every code): incremental
*   gain over vref +-150 mV within -0.61 / +0.52 dB of its value at vref at tt, -0.90 / +0.46 dB
*   at ss, -0.60 / +0.64 dB at ff (the four codes within 0.04 dB of each other; the expansion is
*   below vref, the tail on the pad's side near its knee); 1 dB first reached at vref + 174 mV
*   tt, + 156 mV ss, + 172 mV ff, and below vref at vref - 244 mV tt, - 222 mV ss, - 178 mV ff
*   (code 3: - 242, - 220, - 182 mV); at vref +210 / -210 mV the gain is -2.55 / +0.34 dB from its
*   value at vref at tt, -3.25 / -0.56 dB ss, -2.85 / +1.21 dB ff (code 3);
*   input offset under 0.001 mV; outp - outn at vref -150 / +150 mV: -94 / +90 mV tt, -89 / +84 mV
*   ss, -98 / +94 mV ff (at -210 / +210 mV: -133 / +122, -124 / +112, -141 / +126 mV);
*   smallest Vds - Vdsat (Vdsat point by point; code 3, the other codes within 0.3 mV), over vref
*   +-150 mV / over +-210 mV: upper input device on the pad's side +48 / -20 mV tt, +27 / -37 mV
*   ss, +46 / -24 mV ff, each at the window's upper end (vref + 150, + 210 mV); tail on the pad's
*   side (its drain to its source over Rt) -2 / -35 mV tt, -19 / -48 mV ss, +8 / -29 mV ff, each
*   at the lower end (vref - 150, - 210 mV); the vref side 179 / 171 mV (input) and 62 / 56 mV
*   (tail) or more, least at ss. The cell without Rt (the same bench on a scratch copy of it):
*   input +46 / -23 tt, +26 / -39 ss, +43 / -27 mV ff, tail +21 / -15, +0.5 / -31, +35 / -4 mV,
*   so over vref +-150 mV Rt takes 20 to 27 mV (its I Rt) from the pad-side tail and gives the
*   input device 1.5 to 3 mV. (This header gave -55 / -69 / -73 mV for the input device and -60 /
*   -72 / -80 mV for the cell without Rt before: the bench then subtracted one Vdsat, the device's
*   at vref + 400 mV, at every point.)
*   benches/ctle_tran.sp (127 bits of PRBS7 at 12.8 Gb/s through 25 ohm into 2 pF, 7 dB down at
*   6.4 GHz; stand-in load): eye at the pad 213 mV, 0.84 UI; at outp - outn 141 mV, 0.84 UI at
*   code 0 and 253 mV, 0.87 UI at code 3 (tt); ss 128 mV / 0.84 UI and 218 mV / 0.82 UI; ff
*   150 mV / 0.84 UI and 275 mV / 0.95 UI.
*   benches/mismatch/groups.py (20 seeded samples, 12 mV on every device of one group at a time,
*   boost 3, vref code 30, trim 0; docs/notes/mismatch-groups.md): trim-0 offset at the pad,
*   sigma / largest, tt: input devices 11.7 / 27.5 mV, tails 24.7 / 58.4 mV (38.1 / 90.2 mV
*   with no Rt), the other CTLE devices under 0.1 mV (the reference moves the output common mode
*   only: 17.7 mV sigma, 30.0 mV with no Rt), both slicers 36.2 / 92.0 mV, every device 50.0 /
*   93.8 mV (57.9 / 116.4 mV with no Rt); ss and ff in the note.
*   Temperature ends (by hand, outside the sign-off, whose corners are ss at 95 C and ff at 0 C;
*   schematic): the ff corner at 95 C and the ss corner at 0 C, each with its corner's process,
*   supply and passives (`scripts/runspice.py BENCH --corner ff --temp 95`, and `--corner ss
*   --temp 0`), 2026-12-21, 15:02 to 15:04 UTC:
*   benches/ctle_ac.sp   code      0       1       2       3
*   ff 95 C  boost               0.37    2.25    4.58    6.46 dB
*            DC gain            -4.15   -4.09   -4.09   -4.09 dB
*   ss 0 C   boost               0.83    2.43    4.70    7.00 dB
*            DC gain            -4.83   -4.78   -4.78   -4.78 dB
*   The CTLE rows hold at both ends: boost at code 0 at most 1 dB (0.37, 0.83), at code 3 at least
*   5 dB (6.46, 7.00), DC gain at least -6 dB (-4.15, -4.83 at the lowest). Output common mode
*   0.570 V (ff 95 C), 0.585 V (ss 0 C); current 0.840 / 0.274 mA; output pole 102 / 71 GHz.
*   benches/ctle_dc.sp, code 3, beside the sign-off corners (their runs under "Figures" above):
*                                       ff 95 C      ss 0 C      tt          ss          ff
*   gain at vref (dB)                   -4.09        -4.78       -4.22       -4.74       -3.90
*   incremental gain at vref +210 mV,   -5.69        -1.86       -2.55       -3.25       -2.85
*     from that at vref (dB)
*   the same at vref -210 mV (dB)       +1.65        -2.77       +0.34       -0.56       +1.21
*   within vref +-150 mV (dB)           -1.82/+1.15  -0.65/+0.00 -0.61/+0.49 -0.90/+0.42 -0.60/+0.62
*   1 dB points (mV from vref)          -140/+126    -180/+176   -242/+174   -220/+156   -182/+172
*   outp - outn at -210 / +210 mV (mV)  -143/+114    -116/+115   -133/+122   -124/+112   -141/+126
*   output common mode (V)              0.570        0.585       0.582       0.557       0.597
*   pad-side input, Vds - Vdsat, least  -8/-67       +87/+17     +48/-20     +27/-37     +46/-24
*     over +-150 / +-210 mV (mV)
*   pad-side tail, the same (mV)        -11/-44      +1/-28      -2/-35      -19/-48     +8/-29
*   (the input's least at the window's upper end, the tail's at its lower end, at every run).
*   At ff 95 C the current is the largest (0.84 mA), so the output common mode is lower than at ff
*   0 C and the pad-side input device leaves saturation inside vref + 150 mV: both 1 dB points lie
*   inside the pad's +-150 mV there (a miss of this cell's aim, not of a row of the
*   specification). benches/ctle_tran.sp: ff 95 C pad 224 mV / 0.84 UI, code 0 145 mV / 0.84 UI,
*   code 3 263 mV / 0.95 UI; ss 0 C pad 203 mV / 0.84 UI, code 0 127 mV / 0.87 UI, code 3 212 mV /
*   0.82 UI.
*   The lane (benches/lane/lane.py) and the mismatch bench (benches/mismatch/mismatch.py) run this
*   cell inside the sign-off; their figures are in the README, "Results" (the CI run of commit
*   41a9de3, 2026-12-21). Not run: the temperature ends at tt process, the lane or the mismatch
*   bench at the temperature ends above, supply steps beyond the one vdd run under "Assumes",
*   noise.
*
.subckt ctle inp inn outp outn b0 b1 vbn vdd vss
.param aj=7.29e-16 pj=27e-9
.param nin=96 ntail=200 ndt=8 nv=2 nda=11 ndb=19 ndc=141 nlog=1
.param rl=500 rt=100 rv=7.85k rs0=1.1k rbig=50k ra=1.23k rb=316 rc=43 cs=120f cbt=50f
* input devices: each a stack of two nmos_slvt with one gate (a device of twice the length);
* outn is the drain of the inp stack, so outp - outn follows inp - inn
Nin_p outn inp mp vss nmos_slvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Nin2_p mp inp sp vss nmos_slvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Nin_n outp inn mn vss nmos_slvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Nin2_n mn inn sn vss nmos_slvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Rl_p vdd outn {rl*rscale}
Rl_n vdd outp {rl*rscale}
* tails, a wide nmos_lvt each on vbt over its source resistor Rt
Ntail_p sp vbt st_p vss nmos_lvt l=20n nfin={ntail} asej={ntail*aj} adej={ntail*aj} psej={(2*ntail+2)*pj} pdej={(2*ntail+2)*pj}
Ntail_n sn vbt st_n vss nmos_lvt l=20n nfin={ntail} asej={ntail*aj} adej={ntail*aj} psej={(2*ntail+2)*pj} pdej={(2*ntail+2)*pj}
Rt_p st_p vss {rt*rscale}
Rt_n st_n vss {rt*rscale}
* tail reference: Rv from vdd into the diode Nv (vq) stacked on the diode Ndt (vbt) over Rdt; the
* tails mirror Ndt (ntail / ndt = 25, Rdt = 25 Rt, so the same drop under each), and the current
* follows vdd - v(vq)
Rv vdd vq {rv*rscale}
Nv vq vq vbt vss nmos_lvt l=20n nfin={nv} asej={nv*aj} adej={nv*aj} psej={(2*nv+2)*pj} pdej={(2*nv+2)*pj}
Ndt vbt vbt sdt vss nmos_lvt l=20n nfin={ndt} asej={ndt*aj} adej={ndt*aj} psej={(2*ndt+2)*pj} pdej={(2*ndt+2)*pj}
Rdt sdt vss {rt*ntail/ndt*rscale}
Cbt vbt vss {cbt*cscale}
* degeneration between the sources: Rs0 alone at DC (the same at every code); the HF branch, Cs
* in two halves (2 cs each, Rby across each for its DC level) with the code's triode segments
* between them, each a resistor in two halves around an nmos_slvt switch
Rs0 sp sn {rs0*rscale}
Cs_p sp y_p {2*cs*cscale}
Rby_p sp y_p {rbig*rscale}
Cs_n y_n sn {2*cs*cscale}
Rby_n y_n sn {rbig*rscale}
Rsa_p y_p za_p {ra/2*rscale}
Ndeg_a za_p ua za_n vss nmos_slvt l=20n nfin={nda} asej={nda*aj} adej={nda*aj} psej={(2*nda+2)*pj} pdej={(2*nda+2)*pj}
Rsa_n za_n y_n {ra/2*rscale}
Rsb_p y_p zb_p {rb/2*rscale}
Ndeg_b zb_p b1 zb_n vss nmos_slvt l=20n nfin={ndb} asej={ndb*aj} adej={ndb*aj} psej={(2*ndb+2)*pj} pdej={(2*ndb+2)*pj}
Rsb_n zb_n y_n {rb/2*rscale}
Rsc_p y_p zc_p {rc/2*rscale}
Ndeg_c zc_p uc zc_n vss nmos_slvt l=20n nfin={ndc} asej={ndc*aj} adej={ndc*aj} psej={(2*ndc+2)*pj} pdej={(2*ndc+2)*pj}
Rsc_n zc_n y_n {rc/2*rscale}
* code decode, static CMOS (on = vdd): ua = OR(b0,b1) at codes 1 to 3, b1 itself at codes 2 and 3,
* uc = AND(b0,b1) at code 3
Npnor_a xnor b0 vdd vdd pmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Npnor_b ta b1 xnor vdd pmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nnnor_a ta b0 vss vss nmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nnnor_b ta b1 vss vss nmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Npinv_a ua ta vdd vdd pmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nninv_a ua ta vss vss nmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Npnand_a tc b0 vdd vdd pmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Npnand_b tc b1 vdd vdd pmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nnnand_a tc b0 xnand vss nmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nnnand_b xnand b1 vss vss nmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Npinv_c uc tc vdd vdd pmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Nninv_c uc tc vss vss nmos_lvt l=20n nfin={nlog} asej={nlog*aj} adej={nlog*aj} psej={(2*nlog+2)*pj} pdej={(2*nlog+2)*pj}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_mp mp vss {cwire}
Cw_mn mn vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_vq vq vss {cwire}
Cw_vbt vbt vss {cwire}
Cw_st_p st_p vss {cwire}
Cw_st_n st_n vss {cwire}
Cw_sdt sdt vss {cwire}
Cw_y_p y_p vss {cwire}
Cw_y_n y_n vss {cwire}
Cw_za_p za_p vss {cwire}
Cw_za_n za_n vss {cwire}
Cw_zb_p zb_p vss {cwire}
Cw_zb_n zb_n vss {cwire}
Cw_zc_p zc_p vss {cwire}
Cw_zc_n zc_n vss {cwire}
Cw_ta ta vss {cwire}
Cw_ua ua vss {cwire}
Cw_tc tc vss {cwire}
Cw_uc uc vss {cwire}
Cw_xnor xnor vss {cwire}
Cw_xnand xnand vss {cwire}
.ends ctle
