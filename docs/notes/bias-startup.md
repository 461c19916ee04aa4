# Bias: the constant-gm loop needs its start-up

Seen (benches/bias_dc.sp with Nkick removed from a copy of circuits/rx/bias.sp, all three
corners): after the 1 ns supply ramp vbn stayed at 18 to 24 mV and the bias drew 0.01 to 0.09 uA:
the zero-current state. The operating point alone does not show it (gmin stepping lands on the
working state).

Cause: a self-biased loop has two stable states; with every node starting at 0 V nothing in the
loop pushes current until a device is on.

Fix: the start-up (Npsu, Nnsu, Nkick): su is high while vbn is low, Nkick drives current from vdd
into Nref, and once vbn is up Nnsu pulls su down to a few mV, leaving Nkick at Vgs near -0.33 V.
With it, vbn reaches its operating point within 0.001 mV at every corner, settling within 1 % in
4.6 ns (tt), 7.0 ns (ss) and 2.9 ns (ff); the branch costs about 2 uA when running.
