# Vepod register map

vepod_ctrl (rtl/vepod_ctrl.sv) holds every code, setting, status and count of the byte's logic in
one register interface (rtl/regs.sv; its header carries the same map). This page is the map as
built.

## Bus

A simple synchronous bus on the 800 MHz word clock, 8-bit word addresses, 32-bit data:

| port | dir | meaning |
|---|---|---|
| reg_req_i | in | one cycle high: a request |
| reg_we_i | in | 1: write, 0: read |
| reg_addr_i[7:0] | in | register address |
| reg_wdata_i[31:0] | in | write data, taken at the edge that ends the request's cycle |
| reg_rdata_o[31:0] | out | read data, from the cycle after a read request on (held until the next read) |
| reg_rvalid_o | out | 1 in the cycle after a read request |

A read of an address that holds nothing gives 0. Writes to read-only fields, and bits above a
field's width, are ignored. Access: rw read and write; ro read only; w write only (reads 0);
rw* written only while its loop does not run (ZQ codes and the ZQ comparator's trim: while ZQ
calibration, its trim search included, does not run; bit codes: while no bit trains), the loop's
value read back, so that a test or the lane can force the codes between runs.

## Global registers

| addr | name | access | bits: field [reset] |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] run [1]; [1] zq_skip [0]; [2] train_skip [0] |
| 0x01 | CMD | w | [0] clear the checkers' error counts and MISSION_WORDS; [1] resync every checker (one-cycle commands, taken for the bits that are not training) |
| 0x02 | STATUS | ro | [2:0] step (0 idle, 1 power-up, 2 ZQ, 3 training, 4 mission, 5 halt); [3] done; [4] error; [15:8] status code (below) |
| 0x03 | BITS | ro | [7:0] checker locked; [15:8] bit trained; [23:16] bit failed |
| 0x04 | PWRUP_WAIT | rw | [15:0] power-up wait, word clocks [16] |
| 0x05 | ZQ_SETTLE | rw | [7:0] ZQ settle after each code change (each trial of the trim search, each step of a phase), word clocks [4] |
| 0x06 | ZQ_TIMEOUT | rw | [15:0] time-out of the ZQ comparator's trim search and of each ZQ phase, each counted from its own start, word clocks [256] |
| 0x07 | TRAIN_TIMEOUT | rw | [15:0] time-out of the training step, word clocks [32000] |
| 0x08 | SETTLE | rw | [7:0] training settle after each code change, word clocks [2] |
| 0x09 | LOCK_WORDS | rw | [7:0] V, consecutive error-free words that lock a checker [16] |
| 0x0A | LOCK_WAIT | rw | [7:0] word clocks allowed for lock at each strobe try [40] |
| 0x0B | TRIAL_VREF | rw | [15:0] words counted a trial in the coarse vref sweep [4] |
| 0x0C | TRIAL_TRIM | rw | [15:0] words a trial in the trim sweeps [4] |
| 0x0D | TRIAL_STROBE | rw | [15:0] words a trial in the strobe sweeps [4] |
| 0x0E | TRIAL_EDGE | rw | [15:0] words of each edge's verification [16] |
| 0x0F | STOP_AFTER | rw | [7:0] E, failing codes after a run that end a sweep; 0 = full sweeps [4] |
| 0x10 | BOOST | rw | [1:0] CTLE boost code [3] |
| 0x11 | ZQ_CODE | rw* | [4:0] u [16]; [12:8] w [16]; ro: [20:16] un = ~u, [24] sel |
| 0x12 | ZQ_STATUS | ro | [7:0] pull-up steps; [15:8] pull-down steps; [16] running (the trim search included); [17] done; [18] pull-up time-out; [19] pull-down time-out; [20] the trim search's time-out; [21] the trim at an end of its range (-64 or +63: the comparator's offset may lie beyond the trim's reach; the sequence goes on) |
| 0x13 | MISSION_WORDS | ro | [31:0] words counted since the mission began or the last clear (saturating) |
| 0x14 | CYC_PWRUP | ro | [15:0] word clocks of the power-up step |
| 0x15 | CYC_ZQ | ro | [15:0] word clocks of the ZQ step |
| 0x16 | CYC_TRAIN | ro | [15:0] word clocks of the training step |
| 0x17 | CYC_TOTAL | ro | [15:0] word clocks from leaving idle to done |
| 0x18 | MODE | rw | [1:0] the byte's slices' mode [0]: 0 idle, 1 write, 2 read (3 is taken as 0). rtl/slice_mode.sv turns it into the slices' oe and odtn pins (vepod_ctrl's oe_o and odt_n_o), never oe = 1 with odtn = 0, and one word clock with both off between write and read either way (the logic bench's slice_mode case) |
| 0x19 | ZQ_TRIM | rw* | [6:0] the ZQ comparator's trim, two's complement -64..+63, its pins t6:t0 as they are (t6 the sign, weight -64; the trip point rises with the code), written only while ZQ calibration does not run, read back from the loop [0]; ro: [8] az (1 while the trim search runs, both comparator inputs on mid) |

The reset values' reasons: run = 1 starts the sequence by itself after reset. BOOST 3 is the code
whose boost at 6.4 GHz is nearest the channel's 7.26 dB loss (not trained). ZQ codes start at
mid-code 16, where the tracking loop starts; ZQ_TRIM 0 (all pins low) is the middle of the
trim's range, the search's first trial. ZQ calibration runs the ZQ comparator's trim search first
(both its inputs on mid: the pull-up phase would carry the comparator's offset into u, and with
it into the ODT, while the pull-down phase cancels it to first order), then both phases at the
trim found (rtl/zq_cal.sv's header). SETTLE 2: the loop model applies a code from the word
clock after it is set, and the checker registers its word, so one word clock would do on the
model; the second is margin (the analog's settling is not modelled here; a lane run may need
more, which the register sets). LOCK_WORDS 16 and TRIAL_EDGE 16: 16 words are 256 bits, in which
each slicer (every second bit) sees all 127 phases of PRBS7, so every pattern of the sequence. The
short sweep trials (4 words) find the edges; the long verification removes what they missed.
The time-outs leave room for the longest run of each step: ZQ's trim search takes its 7 trials
of ZQ_SETTLE + 1 word clocks (35 at the reset settings) and each phase at most 16 steps and the
reversal's decision, 17 x (ZQ_SETTLE + 1) (85), each within its own ZQ_TIMEOUT of 256 counted
from its start, so the ZQ step takes at most 35 + 2 x 85 + 1 = 206 word clocks without a
time-out, and the three time-outs bound it by 3 x 256 and a few (the logic bench's bounds);
training about 1550 to 2250 word clocks on the test double and the loop model at tt, ss and ff
(see "Figures"), about 6900 with two bits offset by 150 mV at
the pad (their extra lock tries, five moves of one upper probe and three of another bit's lower
probe), and up to about 8600 on the mismatch bench's samples (both probes of one bit moving
eight times or so). TRAIN_TIMEOUT's 32000 leaves room for the longest training: the twelve lock
tries and twelve moves of each probe, about 15,500 word clocks, 18,000 with ss's longest edge
verifications (docs/notes/logic-trim7-search.md, "The probes' reach, and the upper probe
following the lower one").

## Bit registers (bit k = 0..7 at 0x80 + 16 k)

| offset | name | access | bits: field [reset] |
|---|---|---|---|
| +0 | VREF | rw* | [6:0] vref DAC code, vref = VDDQ (70 + code) / 200 [70] |
| +1 | TRIM_E | rw* | [6:0] even slicer's trim, two's complement -64..+63, the slicer's pins t6:t0 as they are: [6] the sign (weight -64), [5:0] weights 32..1; the threshold rises with the code, about (2 s + 1) x 1.0 mV at tt; 0 (all pins low) is the middle [0] |
| +2 | TRIM_O | rw* | [5:0] odd slicer's trim, as TRIM_E [0] |
| +3 | STROBE | rw* | [4:0] strobe delay code [16] |
| +4 | BIT_STATUS | ro | the bit's status word (below) |
| +5 | ERR_E | ro | [15:0] even slicer's error count (saturating at 65535) |
| +6 | ERR_O | ro | [15:0] odd slicer's error count |
| +7 | WIN_VREF | ro | [6:0] lo_e; [14:8] hi_e; [22:16] lo_o; [30:24] hi_o: the slicers' vref windows of the coarse search (codes) |
| +8 | WIN_TRIM | ro | [6:0] t_up_e; [14:8] t_up_o; [22:16] t_dn_e; [30:24] t_dn_o: each slicer's upper and lower edge, verified (two's complement, -64..+63) |
| +9 | WIN_STROBE | ro | [4:0] strobe window lo; [12:8] hi; [22:16] V*; [30:24] H (a readback of the coarse windows' mean half width; the probes do not use it) |
| +10 | WIN_PROBE | ro | [6:0] the upper probe's vref as its edges were verified; [14:8] the lower probe's (both start at V* and move outward, 2 codes a move for the first 4 moves and 4 after them; a probe that never moved may take the other one's code, where its edges were verified too); [19:16] the upper probe's moves (0..12); [23:20] the lower probe's |

The error counts are the bit's checker's: during training, one trial's; in the mission, from the
mission's start or the last CMD clear, over 8 x MISSION_WORDS bits of each slicer.

BIT_STATUS: [1:0] 0 never run, 1 running, 2 trained, 3 failed; [7:4] reason: 0 none, 4 no lock,
5 no error-free vref code, 6 no error-free trim code at the upper probe, 7 at the lower probe,
8 no error-free strobe code, 9 stopped by the training time-out, 10 an upper edge beyond the
reach of vref and trims, 11 a lower edge beyond it; [9:8] failing slicers (bit 8 even, bit 9
odd); [10] checker locked (live); [15:12] the lock try that locked (0 to 11: [15:14] vref 70, 30,
110; [13:12] strobe 16, 24, 8, 0); [22:16] cut by the code range: [16] a vref window at 0 or 124,
[17] H limited, [18] t_up_e at +63, [19] t_up_o at +63, [20] t_dn_e at -64, [21] t_dn_o at -64
(an edge verified there at some code of that probe, which then moved), [22] the strobe window at 0 or 31; [26:24] the step (0 lock, 1 vref, 2 upper probe, 3 lower probe, 4 strobe,
5 strobe centring, 6 the upper edges verified at a moved lower probe); [31:27] the strobe at
which the trims' edges were verified (the centring's strobe, kept when the strobe step begins; 0
before it), which the strobe step takes at a tie (the window's middle a half code, this strobe its
lower neighbour). A failed bit's codes return to their reset values.

## Status code (STATUS[15:8])

[7:4] reason, [3:1] bit k (the lowest failing bit), [0] slicer s (0 even, 1 odd; the even one
when both):

| reason | meaning |
|---|---|
| 0 | none |
| 1 | ZQ pull-up time-out (sequence halts) |
| 2 | ZQ pull-down time-out (halts) |
| 3 | training time-out (halts; every bit still training is stopped) |
| 4 | no checker lock on bit k (at any of the twelve tries: three vref codes, four strobes each) |
| 5 | no error-free vref code for slicer s of bit k |
| 6 | no error-free trim code at the upper probe for slicer s of bit k |
| 7 | no error-free trim code at the lower probe |
| 8 | no error-free strobe code for bit k |
| 9 | bit k stopped |
| 10 | an upper edge of slicer s of bit k beyond the reach of vref and trims |
| 11 | a lower edge beyond it |
| 12 | ZQ comparator trim time-out: the trim search did not end within ZQ_TIMEOUT (code 0xC0; halts) |

For reasons 4 to 11 the other bits train and the mission runs; error stays 1. A trim search that
ends at an end of the trim's range (ZQ_STATUS[21]) is no error: the sequence goes on.

## Figures

Logic bench (benches/logic/logic.py, RTL under Verilator with cocotb, register defaults above),
the double by hand, the loop model in a sign-off run (docs/notes/logic-trim7-search.md has the runs and each bit's
codes):

| model | cases, failures | reset to done (word clocks) | power-up, ZQ, training | ZQ u, w |
|---|---|---|---|---|
| test double (tests/logic_double.py, not a simulation; `--model double`, 2026-12-21 22:43 UTC) | 9, 2 (training, offset_bits) | 1562 (1.95 us) | 16, 41, 1504 | 15, 13 |
| loop model, block figures at tt (tests/cases/model/figures_tt.json, of the 7-bit trim; the logic bench of the clean-clone CI run of 9c6c000, 2026-12-21 22:30 UTC) | 10, 0 | 1682 (2.10 us) | | 15, 16 |

The tenth case on the block figures is the known answers (the logic bench's header): on both oracles
every bit's codes, status and windows are those that benches/logic/known_answers.py recorded from
this logic, at tt, ss and ff (0 bits differing in that CI run). On the block figures at tt the
training case and the offset case (bits at +200, +150, -150 and -200 mV at the pad) pass; the offset
case trains in 10615 word clocks, 8 of 8 bits. Reset test (Icarus): 0 of 325 output bits unknown
after reset. On the double two cases fail (by hand): the training case on one slicer, bit 5's odd
one, whose trim lies one code from the double's centre (an eye edge of the double's whole-mV
figures falls exactly on a trim's threshold, and a half is rounded away from 0), and the offset
case in the double's own code (`no latency makes the received stream error-free at vref 30` for
bit 1, which has no offset), since the offset case's bits moved to +-200 and +-150 mV; not analysed
further.

The rows above predate the ZQ comparator's trim search. With it, the logic bench by hand on the
loop model of the committed tt block figures (`benches/logic/logic.py --run build/runs/logic-final
--jobs 2`, 2026-12-23 01:37 UTC): 14 cases, 1 failure, offset_bits (bit 6's odd trim 6 against
the model's centre 7.12, the sign-off's open logic_failures row); the known answers as recorded
(benches/logic/known_answers.py, 01:30 UTC, on the same figures: every bit at tt, ss and ff, and
the ZQ trim -1 with u, w 15, 16 / 24, 25 / 9, 9). Reset to done 2250 word clocks: power-up 16, ZQ
61, training 2172; ZQ trim -1, u 15, w 16. The ZQ step's 61 word clocks at the reset settings are
the search's 7 trials of 5 (35), the pull-up phase's 3 decisions (15), the pull-down phase's 2
(10) and one; 131 and 126 at ss and ff (the known answers). Reset test (Icarus): 0 of 335 output
bits unknown after reset (every output of vepod_ctrl, the ZQ trim, az and the mode pins among
them).

With each trim taken through the trim's curve (rtl/trim_mid.sv) and the strobe's tie at the
trims' own strobe (BIT_STATUS [31:27]), the logic bench by hand on the same figures
(`benches/logic/logic.py --jobs 2`, 2026-12-23 07:26 to 07:32 UTC): 14 cases, 0 failures; the
known answers as recorded (regenerated 07:24 to 07:26 UTC: bit 0's strobe 19 / 18 / 10 at tt /
ss / ff, a code lower than before, and three trims of other bits at tt a code further from 0);
reset to done 2250 word clocks as before; in the offset case every slicer's trim within 0.975
codes of the model's centre, in the training case within 0.71 (docs/notes/logic-offset-trim-centre.md).

The former figures (the 6-bit sign-magnitude trim, the probes at V* +- H), by hand on 2026-12-21:
the double 9 cases, 0 failures, 1965 word clocks (02:52 UTC); the loop model on the former block
figures at tt 10 cases, 2 failures (training: every trim 0.5 to 8.0 codes above the model's
centre; offset_bits: the -150 mV bit failed with reason 10), 1860 word clocks (02:31 UTC).
