# Bias: first Rb left the CTLE without headroom

Seen (a CTLE operating point at tt, schematic, with the first bias sizing, Rb = 2.2 kohm): the
loop ran at 40 uA (10 uA a fin in the nfin=4 reference, vbn 0.389 V), the CTLE's tails carried
0.83 mA in all instead of the 0.5 mA planned, and its output common mode fell to 0.334 V, below
the 0.35 V that the slicers' NMOS inputs need; vp sat at 0.27 V, leaving Nk only 0.18 V (0.13 V
at ss) of drain-source voltage.

Cause: I Rb is about n Vt ln K plus a strong-inversion term, near 70 to 90 mV here; with 2.2 kohm
that is 40 uA, twice the plan.

Fix: Rb = 3.5 kohm: 20 uA a branch (5 uA a fin), vbn 0.338 V, vp 0.336 V, Nk's Vds 0.27 V; the
CTLE then draws 0.485 mA with its output common mode at 0.487 V (tt); 0.427 V at ss.
