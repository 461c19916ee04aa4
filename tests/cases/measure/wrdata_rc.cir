wrdata_rc: a 1 GHz clock through an RC, written by wrdata in three layouts (test input)
* Run from this folder with `ngspice -b wrdata_rc.cir`; it rewrites the three rc_*.txt files.
* The clock is 0 to 1 V, 1 ns period, 100 ps edges, 400 ps high; the RC is 10 ps (1 kohm, 10 fF).
Vclk clk 0 pulse(0 1 0.2n 100p 100p 400p 1n)
R1 clk out 1k
C1 out 0 10f
.options interp
.control
tran 10p 4.2n
wrdata rc_paired.txt v(clk) v(out)
set wr_vecnames
wrdata rc_paired_names.txt v(clk) v(out)
set wr_singlescale
wrdata rc_single_names.txt v(clk) v(out)
.endc
.end
