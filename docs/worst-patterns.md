# Worst-case patterns through the transistor lane

Generated file: written by benches/lane/worst_patterns.py (`make worst-patterns`); do not edit by hand, run it again.

Run on 2026-12-21 at commit bc79e77a60b9ee483107778cc078f0915e9175a3. Each case's run folder is build/runs/worst-CASE.

For each case the model (vepod/model, LaneModel on the case's block figures) gives its worst-case eye at the CTLE output with ideal rails (eye_pda: height and width) and the two patterns that set it at its best phase tau_s (worst_patterns: the 1 that sits lowest and the 0 that sits highest). The transistor schematic (benches/lane/lane.py --patterns: ngspice, the lane's whole transistor deck at the case's corner, no layout) sends the two patterns on DQ, each after a lead of at least 16 bits of its initial bit, the neighbours held low and DQS running, and measures y1 - y0 at the CTLE output (v(xrx.op) - v(xrx.on)) at phases in ui/64 steps over 1.5 UI around tau_s after each sampled bit's grid time. No bit errors are counted in this mode.

Columns: the model's worst-case height and width; the transistors' opening of the model's patterns at its best phase and at the model's phase, the best phase against the model's (the largest y1 - y0 over the 1.5 UI may lie in a bit beside the sampled one, where the two patterns also differ), and the width over which it stays open (>= where it is still open at an end of the 1.5 UI searched: the patterns' bits before or after the sampled one differ the same way, so the span is cut there); the model's own y1 - y0 of these patterns at tau_s (its worst-case levels, and its waveform of the stream sent, ideal rails); whether the transistors open no less than the model's worst case at their best phase (lane.py's pattern_bound_ok) and at the model's phase; and the CPU seconds of the run (ngspice's, and the whole lane.py process's).

| case | corner | codes u,w,boost,vref,trim_e,trim_o,strobe | model worst (mV) | model worst (UI) | transistors at best phase (mV) | at model phase (mV) | best phase - model's (UI) | transistors open (UI) | model's y1 - y0 (mV): levels / stream | transistors >= model | at model phase >= model | ngspice CPU s | process CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt-boost0 | tt | 15,16,0,74,-1,-1,19 | 52.0 | 0.590 | 55.6 | 55.6 | -0.016 | 0.600 | 52.0 / 59.7 | yes | yes | 388 | 391 |
| tt-boost3 | tt | 15,16,3,74,-1,-1,19 | 210.6 | 0.904 | 219.8 | 212.0 | -0.656 | >= 1.393 | 210.6 / 218.3 | yes | yes | 395 | 399 |
| ss | ss | 24,25,3,77,-1,-1,19 | 172.6 | 0.841 | 184.8 | 173.5 | +0.094 | 0.939 | 172.6 / 173.1 | yes | yes | 344 | 348 |
| ff | ff | 9,9,3,74,1,0,10 | 223.5 | 0.921 | 228.1 | 212.2 | -0.672 | >= 1.415 | 223.5 / 217.6 | yes | no | 406 | 409 |

## Failed runs

These cases' lane runs failed, so they have no transistor figures (this script exits 1):

- tt-boost1 (tt, codes 15,16,1,74,-1,-1,19; 377 process CPU s): lane.py exited 1: ngspice did not run the lane to its end (exit 0): Warning: singular matrix:  check node n.xrx.xdum.npcap#t (log: build/runs/worst-tt-boost1/lane.log)

## Misses

None among the runs that ended: in each the transistors open the model's patterns no less than the model's worst case at their best phase.

Below the model's worst case at the model's own phase only (the transistors' best phase lies elsewhere):

- ff (ff): 212.2 mV at the model's phase against its 223.5 mV; 228.1 mV at the best phase, -0.672 UI from the model's.

## The patterns

Each pattern as the model gives it: the initial bit held before it, then its bits, the sampled bit in brackets; tau_s the model's phase after the sampled bit's grid time.

- tt-boost0: tau_s = 805.66 ps; one `(0...) 000000000000000000000000000000000000000000000000000000000[1]0111111111010`; zero `(1...) 010111111111111111111111111111111111111111111111111111111[0]1000000000010`; 248 bits simulated, aggressors 0, step fell back 0
- tt-boost3: tau_s = 793.46 ps; one `(0...) 000000000000000000000000000000000000000000000001000001111[1]0110011001010`; zero `(1...) 010111111111111111111111111111111111111111111111111110000[0]1001100110010`; 248 bits simulated, aggressors 0, step fell back 0
- ss: tau_s = 816.65 ps; one `(0...) 00000000000000000000000000000000000000000000001000111110[1]01100110011010`; zero `(0...) 10111111111111111111111111111111111111111111110011000001[0]10011001101010`; 248 bits simulated, aggressors 0, step fell back 0
- ff: tau_s = 777.59 ps; one `(1...) 111000000000000000000000000000000000000000000000000000011[1]0110011101010`; zero `(0...) 000111111111111111111111111111111111111111111111111111100[0]1001100100010`; 248 bits simulated, aggressors 0, step fell back 0
