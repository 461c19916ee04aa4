# pkg_supply: ground bounce, not rail droop, is the byte's supply noise

Seen: the first pkg_supply (0.1 nH and 10 mohm a rail, 800 pF with 0.5 ohm ESR) in
benches/channel_pkg_ssn.sp (nine bench_drv switching together, 15 ps 20-80 % edges, tt) drooped the
die rail (vddq_die - vssq_die) by only 4 to 20 mV, but moved the transmit VSSQ against the board by
187 mV during each edge.

Cause: the byte's signal current returns through node 0 (the board) and then the package's VSSQ
and VDDQ balls: L di/dt of about 55 mA in 25 ps. The on-die decap sits between the two die rails and
can't carry that common-mode current; only fewer henries can.

Fix: the package was given the supply balls that a 12.8 Gb/s byte gets (six VDDQ and six VSSQ for
nine signals: 70 pH a rail) with the decap's ESR matched to the new sqrt(L/C) = 0.42 ohm. The bounce
is 141 mV at tt (134 ss, 148 ff), an edge long; on a quiet DQ held low it reaches the far pad as
+51 / -46 mV spikes (benches/channel_pkg_quiet.sp). It is the simultaneous-switching term that the
budget carries; it was left in, not tuned away.
