* vref_dac (behavioural reference, not IP): vref = vssq + (vddq - vssq) * (0.55 + code/200),
* code = c5..c0 read as binary, through 1 kohm into 1 pF (the string's output impedance and
* decoupling, here to vssq).
.subckt vref_dac vref c0 c1 c2 c3 c4 c5 vddq vssq
Bcode code vssq v = (v(c0,vssq)>0.35?1:0) + 2*(v(c1,vssq)>0.35?1:0) + 4*(v(c2,vssq)>0.35?1:0) + 8*(v(c3,vssq)>0.35?1:0) + 16*(v(c4,vssq)>0.35?1:0) + 32*(v(c5,vssq)>0.35?1:0)
Rcode code vssq 1meg
Bv vi vssq v = (v(vddq)-v(vssq)) * (0.55 + v(code,vssq)/200)
Rv vi vref 1k
Cv vref vssq 1p
.ends vref_dac
