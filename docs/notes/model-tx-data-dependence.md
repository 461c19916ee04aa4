# Model: the tx's edges after a short run come early; a linear driver missed it (ss eye 21 % high)

Seen: the model's same-bits eye against the transistor lane (runs of benches/lane/lane.py on the
committed design at tt, ss and ff, transistor schematic, 256 bits compared) with the tx as one
fitted rising and one fitted falling edge (benches/model_tx.sp: the edges after runs of 24 and 32
equal bits): ss 286.0 mV against the lane's 235.9 mV (+21.2 %, outside the specification's 20 %),
tt +5.6 %, ff +4.8 %. At ss the lane's inner eye is set by isolated 0s after runs of 1s
(patterns 1111 0 11): their CTLE output reached -0.119 V in the lane and -0.167 V in the model,
and already at the far pad 0.469 V against 0.436 V. At the tx pad the model's rising edges came
11 ps late on average at ss (8 ps at tt, 4 ps at ff), from -4 to +22 ps edge by edge.

Cause: the transistor tx's edge times depend on the bits before the edge, beyond what a linear
Thevenin source through the channel gives. benches/model_tx_prbs.sp (the tx alone into the
lane's channel ended in 60 ohm, ideal supplies, the lane's first 168 sent bits, hand runs,
schematic) against the model's pad for the same bits (both at the long-run edges' 50 % level),
mean of model minus bench by the run before the edge:

| corner | rise after 1 / 2 / 3 / 4 / 5+ bits | fall after 1 / 2 / 3 / 4 / 5+ bits |
|---|---|---|
| tt | +10.9 / +5.8 / +5.4 / +3.8 / +1.0 ps | +4.7 / +0.7 / +0.7 / +0.6 / +0.6 ps |
| ss | +16.3 / +7.9 / +8.0 / +5.1 / -1.3 ps | +9.6 / +1.2 / +1.2 / +0.9 / +0.6 ps |

So an edge after a one-bit run leaves the transistor tx up to 16 ps sooner than after a long run
(the serialiser's and pre-drivers' own data-dependent timing: which of them gives how much was not
separated), and a single 0 between 1s is that much shorter at the pad.

Fix: the tx figures hold the delays by run class (tx_delay_run_rise_s, tx_delay_run_fall_s:
vepod/model/figures.py), and the model's DQ source moves each edge by its class's shift, fitted
(vepod/model/driver.py, fit_runs) so that its own pad shows those delays for the same bits. With
them: tt 302.5 mV / 0.849 UI (+1.9 % / +1.1 %), ss 236.9 mV / 0.808 UI (+0.4 % / +0.1 %), ff
299.7 mV / 0.866 UI (+3.7 % / +2.1 %); the model's tx pad edges then lie -0.8 ps (tt) and -0.8 ps
(ss) from the lane's on average (docs/notes/model-agreement.md).
