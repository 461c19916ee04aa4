# Worst-case patterns through the transistor lane

Generated file: written by benches/lane/worst_patterns.py (`make worst-patterns`); do not edit by hand, run it again.

Run on 2026-12-22 from 02:49 to 03:32 UTC at commit e5b6a06737030bfab8dbe6fd37aed2a2278a77a7 (with uncommitted changes). Each case's run folder is build/runs/worst-CASE.

For each case the model (vepod/model, LaneModel on the case's block figures) gives its worst-case eye at the CTLE output with ideal rails (eye_pda: height and width) and the two patterns that set it at its best phase tau_s (worst_patterns: the 1 that sits lowest and the 0 that sits highest), each after its initial bit held since forever. The transistor schematic (benches/lane/lane.py --patterns: ngspice, the lane's whole transistor deck at the case's corner, no layout) sends the two patterns on DQ in one run, the one whose initial bit is a 1 first, each after a lead of at least 264 bits of its initial bit (the worst case's memory of 256 UI and a byte), the neighbours held high and DQS running, and measures y1 - y0 at the CTLE output (v(xrx.op) - v(xrx.on)) at phases in ui/64 steps over 1 UI around tau_s (the sampled bit's own UI) after each sampled bit's grid time. No bit errors are counted in this mode. These figures are from the layout before: each case's second pattern followed the first's tail, which had not faded (the model's CTLE output after a step is still 2.5 mV short of its DC level 264 UI on, 1.6 mV at 513 UI, tt: docs/notes/lane-patterns-dc-start.md), so the transistors' opening and the model's own waveform of that stream (the levels / stream column) are not of the state that the model's worst case assumes. The bench now runs each pattern from its DC state; `make worst-patterns` replaces these figures.

The check is one-sided: it runs the model's own two patterns, not every pattern, so where the transistors open them no less than the model's worst case, the worst case is not refuted (it is not shown that no pattern opens the transistors less); where they open them less, the case is a miss.

Columns: the model's worst-case height and width; the transistors' opening of the model's patterns at its best phase and at the model's phase, the best phase against the model's (within the sampled bit's UI), and the width over which it stays open (>= where it is still open at an end of the UI searched: the patterns' bits before or after the sampled one differ the same way, so the span is cut there); the model's own y1 - y0 of these patterns at tau_s (its worst-case levels, and its waveform of the streams sent, ideal rails); the verdict at the transistors' best phase (lane.py's pattern_not_refuted: not refuted, or MISS where they open less than the model's worst case), whether they open no less than it at the model's phase too; and the CPU seconds of the case (ngspice's over its runs, and the whole lane.py process's).

| case | corner | codes u,w,boost,vref,trim_e,trim_o,strobe | model worst (mV) | model worst (UI) | transistors at best phase (mV) | at model phase (mV) | best phase - model's (UI) | transistors open (UI) | model's y1 - y0 (mV): levels / stream | model's worst case at best phase | at model phase >= model | ngspice CPU s | process CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt-boost0 | tt | 15,16,0,74,-1,-1,19 | 56.6 | 0.622 | 52.1 | 50.3 | -0.062 | 0.707 | 56.6 / 58.7 | MISS | no | 1277 | 1284 |
| tt-boost1 | tt | 15,16,1,74,-1,-1,19 | 118.6 | 0.805 | 124.4 | 123.9 | +0.047 | >= 0.977 | 118.6 / 120.7 | not refuted | yes | 1294 | 1303 |
| tt-boost3 | tt | 15,16,3,74,-1,-1,19 | 206.6 | 0.913 | 213.2 | 206.7 | -0.500 | >= 1.000 | 206.6 / 208.6 | not refuted | yes | 1258 | 1266 |
| ss | ss | 24,25,3,77,-1,-1,19 | 160.8 | 0.829 | 173.7 | 173.7 | +0.000 | >= 1.000 | 160.8 / 162.5 | not refuted | yes | 1186 | 1196 |
| ff | ff | 9,9,3,74,1,0,10 | 204.0 | 0.917 | 208.3 | 203.1 | -0.500 | >= 1.000 | 204.0 / 206.2 | not refuted | no | 1206 | 1218 |

## Misses

- tt-boost0 (tt): the transistors open 52.1 mV at their best phase (50.3 mV at the model's), 4.5 mV less than the model's worst case of 56.6 mV.

Below the model's worst case at the model's own phase only (the transistors' best phase lies elsewhere):

- ff (ff): 203.1 mV at the model's phase against its 204.0 mV; 208.3 mV at the best phase, -0.500 UI from the model's.

## The patterns

Each pattern as the model gives it: the initial bit held before it, then its bits, the sampled bit in brackets; tau_s the model's phase after the sampled bit's grid time.

- tt-boost0: tau_s = 811.77 ps; one `(0...) 000100000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000[1]1011010111010`; zero `(1...) 010011111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111[0]1000000000010`; 1128 bits simulated in one run, aggressors 0, step fell back 0
- tt-boost1: tau_s = 815.43 ps; one `(0...) 111100000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000001111111100000[1]1011111111010`; zero `(1...) 000011111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111100000000000111[0]1100000000010`; 1128 bits simulated in one run, aggressors 0, step fell back 0
- tt-boost3: tau_s = 798.34 ps; one `(0...) 000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000001000000111[1]1100000111010`; zero `(1...) 010111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111000[0]1011111000010`; 1128 bits simulated in one run, aggressors 0, step fell back 0
- ss: tau_s = 825.20 ps; one `(0...) 00000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000001000111111[1]10000001111010`; zero `(1...) 01011111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111110011000001[0]11111110001010`; 1128 bits simulated in one run, aggressors 0, step fell back 0
- ff: tau_s = 777.59 ps; one `(0...) 111000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000001000000011[1]1100100011010`; zero `(1...) 000111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111100[0]1000011100010`; 1128 bits simulated in one run, aggressors 0, step fell back 0
