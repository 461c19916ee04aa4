# ser8: the 8:1 serialiser tree, its retiming and its figures

All figures here are from the schematic (no layout exists), from the benches named, in ngspice 45
with the kit's BSIM-CMG cards, junction geometry on every device and {cwire} on every local net.

## What it is
ser8 (circuits/tx/ser8.sp) takes eight 1.6 Gb/s bits d0..d7, which change together once per
625 ps, and puts them out on y at 12.8 Gb/s in the order d0, d1, ..., d7. It is three stages of
the half-rate selector ser_mux2, and every mux input passes through one ser_latch first:

| stage | clock | muxes (high-phase input, low-phase input) | output |
|---|---|---|---|
| 8:4 | c1, 1.6 GHz | m10 (d0, d4), m11 (d2, d6), m12 (d1, d5), m13 (d3, d7) | s0..s3, 3.2 Gb/s |
| 4:2 | c2, 3.2 GHz | m20 (s0, s1), m21 (s2, s3) | t0 = d0 d2 d4 d6, t1 = d1 d3 d5 d7 |
| 2:1 | c3, 6.4 GHz | m30 (t0, t1) | y = d0 d1 ... d7 |

14 latches, 7 muxes, 238 transistors, all lvt. The leaves are static CMOS: ser_latch is a C2MOS
latch with a clocked keeper and its own clock inverter (so it needs one clock pin), ser_mux2 is
two clocked inverters on one node and an output inverter.

## Retiming
A mux selects its d0 input while its clock is high and d1 while it is low. The d0 input's latch is
clocked by the complement (transparent while the clock is low, it takes its value at the clock's
rise and holds it for the whole high phase); the d1 input's latch is clocked by the clock itself
(it takes its value at the fall and holds it for the low phase). So each mux input is held by an
opaque latch for the whole time it is selected, and both latches of a stage take data that the
stage before launched at one edge, at two instants half a period apart. Each bit a stage takes
must therefore stay stable for half that stage's period plus the latches' aperture, which leaves
the stage before a window of half a period less the aperture in which to change it: about 312 ps
for the data at c1, 156 ps for c2 against c1, 78 ps for c3 against c2, each less about 10 ps
(benches/ser_latch_tran.sp, tt: setup 12 to 20 ps, hold -14 to -20 ps, so the latch decides 12 to
20 ps before its closing edge, depending on the edge of d).

## Clock phases (bench choice, docs/notes/ser-clock-phases.md)
- c1 rises at t1 (650 ps in the benches, then every 625 ps).
- c2 rises dt2 = 110 ps after a c1 rise.
- c3 rises dt3 = 70 ps after a c2 rise (180 ps after a c1 rise).
- The data d0..d7 change tdx = 470 ps after a c1 rise (during c1 low); the word valid at a c1 rise
  comes out on y, d0 first, about 205 ps after that rise.
All clock edges are 12 ps 20-80 % from 75 ohm; phases are 50 % crossings at the sources.

## Figures at the nominal phases (benches/ser8_tran.sp, schematic)
Load on y: six pre-drivers (circuits/tx/predrv.sp as it stood at the run, 5p + 3n fins on d)
with bench capacitors for their legs' gates. Data from 100 ohm with 15 ps 20-80 % edges.
14 words, words 1..13 checked (104 bits).

| figure | tt | ss | ff |
|---|---|---|---|
| wrong bits / bits checked | 0 / 104 | 0 / 104 | 0 / 104 |
| worst sample, distance from vdd/2 | 347 mV | 324 mV | 367 mV |
| y edge spread (all 37 edges, on the UI grid) | 4.8 ps | 8.0 ps | 3.3 ps |
| c3 rise to y | 25.6 ps | 33.7 ps | 20.9 ps |
| latency, c1 rise to d0 at y | 205 ps | 214 ps | 201 ps |
| y rise 20-80 % (max of 3 edges) | 11.9 ps | 16.7 ps | 9.6 ps |
| y fall 80-20 % (max of 3 edges) | 11.1 ps | 15.0 ps | 9.2 ps |
| current from vdd, 12.8 Gb/s | 44.9 uA | 41.6 uA | 50.7 uA |
| energy per bit from vdd | 2.46 fJ | 2.16 fJ | 2.91 fJ |
| clock pins, sum of C vdd^2 f per bit | 0.61 fJ | 0.49 fJ | 0.77 fJ |
| input C of d0..d7 (per edge, incl. 0.15 fF wire) | 0.38-0.42 fF | 0.36-0.39 fF | 0.42-0.46 fF |
| input C of c1 / c1b | 1.54 / 1.57 fF | 1.38 / 1.41 fF | 1.76 / 1.82 fF |
| input C of c2 / c2b | 0.77 / 0.77 fF | 0.69 / 0.69 fF | 0.89 / 0.89 fF |
| input C of c3 / c3b | 0.46 / 0.46 fF | 0.42 / 0.41 fF | 0.53 / 0.53 fF |

Corners as signoff gives them: tt 0.70 V 25 C, ss 0.665 V 95 C, ff 0.735 V 0 C. The phases are the
same at every corner. The pre-drivers' own current (on the bench supply vddl) is not in the vdd
figures; the gate charge of their inputs is, since y's inverter supplies it.

## Timing windows (corner tt, schematic)
From benches/ser8_window.sp and benches/ser8_skew.sp, 104 bits checked in every case; a move
"passes" when no bit is wrong. The step sizes bound how well an edge is known.

| swept | passes | fails | step |
|---|---|---|---|
| data change tdx, after a c1 rise | 310 to 600 ps | 300, 610 ps | 10 ps at the edges |
| c3 alone (c1, c2 fixed) | -30 to +30 ps | -35, +35 ps | 5 ps |
| c2 alone (c1, c3 fixed) | -30 to +30 ps | -40, +40 ps | 10 ps |
| c2 and c3 together (c1 fixed) | -60 to +60 ps | -80, +80 ps | 20 ps |

So the data window is about 300 ps of the 625 ps word (the word must be stable from the c1 fall
to the next c1 rise, less the latches' aperture), centred near tdx = 455 ps; the nominal 470 ps
leaves 160 ps early and 130 ps late. The c3 phase against c2 must hold within +-30 ps (the 2:1
stage has 78 ps half periods), and c2 against c1 within +-60 ps as long as c3 follows c2. Moving
c2 alone also moves c3 against c2, so it meets the +-30 ps limit of the last stage first.

Inside these ranges the samples' worst distance from vdd/2 stayed between 346.8 and 347.9 mV.
The y edges stay on the c3 grid (spread 4.8 ps, the nominal figure) except where c3 comes early
against c2: with c3 - c2 at 40, 45 and 50 ps (nominal 70 ps), some edges come 4.4, 1.7 and 0.4 ps
late (spread up to 9.2 ps), because the last stage's d0 latch then takes its bit so late that its
output is still moving when the mux selects it. For under 0.5 ps of added jitter, c3 - c2 should
stay within -20 to +30 ps of the nominal; the data phase and c2 - c1 (with c3 following) added
none.

## Not done
- The windows and skews were swept at tt only; ss and ff ran at the nominal phases only.
- The data window's edges are known to 10 ps and the c2 and c3 skews to 5 to 20 ps; no finer
  sweep was run.
- circuits/tx/predrv.sp changed twice while these benches ran (its d input stayed 5p + 3n fins):
  the table above is from its latest version, the sweeps below from an earlier one. The sweeps do
  not depend on y's load (every window sits at latch inputs upstream of y), but ser8_tran should
  be run again once predrv settles.
- No mismatch run (the kit has no mismatch models; a delvtrand loop was not written for ser8).
- The clock inputs are ideal sources behind 75 ohm; the clock generator that will drive c1..c3b,
  its duty cycle and its jitter are not part of this block.
