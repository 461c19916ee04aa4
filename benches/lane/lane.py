#!/usr/bin/env python3
"""lane: PRBS7 through the transistor lane of the DQ slice, at one corner, on the codes that the
logic found on this corner's model in the same run.

First the blocks bench's whole work (benches/blocks/blocks.py, run_blocks): each block alone at the
corner, the model built from those figures, the real logic (rtl/, cocotb and Verilator) from reset
to done around that model (ZQ calibration and the training of all 8 bits), and the transistor legs
and ZQ block checked at the codes found; its figures are printed with the prefix blocks_. Then the
lane deck at bit 0's codes (bit 0 is the lane's bit): the RTL (prbs7 into gear16to8, run in
Icarus) gives the serialiser's 8 inputs, which enter ser8 through a real source resistance with
real edges. Each end of the lane is a whole dq_slice (tx and rx on one pad): the controller's
slice writes, its tx (ser8 and the driver) driving the channel (package, 50 mm trace, package,
pads) with its receive half idle on the same pad (terminations off); the DRAM's slice reads, its
rx (ODT, vref DAC, bias, CTLE, two slicers, the DQS receiver and the delay line) receiving it
with its transmit half off on the same pad (docs/notes/lane-slice-both-ends.md). DQS_t and DQS_c come from two 40 ohm bench drivers over matched
channels; seven neighbour bench drivers switch through the shared package supplies in one of the
neighbours' patterns (vepod/model/settings.py's NEIGHBOUR_PATTERNS, neighbour_streams): their
own PRBS7 phases (phases), DQ's own sent bits (in_phase: all eight lines moving together), or
their complement (inverted), launched with DQ's transmit latency so that their bit n leaves their
pads with DQ's bit n (vepod/model/link.py, neighbour_delay_s: the block figures' tx delay less a
bench driver's own delay to its pad; printed as neighbour_delay_ps; a run by hand without block
figures takes lane.toml's neighbour_delay_ps, tt's). With in_phase or inverted the lane prints
nb_align_ps, the first neighbour's tx pad crossing less DQ's (pad_alignment). Inside signoff, and
by hand with --figures, the lane runs the aligned pattern that the model finds worst
(LaneModel.worst_neighbours, the pattern with the largest timing term of its bounce budget at
skew 0, for this run's sent stream and run sizes); by hand, --neighbours NAME sets it, and a run
without block figures runs phases. The slicers' decisions, interleaved,
are compared with the bits sent after one latency chosen on a preamble that is not counted.
Last, the model's eye on the same bits at the same codes, its neighbours sending the same
pattern, set beside the lane's.

Usage:
  inside signoff (command bench `lane`): python benches/lane/lane.py
      reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and SIGNOFF_CORNER
  by hand: python benches/lane/lane.py [--corner tt] [--run DIR] [--plot PNG]
      builds its own header (the same corner table) and netlist from circuits/; by hand only,
      --codes u,w,boost,vref,trim_e,trim_o,strobe skips the blocks and the logic; with it,
      --figures FILE gives the block figures of a blocks run at this corner (the figures.json
      that a blocks run writes in its run folder; tests/cases/model/figures_tt.json at tt), from
      which the run builds the model and takes the slicers' thresholds, and prints the same
      model and agreement figures as a run inside signoff, and the slicer margins: a file that
      is missing, garbled, or of another corner (its corner, vdd, temperature, rscale or cscale
      not the run's) fails the run (exit 1), which never goes on without it; a run at --codes
      without --figures prints no model figure, no agreement figure and no margin, and says so
      on stderr; with --codes,
      --behavioural ser8,driver,... swaps blocks for benches/behavioural/ and
      --lead-bytes-dropped N starts the deck N bytes into the RTL's stream: neither lane is the
      model's, so these two refuse --figures; --reuse measures the run folder's lane.dat again
      (no simulation; the cost figures are not printed);
      --max-step-ps, --method and --options change the transient's numerics (experiments);
      --neighbours phases|in_phase|inverted sets the neighbours' pattern (default above);
      --patterns FILE (with --codes and --figures; the worst-case patterns mode below)
Prints neighbour_pattern = K (K the pattern's index in NEIGHBOUR_PATTERNS: 0 phases, 1 in_phase,
2 inverted; its name on stderr), and `name = value` for bit_errors, bits_compared, rate_gbps,
aggressors, ctle_eye_mv, ctle_eye_ui, energy_pj_per_bit, eye_height_err_pct and eye_width_err_pct (the definitions of the
specification's measurement page; the model's eye is its same-bits eye: the model's waveform for
the same sent stream, folded over the same compared bits by the same measurement), the codes
(code_*, and codes_from_logic = 1 when this run's logic found them), the energy's parts, the
measured bounce beside the model's, the deck's cost (lane_cpu_s, lane_bits_simulated,
lane_cpu_s_per_bit a simulated bit, lane_cpu_s_per_compared_bit, and the transient's iterations and
accepted and rejected time points), and more figures that no row judges.
Slicer margins (printed beside the eye; no row judges them): for the even slicer (e) and the odd
one (o), each at its own sampling instants, its clock's rising 50 % crossings at its clock pin
(v(xdram.xrx.clk_e), v(xdram.xrx.clk_o)) plus the block figures' slicer_aperture_s, over the compared bits
(the decision edge of the first compared bit and the ones after it, in turn, as the decisions are
compared), its input vd = v(xdram.xrx.op) - v(xdram.xrx.on) (the CTLE's differential output) against its
threshold, the block figures' slicer_trip_v at its trim (printed as slicer_thr_e_mv,
slicer_thr_o_mv):
    margin_S_one_mv  = lowest vd of the slicer's compared '1' bits  - threshold    (mV)
    margin_S_zero_mv = threshold - highest vd of its compared '0' bits             (mV)
    centre_err_S_mv  = threshold - (lowest '1' + highest '0') / 2
                     = (margin_S_zero_mv - margin_S_one_mv) / 2                     (mV)
(vepod/measure/margin.py); the margins are negative where a sample lies on the wrong side, and the
centre error (the slicer's threshold less the centre of its eye at its own instants) positive for
a threshold above that centre. The eye has no threshold; these move with the trims, vref and
strobe codes. model_margin_S_one_mv, model_margin_S_zero_mv and model_centre_err_S_mv are the
model's, by the same functions on its same-bits run (its CTLE output, its slicers' clock edges plus
the same aperture, from the edge that takes the first compared bit, the same thresholds;
LaneModel.margins_same_bits).
aggressors counts the neighbours whose output (v(nbK_tx)) crossed the middle of its swing at
least 20 times in the compared window, a swing of at least a quarter of vdd (count_aggressors).
Worst-case patterns (--patterns FILE, by hand only): DQ sends, instead of the RTL's PRBS7, the
file's cases (vepod/patterns.py: each the model's `one` and `zero` worst-case patterns,
LaneModel.worst_patterns, with its codes and corner, which must be the run's), each pattern in a
run of its own from the state that the model's worst case assumes: its initial bit held since
forever. The run's stream (vepod/patterns.py, streams) is the pattern after a lead of at least a
byte of its initial bit, then a byte or more of its last bit; the bytes are built from those bits
(vepod.prbs.bits_to_bytes), which the serialiser's inputs hold from the first byte at the
operating point until the data start; ser8's latches are set to the initial bit there by an .ic
(hold_serialiser: left free they held the tx pad high under all-zero inputs,
docs/notes/lane-patterns-dc-start.md), and each run checks that its tx pad stays at that bit's
level until the stream's first other bit (held_start; a run that did not start so fails). The
neighbours are held high throughout (at their terminations' level: no current, the nearest the
lane comes to ideal rails) and DQS runs as usual, both lines high until their first edge; a
case's two runs put their sampled bits at one index and are of one length, so that they differ in
DQ's bits alone. Two patterns one after the other in one run do not compare with the model: the
second follows the first's tail, and the model's CTLE output after a step is still 2.5 mV short
of its DC level 264 UI on and 1.6 mV at 513 UI (tt; docs/notes/lane-patterns-dc-start.md). Each
run goes in its own folder inside the run folder (one, zero; c<K>_one, c<K>_zero with several
cases), with its own operating-point probe and fallback. No bit errors are counted in this mode,
and no eye, margin or energy is measured. On the CTLE output vd, at phases tau (ui/64 steps over
1 UI centred on the model's phase tau_s: the sampled bit's own UI) after each sampled bit's grid
time t_grid(n) =
data_change + dq_launch + n ui in its run, y1(tau) of the `one` pattern's sampled bit (its run)
and y0(tau) of the `zero`'s (its run; vepod/measure/pattern.py): pattern_open_mv = the largest
y1 - y0, pattern_open_at_model_tau_mv (at tau_s), pattern_open_ui (the span around the best tau
where y1 - y0 > 0, ends interpolated; where it is still open at an end of that UI, cut there, a
lower bound of the span, and pattern_open_ui_clipped counts the ends so cut),
pattern_best_tau_ui (the best phase less the model's: the largest y1 - y0 may lie in a bit
beside the sampled one, where the two patterns differ too); beside them the model's
model_worst_mv and model_worst_ui (LaneModel.eye_pda), model_tau_ps, model_pattern_open_mv (its
own y1 - y0 of these patterns at tau_s, the file's levels) and model_stream_open_mv (the same
from the model's waveform of the streams sent, each from its held initial bit, ideal rails: it
matches the levels when the streams start as the worst case does), and pattern_not_refuted = 1
when pattern_open_mv >= model_worst_mv (a one-sided check: the model's worst case is not refuted
by the transistors on its own patterns; pattern_figures: several cases carry _cK);
pattern_start_pad_v_<run> (the tx pad at time 0), rate_gbps, aggressors (0 when quiet) and the
runs' cost (pattern_cost: lane_decks, lane_bits_simulated, lane_cpu_s and the rest summed over
the runs, and each run's with _<run> after the name).
The transient (lane.toml [run]): the trapezoidal rule on a 3 ps largest step with its tolerances,
its stimulus as B sources that set no breakpoints, the neighbours on channel_nbl; if its step
collapses, the deck runs again on lane.toml's [fallback] (docs/notes/lane-cost.md). By hand,
ngspice's progress (its simulated time against the stop time) is shown on stderr, one line
rewritten in place on a terminal; inside signoff none is shown. Nothing but figures goes to stdout.
Exit status: 0 when every simulation ran to its end and every figure was measured; 1 otherwise.
"""
from __future__ import annotations

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from vepod import measure as M                    # noqa: E402
from vepod.bench import FATAL, BenchError, Env, cell_file, leaf_cells   # noqa: E402
from vepod.measure import rails as R              # noqa: E402
from vepod import patterns as PT                 # noqa: E402
from vepod.prbs import bits_to_bytes, bytes_to_bits, prbs7   # noqa: E402
from vepod.pwl import bits_to_pwl, inline        # noqa: E402
from vepod import spice_progress as P             # noqa: E402
from vepod.model.settings import NEIGHBOUR_PATTERNS   # noqa: E402
from vepod.model.settings import neighbour_streams as model_neighbour_streams   # noqa: E402

SETTINGS = ROOT / "benches" / "lane" / "lane.toml"
RTL = ["rtl/prbs7.sv", "rtl/gear16to8.sv", "benches/lane/stim_tb.sv"]
# Parents, included by the deck in this order (signoff's netlist holds the leaves only).
PARENTS = ["circuits/tx/ser8.sp", "circuits/tx/driver.sp", "circuits/tx/tx.sp",
           "circuits/rx/dly_line.sp", "circuits/rx/rx.sp", "circuits/dq_slice/dq_slice.sp"]
# the DRAM slice's receive half, whose nodes the measurements read
RX = "xdram.xrx"
PARTS = ["benches/parts/channel.sp", "benches/parts/pkg_supply.sp",
         "benches/parts/bench_drv.sp", "benches/parts/ser_clocks.sp"]
BEHAVIOURAL = ROOT / "benches" / "behavioural"
N_NEIGHBOURS = 7
DQS_HOLD_SPLIT = 0.05   # DQS_c's control below DQS_t's before the strobe's first edge (share of swing)


class LaneError(RuntimeError):
    """The lane could not be simulated or measured."""


def fail(msg):
    raise LaneError(msg)


def hand_setup(run, corner, behavioural):
    """The leaf netlist of a run by hand with some blocks behavioural: the other leaves only (the
    behavioural blocks' files are included by the deck)."""
    parts = [f"* {cell}\n" + cell_file(cell).read_text() for cell in leaf_cells()
             if cell not in behavioural]
    (run / "cells_beh.spice").write_text("\n".join(parts))
    return run / "header.spice", run / "cells_beh.spice"


def rtl_bytes(run, n_words, lead):
    """Run the data path's RTL in Icarus; one byte (d7..d0) a 1.6 GHz cycle."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    vvp = run / "stim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(ROOT / p) for p in RTL],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(vvp), f"+words={n_words}", f"+lead={lead}"],
                         check=True, capture_output=True, text=True).stdout
    vals = [int(l, 16) for l in out.splitlines() if re.fullmatch(r"[0-9a-f]{2}", l)]
    if len(vals) != lead + 2 * n_words:
        fail(f"RTL run printed {len(vals)} bytes, expected {lead + 2 * n_words}")
    return vals


def drop_lead(bytes_in, n):
    """The RTL's bytes less its first n, which must be reset zeros (the deck then starts n bytes
    later in the stream; the serialiser's clocks and DQS, whose periods divide a byte, keep their
    phase against the data)."""
    if isinstance(n, bool) or not isinstance(n, int) or n < 0:
        fail(f"lead_bytes_dropped must be a whole number, got {n!r}")
    if len(bytes_in) <= n:
        fail(f"the RTL gave {len(bytes_in)} bytes, {n} to drop")
    if any(bytes_in[:n]):
        fail(f"the RTL's first {n} bytes are not all reset zeros: {bytes_in[:n]!r}")
    return list(bytes_in[n:])


def pwl_source(name, npos, nneg, t, v, breakpoints=True):
    """A voltage source of the PWL waveform (t [s], v [V]) from npos to nneg.

    breakpoints: a V source `V<name> ... pwl(...)`, whose corners ngspice takes as breakpoints
    (the step lands on each and restarts at a tenth of the gap to the next, order 1); otherwise a
    B source `B<name> ... V = pwl(time, ...)` of the same waveform, which sets none (the step
    control alone places the time points; docs/notes/lane-cost.md). ngspice's pwl() function
    goes on along its first and last segments outside its points (a V source's PWL holds its
    ends), so the B form holds its ends with a point at time 0 and one 1 ns after the last, each
    at the level beside it."""
    if breakpoints:
        return f"V{name} {npos} {nneg} {inline(t, v)}"
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(t)) \
            or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0) or t[0] < 0:
        fail(f"source {name}: the PWL needs two or more finite points at rising times from 0")
    if t[0] > 0:
        t, v = np.concatenate([[0.0], t]), np.concatenate([[v[0]], v])
    t, v = np.concatenate([t, [t[-1] + 1e-9]]), np.concatenate([v, [v[-1]]])
    pairs = [f"{a:.12g}, {b:.9g}" for a, b in zip(t, v)]
    lines = [f"B{name} {npos} {nneg} V = pwl(time, " + ", ".join(pairs[:4])]
    for i in range(4, len(pairs), 4):
        lines.append("+ , " + ", ".join(pairs[i:i + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


def bits_source(name, npos, nneg, bits, ui, t0, edge, low, high, breakpoints=True, initial=None):
    """pwl_source of a bit sequence (edge from 20 % to 80 %, centred on each boundary); before t0
    it holds `initial` (default: the first bit's level)."""
    t, v = bits_to_pwl([int(b) for b in bits], ui, t0, edge, low, high, initial)
    return pwl_source(name, npos, nneg, t, v, breakpoints)


# The serialiser's clocks of benches/parts/ser_clocks.sp, for a deck without breakpoints: each an
# ideal trapezoid (0-100 % ramps of SER_TR, 50 % duty, first 50 % rise at td) behind SER_RSRC.
# tests/test_lane_deck.py checks these against the part's own text and its pulse sources.
SER_PERIODS = (625e-12, 312.5e-12, 156.25e-12)
SER_TR = 20e-12
SER_RSRC = 75.0


def clock_points(td, period, t_stop, vhi, inverted=False):
    """(t, v) of one ser_clocks phase: the part's pulse(0 vhi td-tr/2 tr tr period/2-tr period),
    or its complement, up to t_stop."""
    if not SER_TR / 2 <= td:
        fail(f"clock: first rise {td!r} s before half a ramp")
    lo, hi = (vhi, 0.0) if inverted else (0.0, vhi)
    t, v = [0.0], [lo]
    start = td - SER_TR / 2
    k = 0
    while start + k * period <= t_stop:
        b = start + k * period
        if b > 0:
            t.append(b)
            v.append(lo)
        t += [b + SER_TR, b + period / 2, b + period / 2 + SER_TR]
        v += [hi, hi, lo]
        k += 1
    return t, v


def clock_lines(names, tds, t_stop, vhi):
    """The six clock sources (c1 c1b c2 c2b c3 c3b, each through SER_RSRC) without breakpoints."""
    L = []
    for k, (period, td) in enumerate(zip(SER_PERIODS, tds)):
        for inv, node in ((False, names[2 * k]), (True, names[2 * k + 1])):
            t, v = clock_points(td, period, t_stop, vhi, inverted=inv)
            L.append(pwl_source(f"clk_{node}", f"sclk_{node}", "0", t, v, breakpoints=False))
            L.append(f"Rclk_{node} sclk_{node} {node} {SER_RSRC:g}")
    return L


def instance_tds(text):
    """td1, td2, td3 [s] from clocks.toml's instance_params ("td1=200p td2=310p td3=380p")."""
    got = dict(re.findall(r"\b(td[123])\s*=\s*([0-9.]+)p\b", text))
    if sorted(got) != ["td1", "td2", "td3"]:
        fail(f"instance_params {text!r}: expected td1, td2 and td3 in ps")
    return [float(got[k]) * 1e-12 for k in ("td1", "td2", "td3")]


def code_bits(value, width, name):
    if isinstance(value, bool) or not isinstance(value, int):
        fail(f"code {name}={value!r} is not an integer")
    if not 0 <= value < (1 << width):
        fail(f"code {name}={value} does not fit {width} bits")
    return [(value >> k) & 1 for k in range(width)]


def trim_bits(signed, name):
    """Slicer trim t6:t0: a 7-bit two's complement number (t6 the sign, weight -64; the threshold
    rises with it; circuits/rx/slicer.sp)."""
    if isinstance(signed, bool) or not isinstance(signed, int) or not -64 <= signed <= 63:
        fail(f"trim {name}={signed!r} is outside -64..63")
    return code_bits(signed & 0x7F, 7, name)


# The neighbours' patterns: NEIGHBOUR_PATTERNS (vepod/model/settings.py, the model's), and QUIET
# (held high, at their terminations' level, drawing no current: the --patterns mode)
QUIET = "quiet"


def neighbour_streams(pattern, sent, offsets, skip=0):
    """The 7 neighbours' streams, as many bits as DQ's simulated stream `sent` (0/1), each sent
    on DQ's grid from its first bit, in `pattern`:
      phases    each its own PRBS7 phase: roll(prbs7(n + 127), -(offset_k + skip))[:n], offsets
                from lane.toml's neighbour_offset_bits; skip, the bits of the RTL's stream not
                simulated (lead_bytes_dropped), keeps their phases against DQ's PRBS
      in_phase  DQ's simulated bits themselves (all eight lines switching together)
      inverted  their complement
      quiet     all high (QUIET: at the terminations' level, no current)
    The first three are vepod/model/settings.py's neighbour_streams (the model's own rule); a
    name not among these fails."""
    if pattern not in NEIGHBOUR_PATTERNS + (QUIET,):
        fail(f"the neighbours' pattern must be one of {', '.join(NEIGHBOUR_PATTERNS)} "
             f"(or {QUIET} with --patterns), got {pattern!r}")
    b = np.asarray(sent)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        fail("the neighbours' streams need DQ's sent bits (0/1)")
    if pattern == QUIET:
        return [np.ones(b.size, dtype=int) for _ in range(N_NEIGHBOURS)]
    try:
        return model_neighbour_streams(pattern, b.size, list(offsets), b.astype(int), skip)
    except ValueError as exc:
        fail(str(exc))


def rail(bit, hi, lo):
    return hi if bit else lo


def write_deck(run, header, netlist, st, bytes_in, behavioural, t_stop, vdd, neighbours="phases",
               nb_delay_s=None):
    """The lane deck; returns the names of the vectors written to lane.dat. neighbours: the
    neighbours' pattern (neighbour_streams); nb_delay_s: their launch after DQ's grid time [s]
    (neighbour_delay; default lane.toml's neighbour_delay_ps)."""
    tm, codes = st["timing"], st["codes"]
    ui = tm["ui_ps"] * 1e-12
    t_byte = 8 * ui
    edge = tm["data_edge_ps"] * 1e-12
    L = ["* vepod lane: PRBS7 through tx, channel and rx (written by benches/lane/lane.py)",
         f".include {header}", f".include {netlist}"]
    for p in PARENTS:
        name = pathlib.Path(p).stem
        if name in behavioural:
            continue
        L.append(f".include {p}")
    for name in sorted(behavioural):
        L.append(f".include benches/behavioural/{name}.sp")
    L += [f".include {p}" for p in PARTS]
    L.append(f".param strobe_code={codes['strobe']} vref_code={codes['vref']}")
    # MOS capacitors (dly_cell) give the first direct Newton step of the operating point a singular
    # matrix; gmin stepping from the start reaches the same point (docs/notes/strobe-moscap-singular.md)
    L.append(".option noopiter")
    # A shunt from every node to ground (st["rshunt_ohm"], the first of lane.toml's op_shunts_ohm
    # whose operating point is clean: probe_op). The MOS capacitors (the slicer's trim varactors,
    # the delay cells' loads) hold internal nodes that hang on the model's 1 mohm source and drain
    # resistances alone, and the operating point's factorisation may find one of them singular; which
    # one, and whether, turns on the trims and the corner, not on the circuit's state
    # (docs/notes/lane-op-singular.md). 10 pS to 1 nS at 0.7 V moves no figure the lane prints.
    L.append(f".option rshunt={st.get('rshunt_ohm', st['run']['op_shunts_ohm'][0]):.3g}")
    # The integration method and tolerances of the step in use (lane.toml [run], or its
    # [fallback]; docs/notes/lane-cost.md): the trapezoidal rule for the run, Gear for the
    # fallback. In the lane's bring-up the trapezoidal rule's step collapsed
    # (docs/notes/lane-bring-up.md); with {cwire} on the load inverters' outputs below it runs
    # through at every corner (docs/notes/lane-cost.md).
    L.append(f".option method={st['method']}")
    if st.get("options"):
        L.append(f".options {st['options']}")
    bp = st["source_breakpoints"]

    # Supplies: the lane's own core rails (ideal sources with ammeters), the shared VDDQ board rail
    # through one package supply for each die.
    L += ["Vvdd_tx vdd_txs 0 {vdd}", "Vmv_tx vdd_txs vdd_tx 0",
          "Vvdd_rx vdd_rxs 0 {vdd}", "Vmv_rx vdd_rxs vdd_rx 0",
          "Vvddq vddq_brd 0 {vdd}",
          "xpkg_tx vddq_brd 0 vddq_tx vssq_tx pkg_supply",
          "xpkg_rx vddq_brd 0 vddq_rx vssq_rx pkg_supply",
          "Vmq_tx vddq_tx vddq_txl 0", "Vmq_rx vddq_rx vddq_rxl 0"]

    # The serialiser's inputs: the RTL's bytes as PWL waveforms through a source resistance.
    t_data = st["clock"]["data_change_s"]
    for k in range(8):
        b = [(v >> k) & 1 for v in bytes_in]
        L.append(bits_source(f"d{k}", f"ds{k}", "0", b, t_byte, t_data, edge, 0.0, vdd, bp))
        L.append(f"Rd{k} ds{k} d{k} {tm['data_rsrc_ohm']}")
    clk = ["c1", "c1b", "c2", "c2b", "c3", "c3b"]
    if bp:
        L.append(f"xclk {' '.join(clk)} ser_clocks {st['clock']['instance_params']}")
    else:
        L += clock_lines(clk, instance_tds(st["clock"]["instance_params"]), t_stop, vdd)

    # the pull-up code reaches the PMOS fingers active-low (un = not u), the pull-down code as it is
    un = [1 - x for x in code_bits(codes["zq_pu"], 5, "zq_pu")]
    w = code_bits(codes["zq_pd"], 5, "zq_pd")
    utx = " ".join(rail(x, "vdd_tx", "0") for x in un)
    wtx = " ".join(rail(x, "vdd_tx", "0") for x in w)
    # The two ends of the lane are each a whole dq_slice (circuits/dq_slice/dq_slice.sp: tx and rx
    # on one pad), in the write's two modes (docs/notes/lane-slice-both-ends.md):
    # - the controller's slice (xctl) writes: oe high, odtn at its VDDQ (its DQ and strobe
    #   terminations off); its receive half sits idle on the pad it drives, at static codes (vref,
    #   boost, trims and strobe 0), its strobe pads held apart at rail levels (dqs_t at vdd, dqs_c
    #   at 0: gates only, with the strobe termination off), so dqs_rx, the delay line and the
    #   slicers hold still; its decisions drive nothing
    # - the DRAM's slice (xdram) reads: oe low (tx's twelve driver legs off), odtn = 0 (its DQ and
    #   strobe terminations on, 60 ohm to VDDQ); its serialiser's inputs and clocks held static
    #   (data 0, each clock low and its complement high)
    # Each slice's supplies are the ones its half had alone: the controller's on the transmit
    # die's rails (its terminations' supplies on that die's VDDQ, behind the same ammeter), the
    # DRAM's on the receive die's, its terminations' supplies through ammeters of their own so
    # that the energy can be split by part.
    urx = " ".join(rail(x, "vdd_rx", "0") for x in un)
    wrx = " ".join(rail(x, "vdd_rx", "0") for x in w)
    c = " ".join(rail(x, "vdd_rx", "0") for x in code_bits(codes["vref"], 7, "vref"))
    b = " ".join(rail(x, "vdd_rx", "0") for x in code_bits(codes["boost"], 2, "boost"))
    te = " ".join(rail(x, "vdd_rx", "0") for x in trim_bits(codes["trim_even"], "trim_even"))
    to = " ".join(rail(x, "vdd_rx", "0") for x in trim_bits(codes["trim_odd"], "trim_odd"))
    s = " ".join(rail(x, "vdd_rx", "0") for x in code_bits(codes["strobe"], 5, "strobe"))
    idle_codes = " ".join(["0"] * (7 + 2 + 7 + 7 + 5))
    L.append("xctl d0 d1 d2 d3 d4 d5 d6 d7 c1 c1b c2 c2b c3 c3b vdd_tx "
             f"{utx} {wtx} pad_tx vdd_tx 0 q_e_ctl q_o_ctl {idle_codes} vddq_txl "
             "vdd_tx vddq_txl 0 vssq_tx vddq_txl vddq_txl dq_slice")
    L.append("xch pad_tx pad_rx channel")
    # rx's termination legs have supply ports of their own (DQ's, and the strobe pair's), each fed
    # from the receive die's VDDQ through an ammeter
    L += ["Vmq_tdq vddq_rx vddq_tdq 0", "Vmq_tdqs vddq_rx vddq_tdqs 0"]
    L.append("xdram 0 0 0 0 0 0 0 0 0 vdd_rx 0 vdd_rx 0 vdd_rx 0 "
             f"{urx} {wrx} pad_rx dqs_t_rx dqs_c_rx q_e q_o {c} {b} {te} {to} {s} 0 "
             "vdd_rx vddq_rxl 0 vssq_rx vddq_tdq vddq_tdqs dq_slice")
    # The slicers' next stage: one small inverter each (the deserialiser is not built), its
    # output a local net with the wire capacitance {cwire} that every local net of the cells
    # carries. Left with its devices' own capacitance alone, that output switched in under a
    # picosecond and the transient's step collapsed there on a step longer than 2 ps
    # (docs/notes/lane-cost.md).
    for q in ("q_e", "q_o"):
        L.append(f"Nld_{q}_n {q}_l {q} 0 0 nmos_lvt l=20n nfin=2")
        L.append(f"Nld_{q}_p {q}_l {q} vdd_rx vdd_rx pmos_lvt l=20n nfin=2")
        L.append(f"Cld_{q} {q}_l 0 {{cwire}}")

    # DQS_t and DQS_c: a complementary 6.4 GHz pair, each from its own bench driver over its own
    # copy of the channel; the two control waveforms have the same edges. Before their first bit
    # both lines sit high, at the termination's level, as an idle strobe pair with its ODT does:
    # started complementary from the operating point, the channel's slow skin-effect tail carried
    # that DC difference for tens of ns and skewed the even and odd clocks by several ps
    # (docs/notes/lane-dqs-dc-start.md).
    n_ui = int(round(t_stop / ui)) + 4
    dqs = [(i + 1) % 2 for i in range(n_ui)]  # toggles every UI, DQS_t high in its first bit
    t_dqs = t_data + st["clock"]["dq_launch_s"] + tm["dqs_phase_ps"] * 1e-12
    # DQS_c's control sits 5 % of its swing lower than DQS_t's until its first edge: with the two
    # exactly equal the receiver's operating point is its metastable middle, which at ss failed
    # to converge; a 5 % difference leaves 5 % of the complementary start's differential tail.
    for side, bits, hold in (("t", dqs, 1.0), ("c", [1 - x for x in dqs], 1.0 - DQS_HOLD_SPLIT)):
        tp, vp = bits_to_pwl([int(b) for b in bits], ui, t_dqs, edge, 0.0, 1.0, initial=1)
        k = 0
        while k < len(vp) and vp[k] == 1.0 and (k == 0 or tp[k] <= t_dqs):
            vp[k] = hold
            k += 1
        L.append(pwl_source(f"dqs_{side}", f"dqs_{side}_ctl", "0", tp, vp, bp))
        L.append(f"xdqs_{side} dqs_{side}_tx dqs_{side}_ctl vddq_tx vssq_tx bench_drv")
        L.append(f"xchd_{side} dqs_{side}_tx dqs_{side}_rx channel")

    # Seven neighbours switching with the DQ bit through the same supplies, in the pattern
    # `neighbours` (neighbour_streams: their own PRBS7 phases, DQ's bits, DQ's bits inverted, or
    # held high), on DQ's grid moved by DQ's transmit latency, so that their bit n leaves their
    # pads with DQ's bit n (a bench driver's pad follows its control at once)
    if nb_delay_s is None:
        nb_delay_s = tm["neighbour_delay_ps"] * 1e-12
    streams = neighbour_streams(neighbours, bytes_to_bits(bytes_in), tm["neighbour_offset_bits"],
                                8 * st["run"]["lead_bytes_dropped"])
    for k, nb in enumerate(streams, start=1):
        # held high (the bus idles high into its terminations) until their first bit
        L.append(bits_source(f"nb{k}", f"nb{k}_ctl", "0", nb, ui,
                             t_data + st['clock']['dq_launch_s'] + nb_delay_s, edge, 0.0, 1.0,
                             bp, initial=1))
        L.append(f"xnb{k} nb{k}_tx nb{k}_ctl vddq_tx vssq_tx bench_drv")
        # a ladder (lane.toml's neighbour_channel): no T line, whose breakpoints add time points
        # (docs/notes/channel-tran-points.md)
        L.append(f"xchn{k} nb{k}_tx nb{k}_rx {st['parts']['neighbour_channel']}")
        L.append(f"Rodt{k} nb{k}_rx vddq_rx 60")

    vecs = ["v(c3)", "v(pad_tx)", "v(q_e)", "v(q_o)", "v(xdram.xrx.clk_e)", "v(xdram.xrx.clk_o)", "v(xdram.xrx.op)",
            "v(xdram.xrx.on)", "v(pad_rx)", "v(dqs_t_rx)", "v(dqs_c_rx)", "v(vddq_brd)", "v(vdd_txs)",
            "v(vdd_rxs)", "i(Vmv_tx)", "i(Vmv_rx)", "i(Vmq_tx)", "i(Vmq_rx)", "i(Vmq_tdq)",
            "i(Vmq_tdqs)", "v(vddq_tx)", "v(vssq_tx)", "v(vddq_rx)", "v(vssq_rx)", "v(xdram.xrx.vref)"]
    vecs += [f"v(nb{k}_tx)" for k in range(1, N_NEIGHBOURS + 1)]
    step = st["run"]["step_ps"] * 1e-12
    tmax = st["run"].get("max_step_ps", st["run"]["step_ps"]) * 1e-12
    # only the vectors that the measurements read are kept (save); rusage puts the transient's
    # iterations and time points into the log (read by tran_stats)
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
          f"save {' '.join(vecs)}",
          f"tran {step:.4g} {t_stop:.6g} 0 {tmax:.4g}",
          "rusage traniter tranpoints accept rejected",
          f"wrdata lane.dat {' '.join(vecs)}",
          "echo bench_end = 1", ".endc", ".end"]
    (run / "lane.sp").write_text("\n".join(L) + "\n")
    return vecs


class StepCollapse(LaneError):
    """ngspice's transient stopped with its step collapsed ("timestep too small")."""


def log_faults(text):
    """The lines of an ngspice log that make its run a failure: vepod.bench.FATAL's (an error, an
    abort, a collapsed step, a singular matrix, a vector, node or subcircuit not found), as every
    command bench's decks are read."""
    return [l for l in text.splitlines() if FATAL.search(l)]


def run_ngspice(run, hand, t_stop):
    """Run lane.sp in the run folder; ngspice's output, less its progress records, goes to
    lane.log. By hand the run's .spiceinit drops `set norefvalue`, so that ngspice writes its
    progress, which is shown on stderr (one line rewritten in place on a terminal, a line every
    few minutes elsewhere; vepod/spice_progress.py); signoff's .spiceinit keeps it, and a run
    inside signoff shows none."""
    env = dict(os.environ)
    if hand:
        env["SPICE_USERINIT_DIR"] = str(run)
        init = run / ".spiceinit"
        lines = init.read_text().splitlines()
        init.write_text("".join(l + "\n" for l in lines if l.strip() != "set norefvalue"))
    log = run / "lane.log"
    try:
        rc = P.run(["ngspice", "-b", "lane.sp"], run, env, log,
                   P.ProgressLine("lane", t_stop))
    except P.ProgressError as exc:
        raise LaneError(f"ngspice's output: {exc} (log: {log})") from None
    text = log.read_text(errors="replace")
    bad = log_faults(text)
    if rc != 0 or bad or not re.search(r"^bench_end\s*=\s*1", text, re.M):
        kind = StepCollapse if re.search(r"timestep too small", text, re.I) else LaneError
        raise kind(f"ngspice did not run the lane to its end (exit {rc}): "
                   + "; ".join(bad[:5]) + f" (log: {log})")
    return text


OP_PROBE_STOP_S = 100e-12   # the probe's transient: its operating point and 100 ps past it


def probe_op(run, hand, shunts, write, runner=None):
    """Find a shunt (ohm, from `shunts` in order) on which the lane's transient operating point is
    clean: for each, write the deck (write(shunt) writes lane.sp) and run a copy of it, lane_op.sp,
    whose transient stops OP_PROBE_STOP_S in and writes no data; the first whose log has no line
    that log_faults marks (an error, a singular matrix, a collapsed step, ...) is kept. Each probe's log is kept as
    lane_op_<k>.log. Returns (the shunt, the number of probes run); fails when none is clean.
    The probe's operating point is the full run's: the same deck, options and sources."""
    runner = run_op_probe if runner is None else runner
    tried = []
    for k, shunt in enumerate(shunts, start=1):
        write(shunt)
        bad = runner(run, hand, k)
        if not bad:
            return shunt, k
        tried.append(f"{shunt:.3g} ohm: {bad}")
        print(f"lane: the operating point on a {shunt:.3g} ohm shunt was not clean ({bad})",
              file=sys.stderr, flush=True)
    raise LaneError("no shunt of lane.toml's op_shunts_ohm gave a clean operating point: "
                    + "; ".join(tried))


def op_probe_deck(text):
    """lane.sp's text as the operating-point probe's: its one tran line stopped OP_PROBE_STOP_S
    in (step and largest step kept), its rusage and wrdata lines dropped; anything else as it is."""
    tran = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)
    if len(tran.findall(text)) != 1:
        raise LaneError("lane.sp has no single tran line for the operating-point probe")
    text = tran.sub(lambda m: f"tran {m.group(1)} {OP_PROBE_STOP_S:.4g} 0 {m.group(3)}", text)
    text, n = re.subn(r"^(rusage|wrdata) .*\n", "", text, flags=re.M)
    if n != 2:
        raise LaneError("lane.sp has not one rusage and one wrdata line for the probe to drop")
    return text


def run_op_probe(run, hand, k):
    """Run lane.sp's probe copy (lane_op.sp: the transient stopped OP_PROBE_STOP_S in, no wrdata)
    and return its first bad lines joined, or "" when it ran clean to its end."""
    (run / "lane_op.sp").write_text(op_probe_deck((run / "lane.sp").read_text()))
    env = dict(os.environ)
    if hand:
        env["SPICE_USERINIT_DIR"] = str(run)
    log = run / f"lane_op_{k}.log"
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", "lane_op.sp"], cwd=run, env=env, stdout=fh,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    out = log.read_text(errors="replace")
    bad = [l.strip() for l in log_faults(out)]
    if rc != 0 and not bad:
        bad = [f"exit {rc}"]
    if not bad and not re.search(r"^bench_end\s*=\s*1", out, re.M):
        bad = ["no bench_end line"]
    return "; ".join(bad[:3])


def simulate(run, hand, t_stop, write, numerics, fallback, runner=None):
    """Write the deck on `numerics` (write(num) writes lane.sp) and run it. If the transient's
    step collapses, write and run it again on `fallback` (lane.toml's: a 1 ps step, Gear,
    ngspice's default tolerances and the sources' breakpoints, any options given by hand kept),
    the setting the lane ran on before (docs/notes/lane-time-step.md, docs/notes/lane-cost.md);
    the first run's log is kept as lane_long_step.log. A collapse on the fallback fails, as does
    one on a run that already used the fallback's numerics, and so does any other failure.
    Returns (the log's text, the numerics that gave it, 1 if it fell back else 0)."""
    runner = run_ngspice if runner is None else runner
    write(numerics)
    try:
        return runner(run, hand, t_stop), numerics, 0
    except StepCollapse as exc:
        if numerics == fallback:
            raise
        print(f"lane: {exc}; running again on the fallback: a {fallback['max_step_ps']} ps step, "
              f"method {fallback['method']}", file=sys.stderr, flush=True)
        (run / "lane.log").rename(run / "lane_long_step.log")
        write(fallback)
        return runner(run, hand, t_stop), fallback, 1


TRAN_STATS = {"iterations": "Transient iterations", "points": "Accepted timepoints",
              "rejected": "Rejected timepoints"}


def tran_stats(text):
    """The transient's iterations, accepted and rejected time points from ngspice's `rusage`
    lines in a log; each must appear exactly once as a whole number."""
    out = {}
    for key, label in TRAN_STATS.items():
        hits = re.findall(rf"^{label}\s*=\s*(\S+)\s*$", text, re.M)
        if len(hits) != 1 or not re.fullmatch(r"\d+", hits[0]):
            fail(f"ngspice's log: expected one whole number for '{label}', found {hits!r}")
        out[key] = int(hits[0])
    return out


def prbs_start(sent):
    """Index of the first PRBS7 bit in the sent stream (after the registers' reset zeros)."""
    ref = prbs7(64)
    for i in range(0, len(sent) - 64, 8):
        if np.array_equal(sent[i:i + 64], ref):
            return i
    fail("the RTL's stream holds no PRBS7 sequence from its generator's seed")


def pad_alignment(t, v_dq, v_nb, t0, t1, ui):
    """The median [s] over v_dq's crossings of its mid level in [t0, t1] of v_nb's nearest
    crossing of its own mid level less it (either direction), each within half a UI; raises when
    fewer than 8 of DQ's crossings have one (the neighbour does not switch with DQ)."""
    xd = M.crossings(t, v_dq, 0.5 * (np.max(v_dq) + np.min(v_dq)), "both")
    xn = M.crossings(t, v_nb, 0.5 * (np.max(v_nb) + np.min(v_nb)), "both")
    xd = xd[(xd >= t0) & (xd <= t1)]
    if xd.size < 8 or xn.size < 2:
        fail("too few crossings of DQ's or the neighbour's tx pad in the compared window")
    d = M.nearest_offsets(xd, xn, 0.5 * ui)
    if d.size < 8:
        fail("the first neighbour does not switch with DQ at the tx pads (fewer than 8 of DQ's "
             "crossings have one of its own within half a UI)")
    return float(np.median(d))


def measure(run, st, sent, t_stop, vecs, slicers=None, neighbours=None):
    """Every figure of the lane from the waveforms in lane.dat; with slicers (slicer_thresholds:
    the aperture and each slicer's threshold, from the block figures) each slicer's sampling
    margin as well (lane_margins); with neighbours in_phase or inverted (the pattern the deck
    ran), the neighbours' alignment with DQ at the tx pads (pad_alignment)."""
    tm, rn = st["timing"], st["run"]
    w = M.read_wrdata(run / "lane.dat", vecs)
    t = w["time"]
    if t[-1] < 0.999 * t_stop:
        fail(f"waveforms end at {t[-1]:.4g} s, before the run's stop time {t_stop:.4g} s")
    vdd = float(np.median(w["v(vdd_rxs)"]))
    half = vdd / 2

    # rate: from the simulated 6.4 GHz clock's period (two bits a period)
    period = M.period(t, w["v(c3)"], half)
    ui = period / 2
    rate_gbps = 1.0 / ui / 1e9

    # decisions: each slicer read half a clock period after its clock's rising edge
    t0 = rn["settle_ps"] * 1e-12
    rise_e = M.crossings(t, w["v(xdram.xrx.clk_e)"], half, "rise")
    rise_o = M.crossings(t, w["v(xdram.xrx.clk_o)"], half, "rise")
    rise_e = rise_e[(rise_e > t0) & (rise_e + period < t[-1])]
    rise_o = rise_o[(rise_o > t0) & (rise_o + period < t[-1])]
    q_e = M.sample_at(t, w["v(q_e)"], rise_e + period / 2, half)
    q_o = M.sample_at(t, w["v(q_o)"], rise_o + period / 2, half)
    when = np.concatenate([rise_e, rise_o])
    order = np.argsort(when, kind="stable")
    received = np.concatenate([q_e, q_o])[order]
    t_edges = when[order]
    gaps = np.diff(t_edges)
    if gaps.size == 0 or gaps.min() < 0.25 * ui or gaps.max() > 1.75 * ui:
        fail("the even and odd sampling clocks do not alternate at the UI")

    # Latency: the PRBS part of the sent stream (from its first bit) against the decisions; the
    # decisions before it (the reset zeros as received, and the lane settling) are not compared,
    # and neither are the first preamble_bits after it, on which the latency is chosen.
    prbs = sent[prbs_start(sent):]
    pre, ncmp = rn["preamble_bits"], rn["compared_bits"]
    max_lat = received.size - pre - ncmp
    if max_lat < 0:
        fail(f"only {received.size} decisions read, at least {pre + ncmp} needed")
    lat = M.align(prbs, received, pre, max_latency=max_lat)
    cnt = M.count(prbs[:pre + ncmp], received, lat, pre)
    if cnt.compared != ncmp:
        fail(f"{cnt.compared} bits compared, {ncmp} planned")

    # the compared window in time: the compared decisions' clock edges, one UI each
    t_cmp0 = t_edges[lat + pre]
    t_cmp1 = t_edges[lat + pre + ncmp - 1] + ui

    # CTLE output eye over the compared bits, labelled by the sent bits; the search spans two UI
    # either side of the sampling edges
    vd = w["v(xdram.xrx.op)"] - w["v(xdram.xrx.on)"]
    n_phase = 64
    t_ref = t_cmp0 - 2 * ui
    tu = np.arange(t_ref - ui, t_ref + (ncmp + 6) * ui, ui / n_phase)
    if tu[-1] > t[-1]:
        fail(f"the run ends before the compared bits' eye window (latency {lat} decisions)")
    vu = np.interp(tu, t, vd)
    e = M.eye(tu, vu, ui, t_ref, prbs[pre:pre + ncmp], list(range(0, 4)), n_phase)
    # each slicer's sampling margin over the same compared bits, from the same first edge
    margins = {} if slicers is None else \
        lane_margins(t, vd, rise_e, rise_o, t_cmp0, prbs[pre:pre + ncmp], slicers)

    # energy from vdd and vddq into this lane's two slices over the compared window (the ammeters
    # read current into the lane; each supply's energy is its own voltage times that current),
    # by part: the controller's slice from vdd (serialiser, pre-drivers, and its idle receive
    # half's core: bias, CTLE, slicers, strobe path) and from vddq (the DQ driver's legs, its idle
    # receive half's vref_dac, its terminations' legs off), the DQ ODT and the strobe pair's ODT
    # from the receive die's vddq, the DRAM's slice from vdd and vddq besides them (rx's core with
    # vref_dac, and its transmit half off); the parts add up to the whole
    def part(v, i):
        return M.energy(t, w[v], w[i], t_cmp0, t_cmp1)
    e_drv_vdd = part("v(vdd_txs)", "i(Vmv_tx)")
    e_drv_vddq = part("v(vddq_brd)", "i(Vmq_tx)")
    e_term_dq = part("v(vddq_brd)", "i(Vmq_tdq)")
    e_term_dqs = part("v(vddq_brd)", "i(Vmq_tdqs)")
    e_rx_vdd = part("v(vdd_rxs)", "i(Vmv_rx)")
    e_rx_vddq = part("v(vddq_brd)", "i(Vmq_rx)")
    e_vdd = e_drv_vdd + e_rx_vdd
    e_vddq = e_drv_vddq + e_term_dq + e_term_dqs + e_rx_vddq

    # the package rails' bounce over the compared window, and vref's peak-to-peak there
    def bounce_mv(v, ref=0.0):
        return R.bounce(t, w[v], t_cmp0, t_cmp1, ref=w[ref] if isinstance(ref, str) else ref) * 1e3
    bounces = {
        "bounce_tx_vssq_mv": bounce_mv("v(vssq_tx)"),
        "bounce_tx_vddq_mv": bounce_mv("v(vddq_tx)", "v(vddq_brd)"),
        "bounce_rx_vddq_mv": bounce_mv("v(vddq_rx)", "v(vddq_brd)"),
        "bounce_rx_vssq_mv": bounce_mv("v(vssq_rx)"),
        "vref_pp_mv": R.peak_to_peak(t, w["v(xdram.xrx.vref)"], t_cmp0, t_cmp1) * 1e3,
    }

    # the even/odd skew over the compared window: each clk_o rising edge less the clk_e rising
    # edge before it, less half a DQS period (the clock of 2 UI)
    re_w = rise_e[(rise_e >= t_cmp0 - period) & (rise_e <= t_cmp1)]
    ro_w = rise_o[(rise_o > re_w[0]) & (rise_o <= t_cmp1)] if re_w.size else rise_o[:0]
    if ro_w.size < 8:
        fail("too few odd clock edges in the compared window to measure the even/odd skew")
    prev_e = re_w[np.searchsorted(re_w, ro_w) - 1]
    skew = float(np.mean(ro_w - prev_e)) - period / 2

    aggressors = count_aggressors(t, w, t_cmp0, t_cmp1, vdd)

    # where DQ's edges sit at the tx pad, against the data grid (to launch neighbours and DQS on it)
    vp = w["v(pad_tx)"]
    xs = M.crossings(t, vp, 0.5 * (np.max(vp) + np.min(vp)), "both")
    ph = 2 * np.pi * ((xs - st["clock"]["data_change_s"]) / ui % 1.0)
    tx_phase = (np.angle(np.mean(np.exp(1j * ph))) / (2 * np.pi) % 1.0) * ui
    # the neighbours against DQ at the tx pads, when they send DQ's bits or their complement: the
    # median over DQ's crossings in the compared window of the first neighbour's nearest crossing
    # less DQ's (nb_align_ps; not printed for their own PRBS7 phases, whose edges are others)
    align = {}
    if neighbours in ("in_phase", "inverted"):
        align["nb_align_ps"] = pad_alignment(t, vp, w["v(nb1_tx)"], t_cmp0, t_cmp1, ui) * 1e12

    return {
        "bit_errors": cnt.errors,
        "bits_compared": cnt.compared,
        "rate_gbps": round(rate_gbps, 3),
        "aggressors": aggressors,
        "ctle_eye_mv": e.height * 1e3,
        "ctle_eye_ui": e.width_ui,
        **margins,
        "energy_pj_per_bit": M.per_bit(e_vdd + e_vddq, ncmp) * 1e12,
        "energy_vdd_pj_per_bit": M.per_bit(e_vdd, ncmp) * 1e12,
        "energy_vddq_pj_per_bit": M.per_bit(e_vddq, ncmp) * 1e12,
        "energy_ctl_vdd_pj_per_bit": M.per_bit(e_drv_vdd, ncmp) * 1e12,
        "energy_ctl_vddq_pj_per_bit": M.per_bit(e_drv_vddq, ncmp) * 1e12,
        "energy_term_dq_pj_per_bit": M.per_bit(e_term_dq, ncmp) * 1e12,
        "energy_term_dqs_pj_per_bit": M.per_bit(e_term_dqs, ncmp) * 1e12,
        "energy_dram_core_pj_per_bit": M.per_bit(e_rx_vdd + e_rx_vddq, ncmp) * 1e12,
        **bounces,
        "latency_decisions": lat,
        "ctle_eye_phase_ui": e.lag + e.phase - 2.0,
        "tx_edge_phase_ps": tx_phase * 1e12,
        **align,
        "even_odd_skew_ps": skew * 1e12,
    }, (tu, vu, e, ui, t_ref)


AGGRESSOR_TRANSITIONS = 20   # an aggressor: a neighbour with this many transitions in the window,
AGGRESSOR_SWING = 0.25       # each through the middle of a swing of at least this share of vdd


def count_aggressors(t, w, t0, t1, vdd):
    """The neighbours (v(nbK_tx) in the waveforms w) that switched in [t0, t1): at least
    AGGRESSOR_TRANSITIONS crossings of the middle of their swing there, a swing of at least
    AGGRESSOR_SWING of vdd (a neighbour held low, whose output only ripples with the supplies'
    bounce, is no aggressor however often that ripple crosses its middle)."""
    n = 0
    for k in range(1, N_NEIGHBOURS + 1):
        v = w[f"v(nb{k}_tx)"]
        sel = (t >= t0) & (t < t1)
        if not sel.any():
            fail(f"no sample of neighbour {k}'s output in the window [{t0:.4g}, {t1:.4g}) s")
        lo, hi = float(np.min(v[sel])), float(np.max(v[sel]))
        if hi - lo >= AGGRESSOR_SWING * vdd and \
                M.count_transitions(t, v, 0.5 * (lo + hi), t0, t1) >= AGGRESSOR_TRANSITIONS:
            n += 1
    return n


# --- the --patterns mode -----------------------------------------------------------------------
PATTERN_SPAN_UI = 1.0     # the phases searched around the model's, per_ui a UI: the sampled bit's
                          # own UI (beyond half a UI either side y1 - y0 compares the bits beside it)
PATTERN_PER_UI = 64
# The serialiser in write_deck's deck: the controller's slice xctl, dq_slice's tx instance xtx,
# tx.sp's ser8 instance xser; keep in step with write_deck's xctl line. ser8's 14 latches (circuits/tx/ser8.sp): their outputs.
# A path that names none of the deck's nodes leaves the latches free: ngspice only warns, and
# ic_check fails the run on that warning (held_start would see the free start too).
SER8_PATH = "xctl.xtx.xser"
SER8_LATCHES = ("q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "r0", "r1", "r2", "r3", "u0",
                "u1")
PAD_SWING = 0.25          # the tx pad's least swing over a run (share of vdd) for held_start
PAD_HELD = 0.10           # the tx pad's largest spread before the first bit that is not the
                          # initial one (share of its swing over the run): held_start


def pattern_cases(path, corner, codes):
    """The cases of a pattern file (vepod/patterns.py), each of this run's corner and codes."""
    try:
        cases = PT.read_file(path)
    except ValueError as exc:
        fail(f"--patterns: {exc}")
    for c in cases:
        if c.corner != corner:
            fail(f"--patterns: case {c.name} is of corner {c.corner}, this run is {corner}")
        if c.codes != codes:
            fail(f"--patterns: case {c.name}'s codes {c.codes} are not this run's {codes}")
    return cases


def deck_name(stream, n_cases):
    """A pattern's run folder (inside the run's): its kind, with c<K>_ before it when the file
    holds several cases."""
    return stream.kind if n_cases == 1 else f"c{stream.case}_{stream.kind}"


def deck_stop(st, stream):
    """A pattern run's stop time [s]: the data's start and the stream's bits."""
    return st["clock"]["data_change_s"] + stream.bits.size * st["timing"]["ui_ps"] * 1e-12


def hold_serialiser(run, initial):
    """Set ser8's latches to the bit `initial` at the operating point of run/lane.sp: an .ic line
    (each latch output at vdd or 0) before the deck's .control. Without a transient `uic`,
    ngspice holds those nodes there while it finds the operating point and lets them go at time
    0, so the run starts in the state that a long run of `initial` leaves. Left free, the latches
    that each mux reads while its clock stands still (the holding ones) took a state of the
    operating point's own, and the tx pad sat high at time 0 under all-zero inputs, falling 0.45 ns
    in when the serialiser delivered its first bit (the `one` run of tt boost 0 by hand;
    docs/notes/lane-patterns-dc-start.md)."""
    if initial not in (0, 1):
        fail(f"the serialiser's held bit must be 0 or 1, got {initial!r}")
    deck = run / "lane.sp"
    text = deck.read_text()
    if text.count("\n.control\n") != 1:
        fail(f"{deck}: expected one .control line to put the serialiser's .ic before")
    level = "{vdd}" if initial else "0"
    ic = [f"* ser8's latches at the held bit {initial} at the operating point "
          "(benches/lane/lane.py, hold_serialiser)",
          ".ic " + " ".join(f"v({SER8_PATH}.{n})={level}" for n in SER8_LATCHES)]
    deck.write_text(text.replace("\n.control\n", "\n" + "\n".join(ic) + "\n.control\n"))


IC_ABSENT = re.compile(r"IC on non-existent node", re.IGNORECASE)


def ic_check(text, where):
    """Fail when an ngspice log says that an .ic named a node the deck does not hold: ngspice then
    warns, ignores it and exits 0 (vepod.bench.FATAL does not take that line), and the serialiser's
    latches would be left free (SER8_PATH out of step with write_deck's tx instance)."""
    bad = [l.strip() for l in text.splitlines() if IC_ABSENT.search(l)]
    if bad:
        fail(f"{where}: the serialiser's .ic names nodes that the deck does not hold "
             f"(SER8_PATH {SER8_PATH!r} out of step with write_deck's tx instance?): {bad[0]}")


def held_start(t, v_pad, stream, t_grid0, ui, vdd):
    """Check that a pattern run started from its held initial bit: the tx pad v_pad, from time 0
    to the grid time of the stream's first bit that is not its initial one (the pad cannot show
    that bit sooner), stays on the initial bit's side of the middle of its swing over the run and
    within PAD_HELD of that swing; the swing must be at least PAD_SWING of vdd (else the start
    cannot be checked). Returns the pad's voltage at time 0 [V]; fails otherwise."""
    from vepod.measure.edges import waveform
    t, v_pad = waveform(t, v_pad)
    other = np.nonzero(stream.bits != stream.initial)[0]
    t_end = t_grid0 + (int(other[0]) if other.size else stream.bits.size) * ui
    lo, hi = float(np.min(v_pad)), float(np.max(v_pad))
    if hi - lo < PAD_SWING * vdd:
        fail(f"the {stream.kind} run's tx pad swings {hi - lo:.3g} V, less than "
             f"{PAD_SWING} vdd: its held start cannot be checked")
    w = v_pad[t <= t_end]
    if w.size == 0:
        fail(f"the {stream.kind} run's waveforms hold no sample before {t_end:.4g} s")
    mid = 0.5 * (lo + hi)
    side = np.min(w) > mid if stream.initial else np.max(w) < mid
    if not side or np.ptp(w) > PAD_HELD * (hi - lo):
        fail(f"the {stream.kind} run's tx pad moves from {np.min(w):.3g} to {np.max(w):.3g} V "
             f"before {t_end:.4g} s (its swing {lo:.3g} to {hi:.3g} V): the run did not start "
             f"from its held bit {stream.initial} (SER8_PATH {SER8_PATH!r}?)")
    return float(w[0])


def pattern_wave(run, st, vecs, stream):
    """One pattern run's waveforms from run/lane.dat: (t, vd) with vd = v(xdram.xrx.op) - v(xdram.xrx.on), the
    CTLE output, and its figures: the rate from the 6.4 GHz clock, the aggressors over the run
    from the data's grid start (0 with the neighbours held high) and the tx pad at time 0
    (held_start, which checks the held start)."""
    tm = st["timing"]
    ui = tm["ui_ps"] * 1e-12
    t_stop = deck_stop(st, stream)
    w = M.read_wrdata(run / "lane.dat", vecs)
    t = w["time"]
    if t[-1] < 0.999 * t_stop:
        fail(f"{run.name}: waveforms end at {t[-1]:.4g} s, before the run's stop time "
             f"{t_stop:.4g} s")
    vdd = float(np.median(w["v(vdd_rxs)"]))
    t_grid0 = st["clock"]["data_change_s"] + st["clock"]["dq_launch_s"]
    pad0 = held_start(t, w["v(pad_tx)"], stream, t_grid0, ui, vdd)
    period = M.period(t, w["v(c3)"], vdd / 2)
    return t, w["v(xdram.xrx.op)"] - w["v(xdram.xrx.on)"], {
        "rate_gbps": round(1.0 / (period / 2) / 1e9, 3),
        "aggressors": count_aggressors(t, w, t_grid0, min(t_stop, t[-1]), vdd),
        "pad_start_v": pad0}


def measure_patterns(st, vecs, decks, folders):
    """The --patterns mode's figures from each pattern run's lane.dat (decks: vepod/patterns.py's
    Streams; folders: their run folders): rate_gbps (every run's the same, within 0.1 %),
    aggressors (the most of any run), pattern_start_pad_v_<deck> (held_start), and for each case
    the opening of its `one` and `zero` patterns at the CTLE output, y1 from the `one`'s run and
    y0 from the `zero`'s, at phases after each sampled bit's grid time t_grid(n) = data_change +
    dq_launch + n ui in its run (vepod/measure/pattern.py: PATTERN_SPAN_UI around the model's
    phase, PATTERN_PER_UI a UI). Returns (figures, [PatternOpening a case])."""
    if len(decks) != len(folders) or not decks:
        fail("--patterns: one run folder for each pattern's stream is needed")
    ui = st["timing"]["ui_ps"] * 1e-12
    t_grid0 = st["clock"]["data_change_s"] + st["clock"]["dq_launch_s"]
    n_cases = len({s.case for s in decks})
    waves, figs = {}, {"aggressors": 0}
    for s, run in zip(decks, folders):
        t, vd, f = pattern_wave(run, st, vecs, s)
        waves[(s.case, s.kind)] = (t, vd, s)
        rate = figs.setdefault("rate_gbps", f["rate_gbps"])
        if abs(f["rate_gbps"] - rate) > 1e-3 * rate:
            fail(f"{run.name}: its rate {f['rate_gbps']} Gb/s is not the first run's {rate}")
        figs["aggressors"] = max(figs["aggressors"], f["aggressors"])
        figs[f"pattern_start_pad_v_{deck_name(s, n_cases)}"] = f["pad_start_v"]
    openings = []
    for ci in range(n_cases):
        if (ci, "one") not in waves or (ci, "zero") not in waves:
            fail(f"case {ci}: expected one `one` and one `zero` pattern run")
        t1, v1, s1 = waves[(ci, "one")]
        t0, v0, s0 = waves[(ci, "zero")]
        try:
            openings.append(M.pattern_opening(t1, v1, t_grid0 + s1.n * ui, t_grid0 + s0.n * ui,
                                              s1.tau_s, ui, PATTERN_SPAN_UI, PATTERN_PER_UI,
                                              zero_wave=(t0, v0)))
        except ValueError as exc:
            fail(f"case {ci}: {exc}")
    return figs, openings


def pattern_cost(names, decks, cost):
    """The pattern runs' cost figures: for each run (names[k], decks[k], cost[k]: cpu_s,
    max_step_ps, fell_back, rshunt_ohm, op_probes, stats) its ngspice CPU seconds, bits, step and
    shunt with _<deck> after the name, and over all runs lane_decks, lane_bits_simulated,
    lane_cpu_s, lane_cpu_s_per_bit, lane_step_fell_back (the runs that fell back), lane_op_probes
    and the transient's iterations and accepted and rejected time points."""
    if not (len(names) == len(decks) == len(cost)) or not names:
        fail("pattern_cost: one cost record for each pattern run is needed")
    out = {"lane_decks": len(names)}
    for name, s, c in zip(names, decks, cost):
        out[f"lane_cpu_s_{name}"] = round(c["cpu_s"], 1)
        out[f"lane_bits_simulated_{name}"] = int(s.bits.size)
        out[f"lane_max_step_ps_{name}"] = c["max_step_ps"]
        out[f"lane_rshunt_ohm_{name}"] = c["rshunt_ohm"]
    bits = sum(int(s.bits.size) for s in decks)
    cpu = sum(c["cpu_s"] for c in cost)
    out.update({"lane_bits_simulated": bits, "lane_cpu_s": round(cpu, 1),
                "lane_cpu_s_per_bit": cpu / bits,
                "lane_step_fell_back": sum(int(c["fell_back"]) for c in cost),
                "lane_op_probes": sum(int(c["op_probes"]) for c in cost)})
    for k in TRAN_STATS:
        out[f"lane_tran_{k}"] = sum(int(c["stats"][k]) for c in cost)
    return out


def model_stream_level(lm, codes, stream):
    """The model's CTLE output [V] (ideal rails, DQ alone, the whole chain: LinkModel.dq_far and
    dq_y, as the worst case's levels are run) at the stream's sampled bit, tau_s after its grid
    time, for the stream sent after its initial bit held since forever (the run's start)."""
    from vepod.model.settings import Codes
    c = Codes(**codes)
    ui = lm.ui
    g, v_far = lm.link.dq_far(c, stream.bits, 0.0, (stream.bits.size + 4) * ui,
                              initial=stream.initial)
    y = lm.link.dq_y(c, g, v_far)
    return float(np.interp(stream.n * ui + stream.tau_s, g.t, y))


def pattern_figures(openings, lm, codes, cases, decks):
    """The patterns' figures beside the model's (the module's text), for each case: the lane's
    pattern_open_mv, pattern_open_at_model_tau_mv, pattern_open_ui (pattern_open_ui_clipped: its
    ends cut at an end of the phases searched) and pattern_best_tau_ui (the best phase less the
    model's, UI); the model's worst-case eye (LaneModel.eye_pda, ideal rails)
    model_worst_mv and model_worst_ui, its phase model_tau_ps, its own y1 - y0 of these patterns
    (model_pattern_open_mv, the file's level_v) and that of its waveform for the streams sent
    here, each from its held initial bit (model_stream_open_mv, model_stream_level), and
    pattern_not_refuted = 1 when pattern_open_mv >= model_worst_mv (a one-sided check: the
    transistors open the model's own worst patterns no less than its worst case). With several
    cases each figure carries _cK (K the case's index) and the unsuffixed ones are the case with
    the least pattern_open_mv less model_worst_mv (pattern_worst_case), pattern_not_refuted 1
    only when every case's is."""
    from vepod.model.settings import Codes
    c = Codes(**codes)
    e = lm.eye_pda(c)
    ui = lm.ui
    per = []
    for ci, (case, o) in enumerate(zip(cases, openings)):
        got = {s.kind: s for s in decks if s.case == ci}
        if sorted(got) != ["one", "zero"]:
            fail(f"case {ci}: expected one `one` and one `zero` stream")
        ys = {k: model_stream_level(lm, codes, got[k]) for k in ("one", "zero")}
        open_mv = o.open_v * 1e3
        per.append({"pattern_open_mv": open_mv,
                    "pattern_open_at_model_tau_mv": o.at_model_v * 1e3,
                    "pattern_open_ui": o.width_ui,
                    "pattern_open_ui_clipped": o.clipped,
                    "pattern_best_tau_ui": (o.tau_best - o.tau_model) / ui,
                    "model_tau_ps": o.tau_model * 1e12,
                    "model_worst_mv": e.height * 1e3, "model_worst_ui": e.width_ui,
                    "model_pattern_open_mv": (case.one.level_v - case.zero.level_v) * 1e3,
                    "model_stream_open_mv": (ys["one"] - ys["zero"]) * 1e3,
                    "pattern_not_refuted": int(open_mv >= e.height * 1e3)})
    out = {"pattern_cases": len(per)}
    if len(per) == 1:
        out.update(per[0])
        return out
    for k, f in enumerate(per):
        out.update({f"{n}_c{k}": v for n, v in f.items()})
    worst = min(range(len(per)), key=lambda k: (per[k]["pattern_open_mv"]
                                                - per[k]["model_worst_mv"], k))
    out.update(per[worst])
    out["pattern_worst_case"] = worst
    out["pattern_not_refuted"] = int(all(f["pattern_not_refuted"] for f in per))
    return out


def run_patterns(path, env, header, netlist, st, codes, lm, numerics, fallback, use, reuse=False):
    """The --patterns mode (the module's text): each pattern of the file's cases in a run of its
    own (vepod/patterns.py streams), in a folder of the run's (deck_name), from its held initial
    bit (hold_serialiser), the neighbours held high; each run's operating point probed (probe_op)
    and its transient run (simulate, with the fallback); then the figures (measure_patterns,
    pattern_cost, pattern_figures). reuse: measure the run folders' lane.dat again (no
    simulation, no cost figure). use(num) puts numerics into st. Returns the figures."""
    ui = st["timing"]["ui_ps"] * 1e-12
    cases = pattern_cases(path, env.corner, codes)
    decks = PT.streams(cases)
    names = [deck_name(s, len(cases)) for s in decks]
    nb_delay_s = lm.link.neighbour_delay_s
    print(f"neighbour_delay_ps = {nb_delay_s * 1e12:.2f}", flush=True)
    sizes = ", ".join(f"{n} {s.bits.size} bits" for n, s in zip(names, decks))
    print(f"lane: DQ sends the {len(cases)} case(s) of {path}, each pattern in a run of its own "
          f"from its held initial bit ({sizes}), the neighbours held high; no bit errors are "
          "counted in this mode", file=sys.stderr, flush=True)
    folders, cost = [], []
    vecs = None
    for s, name in zip(decks, names):
        run = env.run / name
        run.mkdir(parents=True, exist_ok=True)
        folders.append(run)
        t_stop = deck_stop(st, s)
        bytes_in = bits_to_bytes(s.bits)

        def write(num, run=run, bytes_in=bytes_in, t_stop=t_stop, initial=s.initial):
            use(num)
            v = write_deck(run, header, netlist, st, bytes_in, set(), t_stop, env.vdd, QUIET,
                           nb_delay_s)
            hold_serialiser(run, initial)
            return v
        vecs = write(numerics)
        if reuse:
            continue
        if env.hand:
            shutil.copyfile(env.run / ".spiceinit", run / ".spiceinit")
        print(f"lane: the {name} pattern's run ({s.bits.size} bits, held bit {s.initial}) in "
              f"{run}", file=sys.stderr, flush=True)
        cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)

        def write_shunt(shunt, write=write):
            st["rshunt_ohm"] = shunt
            write(numerics)
        shunt, probes = probe_op(run, env.hand, st["run"]["op_shunts_ohm"], write_shunt)
        probe_log = run / f"lane_op_{probes}.log"
        ic_check(probe_log.read_text(errors="replace"), probe_log)
        log, used, fell_back = simulate(run, env.hand, t_stop, write, numerics, fallback)
        ic_check(log, run / "lane.log")
        cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cost.append({"cpu_s": (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime),
                     "max_step_ps": used["max_step_ps"], "fell_back": fell_back,
                     "rshunt_ohm": shunt, "op_probes": probes, "stats": tran_stats(log)})
    figs, openings = measure_patterns(st, vecs, decks, folders)
    if not reuse:
        figs.update(pattern_cost(names, decks, cost))
    figs.update(pattern_figures(openings, lm, codes, cases, decks))
    return figs


def slicer_thresholds(fg, codes):
    """(aperture [s], threshold of the even slicer [V], of the odd one [V]) from block figures:
    slicer_aperture_s, and slicer_trip_v at each slicer's trim (its trip point at its input, the
    CTLE's differential output, at the CTLE's output common mode)."""
    from vepod.model import receiver as rcv
    return (fg.slicer_aperture_s, rcv.trip(fg, codes["trim_e"]), rcv.trip(fg, codes["trim_o"]))


def lane_margins(t, vd, rise_e, rise_o, t_cmp0, compared, slicers):
    """Each slicer's sampling margin (the module's text; vepod/measure/margin.py) from the lane's
    waveforms: vd = v(xdram.xrx.op) - v(xdram.xrx.on), each slicer sampling at its clock pin's rising 50 %
    crossings (rise_e of clk_e, rise_o of clk_o) plus the aperture, the edge at t_cmp0 (the
    first compared decision's) taking the first compared bit; the threshold of each at its trim.
    Returns the printed figures (mV): margin_{e,o}_{one,zero}_mv, centre_err_{e,o}_mv and
    slicer_thr_{e,o}_mv."""
    aperture, thr_e, thr_o = slicers
    m = M.slicer_margins(t, vd, rise_e, rise_o, aperture, t_cmp0, compared, thr_e, thr_o)
    return {**M.margin_figures(m), "slicer_thr_e_mv": thr_e * 1e3, "slicer_thr_o_mv": thr_o * 1e3}


def lane_model(fg, rn):
    """The model's lane (vepod.model.lane.LaneModel) of block figures fg on the run's sizes rn
    (lane.toml [run] with any count given by hand)."""
    import dataclasses
    from vepod.model.lane import LaneModel
    from vepod.model.settings import LaneSettings
    ls = dataclasses.replace(LaneSettings.from_files(), preamble_bits=rn["preamble_bits"],
                             compared_bits=rn["compared_bits"], tail_bits=rn["tail_bits"])
    return LaneModel(fg, ls)


def worst_neighbours(lm, codes, sent):
    """The neighbours' pattern that the model finds worst for this run's sent stream and codes
    (LaneModel.worst_neighbours: the one that sets its bounce budget's timing term)."""
    from vepod.model.settings import Codes
    name = lm.worst_neighbours(Codes(**codes), bits=sent)
    if name not in NEIGHBOUR_PATTERNS:
        fail(f"the model's worst neighbours' pattern {name!r} is not one of {NEIGHBOUR_PATTERNS}")
    return name


def choose_neighbours(given, lm, codes, sent):
    """(pattern, why): the neighbours' pattern of a run: `given` by hand when not None, else the
    model's worst for this stream (worst_neighbours) when the run has a model lm (block figures:
    always inside signoff), else phases."""
    if given is not None:
        if given not in NEIGHBOUR_PATTERNS:
            fail(f"--neighbours must be one of {', '.join(NEIGHBOUR_PATTERNS)}, got {given!r}")
        return given, "given by hand"
    if lm is not None:
        return worst_neighbours(lm, codes, sent), "the model's worst for this stream"
    return "phases", "no block figures: their own PRBS7 phases"


def model_figures(fg, codes, sent, rn, lane_figs, neighbours="phases", lm=None):
    """The model against the transistors at the same codes over the same bits, its neighbours
    sending the lane's pattern `neighbours` (the module's text): the model's same-bits eye, its
    phase, the two eye errors, its bounce, and each slicer's sampling margin and centre error in
    the model (model_margin_*, model_centre_err_*). rn: the run's sizes (lane.toml [run] with any count given by hand), which
    the model's run takes too; lane_figs: the lane's; lm: a lane_model of fg and rn to reuse."""
    from vepod.model.settings import Codes
    if neighbours not in NEIGHBOUR_PATTERNS:
        fail(f"the model's neighbours' pattern must be one of {NEIGHBOUR_PATTERNS}, "
             f"got {neighbours!r}")
    lm = lane_model(fg, rn) if lm is None else lm
    c = Codes(**codes)
    sb = lm.eye_same_bits(c, bits=sent, neighbours=neighbours)
    out = {"model_ctle_eye_mv": sb.height_v * 1e3, "model_ctle_eye_ui": sb.width_ui,
           "model_ctle_eye_phase_ui": sb.fold.phase_ui}
    out["eye_height_err_pct"] = 100 * abs(out["model_ctle_eye_mv"] - lane_figs["ctle_eye_mv"]) \
        / lane_figs["ctle_eye_mv"]
    out["eye_width_err_pct"] = 100 * abs(sb.width_ui - lane_figs["ctle_eye_ui"]) \
        / lane_figs["ctle_eye_ui"]
    for k, v in lm.bounce(c, bits=sent, neighbours=neighbours).items():
        out[f"model_{k}"] = v
    out.update(M.margin_figures(lm.margins_same_bits(c, bits=sent, neighbours=neighbours),
                                prefix="model_"))
    return out


def load_figures(path, corner):
    """Block figures from a blocks run's figures.json (by hand, with --codes): a missing,
    unreadable or garbled file fails, and so does one of another corner."""
    from vepod.model.figures import BlockFigures
    p = pathlib.Path(path)
    try:
        fg = BlockFigures.from_json(p)
    except (OSError, ValueError) as exc:
        fail(f"--figures: {exc}")
    if fg.corner != corner:
        fail(f"--figures: {p} holds corner {fg.corner}, this run is {corner}")
    return fg


def check_figures_env(fg, env, path):
    """The figures' corner conditions against the run's: vdd, temperature, rscale, cscale."""
    got = {"vdd": fg.vdd, "temp": fg.temp, "rscale": fg.rscale, "cscale": fg.cscale}
    want = {"vdd": env.vdd, "temp": env.temp, "rscale": env.params.get("rscale"),
            "cscale": env.params.get("cscale")}
    bad = [f"{k} {got[k]!r} against {want[k]!r}" for k in got
           if want[k] is None or abs(got[k] - want[k]) > 1e-9]
    if bad:
        fail(f"--figures: {path} is not this run's corner {env.corner}: " + ", ".join(bad))


def plot_eye(png, data, corner, what):
    """The CTLE-output eye over the compared bits, two UI wide, centred on the best phase."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tu, vu, e, ui, t_ref = data
    dt = tu[1] - tu[0]
    n = int(round(ui / dt))
    centre = t_ref + (e.lag + e.phase) * ui
    first = int(np.ceil((centre - ui - tu[0]) / dt))
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=110)
    x = (tu[first:first + 2 * n] - tu[first]) / ui - 1.0
    for k in range(first, len(vu) - 2 * n, n):
        ax.plot(x, vu[k:k + 2 * n] * 1e3, color="tab:blue", lw=0.4, alpha=0.35)
    ax.set_xlabel("time from the best phase (UI)")
    ax.set_ylabel("outp - outn (mV)")
    ax.set_title(f"CTLE output eye, {what}, {corner}: "
                 f"{e.height * 1e3:.0f} mV, {e.width_ui:.2f} UI", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    pathlib.Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)


def parse_codes(text):
    """--codes u,w,boost,vref,trim_e,trim_o,strobe (by hand only) as the codes dict."""
    try:
        vals = [int(x) for x in text.split(",")]
    except ValueError:
        fail(f"--codes wants seven integers, got {text!r}")
    if len(vals) != 7:
        fail(f"--codes wants seven integers (u,w,boost,vref,trim_e,trim_o,strobe), got {text!r}")
    return dict(zip(("u", "w", "boost", "vref", "trim_e", "trim_o", "strobe"), vals))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--behavioural", default="",
                    help="comma-separated blocks replaced by benches/behavioural/ (by hand only; "
                         "needs --codes)")
    ap.add_argument("--plot", default=None, help="write the CTLE-output eye to this PNG")
    ap.add_argument("--run", default=None, help="run folder (by hand)")
    ap.add_argument("--codes", default=None,
                    help="u,w,boost,vref,trim_e,trim_o,strobe: skip the blocks and the logic and "
                         "run the lane at these codes (by hand only)")
    ap.add_argument("--figures", default=None,
                    help="block figures (a blocks run's figures.json, e.g. "
                         "tests/cases/model/figures_tt.json at tt) for the model and the "
                         "slicers' thresholds of a run at --codes (by hand only, with --codes; "
                         "refused with --behavioural or --lead-bytes-dropped; give figures made "
                         "at the run's wire load with --cwire)")
    ap.add_argument("--compared", type=int, default=None,
                    help="bits compared (by hand only; signoff runs lane.toml's count)")
    ap.add_argument("--tail-bits", type=int, default=None,
                    help="bits simulated past the last compared one (by hand only; signoff runs "
                         "lane.toml's)")
    ap.add_argument("--lead-bytes-dropped", type=int, default=None,
                    help="the RTL's first bytes (reset zeros) not simulated (by hand only; needs "
                         "--codes; signoff runs lane.toml's)")
    ap.add_argument("--options", default="",
                    help="extra .options line for the deck (by hand only)")
    ap.add_argument("--max-step-ps", type=float, default=None,
                    help="the transient's largest internal step (by hand only; signoff runs "
                         "lane.toml's)")
    ap.add_argument("--method", default=None, choices=("gear", "trap"),
                    help="the transient's integration method (by hand only; signoff runs "
                         "lane.toml's)")
    ap.add_argument("--cwire", type=float, default=None,
                    help="the wire load a local net, F (by hand only, e.g. the wire-load report's "
                         "0.30 fF; the corner's is 0.15 fF)")
    ap.add_argument("--neighbours", default=None,
                    help="the neighbours' pattern: " + ", ".join(NEIGHBOUR_PATTERNS) + " (by hand "
                         "only; default: the model's worst with --figures, else phases)")
    ap.add_argument("--patterns", default=None,
                    help="a worst-case pattern file (vepod/patterns.py) that DQ sends instead of "
                         "the RTL's PRBS7, the neighbours held high (by hand only; needs --codes "
                         "and --figures; no bit errors are counted)")
    ap.add_argument("--reuse", action="store_true",
                    help="measure the run folder's existing waveforms again (by hand only; "
                         "needs --codes)")
    a = ap.parse_args(argv)
    st = tomllib.loads(SETTINGS.read_text())
    behavioural = {b for b in a.behavioural.split(",") if b}
    clocks = tomllib.loads((ROOT / "benches" / "lane" / "clocks.toml").read_text())
    st["clock"] = clocks["behavioural" if "ser8" in behavioural else "transistor"]
    for b in behavioural:
        if not (BEHAVIOURAL / f"{b}.sp").is_file():
            fail(f"no behavioural block {b}")
    in_signoff = "SIGNOFF_HEADER" in os.environ
    if in_signoff and (behavioural or a.codes or a.reuse or a.compared is not None or a.options
                       or a.max_step_ps is not None or a.method is not None
                       or a.tail_bits is not None or a.lead_bytes_dropped is not None
                       or a.cwire is not None or a.figures is not None
                       or a.neighbours is not None or a.patterns is not None):
        fail("--behavioural, --codes, --figures, --reuse, --compared, --tail-bits, "
             "--lead-bytes-dropped, --options, --max-step-ps, --method, --cwire, --neighbours "
             "and --patterns are for runs by hand; signoff runs the transistor lane on the codes "
             "that this run's logic finds, its neighbours in the pattern that the model finds "
             "worst")
    if a.neighbours is not None and a.neighbours not in NEIGHBOUR_PATTERNS:
        fail(f"--neighbours must be one of {', '.join(NEIGHBOUR_PATTERNS)}, got {a.neighbours!r}")
    if a.patterns is not None:
        if not a.codes or a.figures is None:
            fail("--patterns needs --codes and --figures (the cases' codes and the model's "
                 "worst case that the patterns are set beside)")
        if behavioural or a.lead_bytes_dropped or a.neighbours is not None \
                or a.compared is not None or a.tail_bits is not None or a.plot:
            fail("--patterns sends each of the file's patterns in a run of its own with the "
                 "neighbours held high and counts no bit errors: --behavioural, "
                 "--lead-bytes-dropped, --neighbours, --compared, --tail-bits and --plot do not "
                 "apply")
    if (behavioural or a.reuse or a.lead_bytes_dropped or a.figures is not None) and not a.codes:
        # (with the RTL's lead dropped the neighbours start later in their streams, which the
        # model's same-bits eye does not: no model comparison, so only with --codes)
        fail("--behavioural, --reuse, --lead-bytes-dropped and --figures need --codes "
             "(without --codes the blocks bench makes this run's figures)")
    # A run at --codes compares with the model of the block figures given: the transistor lane
    # with the RTL's whole lead only (a lane with behavioural blocks, or with its neighbours
    # started later in their streams, is not the model's lane)
    if a.codes and (behavioural or a.lead_bytes_dropped) and a.figures is not None:
        fail("--figures: the model is the transistor lane's with the RTL's whole lead; "
             "a run with --behavioural or --lead-bytes-dropped has no model comparison")
    corner = a.corner or "tt"
    fg = load_figures(a.figures, corner) if a.figures is not None else None
    tag = "-beh" if behavioural else ""
    run = pathlib.Path(a.run) if a.run else ROOT / "build" / "runs" / f"lane-{corner}{tag}"
    env = Env.from_environment(run, corner,
                               hand_params={"cwire": a.cwire} if a.cwire is not None else None)
    env.run.mkdir(parents=True, exist_ok=True)
    header, netlist = env.header, env.netlist
    if behavioural:
        header, netlist = hand_setup(env.run, corner, behavioural)
    corner, vdd = env.corner, env.vdd
    if fg is not None:
        check_figures_env(fg, env, a.figures)
        print(f"lane: the model and the slicers' thresholds from {a.figures} (corner "
              f"{fg.corner})", file=sys.stderr, flush=True)
    elif a.codes:
        print("lane: no block figures (no --figures): this run prints no model figure, no "
              "agreement figure and no slicer margin", file=sys.stderr, flush=True)

    # The codes: by this run's logic on this run's model of this corner's blocks (benches/blocks),
    # or by hand (--codes, with the block figures of --figures)
    if a.codes:
        codes = parse_codes(a.codes)
    else:
        import blocks  # benches/blocks/blocks.py: each block alone, the model, the logic's loops
        fg, _loops, codes = blocks.run_blocks(env, lambda k, v: blocks.printer(f"blocks_{k}", v),
                                              budget=False)
    st["codes"] = {"zq_pu": codes["u"], "zq_pd": codes["w"], "boost": codes["boost"],
                   "vref": codes["vref"], "trim_even": codes["trim_e"],
                   "trim_odd": codes["trim_o"], "strobe": codes["strobe"]}
    for k, v in codes.items():
        print(f"code_{k} = {v}", flush=True)
    print(f"codes_from_logic = {0 if a.codes else 1}", flush=True)

    if a.compared is not None:
        st["run"]["compared_bits"] = a.compared
    if a.tail_bits is not None:
        st["run"]["tail_bits"] = a.tail_bits
    if a.lead_bytes_dropped is not None:
        st["run"]["lead_bytes_dropped"] = a.lead_bytes_dropped
    # The transient's numerics (lane.toml [run]): integration method, largest internal step,
    # .options (lane.toml's, then any given by hand) and the sources' form
    numerics = {"method": st["run"]["method"], "max_step_ps": st["run"]["max_step_ps"],
                "options": " ".join(o for o in (st["run"].get("options", ""), a.options) if o),
                "source_breakpoints": st["run"]["source_breakpoints"]}
    if a.max_step_ps is not None:
        numerics["max_step_ps"] = a.max_step_ps
    if a.method is not None:
        numerics["method"] = a.method
    fallback = {"method": st["fallback"]["method"], "max_step_ps": st["fallback"]["max_step_ps"],
                "options": " ".join(o for o in (st["fallback"].get("options", ""), a.options) if o),
                "source_breakpoints": st["fallback"]["source_breakpoints"]}

    def use(num):
        st["method"], st["options"] = num["method"], num["options"]
        st["source_breakpoints"] = num["source_breakpoints"]
        st["run"]["max_step_ps"] = num["max_step_ps"]
    use(numerics)
    rn, tm = st["run"], st["timing"]
    ui = tm["ui_ps"] * 1e-12
    lm = None if fg is None else lane_model(fg, rn)
    if a.patterns is not None:
        # each of the file's patterns in a run of its own, from its held initial bit
        # (vepod/patterns.py, run_patterns); the neighbours are held high
        figs = run_patterns(a.patterns, env, header, netlist, st, codes, lm, numerics, fallback,
                            use, a.reuse)
        for k, v in figs.items():
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}", flush=True)
        return 0
    # Size the run by count: the reset zeros, the preamble, the compared bits and a tail that
    # covers the lane's latency and the eye's search window.
    n_after = rn["preamble_bits"] + rn["compared_bits"] + rn["tail_bits"]
    bytes_in = drop_lead(rtl_bytes(env.run, int(np.ceil((n_after + 64) / 16)),
                                   rn["lead_cycles"]), rn["lead_bytes_dropped"])
    sent = bytes_to_bits(bytes_in)
    n_sim = prbs_start(sent) + n_after
    neighbours, why = choose_neighbours(a.neighbours, lm, codes, sent)
    print(f"neighbour_pattern = {NEIGHBOUR_PATTERNS.index(neighbours)}", flush=True)
    print(f"lane: neighbours' pattern {neighbours} ({why})", file=sys.stderr, flush=True)
    t_stop = st["clock"]["data_change_s"] + n_sim * ui
    # the neighbours' launch: DQ's transmit latency at this corner (the block figures'), or
    # lane.toml's for a run by hand without them
    if lm is not None:
        nb_delay_s, nb_why = lm.link.neighbour_delay_s, "this corner's tx figures"
    else:
        nb_delay_s, nb_why = tm["neighbour_delay_ps"] * 1e-12, "lane.toml, no block figures"
    print(f"neighbour_delay_ps = {nb_delay_s * 1e12:.2f}", flush=True)
    print(f"lane: the neighbours launched {nb_delay_s * 1e12:.1f} ps after DQ's grid ({nb_why})",
          file=sys.stderr, flush=True)

    def write(num):
        use(num)
        return write_deck(env.run, header, netlist, st, bytes_in, behavioural, t_stop, vdd,
                          neighbours, nb_delay_s)
    vecs = write(numerics)
    if not a.reuse:
        cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)

        def write_shunt(shunt):
            st["rshunt_ohm"] = shunt
            write(numerics)
        shunt, probes = probe_op(env.run, env.hand, rn["op_shunts_ohm"], write_shunt)
        log, used, fell_back = simulate(env.run, env.hand, t_stop, write, numerics, fallback)
        cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
        stats = tran_stats(log)
    slicers = None if fg is None else slicer_thresholds(fg, codes)
    figs, eyedata = measure(env.run, st, sent, t_stop, vecs, slicers, neighbours)
    if not a.reuse:
        # the step that gave these figures (a reused folder's is not known here: not printed)
        figs["lane_max_step_ps"] = used["max_step_ps"]
        figs["lane_step_fell_back"] = fell_back
        # the shunt the run used and how many operating-point probes found it (probe_op)
        figs["lane_rshunt_ohm"] = shunt
        figs["lane_op_probes"] = probes
        # the deck's cost: ngspice's CPU seconds (both runs' after a fallback) for each bit
        # simulated (reset zeros included) and for each bit compared; the transient's Newton
        # iterations and accepted and rejected time points (of the run that gave the figures)
        figs["lane_cpu_s"] = round(cpu, 1)
        figs["lane_bits_simulated"] = n_sim
        figs["lane_cpu_s_per_bit"] = cpu / n_sim
        if "bits_compared" in figs:
            figs["lane_cpu_s_per_compared_bit"] = cpu / figs["bits_compared"]
        figs["lane_tran_iterations"] = stats["iterations"]
        figs["lane_tran_points"] = stats["points"]
        figs["lane_tran_rejected"] = stats["rejected"]

    # The model against the transistors: its same-bits eye (the same sent stream, the same
    # compared bits, folded by the same measurement) at the same codes, its bounce, and its
    # slicers' sampling margins
    if fg is not None:
        figs.update(model_figures(fg, codes, sent, st["run"], figs, neighbours, lm))
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}", flush=True)
    if a.plot:
        what = f"{len(behavioural)} behavioural blocks" if behavioural else "transistor lane"
        plot_eye(a.plot, eyedata, corner, what)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, BenchError, ValueError, OSError, RuntimeError,
            subprocess.CalledProcessError) as exc:
        print(f"lane: {exc}", file=sys.stderr)
        sys.exit(1)
