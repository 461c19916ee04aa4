"""The lane's peak-distortion model (one module a stage).

figures   BlockFigures: the blocks' simulated figures at one corner (the model's parameters)
settings  the lane bench's timing, streams and codes (benches/lane/lane.toml, clocks.toml)
grid      the time and frequency grids and linear responses on them
channel   the channel (pads, packages, channel.sp's ladder or the RLGC law) and a driven link
driver    the transmitter: Thevenin source behind Ron, its edges the tx's own (measured)
ctle      the CTLE's measured AC response and large-signal DC transfer
receiver  vref DAC, slicer trip against trim, per-bit offsets, ZQ comparator
supply    the package supply network (pkg_supply) and the byte's bounce
link      the lane's waveforms: 8 drivers, DQS, bounce, CTLE output, sampling clocks
pda       peak distortion, eyes, bathtub and the timing margin
farpad    DQ's far pad for the loops' decisions: every bit sent, over the channel's whole tail
lane      LaneModel: what the lane and blocks benches call
loop      LoopModel: what the logic's cocotb bench calls each word clock
"""
