# Driver: shoot-through read from the supplies counted other currents

**Seen.** The first driver_tran measured shoot-through as min(current from vddq into the driver,
current from the driver into vssq) and found a 5.3 mA peak and 5.7 pC over 127 bits, while the
pre-drivers' gates showed break-before-make (ng below 10 % some 10 ps before pg fell below 90 %).

**Cause.** Two currents that are not crowbar current: (1) the bench's 200 fF pad capacitor and the
T line's return were tied to vssq, so the charge that the pull-up legs push into the load came back
through Vvssq; (2) displacement current through the off legs' junction and overlap capacitance
while the pad moves (the off pull-up legs' drains, 280 fins each, follow the pad down and draw
about 2 mA from vddq at a falling edge).

**Fix.** The bench load returns to node 0, not to vssq. Shoot-through is now read from the data
devices' own channel currents, `@n.xdrv.xpu1.npg_p[ids]` and `@n.xdrv.xpd1.ng_n[ids]` (BSIM-CMG's
ids, which the OSDI model exposes): at most the smaller of the two passes from vddq to vssq, times
six pairs. At tt it peaks at 0.3 uA (leakage). The supply-based figure stays as isupply_peak_ma, an
upper bound that is mostly displacement current.
