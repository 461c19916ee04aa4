* dqs_rx (behavioural reference, not IP): clk = vdd/2 (1 + tanh(200 (dqs - vref))), clkb its
* complement, each through 100 ohm into 2 fF (finite edges).
.subckt dqs_rx dqs vref clk clkb vbn vdd vss
Bc ci vss v = v(vdd)/2 * (1 + tanh(200*(v(dqs)-v(vref))))
Bcb cbi vss v = v(vdd)/2 * (1 - tanh(200*(v(dqs)-v(vref))))
Rc ci clk 100
Cc clk vss 2f
Rcb cbi clkb 100
Ccb clkb vss 2f
.ends dqs_rx
