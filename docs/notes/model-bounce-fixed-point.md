# Model: the bounce by fixed-point passes diverged; solved by GMRES

Seen: the first bounce solution in vepod/model/link.py took the byte's drivers with ideal rails,
computed their rail currents, put those through the package supply (benches/parts/pkg_supply.sp's
values) to get the rails, moved the drivers' sources and terminations with those rails, and
repeated. On the idealised block set (tests/cases/model/figures_ideal.json, a lossless 40 ohm
line, DQS alone switching; model only, no simulation) the rails' change after six passes was
95.7 V: the passes diverged.

Cause: each pass multiplies a rail's error by the loop gain of the package against the drivers,
about (j w l_rail / 2) / R_s for each driver on the rail (the decap ties the two rails together
above the supply's 476 MHz resonance, so each rail sees half of its current through its 70 pH).
At 10 GHz that is 2.2 ohm / 40 ohm for one driver and about 0.5 for the nine of the byte; at
30 GHz, where the drivers' 15 to 25 ps edges still have content, above 1. A plain fixed-point
pass converges only where the loop gain is below 1 at every frequency, although the circuit
itself (the same equations) is stable.

Fix: the rails are affine in themselves, r = f0 + J r, with J time-varying through each driver's
state x(t). The model solves (1 - J) r = f0 with GMRES (scipy.sparse.linalg.gmres), J applied by
the same FFT convolutions, preconditioned by (1 - J_mean)^-1 applied on the FFT grid, where
J_mean is J with each driver held high for the fraction of the run it is high and low for the
rest (an LTI stand-in, exact when no driver switches). It converges in about 9 iterations (DQS
alone, idealised set), and every run keeps the largest |r - (f0 + J r)| at its solution
(LinkRun.residual_v; a run above 2 mV raises): 5e-10 V there.
