* vref_dac (behavioural reference, not IP): vref = vssq + (vddq - vssq) * (70 + code)/200 through
* 4 kohm into 1 pF split between vddq and vssq in the same ratio (the string's output impedance and
* its split decoupling). The code (0..127) is the global .param vref_code (the lane script sets
* it), since an expression of the code pins made the step control fail; c0..c6 are ignored.
.subckt vref_dac vref c0 c1 c2 c3 c4 c5 c6 vddq vssq
.param frac={(70 + vref_code)/200}
Bv vi vssq v = (v(vddq)-v(vssq)) * {frac}
Rv vi vref 4k
Cvq vref vddq {frac*1p}
Cvs vref vssq {(1-frac)*1p}
.ends vref_dac
