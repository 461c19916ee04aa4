# Strobe: DQS as a complementary pair, and where the even/odd skew came from

The even/odd skew here is clk_o rising minus the clk_e rising before it, minus half a DQS period
(78.125 ps): positive when the odd slicer samples later than the even slicer's timing puts it.
Every figure is the transistor schematic's (no layout); every run named is by hand.

## Seen: the committed lane, single-ended DQS against vref

Lane runs of the committed design (`benches/lane/lane.py --corner C`, single-ended DQS from one
40 ohm bench driver, dqs_rx reading it against vref, lane.toml's codes: ZQ pull-up 15 / 24 / 9,
strobe 16), read from their waveforms over 3 to 20 ns (108 or 109 clk_e edges, crossings of
vdd/2 by linear interpolation):

| corner | even/odd skew, mean | edge to edge | DQS pad mean against 0.7 VDDQ | DQS above 0.7 VDDQ, minus half a period | bit errors |
|---|---|---|---|---|---|
| tt | +5.59 ps (0.072 UI) | +2.96 to +9.50 ps | +7.7 mV | +2.87 ps | 0 |
| ss | +9.82 ps (0.126 UI) | +4.42 to +17.93 ps | +8.0 mV | +3.27 ps | 0 |
| ff | +5.37 ps (0.069 UI) | +3.09 to +8.81 ps | +8.7 mV | +3.10 ps | 12 |

(vref itself was not saved by those runs; 0.7 VDDQ is its nominal level at code 30.)

## Each part's share, in the strobe path bench

benches/strobe_path.sp holds the lane's strobe path without the package supply: bench driver(s) ->
channel part -> four ODT legs on each pad at the corner's ZQ code -> dqs_rx -> dly_line at code 16
-> the two slicers as clock loads, means over 4 cycles after 2.6 ns. Each part is the high time of
its output minus that of its input (the splitter's second part is clk_o rising minus clk_e
falling); they add up to the skew. "Before" is a copy of the committed circuits (single-ended
DQS, vref from vref_dac at code 30 on the ideal VDDQ), run from a scratch copy of the bench;
"pair" is the pair with only the ports changed; "after" is the design now.

| part | before tt | before ss | before ff | pair tt | pair ss | after tt | after ss | after ff |
|---|---|---|---|---|---|---|---|---|
| input (DQS above vref, or DQS_t above DQS_c) | +1.35 | +1.64 | +1.54 | +0.02 | +0.02 | +0.02 | +0.02 | +0.02 |
| dqs_rx (clk high time against its input's) | +0.85 | +0.93 | +0.87 | +0.65 | +0.43 | +0.11 | -0.08 | +0.20 |
| the 18 switched cells (n18 against clk) | -0.08 | +1.76 | -0.14 | -0.26 | +0.35 | -0.31 | +0.06 | -0.19 |
| dly_split, true path (clk_e against n18) | +0.45 | +0.27 | +0.49 | +0.46 | +0.26 | +0.41 | +0.22 | +0.43 |
| dly_split, clk_o rising minus clk_e falling | +0.73 | +0.98 | +0.52 | +0.73 | +0.98 | +0.08 | +0.12 | -0.01 |
| even/odd skew (ps) | **+3.29** | **+5.57** | **+3.27** | +1.59 | +2.04 | **+0.32** | **+0.33** | **+0.45** |

The slicers' loads were measured too (the pair, tt, with the two-fin cross-coupled splitter tried
below, whose own figure in this bench was +0.1715 ps): with the odd slicer deciding the other way
the skew was +0.1715 ps, unchanged to 0.0001 ps; with the odd slicer's input at 150 mV and the
even one's at 10 mV, +0.1723 ps. A StrongARM slicer is symmetric, so its clock pin carries the
same charge whichever way it decides: the slicers' loads give nothing.

### Input: the single-ended edge against vref

Cause: the far pad's mean sits above vref. In the bench it is 3.7 / 4.2 / 4.4 mV above (tt / ss /
ff; the low level is VDDQ x 41.5/101.5 through the channel's 1.5 ohm, not VDDQ x 40/100), and the
lossy edge turns that into +1.35 to +1.64 ps (0.36 ps a mV). In the lane the mean sits 7.7 to
8.7 mV above 0.7 VDDQ and gives +2.9 to +3.3 ps; much of the difference from the bench is the
channel's slow settling after the lane's DC start (docs/notes/lane-dqs-dc-start.md). The earlier
note (docs/notes/lane-ff-strobe-duty.md) put the slope at about 0.6 ps a mV from the ss-to-ff change, with the corners' speeds in it.

Fix: DQS_t and DQS_c from two matched drivers over two copies of the channel, each with four ODT
legs, and dqs_rx reading DQS_t against DQS_c. DQS_c is DQS_t shifted by half a period, so
DQS_t - DQS_c is antisymmetric over half a period whatever the channel does to the edges, and
its crossings are half a period apart: +0.02 ps at every corner (the bench's own resolution). A
common-mode shift of the pair moves clk's high time by -0.002 / -0.003 / -0.001 ps a mV (tt / ss /
ff, benches/dqs_rx_tran.sp at +-50 mV). Vref no longer reaches the strobe, so training vref moves
nothing of it. A skew between DQS_t and DQS_c moves both crossings by half of it, in the same
direction, so to first order it shifts the strobe but leaves the even/odd skew (analysis, not
run).

### dqs_rx

Cause: dqs_rx's two halves are mirrors, so clk's high time is half a period plus (clkb falling -
clk rising). With the pair driving stage 1 to its limits, the five-transistor stage's edges set
that difference: +0.68 / +0.47 / +0.73 ps with eight-fin stage-2 tails (scratch sine pair at the
lane's swing, tt / ss / ff). Fix: twelve-fin tails, +0.13 / -0.04 / +0.19 ps there (sixteen fins:
-0.13 / -0.30 / -0.08); the sizes tried are in circuits/rx/dqs_rx.sp. What stays: -0.08 to +0.20
ps in the strobe path bench; -0.48 to +0.46 ps with benches/dqs_rx_tran.sp's 20 ps pulse edges
over the swings and corners (the edge shape matters at ss and ff).

### The 18 switched cells

At code 16 they give -0.31 to +0.06 ps after the change (their share depends on the edges that
dqs_rx hands them: at ss it was +1.76 ps behind the single-ended receiver; not separated further).
Over the codes they are the largest part left (benches/dly_sweep.sp, all 32 codes, 5th edge, the
pair as pulses): the skew grows with the number of loaded 10 + 10 fin cells, by about +0.06 ps a
cell at tt, +0.17 at ss and +0.04 at ff, from -0.50 (code 0) to +0.36 ps at tt, -1.86 to +1.01 ps
at ss and +0.30 to +0.87 ps at ff. Pairing each bit's cells (docs/notes/strobe-line-grouping.md)
cancels a cell's own rise/fall difference, not this. Why it stays: at the codes near mid-code, where
the lane runs, it is a few tenths of a ps; a trained code at one end of the range at ss costs up
to 1.9 ps (0.024 UI). Removing it would take a balance of the N and P capacitors that holds over
the corners, which was not tried. The model's timing budget should carry it as a function of the
code (it is not built).

### dly_split

Cause: clk_e rises on a's rising edge through the transmission gate, clk_o on a's falling edge
through No0's one-fin inverter, which is slower: clk_o rose 1.09 ps (tt) and 1.03 ps (ss) late in
a scratch bench of the splitter alone, and the splitter gave +1.18 / +1.25 / +1.01 ps in the path.
Fix: five pmos fins in No2 (yc's rising driver) against four: +0.50 / +0.34 / +0.42 ps in the path.
A two-fin cross-coupled pair did better in the benches and stopped the lane's operating point
(docs/notes/strobe-split-latch-op.md); the other sizes tried are in circuits/rx/dly_split.sp.

## After

Strobe path bench at code 16: +0.32 / +0.33 / +0.45 ps (tt / ss / ff), against +3.29 / +5.57 /
+3.27 ps before; the odd slicer samples 0.004 / 0.004 / 0.006 UI after the even one's centring,
against 0.042 / 0.071 / 0.042 UI in the same bench before. The strobe delay is about 3.3 ps
shorter at tt (benches/dly_sweep.sp: 263.7 ps at code 0, 315.8 at code 16, 365.2 at code 31 from
the pair's crossing, against 267.0 and 368.6 ps at codes 0 and 31 in the committed line's header,
single-ended against vref); ss 357.0 to 471.0 ps (362.0 to 476.2 before), ff 203.4 to 300.7 ps
(206.1 to 303.4).

## The lane after

`benches/lane/lane.py --corner tt` with the pair (lane.toml's codes, strobe 16, DQS phase
unchanged), transistor schematic, read over 3 to 20 ns as above: even/odd skew +2.31 ps mean
(0.030 UI), +1.52 to +4.20 ps edge to edge, against +5.59 ps (+2.96 to +9.50) before. The run
printed 0 bit errors of 256 and ctle_eye_phase_ui +0.125 (the eye's best phase 9.8 ps after the
even clock's edge; before +0.031: a move of 7.3 ps, of which the line's shorter delay gives about
3.3 ps; the rest was not separated), CTLE-output eye 311 mV and 0.85 UI (before 297 mV, 0.84 UI). The lane's DQS_t and DQS_c
means differ by 8.0 mV over 3 to 20 ns (0.4976 and 0.4895 V): most of the +2.31 ps is the tail of
the lane's DC start (docs/notes/lane-dqs-dc-start.md), which falls to +1.47 ps over 20 to 26 ns;
the periodic figure of the same path is +0.32 ps (benches/strobe_path.sp). That run's waveforms
were simulated with the committed CTLE netlist in place of the working tree's (another block's
change in progress); a first run with that CTLE in progress gave the same skew (+2.31 ps), 0
errors, ctle_eye_phase_ui +0.14 and a 228 mV eye.

Not run: the lane at ss and ff after the change; the strobe path with the package supply and
neighbours apart from the lane; a mismatch between the DQS_t and DQS_c lines (driver, channel or
ODT); mismatch (delvtrand) in dqs_rx or the line; the temperature ends at tt process.
