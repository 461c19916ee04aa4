# channel: the first ladder was too costly for nine instances

Seen: 100 pi sections, each with its own 10 R-L skin cells and 6 R-C dielectric cells (2932
equations), took 0.8 to 1.2 CPU s per ns of transient at a 1 ps step alone (benches/channel_cost.sp, tt,
on the shared machine): nine instances (DQ, DQS, 7 neighbours) would have cost about as much as the
transistor lane itself (about a CPU second a bit).

Cause: the loss cells, not the LC sections, held most of the nodes, and each section carried only
0.07 dB of loss, far finer than the law needs.

Fix: 132 LC sections (for the LC dispersion: 0.26 dB and 3.8 ps of group delay from the analytic
line up to 20 GHz) with the cells of 4 sections lumped into one section and one shunt in each group
of 4 (1181 equations): 0.3 to 0.5 CPU s per ns. The neighbours, whose waveforms matter only
through their supply current, use channel_nb (the same pads and packages, a lossless T line of
40 ohm and 335 ps and the trace's DC resistance): 0.013 to 0.025 CPU s per ns. DQ and DQS keep
the full channel. KLU was tried and was slower than ngspice's default sparse solver on this deck.

Later: the ladder was cut again, to 80 sections with fitted cells, when the transient's time points
were measured (docs/notes/channel-tran-points.md).
