# Worst-case patterns through the transistor lane

Generated file: written by benches/lane/worst_patterns.py (`make worst-patterns`); do not edit by hand, run it again.

Run on 2026-12-21 at commit 71bdd28aef191adb8da78d4a9df5926c48d38170. Each case's run folder is build/runs/worst-CASE.

For each case the model (vepod/model, LaneModel on the case's block figures) gives its worst-case eye at the CTLE output with ideal rails (eye_pda: height and width) and the two patterns that set it at its best phase tau_s (worst_patterns: the 1 that sits lowest and the 0 that sits highest). The transistor schematic (benches/lane/lane.py --patterns: ngspice, the lane's whole transistor deck at the case's corner, no layout) sends the two patterns on DQ, the one whose initial bit is a 1 first, each after a lead of at least 264 bits of its initial bit (the worst case's memory of 256 UI and a byte), the neighbours held high and DQS running, and measures y1 - y0 at the CTLE output (v(xrx.op) - v(xrx.on)) at phases in ui/64 steps over 1 UI around tau_s (the sampled bit's own UI) after each sampled bit's grid time. No bit errors are counted in this mode.

Columns: the model's worst-case height and width; the transistors' opening of the model's patterns at its best phase and at the model's phase, the best phase against the model's (within the sampled bit's UI), and the width over which it stays open (>= where it is still open at an end of the UI searched: the patterns' bits before or after the sampled one differ the same way, so the span is cut there); the model's own y1 - y0 of these patterns at tau_s (its worst-case levels, and its waveform of the stream sent, ideal rails); whether the transistors open no less than the model's worst case at their best phase (lane.py's pattern_bound_ok) and at the model's phase; and the CPU seconds of the run (ngspice's, and the whole lane.py process's).

| case | corner | codes u,w,boost,vref,trim_e,trim_o,strobe | model worst (mV) | model worst (UI) | transistors at best phase (mV) | at model phase (mV) | best phase - model's (UI) | transistors open (UI) | model's y1 - y0 (mV): levels / stream | transistors >= model | at model phase >= model | ngspice CPU s | process CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt-boost0 | tt | 15,16,0,74,-1,-1,19 | 51.8 | 0.589 | 50.4 | 50.4 | +0.000 | 0.576 | 51.8 / 54.3 | NO | no | 2026 | 2037 |
| tt-boost3 | tt | 15,16,3,74,-1,-1,19 | 210.4 | 0.903 | 207.5 | 206.6 | -0.141 | >= 1.000 | 210.4 / 212.8 | NO | no | 2021 | 2034 |
| ss | ss | 24,25,3,77,-1,-1,19 | 165.3 | 0.832 | 180.5 | 169.1 | +0.109 | >= 0.834 | 165.3 / 167.5 | yes | yes | 1861 | 1871 |
| ff | ff | 9,9,3,74,1,0,10 | 206.0 | 0.914 | 207.0 | 204.0 | -0.359 | >= 1.000 | 206.0 / 208.6 | yes | no | 2091 | 2103 |

## Failed runs

These cases' lane runs failed, so they have no transistor figures (this script exits 1):

- tt-boost1 (tt, codes 15,16,1,74,-1,-1,19; 1968 process CPU s): lane.py exited 1: ngspice did not run the lane to its end (exit 0): Warning: singular matrix:  check node n.xrx.xdum.npcap#t (log: build/runs/worst-tt-boost1/lane.log)

## Misses

- tt-boost0 (tt): the transistors open 50.4 mV at their best phase (50.4 mV at the model's), 1.4 mV less than the model's worst case of 51.8 mV.
- tt-boost3 (tt): the transistors open 207.5 mV at their best phase (206.6 mV at the model's), 2.9 mV less than the model's worst case of 210.4 mV.

Below the model's worst case at the model's own phase only (the transistors' best phase lies elsewhere):

- ff (ff): 204.0 mV at the model's phase against its 206.0 mV; 207.0 mV at the best phase, -0.359 UI from the model's.

## The patterns

Each pattern as the model gives it: the initial bit held before it, then its bits, the sampled bit in brackets; tau_s the model's phase after the sampled bit's grid time.

- tt-boost0: tau_s = 805.66 ps; one `(0...) 001100000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000[1]0111111111010`; zero `(1...) 101011111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111[0]1000000000010`; 1128 bits simulated, aggressors 0, step fell back 0
- tt-boost3: tau_s = 793.46 ps; one `(0...) 000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000001000001111[1]1111111111010`; zero `(1...) 010111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111110000[0]1000000000010`; 1128 bits simulated, aggressors 0, step fell back 0
- ss: tau_s = 816.65 ps; one `(0...) 00000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000001000111110[1]01111111111010`; zero `(1...) 10111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111110011000001[0]10000000001010`; 1128 bits simulated, aggressors 0, step fell back 0
- ff: tau_s = 780.03 ps; one `(0...) 111000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000011[1]1111111111010`; zero `(1...) 010111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111100[0]1000000001010`; 1128 bits simulated, aggressors 0, step fell back 0
