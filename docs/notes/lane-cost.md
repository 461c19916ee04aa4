# The lane's cost: what set it, the step collapse's cause, and the faster transient

All runs below are the lane deck of benches/lane/lane.py at the codes that CI's logic found (tt
15,16,3,32,3,3,19; ss 24,25,3,35,3,2,19; ff 9,9,3,33,3,3,11, order u,w,boost,vref,trim_e,trim_o,
strobe), the transistor schematic, ngspice 45 on one thread, by hand on 2026-12-19 between 20:13
and 23:25 UTC on the shared 8-core machine. Other work kept its load average between 5 and 9, so
every CPU second here is a loaded one: the same deck's CPU time moved by up to 10 % between two
runs, so the iteration and time-point counts (which the load does not move) are given beside it.

## Where the CPU went (the deck before)

`rusage all` on the deck as it was (Gear, 2 ps largest step, abstol=1e-10 vntol=1e-5, PWL V
sources; its first 4 ns at tt, 20:13 UTC): 3161 time points, 9874 Newton iterations (3.1 a point),
200 CPU s, of which the matrix load took 68 %, the factorisation 20 % and the solves 7 %. The
load is the 1001 BSIM-CMG instances' (about 14 us each an iteration); 8822 equations, 5472 of them
the nine channel ladders. The operating point took 1137 to 1231 iterations (25 to 32 CPU s).

The time points were not set by the 2 ps step: 790 a ns, an average of 1.27 ps. The stimulus
(8 data, 2 DQS and 7 neighbour PWL sources and the six ser_clocks pulses) has about 97 corners a
ns, 6 ps apart in the median, and ngspice lands a step on each and restarts after it at a tenth of
the gap to the next, at order 1. The same deck with every source a B source of `pwl(time, ...)`
(no breakpoints) took 2030 points and 6714 iterations in those 4 ns (the 2 ps floor) and 130 s.

## The step collapse: its cause

At a 3 ps step (Gear, the tolerances above) the transient collapsed at 5.44 ns, with the
trapezoidal rule at 5.44 ns too, and with `itl4=100` exactly as with 10 (the same 31598
iterations: no Newton attempt had reached the limit). All node voltages saved from 5.35 ns to the
collapse (`write` of the whole plot) showed it: the bench's load inverter on q_o (lane.py: the
slicers' next stage, 2 fins each) has an output q_o_l whose only capacitance was its own two
devices'. As q_o rose, q_o_l rose above VDDQ to 0.731 V through their gate-drain capacitance and
then fell 0.54 V in one 3 ps step (-182 V/ns); the step then collapsed. ngspice's "trouble with
node xpkg_rx.v1" names the first node in its own order that had not converged in the last
iteration (the receive package supply's inner node comes early in that order), not the cause.

Fix: each load inverter's output carries {cwire} (0.15 fF), the wire capacitance that every local
net of the cells carries, to ground. With it the same 3 ps deck ran through its 7 ns (3.6
iterations a point where the collapsing run took 7.8). This changes the bench's load, not the IP:
q_o_l drives nothing, and the slicer outputs see the same inverter.

## Variants tried (tt, first 7 or 8 ns, or to the collapse)

"bp" are the PWL sources' breakpoints, "caps" the {cwire} on the load inverters' outputs. Points
and iterations a ns of simulated time; the CPU s are loaded ones (see above).

| variant | end | points/ns | iterations/ns | rejected |
|---|---|---|---|---|
| Gear 2 ps, bp (the deck before), 8 ns | ran through | 797 | 2590 | 50 |
| Gear 1 ps, default tolerances, bp, 8 ns | ran through | 1297 | 3972 | 0 |
| Gear 3 ps, bp | collapsed at 5.44 ns | 741 | 5808 | 427 |
| the same and itl4=100 | collapsed at 5.44 ns, identical | | | |
| trapezoidal 3 ps, bp | collapsed at 5.44 ns | 656 | 5018 | 208 |
| Gear 2 ps, no bp, 4 ns | ran through | 508 | 1679 | 24 |
| Gear 3 ps, no bp | collapsed at 5.91 ns | 432 | 4254 | 634 |
| Gear 4 ps, no bp | collapsed at 6.53 ns | 431 | 4373 | 782 |
| Gear 3 ps, bp, caps, 7 ns | ran through | 747 | 2670 | 541 |
| Gear 2 ps, no bp, caps, 7 ns | ran through | 505 | 1750 | 34 |
| Gear 3 ps, no bp, caps, 7 ns | ran through | 433 | 1907 | 744 |
| Gear 2 ps, no bp, caps, reltol=2e-3 | ran through | 501 | 1691 | 3 |
| trapezoidal 3 ps, no bp, caps | ran through | 350 | 1398 | 191 |
| trapezoidal 3.5 ps, no bp, caps | ran through | 336 | 1494 | 521 |
| trapezoidal 4 ps, no bp, caps | ran through | 334 | 1568 | 702 |
| trapezoidal 6 ps, no bp, caps | ran through | 333 | 1563 | 708 |
| trapezoidal 3 ps, trtol=14, no bp, caps | ran through | 335 | 1281 | 1 |
| trapezoidal 4 ps, trtol=14 | ran through | 275 | 1202 | 245 |
| trapezoidal 5 ps, trtol=30 | ran through | 202 | 886 | 16 |
| the same with the neighbours on channel_nbl (the deck now) | ran through | 336 | 1290 | 22 |
| the same and reltol=2e-3 | ran through | 335 | 1259 | 1 |
| trapezoidal 3.5 ps, trtol=20, a coarser neighbour ladder | ran through | 288 | 1152 | 12 |
| trapezoidal 4 ps, trtol=30, the same | ran through | 252 | 1044 | 13 |

KLU (`.options klu`) failed the operating point (singular matrix in gmin stepping, then true gmin
stepping); `gminfactor=100` and leaving out noopiter each changed the operating point's 1137
iterations by under 10 %. The trapezoidal rule's default trtol (7) rejected 6 % of its steps at
3 ps (and took 9 % more iterations than trtol=14) and 16 to 21 % at 3.5 to 6 ps, where the
truncation error, not the largest step, held it near 3 ps; trtol=14 holds 3 ps with almost no
rejection.

Accuracy, against the deck before on the same 8 ns (the CTLE's differential output at the centre of
each UI from 4 to 7.9 ns, at the best phase): the Gear 1 ps run differs by up to 3.3 mV (1.7 mV rms),
so that is the size of the deck before's own step error; trapezoidal 3 ps, trtol=14: 0.93 mV
(0.39 rms); with channel_nbl for the neighbours too: 0.96 mV (0.40 rms); 4 ps, trtol=14:
2.5 mV; 5 ps, trtol=30: 5.9 mV; with the coarser neighbour ladder below, 3.5 ps and trtol=20:
2.2 mV and 4 ps and trtol=30: 2.9 mV. The sampling clocks' edges came 0.3 to
0.5 ps earlier on the 3 ps trapezoidal step than on the deck before's, which is itself 1.9 ps later
than the 1 ps step's. So 3 ps and trtol=14 were taken, and longer steps left.

## The neighbours' channel

The neighbours ran on the full channel (581 equations a trace). channel_nbl (benches/parts/
channel.sp, generated by vepod/channel.py from NB_LADDER) is the same law on 60 sections, the loss
of 4 sections in one with 6 skin and 3 dielectric cells: 361 equations. Its supply loading against
the full channel's (tests/test_channel.py, test_nbl_loads_the_package_supplies_as_the_channel: a
40 ohm bench driver sends 200 bits of PRBS7 through each on its own transmit and receive package
supply into 60 ohm ODT; run 2026-12-19 22:00 UTC): the transmit die's VDDQ current within 3.9 %,
its VSSQ current within 0.9 %, the ODT current within 1.9 % (rms of the difference over the full
channel's own AC rms), and the three die rails within 0.84, 0.85 and 0.51 mV everywhere. The
lossless T line of channel_nb misses by 61 %, 13 % and 66 % and 5.2, 5.2 and 7.6 mV. Coarser
ladders were cheaper still (80 sections with the loss of 20 in one: 205 equations, 19 % fewer CPU
s an iteration than channel_nbl in 8 ns runs side by side at 21:51 UTC) but missed the
transmit VDDQ current by 33 % and the transmit rails by 2.6 mV, and were not taken. In the lane, channel_nbl moved the CTLE
output at the eye centres by at most 0.82 mV (0.34 rms) against the full channel for the
neighbours, the transmit VSSQ by at most 4.2 mV (0.59 rms) and the receive VDDQ by at most 1.3 mV
(8 ns, tt, both on the 3 ps trapezoidal step; no decision differed).
channel_nb is kept, unchanged, for the benches that use it (benches/channel_pkg_*.sp and the cost
decks).

## The run's size

The tail (bits simulated past the last compared one) was 32; the latency and the eye window need 15:
17 UI were spare at tt, ss and ff in the runs of 21:33 UTC. It is now 20 (5 UI spare). Dropping
3 of the RTL's 5 lead bytes of reset zeros (24 bits, lane.py --lead-bytes-dropped 3, with each
neighbour started as many bits into its own stream, so that the deck is the same stimulus from
1.875 ns on) moved the eye by +0.33 mV and +0.0002 UI at tt and -0.15 mV and 0 UI at ss (runs of
21:57 UTC, against the whole lead at the same numerics). It is not taken: the model
(vepod/model/settings.py, neighbour_bits, and vepod/model/link.py) starts the neighbours' streams at
time 0 beside a 40-zero lead, and a lane with its neighbours shifted would no longer be the one
that the model's same-bits eye mirrors.

## The lane's figures, before and after

Before: the deck as it was (the project's last commit, exported to a folder of its own: Gear,
2 ps, abstol=1e-10 vntol=1e-5, PWL sources, the full channel for the neighbours, tail 32), `lane.py
--codes ...` by hand, started 21:57 (tt), 22:32 (ss) and 22:24 UTC (ff); they give the sign-off
and CI runs' figures (218.3 mV, 0.883 UI, 0.66 pJ at tt; 179.4, 0.840, 0.57 at ss; 211.7, 0.906,
0.76 at ff). After: the deck of lane.toml as it is now (trapezoidal 3 ps, trtol=14, B sources,
{cwire} on the load inverters' outputs, channel_nbl for the neighbours, tail 20), started 22:14
(tt, ss) and 22:24 UTC (ff). Transistor schematic, the codes above; every run ran through on its
step (lane_step_fell_back 0).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bit errors of 256 | 0 | 0 | 0 | 0 | 0 | 0 |
| CTLE-output eye height, mV | 218.30 | 218.45 | 179.41 | 180.12 | 211.74 | 213.10 |
| CTLE-output eye width, UI | 0.8832 | 0.8813 | 0.8403 | 0.8361 | 0.9063 | 0.9042 |
| energy, pJ a bit | 0.6579 | 0.6578 | 0.5728 | 0.5728 | 0.7561 | 0.7562 |
| transmit VSSQ bounce, mV | 96.31 | 95.77 | 90.81 | 90.53 | 101.31 | 100.75 |
| transmit VDDQ bounce, mV | 92.19 | 91.11 | 86.15 | 85.95 | 96.11 | 95.81 |
| receive VDDQ bounce, mV | 19.86 | 20.39 | 18.85 | 19.32 | 20.90 | 21.33 |
| receive VSSQ bounce, mV | 19.94 | 20.30 | 18.89 | 19.23 | 21.00 | 21.33 |
| vref peak to peak, mV | 39.33 | 40.39 | 37.67 | 38.43 | 41.18 | 41.56 |
| even/odd skew, ps | 0.455 | 0.489 | 0.347 | 0.520 | 0.642 | 0.482 |
| latency, decisions | 31 | 31 | 32 | 32 | 31 | 31 |

What moved: the eye height by +0.15 (tt), +0.71 (ss) and +1.35 mV (ff), its width by -0.002,
-0.004 and -0.002 UI, the energy by under 0.0002 pJ a bit; the bounce figures by 0.2 to 1.1 mV,
vref's peak to peak by 0.4 to 1.1 mV and the even/odd skew by up to 0.17 ps. The runs at 21:33
UTC on the same numerics with the tail of 32 differ from these by under 0.01 mV and 0.0001 UI at
each corner (ngspice's first step is a share of the stop time, so every point moves a little).

## The cost, before and after

ngspice's CPU seconds of the deck (both runs' after a fallback; none fell back), by corner, from
the runs above; a compared bit is one of the 256, a simulated bit one of the run's (344 before,
332 after, reset zeros included). `make lane-cost` (started 22:44 UTC, the after deck at tt) gave
692.3 CPU s, 2.09 s a simulated bit and 2.70 a compared bit, with the same 34359 iterations as the
run of 22:14 (the deck is the same; only the load differed).

| corner | CPU s before | after | s a simulated bit, before / after | s a compared bit, before / after | iterations before / after | time points before / after |
|---|---|---|---|---|---|---|
| tt | 1708.9 | 675.6 | 4.97 / 2.03 | 6.68 / 2.64 | 72381 / 34359 | 21668 / 8709 |
| ss | 1535.7 | 651.4 | 4.46 / 1.96 | 6.00 / 2.54 | 68705 / 32618 | 21533 / 8694 |
| ff | 1800.4 | 804.9 | 5.23 / 2.42 | 7.03 / 3.14 | 74499 / 35859 | 21738 / 8709 |

The iterations fell by 2.1 times at each corner and the CPU s an iteration by 7 to 17 % (the
neighbours' 1540 fewer equations; the load moved it too); the CPU s by 2.2 to 2.5 times.

Not reached: the target of 1.5 CPU s a compared bit at tt; the after deck gives 2.6 to 2.7 there
on this loaded machine. What would go further, and why it was not taken: a 3.5 ps step (trtol=20)
or 4 ps (trtol=30) cut the iterations by 10 and 19 % but moved the CTLE output by 2.2 and 2.9 mV at
the eye centres; the coarser neighbour ladder saved 19 % an iteration but does not load the
transmit supply as the channel does; the RTL's first 3 lead bytes would save 7 % of the bits (see
"The run's size"). Together they would give about 1.6 to 1.8 s a compared bit, at the cost of
the figures' agreement. The rest is the devices' own cost: about 14 us a BSIM-CMG instance an
iteration, 1001 of them, about 4 iterations a time point.

## How ngspice is driven

By hand, lane.py leaves `set norefvalue` out of its run folder's .spiceinit, so that ngspice writes
its progress (" Reference value : <time>" and a carriage return, about every 0.25 CPU s, in control
mode); vepod/spice_progress.py takes those records out of lane.log and shows one line, rewritten in
place on a terminal, on stderr (a line every 5 minutes when stderr is not a terminal). Inside
signoff the .spiceinit is signoff's, which sets norefvalue (and ngspice cannot unset it from the
deck), so no progress is shown there. The deck ends its transient with `rusage`, and lane.py prints
the iterations and the accepted and rejected time points (lane_tran_*), and
lane_cpu_s_per_compared_bit beside lane_cpu_s_per_bit. `make lane-cost` runs the deck at tt on the
codes above and prints those lines. The deck already kept only the 32 vectors that the measurements
read (`save` before `tran`), so the saved vectors left nothing to cut.

The fallback was run once for real: `lane.py --codes 15,16,3,32,3,3,19 --compared 32 --method gear
--max-step-ps 10` (tt, 2026-12-19 23:07 UTC) collapsed at 0.125 ns on its 10 ps Gear step, and
lane.py wrote the fallback's deck (Gear, 1 ps, the PWL sources and the ser_clocks part) and ran it:
0 errors of 32 compared bits, lane_max_step_ps 1 and lane_step_fell_back 1, 790 CPU s for both
runs (108 bits simulated), exit status 0.

## The tail kept at 32 bits

The tail of 20 bits above (12 bits, 3.5 % of the run, fewer) was not kept. The blocks bench reads
lane.toml's run too (the model's same-bits window, vepod/model/settings.py), and with tail_bits =
20 its bounce figure at tt came out at 640 mV against 92 mV with 32 (model_bounce_tx_vssq_mv,
blocks bench by hand at tt, 2026-12-19 about 22:30 UTC; ss moved 87.5 to 91.2 mV, ff 96 to
149 mV): the model's bounce solution does not hold on the shorter window. Cause not found; the
tail stays at 32 bits (344 simulated) until it is, so the costs above at 332 bits are about 3.5 %
below what the lane as committed takes.
