* ctle (behavioural reference, not IP): H(s) = G_k (1 + s/wz_k) / (1 + s/wp), wp = 2 pi 20 GHz,
* from inp - inn to outp - outn about a common mode vcm, with an output pole at 60 GHz. The four
* codes copy the transistor CTLE's figures at tt (benches/ctle_ac.sp, schematic): boost at 6.4 GHz
* 0.2, 2.4, 4.6, 7.7 dB and DC gain 8.0, 5.1, 3.1, 0.3 dB. Each code is a lead network (Ra parallel
* Ca in series, Rb to ground; wz = 1/(Ra Ca), wp = (Ra + Rb)/(Ra Rb Ca)) behind a unity buffer; the
* code selects one network's output.
.subckt ctle inp inn outp outn b0 b1 vbn vdd vss
.param vcm=0.487
Ein x vss inp inn 1
Bk k vss v = (v(b0)>v(vdd)/2?1:0) + 2*(v(b1)>v(vdd)/2?1:0)
Rk k vss 1meg
* code 0: fz = 16.30 GHz, DC gain 8.0 dB
Ra0 x y0 226.994
Ca0 x y0 4.30148e-14
Rb0 y0 vss 1000
Eg0 z0 vss y0 vss 3.08207
* code 1: fz = 6.66 GHz, DC gain 5.1 dB
Ra1 x y1 2003
Ca1 x y1 1.19307e-14
Rb1 y1 vss 1000
Eg1 z1 vss y1 vss 5.40201
* code 2: fz = 4.35 GHz, DC gain 3.08 dB
Ra2 x y2 3597.7
Ca2 x y2 1.01696e-14
Rb2 y2 vss 1000
Eg2 z2 vss y2 vss 6.55452
* code 3: fz = 2.76 GHz, DC gain 0.27 dB
Ra3 x y3 6246.38
Ca3 x y3 9.23173e-15
Rb3 y3 vss 1000
Eg3 z3 vss y3 vss 7.47517
Bsel od vss v = v(k) < 0.5 ? v(z0) : (v(k) < 1.5 ? v(z1) : (v(k) < 2.5 ? v(z2) : v(z3)))
Rod od od2 1k
Cod od2 vss 2.65258e-15
Bp outp vss v = {vcm} + v(od2)/2
Bn outn vss v = {vcm} - v(od2)/2
.ends ctle
