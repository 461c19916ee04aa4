* dqs_rx: pseudo-differential DQS receiver, the far DQS pad against vref, to complementary CMOS clocks
* Ports: dqs (in, the far DQS pad: about 0.3 to 0.7 V at DC, centred near vref, much smaller at
*        6.4 GHz after the channel) vref (in, the reference DAC's output, about 0.49 V)
*        clk (out, CMOS, high while dqs is above vref) clkb (out, CMOS, its complement)
*        vbn (in, the bias block's NMOS tail gate) vdd vss (core rails)
* Topology: three stages.
*   1. NMOS pair Nin_p (dqs) / Nin_n (vref), tail Ntail from vbn, load resistors Rl_p/Rl_n to vdd:
*      a differential gain of about 2.5 with its output common mode near 0.44 V (tt), which suits
*      the NMOS inputs of stage 2.
*   2. Two current-mirror (five-transistor) stages on the same pair of nets with swapped inputs:
*      zp rises with dqs, zn falls. Each reads only the difference of stage 1, so stage 1's common
*      mode, which moves with the corner and the resistor spread, does not move the crossing; each
*      output balances at the mirror's level (about 0.31 V at tt), inside the inverters' high-gain
*      region (docs/notes/strobe-dqs-duty.md: inverters straight on stage 1 gave 56 to 69 % duty).
*   3. Inverters Na (zp -> ym, zn -> yp), a weak cross-coupled pair Nx (rvt, one fin) between ym
*      and yp that pulls their crossings together, and drivers Nb: ym -> clk, yp -> clkb.
* Sizing: Nin four fins (lvt) for gm at a 0.44 to 0.49 V common mode with 0.1 V left on the tail;
*   Ntail 16 fins, about 80 uA (estimated, 5 uA a fin, less for its lower Vds) from vbn;
*   Rl = 8 kohm for the 0.26 V drop that sets stage 1's common mode (0.44 V at tt, 0.40 V at ss,
*   0.51 V at ff), with an output pole estimated near 30 GHz (8 kohm, about 0.6 fF); stage 2
*   input pairs two fins, tails eight fins (about 40 uA each, estimated), mirrors two fins;
*   Na and Nb two fins; Nb drives one dly_cell input (two fins) plus wire.
* Assumes: vbn from a diode-connected nmos_lvt at 5 uA a fin (the bias block's reference is not
*   fixed yet; the benches make vbn from a bench current of 20 uA into nmos_lvt nfin=4); vref from
*   the reference DAC (2 kohm, 1 pF decoupled); clk loaded by dly_line's input (one dly_cell);
*   clkb should be loaded alike (one dly_cell as a dummy) so that the two sides stay matched.
* Figures (schematic, benches/dqs_rx_tran.sp, 6.4 GHz, 20 ps edges, 40 ohm source):
*   clk delay from DQS crossing vref (rising) to clk crossing vdd/2, at 100 / 200 / 400 mV
*   peak-to-peak: tt 33.0 / 28.2 / 26.3 ps, ss 44.5 / 37.8 / 35.1 ps, ff 26.5 / 22.5 / 20.7 ps.
*   clk duty cycle: tt 50.3 / 50.1 / 49.7 %, ss 49.8 / 49.5 / 48.8 %, ff 51.1 / 51.1 / 51.1 %.
*   clkb falling after clk rising: 0.7 to 0.9 ps at tt, 1.1 to 1.4 ps at ss and ff.
*   clk swings rail to rail (0.72 V peak-to-peak with its overshoot at tt).
*   Supply current 144 to 156 uA at tt (8.5 fJ a bit at 12.8 Gb/s at 100 mV), 122 to 130 uA at ss,
*   169 to 183 uA at ff. Input capacitance at 6.4 GHz: dqs 0.19 fF, vref 0.19 fF (tt; 0.19 ss,
*   0.20 ff).
.subckt dqs_rx dqs vref clk clkb vbn vdd vss
.param aj=7.29e-16 pj=27e-9
.param nin=4 ntail=16 rl=8k nin2=2 ntail2=8 nm=2 na=2 nx=1 nb=2
* stage 1: resistor-loaded NMOS pair, dqs against vref
Nin_p xn dqs t vss nmos_lvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Nin_n xp vref t vss nmos_lvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Ntail t vbn vss vss nmos_lvt l=20n nfin={ntail} asej={ntail*aj} adej={ntail*aj} psej={(2*ntail+2)*pj} pdej={(2*ntail+2)*pj}
Rl_p vdd xp {rl*rscale}
Rl_n vdd xn {rl*rscale}
* stage 2: two current-mirror stages with swapped inputs; zp follows dqs, zn is its inverse
N2p_inp mp xp t2p vss nmos_lvt l=20n nfin={nin2} asej={nin2*aj} adej={nin2*aj} psej={(2*nin2+2)*pj} pdej={(2*nin2+2)*pj}
N2p_inn zp xn t2p vss nmos_lvt l=20n nfin={nin2} asej={nin2*aj} adej={nin2*aj} psej={(2*nin2+2)*pj} pdej={(2*nin2+2)*pj}
N2p_tail t2p vbn vss vss nmos_lvt l=20n nfin={ntail2} asej={ntail2*aj} adej={ntail2*aj} psej={(2*ntail2+2)*pj} pdej={(2*ntail2+2)*pj}
N2p_md mp mp vdd vdd pmos_lvt l=20n nfin={nm} asej={nm*aj} adej={nm*aj} psej={(2*nm+2)*pj} pdej={(2*nm+2)*pj}
N2p_mo zp mp vdd vdd pmos_lvt l=20n nfin={nm} asej={nm*aj} adej={nm*aj} psej={(2*nm+2)*pj} pdej={(2*nm+2)*pj}
N2n_inp mn xn t2n vss nmos_lvt l=20n nfin={nin2} asej={nin2*aj} adej={nin2*aj} psej={(2*nin2+2)*pj} pdej={(2*nin2+2)*pj}
N2n_inn zn xp t2n vss nmos_lvt l=20n nfin={nin2} asej={nin2*aj} adej={nin2*aj} psej={(2*nin2+2)*pj} pdej={(2*nin2+2)*pj}
N2n_tail t2n vbn vss vss nmos_lvt l=20n nfin={ntail2} asej={ntail2*aj} adej={ntail2*aj} psej={(2*ntail2+2)*pj} pdej={(2*ntail2+2)*pj}
N2n_md mn mn vdd vdd pmos_lvt l=20n nfin={nm} asej={nm*aj} adej={nm*aj} psej={(2*nm+2)*pj} pdej={(2*nm+2)*pj}
N2n_mo zn mn vdd vdd pmos_lvt l=20n nfin={nm} asej={nm*aj} adej={nm*aj} psej={(2*nm+2)*pj} pdej={(2*nm+2)*pj}
* stage 3: inverters, weak cross-coupled pair, output drivers
Na_pn ym zp vss vss nmos_lvt l=20n nfin={na} asej={na*aj} adej={na*aj} psej={(2*na+2)*pj} pdej={(2*na+2)*pj}
Na_pp ym zp vdd vdd pmos_lvt l=20n nfin={na} asej={na*aj} adej={na*aj} psej={(2*na+2)*pj} pdej={(2*na+2)*pj}
Na_nn yp zn vss vss nmos_lvt l=20n nfin={na} asej={na*aj} adej={na*aj} psej={(2*na+2)*pj} pdej={(2*na+2)*pj}
Na_np yp zn vdd vdd pmos_lvt l=20n nfin={na} asej={na*aj} adej={na*aj} psej={(2*na+2)*pj} pdej={(2*na+2)*pj}
Nx_pn yp ym vss vss nmos_rvt l=20n nfin={nx} asej={nx*aj} adej={nx*aj} psej={(2*nx+2)*pj} pdej={(2*nx+2)*pj}
Nx_pp yp ym vdd vdd pmos_rvt l=20n nfin={nx} asej={nx*aj} adej={nx*aj} psej={(2*nx+2)*pj} pdej={(2*nx+2)*pj}
Nx_nn ym yp vss vss nmos_rvt l=20n nfin={nx} asej={nx*aj} adej={nx*aj} psej={(2*nx+2)*pj} pdej={(2*nx+2)*pj}
Nx_np ym yp vdd vdd pmos_rvt l=20n nfin={nx} asej={nx*aj} adej={nx*aj} psej={(2*nx+2)*pj} pdej={(2*nx+2)*pj}
Nb_pn clk ym vss vss nmos_lvt l=20n nfin={nb} asej={nb*aj} adej={nb*aj} psej={(2*nb+2)*pj} pdej={(2*nb+2)*pj}
Nb_pp clk ym vdd vdd pmos_lvt l=20n nfin={nb} asej={nb*aj} adej={nb*aj} psej={(2*nb+2)*pj} pdej={(2*nb+2)*pj}
Nb_nn clkb yp vss vss nmos_lvt l=20n nfin={nb} asej={nb*aj} adej={nb*aj} psej={(2*nb+2)*pj} pdej={(2*nb+2)*pj}
Nb_np clkb yp vdd vdd pmos_lvt l=20n nfin={nb} asej={nb*aj} adej={nb*aj} psej={(2*nb+2)*pj} pdej={(2*nb+2)*pj}
Cw_t t vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_t2p t2p vss {cwire}
Cw_t2n t2n vss {cwire}
Cw_mp mp vss {cwire}
Cw_mn mn vss {cwire}
Cw_zp zp vss {cwire}
Cw_zn zn vss {cwire}
Cw_ym ym vss {cwire}
Cw_yp yp vss {cwire}
Cw_clk clk vss {cwire}
Cw_clkb clkb vss {cwire}
.ends dqs_rx
