* dqs_rx: differential DQS receiver, DQS_t against DQS_c, to complementary CMOS clocks
* Ports: dqs_t dqs_c (in, the strobe pair's far pads: complementary, each about 0.39 to 0.60 V at
*        6.4 GHz after the channel at tt, around the far-end common mode (VDDQ + VOL)/2, 0.47 to
*        0.52 V over the corners) clk (out, CMOS, high while dqs_t is above dqs_c) clkb (out,
*        CMOS, its complement) vbn (in, the bias block's NMOS tail gate) vdd vss (core rails)
* Port change from `dqs vref clk clkb vbn vdd vss`: the strobe is a complementary pair (as DDR4/5
*   and LPDDR strobes are; the specification's blocks page), read against itself. Against vref,
*   each mV of the single-ended strobe's mid-level off vref turned into about 0.6 ps of even/odd
*   skew, and a trained vref would have moved it; the pair's crossing does not depend on the
*   common mode (below) and the pair's two edges are mirror images, so the crossings are half a
*   period apart whatever the channel does to the edges (docs/notes/strobe-dqs-pair.md).
* Topology: three stages.
*   1. NMOS pair Nin_p (dqs_t) / Nin_n (dqs_c), tail Ntail from vbn, load resistors Rl_p/Rl_n to
*      vdd. The pair's 0.4 V peak-to-peak of DQS_t - DQS_c (twice the single-ended swing against
*      vref) switches the tail fully: a limiter whose outputs swing between about 0.24 and 0.63 V
*      at tt (common mode near 0.44 V at balance).
*   2. Two current-mirror (five-transistor) stages on the same pair of nets with swapped inputs:
*      zp rises with dqs_t - dqs_c, zn falls. Each reads only the difference of stage 1, so stage
*      1's common mode, which moves with the corner and the resistor spread, does not move the
*      crossing; each output balances at the mirror's level (about 0.31 V at tt), inside the
*      inverters' high-gain region (docs/notes/strobe-dqs-duty.md: inverters straight on stage 1
*      gave 56 to 69 % duty).
*   3. Inverters Na (zp -> ym, zn -> yp), a weak cross-coupled pair Nx (rvt, one fin) between ym
*      and yp that pulls their crossings together, and drivers Nb: ym -> clk, yp -> clkb.
*   The two halves are mirror images and the pair's input is antisymmetric over half a period,
*   so clkb is clk shifted by half a period: clk's high time is half a period plus (clkb falling
*   - clk rising), the figure dqs_rx_skew_ps below, which is what this block gives to the
*   even/odd skew.
* Sizing: Nin four fins (lvt): gm at a 0.47 to 0.52 V common mode with its tail node near 0.1 V
*   (tt); six or eight fins (more tail headroom) spread clk's duty more over the corners (scratch
*   sine-pair runs at the lane's swing: nin 8 gave +0.35 / -0.26 / +0.60 ps of clk high time
*   against half a period at tt / ss / ff, with the 12-fin stage-2 tails -0.05 / -0.55 / +0.16);
*   Ntail 16 fins, about 80 uA (estimated, 5 uA a fin, less for its lower Vds) from vbn;
*   Rl = 8 kohm for the 0.26 V drop that sets stage 1's common mode (0.44 V at tt, 0.40 V at ss,
*   0.51 V at ff), with an output pole estimated near 30 GHz (8 kohm, about 0.6 fF); 4 kohm left
*   the stage linear enough that clk's duty moved from +0.24 ps at tt to -1.26 ps at ss;
*   stage 2 input pairs two fins, mirrors two fins, tails twelve fins (about 60 uA each,
*   estimated): the pair drives stage 1 to its limits, and stage 2's edges then set clk's duty.
*   With eight-fin tails (the single-ended design's) clk stayed high 0.68 / 0.47 / 0.73 ps longer
*   than half a period (tt / ss / ff, sine pair at the lane's swing); twelve fins give
*   +0.13 / -0.04 / +0.19 ps, sixteen -0.13 / -0.30 / -0.08 ps; three-fin mirrors doubled it
*   (+1.23 ps at tt), and a two-fin cross-coupled pair Nx left it near where it was (+0.62 ps at tt);
*   Na and Nb two fins; Nb drives one dly_cell input (one fin a side) plus wire.
* Assumes: vbn from a diode-connected nmos_lvt at 5 uA a fin (the bias block; the block benches
*   make vbn from a bench current of 20 uA into nmos_lvt nfin=4); dqs_t and dqs_c from matched
*   40 ohm drivers over matched channels with equal ODT (a mismatch between the two lines'
*   edges is not rejected); clk loaded by dly_line's input (one dly_cell); clkb loaded alike (one
*   dly_cell as a dummy) so that the two sides stay matched.
* Figures (schematic, benches/dqs_rx_tran.sp: DQS_t and DQS_c pulses in antiphase, each behind
*   40 ohm, 20 ps edges, 6.4 GHz, around the far-end common mode (VDDQ + VOL)/2; swings are
*   peak-to-peak of DQS_t - DQS_c):
*   clk delay from the DQS_t/DQS_c crossing (rising) to clk crossing vdd/2, at 100 / 200 / 400 mV:
*     tt 32.4 / 27.2 / 24.8 ps, ss 43.8 / 36.3 / 32.8 ps, ff 26.2 / 22.1 / 19.8 ps.
*   clk high time minus half a period (clkb falling minus clk rising), 100 / 200 / 400 mV:
*     tt -0.12 / +0.12 / -0.08 ps, ss -0.48 / -0.12 / -0.46 ps, ff +0.23 / +0.46 / +0.45 ps
*     (duty 49.70 to 50.29 %).
*   common mode moved by -50 and +50 mV at 400 mV: duty 50.02 / 49.90 % at tt, 49.80 / 49.60 %
*     at ss, 50.31 / 50.26 % at ff: -0.002, -0.003 and -0.001 ps of clk high time a mV.
*   clk swings rail to rail (0.72 / 0.68 / 0.76 V peak-to-peak with its overshoot at tt / ss / ff).
*   Supply current 152 to 167 uA at tt (8.3 to 9.1 fJ a bit at 12.8 Gb/s), 126 to 136 uA at ss,
*   184 to 209 uA at ff. Input capacitance at 6.4 GHz: dqs_t and dqs_c 0.19 fF each (tt; 0.19
*   ss, 0.20 ff).
*   In benches/strobe_path.sp (bench drivers, channel, ODT, this block, dly_line at code 16, the
*   slicers): clk high time minus half a period +0.11 ps at tt, -0.08 ps at ss, +0.20 ps at ff.
.subckt dqs_rx dqs_t dqs_c clk clkb vbn vdd vss
.param aj=7.29e-16 pj=27e-9
.param nin=4 ntail=16 rl=8k nin2=2 ntail2=12 nm=2 na=2 nx=1 nb=2
* stage 1: resistor-loaded NMOS pair, dqs_t against dqs_c
Nin_p xn dqs_t t vss nmos_lvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Nin_n xp dqs_c t vss nmos_lvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
Ntail t vbn vss vss nmos_lvt l=20n nfin={ntail} asej={ntail*aj} adej={ntail*aj} psej={(2*ntail+2)*pj} pdej={(2*ntail+2)*pj}
Rl_p vdd xp {rl*rscale}
Rl_n vdd xn {rl*rscale}
* stage 2: two current-mirror stages with swapped inputs; zp follows dqs_t - dqs_c, zn is its inverse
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
