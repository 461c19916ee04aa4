# How Vepod's circuits and benches are written

This page is the project's own rule book for every SPICE file under circuits/ and benches/. It says
how a block is written so that one netlist runs inside `signoff` and by hand, unchanged.

## Blocks (circuits/tx, circuits/rx)
- One `.subckt` a file, named as the file: circuits/rx/ctle.sp holds `.subckt ctle`. Ports in the
  order of docs/blocks.md.
- A header a designer reads before the netlist: what the block is, its ports (direction, meaning),
  its topology, the reason for each size, what it assumes of its drivers and loads, and the figures
  that its own bench gave (naming that bench, the corner, and that the schematic gave them).
- Devices: the kit's BSIM-CMG cards only (nmos_rvt, nmos_lvt, nmos_slvt, pmos_rvt, pmos_lvt,
  pmos_slvt), `l=20n` (the cards' one gate length; a longer device is a stack), width by `nfin`.
  Every transistor name starts with N (the OSDI model needs it; signoff renames M to N anyway):
  role and side, as Nin_p, Ntail_n, Pload_p is written Npload_p.
- Junctions: the kit's cards leave the junction section empty, so BSIM-CMG's defaults apply
  (CJS = 5e-4 F/m2 of area, CJSWS = 5e-10 F/m of perimeter; junction diode currents at the
  defaults). They count only where a device is given its geometry, so every transistor carries it.
  The rule here: a source or drain region is 27 nm long (half a contacted gate pitch, less the gate)
  by nfin x 27 nm wide (the fin pitch), so
      asej = adej = nf*7.29e-16     psej = pdej = (2*nf+2)*27e-9
  written with the block's .param for nf, as
      Nin_p d g s b nmos_lvt l=20n nfin={nin} asej={nin*aj} adej={nin*aj} psej={(2*nin+2)*pj} pdej={(2*nin+2)*pj}
  with `.param aj=7.29e-16 pj=27e-9` at the top of the subckt. The cards give gate overlap
  (cgso = cgdo = 1.6e-10 F/m) and fringe; that is all the device capacitance there is.
- Sizes and values are .params at the top of the subckt. Resistors are ideal elements scaled by
  {rscale}, capacitors by {cscale}: `Rs a b {rs*rscale}`, `Cs a b {cs*cscale}` (the specification's
  20 % passive spread; the kit has no resistor or capacitor devices for ngspice).
- Every local net of the block (each internal node and each output) carries {cwire} to the block's
  local ground: `Cw_x x vss {cwire}`. Input ports are the driver's nets and get theirs there.
- Nothing ideal inside or between blocks: no V, I, E, F, G, H or B source, no S or W switch, no
  XSPICE model, no .func delay. Codes are static rail levels, as a register holds them; they enter
  as ports.
- No absolute or machine paths, no `** sch_path` lines, no `.include` of models: the corner's
  header supplies the models, .temp and the .params vdd, rscale, cscale, cwire, vt_sigma.
- Supplies: vdd and vss are the core rails (serialiser, pre-drivers, receiver); vddq and vssq are
  the I/O rails, which reach the die through the package supply. Both follow the corner's {vdd}.

## Block benches (benches/<block>_<analysis>.sp)
- A plain ngspice deck: a title line, `.include header.spice`, `.include circuits/...` for the
  blocks it needs, its sources, one short `.control` block: run, meas, let, echo `name = value`,
  and as its last line `echo bench_end = 1`.
- Run by hand with `python3 scripts/runspice.py benches/X.sp --corner tt`, which makes the run
  folder build/runs/X-tt with its .spiceinit (one thread, the OSDI model, the project root on
  sourcepath) and header.spice (the corner, as signoff gives it), runs ngspice there and fails
  when the run did not reach `bench_end`, because ngspice can stop early with exit code 0.
- Inputs arrive through a real source impedance (a series resistor, or a kit cell) with real edges
  (10 ps or more, 20 % to 80 %); each output is loaded by its next stage (the real block where it
  exists, else a stated load of the kit's devices, said so in the header).
- Transient: a step of 1 ps (ASAP7 needs it); check each `meas` that a figure rests on, because a
  failed meas keeps its old value. Limits by count (bits, cycles), never by seconds.
- Bench parts (benches/parts) are not IP and may be behavioural where said so.
