* bias (behavioural reference, not IP): vbn held at a fixed gate voltage through 1 kohm.
* .param vbn_v is set to the transistor bias's typical output when a transistor CTLE is used with it.
.subckt bias vbn vdd vss
.param vbn_v=0.338
Vb vb vss {vbn_v}
Rb vb vbn 1k
.ends bias
