# Strobe path: DQS receiver duty cycle set by a common-mode mismatch

Seen: the first dqs_rx was a resistor-loaded NMOS pair (8 kohm, 80 uA tail) whose two outputs
drove CMOS inverters directly, with a weak cross-coupled inverter pair to align the two sides.
benches/dqs_rx_tran.sp at tt gave clk duty cycles of 69, 60 and 56 % at 100, 200 and 400 mV
peak-to-peak, and 25 ps between clk rising and clkb falling at 100 mV.

Cause: the pair's output common mode was 0.44 V against the inverters' 0.34 V threshold. An
inverter reading one side alone turns that 0.1 V into an input-referred offset of about 40 mV,
comparable with the 50 mV half-swing. The offset also moves with the corner (0.40 V at ss,
0.51 V at ff, from the resistor spread and the tail current), so no resistor value fixes it.

Fix: a second stage of two current-mirror (five-transistor) amplifiers with swapped inputs reads
the first stage's difference only; each output balances at the mirror's level (0.31 V at tt),
within the inverters' high-gain region, so the common mode no longer moves the crossing. Duty cycle
became 49.7 to 50.3 % at tt over the three swings and 48.8 to 51.1 % at ss and ff.
Also met on the way: the first netlist of that stage had its inputs swapped, so clk came out
inverted (delay about 105 ps, one half period too many). The bench now measures the DQS rising
edge to the clk rising edge, and a polarity slip shows as a delay near half a period.
