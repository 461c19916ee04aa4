* ser8 (behavioural reference, not IP): the 8:1 tree as ideal selects.
* Each input is buffered (E, gain 1) and delayed by k UI (ideal lossless lines, as a retiming latch
* chain would hold it), so every input is stable through its selected UI when the data change 0.5 UI before c1
* rises; then y = the 2:1, 4:2 and 8:4 selects of c3, c2, c1 (high selects d0 side), with a 10 ps
* RC at the output for finite edges.
.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 y c1 c1b c2 c2b c3 c3b vdd vss
.param ui=78.125p
Eb0 e0 vss d0 vss 1
Eb1 b1 vss d1 vss 1
T1 b1 vss e1 vss z0=50 td={1*ui}
Eb2 b2 vss d2 vss 1
T2 b2 vss e2 vss z0=50 td={2*ui}
Eb3 b3 vss d3 vss 1
T3 b3 vss e3 vss z0=50 td={3*ui}
Eb4 b4 vss d4 vss 1
T4 b4 vss e4 vss z0=50 td={4*ui}
Eb5 b5 vss d5 vss 1
T5 b5 vss e5 vss z0=50 td={5*ui}
Eb6 b6 vss d6 vss 1
T6 b6 vss e6 vss z0=50 td={6*ui}
Eb7 b7 vss d7 vss 1
T7 b7 vss e7 vss z0=50 td={7*ui}
R1 e1 vss 50
R2 e2 vss 50
R3 e3 vss 50
R4 e4 vss 50
R5 e5 vss 50
R6 e6 vss 50
R7 e7 vss 50
Bsel ysel vss v = (v(c3)>v(vdd)/2) ? ((v(c2)>v(vdd)/2) ? ((v(c1)>v(vdd)/2) ? v(e0) : v(e4)) : ((v(c1)>v(vdd)/2) ? v(e2) : v(e6))) : ((v(c2)>v(vdd)/2) ? ((v(c1)>v(vdd)/2) ? v(e1) : v(e5)) : ((v(c1)>v(vdd)/2) ? v(e3) : v(e7)))
Ry ysel y 1k
Cy y vss 10f
.ends ser8
