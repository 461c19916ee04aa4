* dly_line (behavioural reference, not IP): an ideal delay of t0 + code * step from a to clk_e
* (a lossless line), clk_o its complement. The code is the .param code (the lane script sets it to
* the strobe code), since an ideal line's delay can't follow nodes; s0..s4 are ignored.
.subckt dly_line a clk_e clk_o s0 s1 s2 s3 s4 vdd vss
.param code=16 t0=60p step=3p
Ea ab vss a vss 1
T1 ab vss ad vss z0=100 td={t0 + code*step}
Rt ad vss 100
Be ei vss v = v(ad) > v(vdd)/2 ? v(vdd) : 0
Bo oi vss v = v(ad) > v(vdd)/2 ? 0 : v(vdd)
Re ei clk_e 100
Ce clk_e vss 3f
Ro oi clk_o 100
Co clk_o vss 3f
.ends dly_line
