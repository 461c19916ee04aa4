# Worst-case patterns through the transistor lane

Generated file: written by benches/lane/worst_patterns.py (`make worst-patterns`); do not edit by hand, run it again.

Run on 2026-12-22 from 09:59 to 10:28 UTC at commit 8f43583fc89b3f5b43ad232ca12b2ff8617ab49f. Each case's run folder is build/runs/worst-CASE.

For each case the model (vepod/model, LaneModel on the case's block figures) gives its worst-case eye at the CTLE output with ideal rails (eye_pda: height and width) and the two patterns that set it at its best phase tau_s (worst_patterns: the 1 that sits lowest and the 0 that sits highest), each after its initial bit held since forever. The transistor schematic (benches/lane/lane.py --patterns: ngspice, the lane's whole transistor deck at the case's corner, no layout) sends each of the two patterns in a run of its own, from the state that the model's worst case assumes: its initial bit held since forever (the run's operating point with the serialiser's inputs and latches at that bit, lane.py's hold_serialiser, and the tx pad checked to sit at that bit's level until the stream's first other bit, held_start), then a lead of a byte or more of that bit, the pattern and a byte or more of its last bit (vepod/patterns.py streams; the two runs of a case put their sampled bits at one index and are of one length), the neighbours held high and DQS running from both lines high, and measures y1 - y0 at the CTLE output (v(xdram.xrx.op) - v(xdram.xrx.on)) at phases in ui/64 steps over 1 UI around tau_s (the sampled bit's own UI) after each sampled bit's grid time. No bit errors are counted in this mode.

The check is one-sided: it runs the model's own two patterns, not every pattern, so where the transistors open them no less than the model's worst case, the worst case is not refuted (it is not shown that no pattern opens the transistors less); where they open them less, the case is a miss.

Columns: the model's worst-case height and width; the transistors' opening of the model's patterns at its best phase and at the model's phase, the best phase against the model's (within the sampled bit's UI), and the width over which it stays open (>= where it is still open at an end of the UI searched: the patterns' bits before or after the sampled one differ the same way, so the span is cut there); the model's own y1 - y0 of these patterns at tau_s (its worst-case levels, and its waveform of the streams sent, ideal rails); the verdict at the transistors' best phase (lane.py's pattern_not_refuted: not refuted, or MISS where they open less than the model's worst case), whether they open no less than it at the model's phase too; and the CPU seconds of the case (ngspice's over its runs, and the whole lane.py process's).

| case | corner | codes u,w,boost,vref,trim_e,trim_o,strobe | model worst (mV) | model worst (UI) | transistors at best phase (mV) | at model phase (mV) | best phase - model's (UI) | transistors open (UI) | model's y1 - y0 (mV): levels / stream | model's worst case at best phase | at model phase >= model | ngspice CPU s | process CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt-boost0 | tt | 15,16,0,76,-5,-4,20 | 37.2 | 0.485 | 29.6 | 28.2 | +0.047 | 0.473 | 37.2 / 37.2 | MISS | no | 1335 | 1339 |
| tt-boost1 | tt | 15,16,1,76,-5,-4,20 | 94.1 | 0.742 | 93.8 | 91.9 | +0.047 | 0.761 | 94.1 / 94.1 | MISS | no | 1326 | 1330 |
| tt-boost3 | tt | 15,16,3,76,-5,-4,20 | 188.7 | 0.895 | 183.3 | 182.1 | +0.109 | >= 1.000 | 188.7 / 188.7 | MISS | no | 1429 | 1435 |
| ss | ss | 24,25,3,85,-4,-3,19 | 134.4 | 0.799 | 136.6 | 133.5 | +0.062 | >= 0.897 | 134.4 / 134.4 | not refuted | no | 1177 | 1182 |

## Failed runs

These cases' lane runs failed, so they have no transistor figures (this script exits 1):

- ff (ff, codes 9,9,3,75,-5,-5,11; 413 process CPU s): lane.py exited 1: no shunt of lane.toml's op_shunts_ohm gave a clean operating point: 1e+10 ohm: Warning: singular matrix:  check node n.xctl.xrx.xslo.nvar_p3#t; 3e+09 ohm: Warning: singular matrix:  check node n.xdram.xrx.xsle.nvar_p0#di; 1e+09 ohm: Warning: singular matrix:  check node n.xctl.xrx.xsle.nvar_p0#t; 3e+10 ohm: Warning: singular matrix:  check node n.xctl.xrx.xsle.nvar_n4#t; Warning: singular matrix:  check node n.xctl.xrx.xsle.nvar_n5#di; 1e+11 ohm: Warning: singular matrix:  check node n.xctl.xrx.xsle.nvar_n3#di; 3e+08 ohm: Warning: singular matrix:  check node n.xdram.xrx.xslo.nvar_n2#di

## Misses

- tt-boost0 (tt): the transistors open 29.6 mV at their best phase (28.2 mV at the model's), 7.6 mV less than the model's worst case of 37.2 mV.
- tt-boost1 (tt): the transistors open 93.8 mV at their best phase (91.9 mV at the model's), 0.4 mV less than the model's worst case of 94.1 mV.
- tt-boost3 (tt): the transistors open 183.3 mV at their best phase (182.1 mV at the model's), 5.4 mV less than the model's worst case of 188.7 mV.

Below the model's worst case at the model's own phase only (the transistors' best phase lies elsewhere):

- ss (ss): 133.5 mV at the model's phase against its 134.4 mV; 136.6 mV at the best phase, +0.062 UI from the model's.

## The patterns

Each pattern as the model gives it: the initial bit held before it, then its bits, the sampled bit in brackets; tau_s the model's phase after the sampled bit's grid time.

- tt-boost0: tau_s = 816.65 ps; one `(0...) 11100000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000001000000000[1]01110101111010`; zero `(1...) 10101111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111110111111111[0]10000000001010`; 560 bits simulated in 2 runs (one 280, zero 280), the tx pad at time 0 at 0.270 V (one) and 0.700 V (zero), aggressors 0, step fell back 0
- tt-boost1: tau_s = 819.09 ps; one `(0...) 00100000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000001111011100000[1]00111111111010`; zero `(1...) 01011111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111110111111111[0]11000000001010`; 560 bits simulated in 2 runs (one 280, zero 280), the tx pad at time 0 at 0.270 V (one) and 0.700 V (zero), aggressors 0, step fell back 0
- tt-boost3: tau_s = 811.77 ps; one `(0...) 000100000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000001000000111[1]1100000111010`; zero `(1...) 010111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111110111111001[0]1011011000010`; 560 bits simulated in 2 runs (one 280, zero 280), the tx pad at time 0 at 0.270 V (one) and 0.700 V (zero), aggressors 0, step fell back 0
- ss: tau_s = 836.18 ps; one `(0...) 11100000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000001000111110[1]10000001111010`; zero `(1...) 10011111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111110111100011[0]11111110001010`; 560 bits simulated in 2 runs (one 280, zero 280), the tx pad at time 0 at 0.256 V (one) and 0.665 V (zero), aggressors 0, step fell back 0
