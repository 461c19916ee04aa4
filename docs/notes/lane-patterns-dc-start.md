# Lane worst-case patterns: each pattern from its DC state, and the serialiser's free latches

Seen (benches/lane/lane.py --patterns, make worst-patterns, run of 2026-12-22 02:49 to 03:32 UTC,
commit e5b6a06, transistor schematic): the two patterns of a case went in one stream, the second
after the first's tail, and the model's own waveform of that stream (ideal rails) gave y1 - y0
about 2 mV above its worst-case levels of the same patterns at every case (tt boost 0: 58.7 mV
against 56.6; docs/worst-patterns.md, the "levels / stream" column). The worst case holds each
pattern's initial bit since forever (the DC levels of a long run); the stream did not: the run-in
of 264 bits or more before the second pattern leaves the first's tail. In the model (vepod/model
at tt, committed figures tests/cases/model/figures_tt.json, codes 15,16,0,74 and 15,16,3,74, DQ
alone, ideal rails, 0.8 ns after the bit's grid time; run of 2026-12-22 08:40 UTC on the working
tree of branch wt-c) the CTLE output after a step from a long run of zeros is still short of the
long run of ones' level by:

| UI after the step | 64 | 264 | 513 | 1000 |
|---|---|---|---|---|
| boost 0 (mV) | 5.83 | 2.47 | 1.64 | 1.02 |
| boost 3 (mV) | 5.81 | 2.48 | 1.64 | 1.02 |

So no run-in that a run can afford fades it: a tail of 1/sqrt(t) kind.

Change: each pattern in a run of its own, from its operating point with the initial bit held
(vepod/patterns.py streams: a run-in of a byte or more of the initial bit, the pattern, a byte or
more of its last bit; a case's two runs put their sampled bits at one index and are of one length,
so that they differ in DQ's bits alone). A case is two runs of 280 bits (560 bits) where it was
one of 1,128.

Trap found on the way: the lane's operating point does not hold the tx pad at the serialiser's
inputs. With all eight inputs at 0 (the stream's first byte, which the sources hold at time 0),
the `one` run of tt boost 0 (its held bit 0; lane.py's deck, tt, codes 15,16,0,74,-1,-1,19, run by
hand to 2.2 ns, 2026-12-22 08:46 UTC, working tree of branch wt-c, transistor schematic) started
with the tx pad at 0.700 V, and the pad fell 0.45 ns in (0.347 V at 0.5 ns, 0.270 V at 1.3 ns),
when the serialiser delivered its first bit (benches/model_tx.sp records the same of its run:
"the pad starts high, before the serialiser delivers its first bit"). That fall is the step of the table above, about 20 ns (258 UI) before the sampled bit.

Cause: each of ser8's muxes reads, while its clock stands still, the latch that holds in that
phase (circuits/tx/ser8.sp: a mux's input is retimed by a latch that holds while the mux selects
it). At the operating point the clocks stand still, so the tree's output is the holding latches'
state, and a static latch that holds is bistable: the operating point's solution picks a state
of its own, not the inputs'.

Fix: lane.py's hold_serialiser puts an `.ic` of ser8's 14 latch outputs (xtx.xser.q0..q7,
r0..r3, u0, u1) at the held bit before the deck's .control; without `uic` ngspice holds those nodes
there while it finds the operating point and lets them go at time 0, which is the state that a
long run of that bit leaves. The same runs to 2.2 ns (08:44 to 08:45 UTC): the `one` run's tx pad
at 0.2697 V from time 0 to 1.3 ns (its first 1 at bit 12, grid time 1.005 ns), the `zero` run's
at 0.7000 V until its first 0 (bit 9); 35.3 and 30.5 ngspice CPU seconds, each with its operating
point. Each run now checks this (held_start: the tx pad on its held bit's side of the middle of
its swing, and within a tenth of that swing, from time 0 to the grid time of the stream's first
other bit); the free-latch run above fails that check.

Tool trap: an `.ic` on a node that the deck does not hold (a path out of step with the tx
instance, e.g. after the lane's instances change) makes ngspice print `Warning : IC on
non-existent node - xnope.xser.q0, ignored` and exit 0 (tried on a copy of the deck, 100 ps,
14 s); vepod.bench.FATAL does not take that line. lane.py's ic_check fails the run on it, on the
operating-point probe's log before the long run and on the run's log. SER8_PATH in lane.py must
follow write_deck's tx instance line.

Also seen: the free-latch run's operating point on the first shunt of lane.toml's op_shunts_ohm
(10 Gohm) gave `singular matrix: check node n.xrx.xsle.nvar_p0#di` (the note "Lane: the operating
point's singular matrix"); on the next (3 Gohm) it was clean. The held runs were clean on the first.

The model's side (vepod/model, the five cases of benches/lane/worst_patterns.py, 2026-12-22 08:43
UTC, working tree of branch wt-c; 26 CPU s): its waveform of each new stream from its held
initial bit (lane.py model_stream_level: LinkModel.dq_far and dq_y, ideal rails) gives y1 - y0
within 0.01 mV of its worst-case levels (tt boost 0: 56.595 against 56.586 mV; boost 1 118.622
against 118.613; boost 3 206.570 against 206.565; ss 160.769 against 160.763; ff 203.980 against
203.975), where the one-stream layout gave about 2 mV more. The strobe, which the model's worst
case leaves out and the lane runs from both lines high at time 0: in the model (tt boost 0, DQ and
the neighbours held high, or DQ and the neighbours held low with only the strobe switching, with
bounce against ideal rails) its shift of DQ's CTLE output was within 0.1 uV (the printed
digits) of its value at 400 bits from 128 bits on (0.3 mV apart between the two states: DQ high -0.027 mV, low +0.287 mV),
and the sampled bits lie 257 to 258 bits in; the two runs of a case share that shift's timing.

The whole mode by hand (lane.py --patterns at tt, codes 15,16,0,74,-1,-1,19, the committed tt
figures, a file of one case that is not the model's: a lone 1 after 0s and a lone 0 after 1s,
two runs of 32 bits; 2026-12-22 08:51 to 08:53 UTC, working tree of branch wt-c, transistor
schematic): both operating points clean on the first shunt, both runs from their held bits (tx pad
0.2697 and 0.7000 V at time 0), every figure printed, 80.1 and 61.8 ngspice CPU seconds with
their probes (141.9 s; 145 s for the whole process). Its openings are not figures of the check:
the sampled bits lie 11 bits in, where the strobe's start still moves the CTLE output by about
2 mV (the 2.2 ns runs above).

Cost of make worst-patterns: 560 bits a case in two runs, against 1,128 in one (the runs of
2026-12-22: 1,186 to 1,294 ngspice CPU s a case, 1.05 to 1.15 s a bit with its operating point);
an estimate of 650 to 700 ngspice CPU s a case (280 bits a run at that rate, and a second
operating point and probe, 15 to 30 s), not measured: the five cases have not been run through
the transistor lane on this layout. docs/worst-patterns.md keeps the figures of 2026-12-22 02:49
to 03:32 UTC until `make worst-patterns` is run again.
