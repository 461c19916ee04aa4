* dqs_rx (behavioural reference, not IP): clk = vdd/2 (1 + tanh(200 (dqs_t - dqs_c))), clkb its
* complement, each through 100 ohm into 2 fF (finite edges). Ports as circuits/rx/dqs_rx.sp.
.subckt dqs_rx dqs_t dqs_c clk clkb vbn vdd vss
Bc ci vss v = v(vdd)/2 * (1 + tanh(200*(v(dqs_t)-v(dqs_c))))
Bcb cbi vss v = v(vdd)/2 * (1 - tanh(200*(v(dqs_t)-v(dqs_c))))
Rc ci clk 100
Cc clk vss 2f
Rcb cbi clkb 100
Ccb clkb vss 2f
.ends dqs_rx
