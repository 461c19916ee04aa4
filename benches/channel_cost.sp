channel_cost: CPU time of one channel instance alone in transient at a 1 ps step
* A 40 ohm source with 20 ps edges (0-100 %) drives one channel into 40 ohm, 10 ns of a
* 1010... pattern at 12.8 Gb/s (80 ps bits; the cost of this linear deck does not depend on the
* pattern, only on the time points). The CPU time is ngspice's own 'Total analysis time', printed
* by rusage; divide by 10 for seconds per ns. Run: python3 scripts/runspice.py benches/channel_cost.sp
.include header.spice
.include benches/parts/channel.sp
Vs src 0 pulse(0 0.7 100p 20p 20p 58.125p 156.25p)
Rs src a 40
X1 a b channel
Rl b 0 40
.control
tran 1p 10n
rusage time
meas tran vb_max max v(b) from=2n to=10n
meas tran vb_min min v(b) from=2n to=10n
echo bench_end = 1
.endc
.end
