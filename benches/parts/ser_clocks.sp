* ser_clocks: the bench's serialiser clock phases (bench part, behavioural, not IP)
* Ports: c1 c1b (1.6 GHz and complement) c2 c2b (3.2 GHz) c3 c3b (6.4 GHz), all outputs
* Params: td1 td2 td3  time of each clock's first rising 50 % crossing at the pulse source (the
*                      complement falls at the same instant); each must be at least tr/2
*         tr           0-100 % ramp of the pulse sources (20 ps gives 12 ps 20-80 %)
*         rsrc         series source resistance of every clock (75 ohm)
*         vhi          high level (the corner's vdd by default)
* Each phase is an ideal pulse source, powered by the bench, with real edges, behind a series
* resistor (a real source impedance), so a pin's capacitance rounds its own edge. Duty cycle 50 %.
* No {rscale}: the source resistance belongs to the bench, not to the IP.
.subckt ser_clocks c1 c1b c2 c2b c3 c3b params: td1=50p td2=50p td3=50p tr=20p rsrc=75 vhi={vdd}
.param p1=625p p2=312.5p p3=156.25p
V1 s1 0 pulse(0 {vhi} {td1-tr/2} {tr} {tr} {p1/2-tr} {p1})
V1b s1b 0 pulse({vhi} 0 {td1-tr/2} {tr} {tr} {p1/2-tr} {p1})
V2 s2 0 pulse(0 {vhi} {td2-tr/2} {tr} {tr} {p2/2-tr} {p2})
V2b s2b 0 pulse({vhi} 0 {td2-tr/2} {tr} {tr} {p2/2-tr} {p2})
V3 s3 0 pulse(0 {vhi} {td3-tr/2} {tr} {tr} {p3/2-tr} {p3})
V3b s3b 0 pulse({vhi} 0 {td3-tr/2} {tr} {tr} {p3/2-tr} {p3})
R1 s1 c1 {rsrc}
R1b s1b c1b {rsrc}
R2 s2 c2 {rsrc}
R2b s2b c2b {rsrc}
R3 s3 c3 {rsrc}
R3b s3b c3b {rsrc}
.ends ser_clocks
