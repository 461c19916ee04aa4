* Test input for tests/test_mismatch.py: two small leaf cells in the form the benches read
* (signoff's netlist or circuits/), one with a continuation line, and one cell that is not a leaf.
.subckt inv a y vdd vss
.param nf=2
Nn y a vss vss nmos_lvt l=20n nfin={nf}
Np y a vdd vdd pmos_lvt l=20n
+ nfin={2*nf}
Cw y vss {cwire}
.ends inv
.subckt pair inp inn outp outn t vss
Nin_p outn inp t vss nmos_slvt l=20n nfin=8
Nin_n outp inn t vss nmos_slvt l=20n nfin=8
Rl_p vdd outn 500
.ends pair
.subckt parent a y vdd vss
Xi a y vdd vss inv
.ends parent
.subckt odd a y vss
Nr y a vss vss resistor_model r=1k
.ends odd
