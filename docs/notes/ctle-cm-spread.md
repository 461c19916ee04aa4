# CTLE: the output common mode over the corners, and where the tails' current comes from

## Seen

Trial versions of circuits/rx/ctle.sp through benches/ctle_ac.sp and benches/ctle_dc.sp
(schematic, slicers as the load; the trial cells were not kept), all with the code stepping an HF
branch and the DC degeneration fixed:

| tails' reference | output common mode ss / tt / ff (V) | lowest incremental gain over vref +-150 mV, ss |
|---|---|---|
| mirrored from the bias block's vbn (constant gm), through a local low-density mirror | 0.526 / 0.574 / 0.605 | -2.35 dB |
| a resistor from vdd into one diode (vbt) | 0.549 / 0.579 / 0.605 | -1.45 dB |
| a resistor from vdd into two stacked diodes (vq over vbt), the final cell | 0.556 / 0.582 / 0.597 | -0.88 dB |

The trials differ in other sizes too (load, degeneration, input devices); the last column shows
where each stood, not the reference's share alone. The first cut, on the constant-gm current with
I Rl near 0.21 V, spanned 0.427 to 0.521 V.
At ss the gain at vref + 150 mV was lost in the inp device's knee, with ff already at the slicers'
0.6 V (circuits/rx/slicer.sp, header: the NMOS inputs work from 0.35 to 0.6 V).

## Cause

The output common mode is vdd - I Rl. vdd alone moves it 70 mV from ss to ff. The headroom of the
inp device at vref + 150 mV depends on that common mode less vref (0.7 vdd) and on knees that 95 C
widens, so ss needs it high; the slicers cap it at ff. A constant-gm current holds gm, not current:
with rscale at 1.2 and the slow process it leaves I Rl 12 % larger at ss than at tt, and at ff
about as at tt, so the spread grows beyond vdd's. A current set by a resistor from vdd grows with
vdd - V0 (V0 the diode voltages under it): the larger V0, the more it grows from ss to ff, but
the diodes' voltages fall at 95 C (ss) and rise at 0 C (ff), which takes part of it back.

## Fix

The tails mirror (ntail / ndt = 25) the current of Rv from vdd into Nv stacked on Ndt: v(vq) is
0.573 V ss, 0.600 V tt, 0.618 V ff, the tail current 181 / 236 / 345 uA, and I Rl 0.109 V at ss
against 0.138 V at ff, so the common mode spans 41 mV, from 0.556 V (ss) to 0.597 V (ff). vbn is
no longer used by the CTLE; the port stays for the pin order. Costs, stated in the cell's header:
the current (0.37 to 0.70 mA over the corners) and the gain follow vdd within a corner
(benches/ctle_ac.sp at tt with vdd 0.71 V: current +5 %, DC gain +0.09 dB, output common mode
+4 mV), and the reference adds the two diodes' threshold spread to the tails' (not run: mismatch).

## Since: the reference's spread measured, and the tails degenerated

With 12 mV of threshold mismatch on Nv and Ndt alone (20 seeded samples, benches/mismatch/groups.py,
tt, transistors), the output common mode moved by 30.0 mV sigma (77.5 mV largest) and no offset;
the tails' own draws added 23.2 mV. The tails and Ndt now sit on source resistors (Rt, Rdt =
25 Rt, circuits/rx/ctle.sp, header), which take the reference's share to 17.7 mV sigma at tt (15.0
at ss, 19.5 at ff, from 23.5 and 35.5); the nominal common mode is as it was (0.582 / 0.557 /
0.597 V tt / ss / ff). docs/notes/mismatch-groups.md has the runs.
