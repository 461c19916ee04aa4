* bias: constant-gm current reference with start-up; vbn is the gate voltage for NMOS tail sources
*
* Ports: vbn (out) gate bias for nmos_lvt tails: the gate-source voltage of the reference Nref,
*                  an nmos_lvt nfin=4 diode carrying the loop current; a consumer's nmos_lvt of
*                  N fins on vbn carries about N x the current per fin below. Gates only: no DC
*                  current may be drawn from vbn.
*        vdd vss (core rails)
*
* Reference and current per fin (benches/bias_dc.sp, schematic, probes nmos_lvt nfin=4 on vbn):
*          corner   vbn       drain at 0.25 V   drain at 0.35 V (the reference's own ~0.34 V)
*          tt       0.338 V   4.90 uA/fin       5.11 uA/fin
*          ss       0.346 V   4.65 uA/fin       4.86 uA/fin
*          ff       0.337 V   6.06 uA/fin       6.34 uA/fin
*        The current follows 1/Rb (so 1/rscale): a constant-gm reference holds gm, not current.
*
* Topology (the family of Ahad, section 3.1: self-biased constant-gm loop with a start-up; no
* cascodes here, since 0.7 V leaves no room for them):
*   Nref  nmos_lvt nfin=4, diode: vbn = its Vgs at the loop current
*   Nk    nmos_lvt nfin=16 (K = 4) on vbn with Rb in its source: I Rb = Vgs(Nref) - Vgs(Nk),
*         so gm(Nref) is set by 1/Rb (about 2 (1 - 1/sqrt K) / Rb in square law)
*   Npm_a (diode, vp) and Npm_b, pmos_lvt nfin=4: 1:1 mirror closing the loop
*   start-up: Npsu (pmos_rvt nfin=1, gate vbn) pulls su high while vbn is low; Nkick (nmos_lvt
*         nfin=1, gate su, drain vdd, source vbn) then drives current into Nref until the loop
*         takes over; Nnsu (nmos_lvt nfin=2, gate vbn) pulls su to a few mV once vbn is up, and
*         Nkick is left with Vgs near -0.33 V (off). Without Nkick the 1 ns supply ramp leaves the
*         loop in its zero-current state (vbn 18 mV: docs/notes/bias-startup.md).
*   Cdec  100 fF on vbn against kickback from the tails' drains
*
* Sizing:
*   rb = 3.5 kohm: 20 uA a branch at tt (5 uA a fin in Nref), I Rb = 71 mV. 2.2 kohm gave 40 uA
*          and starved the CTLE's headroom (docs/notes/bias-rb-sizing.md).
*   nk = 16: K = 4 gives I Rb of about 70 mV in moderate inversion, large against the loop's
*          systematic offsets (DIBL, mirror Vds difference).
*   np = 4: 5 uA a fin, Vsg about 0.36 V, so vp = 0.34 V keeps Nk saturated (Vds 0.27 V) and
*          Npm_a and Npm_b at nearly equal Vsd (0.36 V and 0.36 V).
*   nsu_p = 1 (rvt): about 26 uA at Vsg = 0.7 V for the start, about 2 uA at Vsg = 0.36 V once
*          running; nsu_n = 2 sinks about 10 uA at vbn, so su stays low.
*   cdec = 100 fF: start-up settles in 4.6 ns at tt.
*
* Load: vbn feeds dqs_rx's tails. Since its headroom revision the CTLE biases its tails from a
*   local reference (circuits/rx/ctle.sp) and its vbn pin is unused, so the figures below, taken
*   with the earlier CTLE's tails as the load, state a heavier gate load than the block now drives
*   (not rerun with dqs_rx as the load).
* Figures (schematic, no layout), benches/bias_dc.sp with the earlier CTLE's tails as load:
*   supply current 43.2 uA tt, 40.9 uA ss, 54.9 uA ff (under 0.2 mA);
*   start-up, vdd from 0 V in 1 ns: vbn ends within 0.001 mV of the operating point at every
*   corner, settling (within 1 %) in 4.6 ns tt, 7.0 ns ss, 2.9 ns ff; the CTLE then draws
*   0.485 mA tt, 0.451 mA ss, 0.608 mA ff (its inputs at 0.7 x vdd), as at its operating point.
*   Not run: supply sensitivity within a corner, mismatch.
*
.subckt bias vbn vdd vss
.param aj=7.29e-16 pj=27e-9
.param nref=4 nk=16 np=4 nsu_p=1 nsu_n=2 nkick=1
.param rb=3.5k cdec=100f
* core loop: Nref (diode) and Nk (K = nk/nref times wider, Rb in its source), PMOS mirror on top
Nref vbn vbn vss vss nmos_lvt l=20n nfin={nref} asej={nref*aj} adej={nref*aj} psej={(2*nref+2)*pj} pdej={(2*nref+2)*pj}
Nk vp vbn vr vss nmos_lvt l=20n nfin={nk} asej={nk*aj} adej={nk*aj} psej={(2*nk+2)*pj} pdej={(2*nk+2)*pj}
Rb vr vss {rb*rscale}
Npm_a vp vp vdd vdd pmos_lvt l=20n nfin={np} asej={np*aj} adej={np*aj} psej={(2*np+2)*pj} pdej={(2*np+2)*pj}
Npm_b vbn vp vdd vdd pmos_lvt l=20n nfin={np} asej={np*aj} adej={np*aj} psej={(2*np+2)*pj} pdej={(2*np+2)*pj}
* start-up: su is high while vbn is low; Nkick then drives current into Nref until vbn rises
Npsu su vbn vdd vdd pmos_rvt l=20n nfin={nsu_p} asej={nsu_p*aj} adej={nsu_p*aj} psej={(2*nsu_p+2)*pj} pdej={(2*nsu_p+2)*pj}
Nnsu su vbn vss vss nmos_lvt l=20n nfin={nsu_n} asej={nsu_n*aj} adej={nsu_n*aj} psej={(2*nsu_n+2)*pj} pdej={(2*nsu_n+2)*pj}
Nkick vdd su vbn vss nmos_lvt l=20n nfin={nkick} asej={nkick*aj} adej={nkick*aj} psej={(2*nkick+2)*pj} pdej={(2*nkick+2)*pj}
Cdec vbn vss {cdec*cscale}
Cw_vbn vbn vss {cwire}
Cw_vp vp vss {cwire}
Cw_vr vr vss {cwire}
Cw_su su vss {cwire}
.ends bias
