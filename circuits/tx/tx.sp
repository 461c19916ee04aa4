* tx: the transmit half of the DQ slice: ser8 and the driver.
* Ports: d0..d7 (in, 1.6 Gb/s each, d0 first on the line), c1 c1b c2 c2b c3 c3b (in, serialiser
*        clock phases 1.6, 3.2, 6.4 GHz and complements), pad (inout, the DQ pad), oe (in, output
*        enable), un0..un4 (in, pull-up ZQ code, active-low: un_i = 0 adds
*        finger i), w0..w4 (in, pull-down ZQ code), vdd vss (core),
*        vddq vssq (I/O rails)
* Holds: ser8 (8:1 ending in the half-rate 2:1 mux) whose output y drives the driver's data input.
* The driver's odt (receive termination: four pull-up legs held on) is tied to vss here, so the
*   driver always transmits or is off: tx's ports are those of docs/blocks.md, which give tx no
*   odt; the receiver's termination is rx's own four legs.
* A parent: it holds instances of other blocks only; y is ser8's output, with its {cwire} there.
.subckt tx d0 d1 d2 d3 d4 d5 d6 d7 c1 c1b c2 c2b c3 c3b pad oe un0 un1 un2 un3 un4
+ w0 w1 w2 w3 w4 vdd vddq vss vssq
xser d0 d1 d2 d3 d4 d5 d6 d7 y c1 c1b c2 c2b c3 c3b vdd vss ser8
xdrv pad y oe vss un0 un1 un2 un3 un4 w0 w1 w2 w3 w4 vdd vddq vss vssq driver
.ends tx
