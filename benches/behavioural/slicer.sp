* slicer (behavioural reference, not IP): samples sign(inp - inn + offset) on clk's rising edge and
* holds it on q (qb its complement), 8 ps clock-to-q. The trim t6:t0 (two's complement s, t6 the sign,
* weight -64) raises the threshold by (2 s + 1) x 1.0 mV, as the cell's law at tt. XSPICE bridges and
* flip-flop with their delays set small.
.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 vdd vss
Btr tr vss v = -(2*((v(t0)>0.35?1:0) + 2*(v(t1)>0.35?1:0) + 4*(v(t2)>0.35?1:0) + 8*(v(t3)>0.35?1:0) + 16*(v(t4)>0.35?1:0) + 32*(v(t5)>0.35?1:0) - 64*(v(t6)>0.35?1:0)) + 1) * 1.0m
Rtr tr vss 1meg
Bd dd vss v = (v(inp) - v(inn) + v(tr)) > 0 ? 1 : 0
Rd dd vss 1meg
Bc cc vss v = v(clk) > v(vdd)/2 ? 1 : 0
Rc cc vss 1meg
aadc [dd cc] [dd_d cc_d] adcb
.model adcb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
aff dd_d cc_d zero_d zero_d q_d qb_d dff1
.model dff1 d_dff(clk_delay=8e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
azero [zero_a] [zero_d] adcone
.model adcone adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
Vzero zero_a vss 0
adac [q_d qb_d] [qx qbx] dacb
.model dacb dac_bridge(out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
Rq qx q 100
Cq q vss 2f
Rqb qbx qb 100
Cqb qb vss 2f
.ends slicer
