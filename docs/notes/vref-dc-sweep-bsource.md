# vref_dac DC bench: the code sweep lost convergence, and a supply current read through 0.1 ohm

Seen (benches/vref_dc.sp on the binary-weighted divider): the bench walked the code with a DC sweep
of one source, decoded into the six code levels by behavioural sources, V = v(vddq) * bit, VDDQ
from an ideal source through 0.1 ohm. Every sweep point needed gmin stepping, and at one point all
of it failed: `Timestep too small; vcode = 16: trouble with node "vddq"` at tt (15 to 16 flips five
bits), vcode = 23 with smaller drivers; the same sweep with the levels written as {vdd} * bit ran
at tt and ss and failed at ff at vcode = 25 (one bit flips). An operating point at the same code,
solved on its own, converged every time.
Then, with each code as its own operating point, vref's steps came out up to 30 uV off at the
default reltol (1e-3), and the current read from the 0.1 ohm supply resistor was 68.7 uA at code 22
against 39.2 uA for the same code solved alone.

Cause: the continuation of the DC sweep starts each point from the last one, where the flipped
bits' inverters sit at the far rail; with the model's nearly free thermal nodes that Newton start
and the gmin and source stepping from it do not recover (not pinned down further). The current
was ill-conditioned: through 0.1 ohm, 1 uV of the vddq node's tolerance is 10 uA, and a fresh
operating point stops at a tolerance of some uV.

Fix: the bench sets the six code sources with alter and solves a fresh operating point for each of
the 64 codes (no behavioural sources left), with reltol=1e-5; VDDQ is the ideal source itself,
so the supply current is its branch current. Steps agree with a converged DC sweep to under
1 uV, and the current at code 22 agrees with the lone operating point. The results are gathered in
vectors of the const plot and copied into a plot of their own with the code as its scale, since
wrdata of const vectors writes one row only.
