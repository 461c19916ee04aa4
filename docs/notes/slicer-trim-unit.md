# Slicer: choosing the trim element for steps under 3 mV

Seen 1 (scratch trip search at tt, cm 0.45 V): binary-weighted capacitors switched onto dp and dn by
PMOS switches (switch nfin = weight, 20 aF ideal capacitor a unit) moved the threshold 9.6 mV for
one unit, and 96 mV at code 31: far too coarse.

Cause: a switched unit adds the switch's channel, its far junction (about 54 aF a fin with the
convention's perimeter) and the {cwire} of its own net (150 aF): about 270 aF a unit whatever the
ideal capacitor is. The same unit on lp and ln was no gentler (10.9 mV). Current trims are no
better here: an input-pair finger is 1/8 of the pair (about 12 mV), and a device gated by a code
bit at vdd carries tens of microamps against a pair gm of about 1 mS.

Fix: an NMOS varactor on dp and on dn for each bit: gate on the drain node, channel on a net driven
by an inverter (low = on: the channel inverts under dp near vdd, about 44 aF a fin more than off).
One fin is about 2 mV at cm 0.45 V.

Seen 2: with the varactor nets driven by NAND2 gates of one fin, code 16 gave a smaller shift than
code 15 (20.5 against 25.4 mV), and code 0 sat 2 mV off centre.

Cause: dp's fall couples through the varactor onto its drive net; a one-fin NAND output could not
hold the 16-fin bit's net, so the large bits lost part of their capacitance. The off-state drive
also differed between the two sides (two PMOS in parallel on one side, one on the other).

Fix: each varactor net is driven by an inverter sized with the bit (nfin = weight), fed from a
symmetric decode. The steps became even (about 2.2 mV at low codes) and monotonic.
