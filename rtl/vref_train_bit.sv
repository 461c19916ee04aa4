// vref_train_bit: one bit's step of the byte's training: the next state of what a bit keeps
// (vref_train_pkg's bit_state_t: its codes, its slicers' trackers and bisections, its windows, its
// status) when the engine asks something of it (ev_i). Combinational: the states are registers
// of the engine's bank (vref_train), and this one copy serves the eight bits in turn, one a word
// clock, in each of the engine's passes.
//
// Codes (bit_state_t, to the analog through vref_train):
//   vref     7-bit vref DAC code, 0..127, vref = VDDQ (70 + code) / 200 (reset 70, 70 % of VDDQ);
//            the search uses codes 0..125, DDR5's VrefDQ range (35 % to 97.5 % of VDDQ)
//   trim_*   each slicer's trim, 7-bit two's complement, -64..+63 (reset 0), the code t6:t0 that
//            the slicer takes as is (circuits/rx/slicer.sp: t6 the sign, weight -64; the trip
//            point rises with the code, about (2 s + 1) x 1.0 mV at tt, +-120 mV over the range,
//            +-100 mV at ss, +-150 mV at ff, linear)
//   strobe   5-bit strobe delay code, 0..31 (reset 16)
// While the bit takes part in a sweep (run), the code that the sweep moves is the engine's
// position, not this register (vref_train's header).
//
// The search, step by step (the engine's header gives the trials and their timing). A slicer is
// error-free while its threshold, trip(trim) + its offset at its input, lies inside the eye that
// it sees at its input at that vref. With the trim reaching past the eye's edges, the search
// measures both edges of each slicer with its own trim at one vref code, at the slicer's own
// input, where the slicer's offset after training is defined (the trip point less the centre of
// the eye the slicer sees), and uses only edges verified inside the trims' range.
// 0. Lock: trims 0; twelve tries: vref 70 with strobes 16, 24, 8, 0 (tries 0..3), vref 30 with
//    the same four (4..7), vref 110 with the same four (8..11). The engine resynchronises the
//    checkers of the bits that have not locked, and a bit locks when its checker does within
//    lock_wait word clocks (locked_i, as the engine took it when the wait ended). A bit not
//    locked when a try times out takes the next try's codes (EvRetry); when the lock ends
//    (EvCentre), a bit still not locked fails with "no lock". vref 30 and 110 lie 140 mV (at
//    0.7 V) below and above the reset code, so a receive path offset by about 150 mV, referred to
//    the pad, locks. Its checker then runs free for the rest of the training.
// 0b. Strobe centring (PhCentre), at the vref that locked: even strobe codes 0, 2, ..., 30; a code
//    passes when both slicers are error-free; the strobe for steps 1 to 4 is the middle of the
//    longest run (the strobe that locked when no code passed).
// 1. Coarse vref search (PhVref): trims 0, vref codes 0, 4, 8, ..., 124 (the engine's index
//    0..31); for each slicer the longest run of error-free codes, [lo_s, hi_s]. V* = (lo_e + hi_e
//    + lo_o + hi_o) / 4 and H = ((hi_e - lo_e) + (hi_o - lo_o)) / 4 (both whole codes, since each
//    code is 4 x its index), H limited so that V* - H >= 0 and V* + H <= 124. H is a window
//    readback only (WIN_STROBE). Both probes start at V*: vup = vdn = V*.
// 2. Upper probe (PhTrimUp): vref = vup; both trims swept upward from -64 to +63 together, in
//    steps of 2 codes (TrimStep; the last step, 62 to 63, is 1), each slicer on its own errors;
//    for each slicer its longest error-free run [start, end]. A slicer with none fails the bit
//    ("no error-free trim code at the upper probe": its probe could only move inward, toward
//    V*, and it starts at V* and moves outward only). Each slicer's upper edge is verified by
//    bisection with long trials (edge_bisect) between out, the sweep's next code after the
//    run's end (+64, one beyond the range, when the run reached +63), and in, 16 codes below
//    out (EdgeSpan), not below the run's start; then stepwise inward if in itself fails. A
//    verified edge at +63 (that code passed a long trial) is not the eye's edge: vup moves up
//    (2 codes a move for the first 4 moves, ProbeStep and MovesNear, then 4, ProbeStepFar; to
//    126 at most, 127 when vup is odd, so that the probes' sum stays even: the DAC's top codes,
//    98 % and 98.5 % of VDDQ, serve the probe, never a trained code) and the sweep and the
//    verification are repeated for the bit. The decision to move is taken on the verified edge,
//    not on the sweep's: a short trial can pass beyond the true edge, so a run that reaches +63
//    in the sweep may still end inside the range. A move that cannot be made (the probe at its
//    limit, or MovesMax moves made) fails the bit ("an upper edge beyond the reach of vref and
//    trims").
//    Each upward sweep also holds both lower edges, its runs' starts. The first sweep's, at V*
//    (where vdn is), are kept as the lower probe's; a later sweep's, at a moved vup, replace
//    them, with vdn = that vup, when both lie above -64 in that sweep and in every sweep of the
//    bit before it (fol). So a bit whose upper edges alone lay beyond the range at V* has both
//    edges of each slicer measured at one vref code, the upper probe's last, and trains there;
//    the lower probe follows the upper one only that way, and then never moves down (its edges
//    lie above -64). Once a sweep's run has reached -64, the lower probe cannot follow (the eye
//    sits lower at every code further up), and the bit's later sweeps need only its upper
//    edges: a repeated upward sweep runs from -64 while some bit whose probe moved may still
//    have its lower probe follow (one position serves every bit), and from trim 0, the middle,
//    otherwise (33 trials, not 65; the run at the code before reached +63, and a move shifts the
//    eye at the slicer by a few trim codes, so the sweep from the middle still meets the edge).
//    At most 12 moves (MovesMax): four of 2 codes, then eight of 4, 40 codes in all, 140 mV at
//    the pad (3.5 mV a code), about 86 mV at the slicer through the CTLE's gain (0.61 at tt).
//    The reach: the mismatch bench's samples (20 a corner, tt, ss and ff, their saved models
//    trained again on this logic; docs/notes/logic-trim7-search.md) needed up to 26 codes (seed
//    2 at ss, its upper probe; at tt 23 up and 22 down). That sample's CTLE has a high gain (0.71
//    at tt against 0.61) and a low output common mode (0.518 V against 0.570 V at tt, where the
//    trim reaches +-108 mV, not +-121), and its slicers' offsets lie 62 mV apart at their input:
//    its eye at the slicer is 161 trim codes tall, wider than the trims' 128, so no vref code
//    holds its four edges, and each probe must go where its own edges come within the range.
//    Eight moves of 2 (16 codes) failed it and seed 20 at tt and ss. 40 codes hold 1.5 times
//    the farthest need seen. The step: a move costs a sweep and a verification (about 440 word
//    clocks from the middle, 700 from -64); more than half the probes that move need 8 codes or
//    less (27 of the samples' 46), and take the first code of 2 that holds their edges; beyond 8
//    codes a step of 4 halves the count of moves (26 codes: 9 moves, not 13) and lands at most 2
//    codes beyond that code (the trained vref, the probes' midpoint, a code at most; where the
//    probes end apart, a trim up to about 0.6 codes further from the eye's centre, step 4's
//    text; where one code holds the edges, nothing). A probe that jumps by its measured need was
//    not built: an edge beyond the range is not measured (the range's end passed; how far
//    beyond it the edge lies is not known), and the rate at which an edge moves with vref
//    differs between the upper and the lower edges and between corners (the CTLE's
//    compression: on seed 2's model at tt, between vref 52 and 100, 0.95 trim codes a vref code
//    for the upper edges, 1.6 for the lower), so a jump from the other edges could pass the code
//    that holds the edges, which a step of 2 or 4 cannot by more than the step.
//    The span: a short sweep trial (4 words, 32 of PRBS7's 127 phases at a slicer) can miss the
//    worst patterns and pass beyond the true edge; on the loop model of the block figures of the
//    7-bit trim such a trial passed at most 8.1 codes (15.5 mV) beyond the true edge at tt, 6.0
//    at ff, and at ss 10.3 above and 20.8 (34 mV) below (vref 66 to 78, strobe 14 to 20, every
//    trial phase; docs/notes/logic-trim7-search.md). With out - in = 16 the bisection takes four
//    halvings (and one more trial when none of them passed), as the former span of 8 at
//    single-code sweeps did (out - in 9), and, with the sweep's step of 2, holds a miss of up to
//    14 codes (tt, ff, ss's upper edges); a larger miss costs a long trial a code of the
//    stepwise walk (ss's lower edges: up to 7).
// 3. Lower probe (PhTrimDn): vref = vdn. The step begins with no sweep: the lower edges that
//    step 2 kept are verified as in step 2, mirrored (out, the run's start less 2, or -65 when
//    it was -64; in, 16 above out, not above the verified upper edge). A verified edge at -64
//    moves vdn down (2 codes a move for the first 4 moves, then 4; to 0 at least, 1 when odd;
//    at most 12 moves; a move that cannot be made fails the bit: "a lower edge beyond it") and
//    the bit sweeps both trims from 0 (the middle) downward to -64 in steps of 2, the longest
//    run's lower end then verified the same way, and so on. The sweep starts at the middle: a
//    move shifts the eye at the slicer by a few trim codes, and the run at the code before
//    reached -64 from above the middle, so the middle lies inside it; the sweep then takes 33
//    trials, not 65. A slicer with no error-free trim fails the bit ("no error-free trim code at
//    the lower probe").
// 3b. The upper probe follows a moved lower probe (PhTrimFol, no sweep): a bit whose upper probe
//    never moved (its upper edges lay inside the range at V*) and whose lower probe moved
//    verifies its upper edges again at vdn, each by bisection with long trials between in, the
//    upper edge verified at V* (at a lower vref the eye sits higher at the slicer, so that code
//    passes there too), and out +64, one beyond the range (the limit: the lower edge verified
//    at vdn). When both lie below +63, vup = vdn and t_up are those edges: both edges of each
//    slicer are met at one vref code, the lower probe's last, as when the lower probe follows
//    the upper one. An edge verified at +63 (no code holds the four edges: above vdn a lower
//    edge lies beyond -64, at vdn an upper one beyond +63), or lost (a long trial failed at
//    every code down to the lower edge, which a lane's noise could make happen), leaves the upper
//    probe at V* with its edges there. The bits that do not follow wait. The step costs about 5
//    long trials (150 word clocks) once, where sweeps that held the upper edges at each of the
//    lower probe's moves would cost 32 more trials (260 word clocks) a move.
//    So a bit's edges are met at one vref code whenever one code of the probes' path holds all
//    four (the edges move monotonically with vref), but for two cases: the lower probe follows
//    the upper one on the sweep's lower ends, so a lower edge within a short trial's miss of -64
//    leaves the probes apart; and a move of 4 steps over one code, which may be the one.
// 4. vref = (vup + vdn) / 2, and each trim the midpoint of its two edges taken through the trim's
//    nominal trip curve (trim_mid, generated by scripts/gen_trim_mid.py from the tt block
//    figures' trip table): 32 t* = 16 (t_up_s + t_dn_s) + D(t_up_s) + D(t_dn_s), D the curve's
//    departure from its line near mid-range in 1/16 codes, rounded to the nearest code, halves
//    away from 0. With no move, or a probe that the other one followed, both edges are met at one
//    vref code and the trim is the midpoint of the eye at the slicer's input there. A bit whose
//    probes moved apart (no code holds its four edges) has its upper edges met at vup and its
//    lower ones at vdn; (vup + vdn) / 2 + the slicer's threshold then lies at the eye's centre
//    in the pad's terms only as far as the CTLE is linear between the probes, as long as vref is
//    the probes' midpoint (the probes' sum stays even: both start at V*, and a probe takes the
//    other one's code or moves by 2 or 4). The stage compresses: the upper edges move more slowly
//    with vref than the lower ones, so such a trim lands above the eye's centre by about half
//    the difference of the two rates times half the probes' distance (seed 2 of the mismatch
//    bench at tt: (1.6 - 0.95) / 2 x 24 = 8 codes; probes 48 codes apart, its trims 8.4 and 9.8
//    codes above its model's centre). Only a trim wider than the eye would remove that.
//    Through the curve: the slicer's trip steps are smaller near code 0 than at the range's ends
//    at every corner (the blocks bench's tables of the 7-bit trim: 1.75 against 2.0 mV at tt,
//    1.25 to 1.75 against 1.69 at ss, 1.75 to 2.25 against 2.41 at ff), and a clean run's edges
//    lie near the ends, so the midpoint in codes of an eye centred off code 0 lies nearer 0 than
//    the code of the edges' midpoint in volts: by half a code for an eye centred 6 codes off 0
//    (the logic bench's offset case, bit 6's odd slicer, edges -49 and 61 at tt: code midpoint 6,
//    6.5 through the table and so trim 7, the loop model's centre 7.12 at the final strobe).
//    The code midpoint's halves away from 0, which this replaces, took up only the half codes of
//    it (docs/notes/logic-offset-trim-centre.md).
// 5. Strobe (PhStrobe): at these codes the strobe swept 0..31; a code passes when both slicers
//    are error-free; the longest run's upper end is verified with long trials (stepping down
//    while it fails), then its lower end (stepping up); strobe = round((lo + hi) / 2), halves
//    up, but for a tie: when the middle is a half code and its lower neighbour is sc, the strobe
//    of steps 1 to 4 at which the trims' edges were verified (kept at step 4), the strobe is sc.
//    Both neighbours lie half a code from the middle; sc keeps each trim at the centre of the
//    edges it was measured from, where the other would move the eye at the slicer under it (on
//    the loop model at tt, a strobe code moves a slicer's centre by 0.4 trim codes near the
//    window's middle: docs/notes/logic-offset-trim-centre.md). The bit has then trained.
// Early stop (stop_after_i = E > 0): a bit's sweep ends once every slicer it tracks has a run
// and has failed E codes since its longest run last grew (run_track's fail count); E = 0 sweeps
// every code. A step in which a slicer has no error-free code (none in the vref or strobe sweep,
// or none left when its verification reaches the run's other end) fails the bit with that step
// and slicer in the status; the bit's codes return to their reset values. The status flags a vref
// window cut by the search's range (lo at 0 or hi at 124), a limited H, a trim edge verified at
// the end of the trims' range at some code of a probe (so that probe moved), and a strobe window
// at 0 or 31. The engine's abort (the sequencer's training time-out) fails a bit still training
// with reason "stopped" (vref_train).
//
// Events (vref_train_pkg's tr_event_e), each acting on a bit that trains (result 1) only; a bit
// that does not train is left as it is, except by EvStart:
//   EvStart   the training starts: every field to its start value, result 1 (running)
//   EvRetry   a lock try timed out and another follows (try_i: the try that timed out)
//   EvCentre  the lock ends (locked_i as the wait ended); the centring sweep begins
//   EvTrial   a sweep's trial at pos_i (last_i: the sweep's last code) with the flags err_*_i
//   EvVtrial  a verification's long trial with the flags err_*_i: the trims' bisections take it
//             and give the next trims (and, once both edges are verified, an edge at the end of
//             the range moves the probe: redo), or the strobe window's ends step
//   EvCalc    every bit's sweep of step phase_i has ended: its calculation, or the start of its
//             edges' verification (the bisections' load and their first trims; in step 2 the
//             lower edges kept, and whether the lower probe may still follow)
//   EvNext    every bit's trim edges at the probe phase_i are verified, and the bits whose probe
//             moved (redo) sweep it again, while the others keep their edges and wait (hold) as
//             the engine repeats the step (phase_n_i = phase_i); else the next step's codes (on
//             leaving step 2, the lower edges kept go into the trackers, for step 3 to verify;
//             on leaving step 3 for step 3b, a bit whose upper probe may follow takes the
//             trackers of its verification, the others wait; on leaving step 3 or 3b for the
//             strobe, the calculation of step 4)
// run (in the state) says whether the bit takes part in the engine's step that follows.
//
// Status word (vref_train builds it from the state):
//   [1:0]   0 never run, 1 running, 2 trained, 3 failed
//   [7:4]   reason: 0 none, 4 no lock, 5 no error-free vref code, 6 no error-free trim code at
//           the upper probe, 7 at the lower probe, 8 no error-free strobe code, 9 stopped,
//           10 an upper edge beyond the reach of vref and trims, 11 a lower edge beyond it
//   [9:8]   failing slicers (bit 8 even, bit 9 odd; both set for the strobe step)
//   [10]    checker locked (live)
//   [15:12] the lock try that locked (0..11: vref 70, 30, 110 in [15:14] = 0, 1, 2, strobe 16,
//           24, 8, 0 in [13:12] = 0..3)
//   [22:16] cut by the range: vref window, H limited, t_up_e at +63, t_up_o at +63, t_dn_e at
//           -64, t_dn_o at -64 (verified at the end of the trims' range at some code of the
//           probe: that probe moved), strobe window
//   [26:24] the step (0 lock, 1 vref, 2 upper probe, 3 lower probe, 4 strobe, 5 strobe centring,
//           6 the upper edges at the lower probe, step 3b):
//           the engine's step as of the bit's last event (phase_n_i), the one it ended in once
//           it has ended
//   [31:27] sc, the strobe at which the trims' edges were verified (the centring's; set at
//           step 4; 0, the state's start value, before it)
// Windows: lo/hi of each slicer's vref window, V* and H; t_up, t_dn of each slicer (7-bit two's
// complement); the strobe window's lo and hi; the probes' codes and moves (the register map's
// WIN_VREF, WIN_TRIM, WIN_STROBE, WIN_PROBE).
//
// Logic depth (the step lies between the engine's read and write registers: one word clock, 1.25 ns
// at the slow corner). The bisections' next states, codes, done, lost and cut come from
// edge_bisect, each outcome's made in parallel and the trial's result selecting late, from the
// widths that the engine keeps with each state (vref_train_pkg's eb_widths, made when the state is
// written to the bank), so that between a long trial's result and the probe's move and the failed
// state's codes lie selects and equality compares, no difference of two codes; a verification's
// load (in, out and its first code) is made beside the updates (eb_first), each direction's and
// step 3b's in parallel, the first code from the run's edge and start directly. The widest
// calculation left is V* and H (a 4-input 7-bit sum, two compares and a 7-bit add). Before these
// forms the step's longest path ran from a bisection's state through its width compare, its next
// state, that state's width compare and edge compare, to the probe's move and the failed state's
// codes, and missed the word clock at the slow corner (docs/notes/logic-trim7-search.md, "Timing of
// the search's step"); every form gives the same next state for every input.
module vref_train_bit
  import vref_train_pkg::*;
(
  input  tr_event_e         ev_i,
  input  bit_state_t        st_i,
  input  tr_phase_e         phase_i,      // the engine's step of the event
  input  tr_phase_e         phase_n_i,    // the engine's step after it
  input  logic signed [6:0] pos_i,        // the trial's code (EvTrial)
  input  logic              last_i,       // pos_i is the sweep's last code
  input  logic [3:0]        try_i,        // the lock try (EvRetry: the one that timed out)
  input  logic [7:0]        stop_after_i,
  input  logic              locked_i,     // the bit's checker locked (EvRetry, EvCentre)
  input  logic              err_e_i,      // the trial's error flags (EvTrial, EvVtrial)
  input  logic              err_o_i,
  output bit_state_t        st_o
);

  // edge verification at a probe: between the sweep's next code after its edge (out) and a code
  // EdgeSpan inward of it (in): four halvings (the header says why)
  localparam logic signed [7:0] EdgeSpan = 8'sd16;
  // a probe's moves (vref codes; even, so that the probes' sum stays even): ProbeStep for the
  // first MovesNear moves, ProbeStepFar after them, at most MovesMax moves (8 + 8 x 4 = 40
  // codes; the header says why); the highest vref code of the coarse sweep, and the highest
  // that an upper probe may move to (126, 127 when odd: the DAC's 98 % and 98.5 % of VDDQ, above
  // DDR5's range; a trained code, the probes' midpoint, is at most 125)
  localparam logic [7:0] ProbeStep    = 8'd2;
  localparam logic [7:0] ProbeStepFar = 8'd4;
  localparam logic [3:0] MovesNear    = 4'd4;
  localparam logic [3:0] MovesMax     = 4'd12;
  localparam logic [6:0] VrefTop      = 7'd124;
  localparam logic [6:0] ProbeTop     = 7'd126;

  logic              alive, strobe_ph, trim_ph, up_ph, dn_ph, fol_ph, up_dir, pass_e, pass_o;
  logic              stop_e, stop_o, early_stop, trk_clear, trk_upd, eb_load, eb_upd, follow;
  trk_t              trk_e_d, trk_o_d, trk_dn_e, trk_dn_o, trk_up_e, trk_up_o;
  eb_t               eb_e_d, eb_o_d, bs_e_d, bs_o_d;
  logic signed [6:0] start_e, start_o, end_e, end_o;
  logic signed [7:0] range_end, lim_e, lim_o;
  logic signed [7:0] eb_in_e, eb_in_o, eb_out_e, eb_out_o;
  logic signed [7:0] eb_code_e, eb_code_o, eb_edge_e, eb_edge_o, ld_code_e, ld_code_o;
  logic signed [7:0] bs_code_e, bs_code_o;
  logic              eb_done_e, eb_done_o, eb_lost_e, eb_lost_o;
  logic [6:0]        vstar_c, h0_c, hmax_c, half_c;
  logic signed [6:0] tr_e, tr_o;
  logic signed [6:0] tdn_now_e, tdn_now_o, tup_now_e, tup_now_o, tup_c_e, tup_c_o;
  logic [6:0]        vup_c;
  logic [7:0]        vmid, up_step, dn_step, up_next, dn_next;
  logic [5:0]        ssum, csum;
  logic              s_tie;
  logic [3:0]        try_n;
  logic              repeat_step, none_e, none_o, low_in, cut_e, cut_o;
  logic [6:0]        up_lim, dn_lim;
  logic              up_ok, dn_ok;
  logic              unused_bits;

  // the strobe code of each lock try (its two low bits) and its vref code (its two high bits)
  function automatic logic [4:0] lock_strobe(input logic [1:0] t);
    unique case (t)
      2'd0:    lock_strobe = 5'd16;
      2'd1:    lock_strobe = 5'd24;
      2'd2:    lock_strobe = 5'd8;
      default: lock_strobe = 5'd0;
    endcase
  endfunction

  function automatic logic [6:0] lock_vref(input logic [1:0] t);
    unique case (t)
      2'd0:    lock_vref = VrefReset;
      2'd1:    lock_vref = 7'd30;
      default: lock_vref = 7'd110;
    endcase
  endfunction

  // a verification's in, out and first trial code, {in, out, probe(in, out)} (edge_bisect's
  // probe: the middle when in and out lie more than one code apart, else in), from the run's edge
  // (the tracker's best_end) and its start (the limit), in one direction: upward, out is the edge
  // plus the sweep's step (+1 from +62 or +63) and in EdgeSpan below out, not below the limit;
  // mirrored downward (-1 from -63 or -64). The first code is made from the edge and the limit
  // directly, beside in and out, not from them: EdgeSpan apart (in not clipped) it is out -+ 8;
  // clipped at the limit it is the probe of the limit and out, whose width is that of the edge
  // less the limit plus the step. The same values as the chain out, in, probe(in, out) in 8 bits
  // (every sum here fits: out lies within -66..+65)
  function automatic logic [23:0] eb_first(input logic signed [6:0] edge_c,
                                            input logic signed [6:0] lim_c, input logic up);
    logic signed [8:0] e9, l9, step, w;
    logic signed [7:0] in_c, out_c, code_c, mid;
    logic              end_c, clip;
    e9    = 9'(edge_c);
    l9    = 9'(lim_c);
    // the sweep's step after the edge: 2 codes, 1 from the range's last two codes
    end_c = up ? (edge_c >= 7'sd62) : (edge_c <= -7'sd63);
    step  = up ? (end_c ? 9'sd1 : 9'sd2) : (end_c ? -9'sd1 : -9'sd2);
    out_c = 8'(e9 + step);
    // out less the limit; in is clipped at the limit when it lies less than EdgeSpan from out
    w     = e9 - l9 + step;
    clip  = up ? (w < 9'(EdgeSpan)) : (w > -9'(EdgeSpan));
    mid   = 8'((l9 + e9 + step) >>> 1);
    if (clip) begin
      in_c   = 8'(lim_c);
      code_c = ((w > 9'sd1) || (w < -9'sd1)) ? mid : 8'(lim_c);
    end else begin
      in_c   = up ? 8'(e9 + step - 9'(EdgeSpan)) : 8'(e9 + step + 9'(EdgeSpan));
      code_c = up ? 8'(e9 + step - 9'sd8) : 8'(e9 + step + 9'sd8);
    end
    eb_first = {in_c, out_c, code_c};
  endfunction

  // step 3b's: in the upper edge verified at V*, out +64, one beyond the range
  function automatic logic [23:0] eb_first_fol(input logic signed [6:0] tup_c);
    eb_first_fol = {8'(tup_c), 8'sd64,
                    (tup_c != TrimMax) ? 8'((9'(tup_c) + 9'sd64) >>> 1) : 8'(tup_c)};
  endfunction

  assign alive     = (st_i.result == 2'd1);
  assign strobe_ph = (phase_i == PhStrobe) || (phase_i == PhCentre);
  assign up_ph     = (phase_i == PhTrimUp);
  assign dn_ph     = (phase_i == PhTrimDn);
  assign fol_ph    = (phase_i == PhTrimFol);
  assign trim_ph   = up_ph || dn_ph || fol_ph;
  // the edges verified upward (the upper edges): at the upper probe, and at the lower probe that
  // the upper one follows
  assign up_dir    = up_ph || fol_ph;
  assign start_e   = st_i.trk_e.best_start;
  assign start_o   = st_i.trk_o.best_start;
  assign end_e     = st_i.trk_e.best_end;
  assign end_o     = st_i.trk_o.best_end;

  // a trial's result, and whether the bit's sweep ends with it
  assign pass_e = strobe_ph ? (!err_e_i && !err_o_i) : !err_e_i;
  assign pass_o = !err_o_i;
  // a slicer may stop its sweep when it has a run and this failing trial makes E failures since
  // its run last grew
  assign stop_e = (st_i.trk_e.best_len != 8'd0) && !pass_e &&
                  ({2'b0, st_i.trk_e.fail_run} + 8'd1 >= stop_after_i);
  assign stop_o = (st_i.trk_o.best_len != 8'd0) && !pass_o &&
                  ({2'b0, st_i.trk_o.fail_run} + 8'd1 >= stop_after_i);
  assign early_stop = (stop_after_i != 8'd0) && stop_e && (strobe_ph || stop_o);

  // the trackers: a sweep's trial, or cleared when a sweep begins
  assign trk_upd   = (ev_i == EvTrial) && alive && st_i.run;
  assign trk_clear = alive && ((ev_i == EvCentre) || (ev_i == EvNext) ||
                               ((ev_i == EvCalc) && ((phase_i == PhCentre) ||
                                                     (phase_i == PhVref))));

  run_track u_trk_e (
    .clear_i(trk_clear),
    .upd_i  (trk_upd),
    .pass_i (pass_e),
    .pos_i  (pos_i),
    .q_i    (st_i.trk_e),
    .d_o    (trk_e_d)
  );

  run_track u_trk_o (
    .clear_i(trk_clear),
    .upd_i  (trk_upd),
    .pass_i (pass_o),
    .pos_i  (pos_i),
    .q_i    (st_i.trk_o),
    .d_o    (trk_o_d)
  );

  // the vref calculation (step 1), from the trackers, whose positions are the sweep's index
  // (vref code 4 x index): the mean of the four codes is the sum of the four indices, and
  // the mean of the two windows' half widths the sum of their index widths
  always_comb begin
    logic [6:0] lo_e, hi_e, lo_o, hi_o;
    lo_e    = {2'b0, start_e[4:0]};
    hi_e    = {2'b0, end_e[4:0]};
    lo_o    = {2'b0, start_o[4:0]};
    hi_o    = {2'b0, end_o[4:0]};
    vstar_c = lo_e + hi_e + lo_o + hi_o;
    h0_c    = (hi_e - lo_e) + (hi_o - lo_o);
    hmax_c  = (vstar_c < (VrefTop - vstar_c)) ? vstar_c : (VrefTop - vstar_c);
    half_c  = (h0_c < hmax_c) ? h0_c : hmax_c;
  end

  // the trim sweeps (steps 2 and 3): no run, no error-free trim; an upward sweep whose runs both
  // start above -64 holds both lower edges
  assign none_e = (st_i.trk_e.best_len == 8'd0);
  assign none_o = (st_i.trk_o.best_len == 8'd0);
  assign low_in = (start_e != TrimMin) && (start_o != TrimMin);
  // step 3b: the upper probe, which never moved, may follow a lower probe that did
  assign follow = (st_i.mv_up == 4'd0) && (st_i.mv_dn != 4'd0);

  // the probes' outward moves: each keeps its parity (so the probes' sum stays even and their
  // midpoint a code) and the probe never passes its limit (126 or 127 up, 0 or 1 down), so a
  // move is its step (2 codes for the first MovesNear moves, 4 after) or, nearer the limit than
  // that, the rest of the way to it; at most MovesMax moves
  assign up_lim  = ProbeTop | {6'd0, st_i.vup[0]};
  assign dn_lim  = {6'd0, st_i.vdn[0]};
  assign up_ok   = (st_i.vup != up_lim) && (st_i.mv_up != MovesMax);
  assign dn_ok   = (st_i.vdn != dn_lim) && (st_i.mv_dn != MovesMax);
  assign up_step = (st_i.mv_up < MovesNear) ? ProbeStep : ProbeStepFar;
  assign dn_step = (st_i.mv_dn < MovesNear) ? ProbeStep : ProbeStepFar;
  assign up_next = ({1'b0, st_i.vup} + up_step > {1'b0, up_lim}) ? {1'b0, up_lim} :
                                                                  {1'b0, st_i.vup} + up_step;
  assign dn_next = ({1'b0, st_i.vdn} < {1'b0, dn_lim} + dn_step) ? {1'b0, dn_lim} :
                                                                  {1'b0, st_i.vdn} - dn_step;

  // the trims' verification, in 8 bits: out, the sweep's next code after its edge (the edge's
  // code plus the sweep's step; the last step of a sweep to +63 is 1, and beyond the range's end
  // out is the first code past it, where a trial is taken to fail); in, EdgeSpan inward of out,
  // not past the run's start (the limit). Step 3b has no sweep: in is the upper edge verified at
  // V* (at a lower vref the eye sits higher, so that code passes there too), out +64, the limit
  // the lower edge verified at the lower probe
  assign lim_e     = {start_e[6], start_e};
  assign lim_o     = {start_o[6], start_o};
  assign range_end = up_dir ? {TrimMax[6], TrimMax} : {TrimMin[6], TrimMin};
  // each direction's and step 3b's made in parallel, the step's phase selecting late
  assign {eb_in_e, eb_out_e, ld_code_e} = fol_ph ? eb_first_fol(st_i.tup_e) :
                                          up_ph  ? eb_first(end_e, start_e, 1'b1) :
                                                   eb_first(end_e, start_e, 1'b0);
  assign {eb_in_o, eb_out_o, ld_code_o} = fol_ph ? eb_first_fol(st_i.tup_o) :
                                          up_ph  ? eb_first(end_o, start_o, 1'b1) :
                                                   eb_first(end_o, start_o, 1'b0);
  assign eb_load  = (ev_i == EvCalc) && alive && trim_ph && !st_i.hold;
  // a verification's trial was at the trims, which are the bisections' codes (set to them at the
  // load and after each update)
  assign eb_upd   = (ev_i == EvVtrial) && alive && st_i.run && trim_ph;

  // the bisections take the long trials' updates alone; a load (EvCalc, never with an update) is
  // made here, its in, out and first code from eb_first, beside the updates, so that the updates'
  // done, lost and cut, which the step reads in EvVtrial alone, do not pass through the load's in
  // and out. A verified edge at the end of the trims' range, range_end (that code passed a long
  // trial), is not an edge: cut, and its probe moves; the bisection makes cut beside its edge
  edge_bisect u_eb_e (
    .load_i (1'b0),
    .in_i   (eb_in_e),
    .out_i  (eb_out_e),
    .limit_i(lim_e),
    .upd_i  (eb_upd),
    .pass_i (pass_e),
    .code_i ({st_i.trim_e[6], st_i.trim_e}),
    .q_i    (st_i.eb_e),
    .w_i    (st_i.w_e),
    .end_i  (range_end),
    .d_o    (bs_e_d),
    .code_o (bs_code_e),
    .done_o (eb_done_e),
    .lost_o (eb_lost_e),
    .edge_o (eb_edge_e),
    .at_end_o(cut_e)
  );

  edge_bisect u_eb_o (
    .load_i (1'b0),
    .in_i   (eb_in_o),
    .out_i  (eb_out_o),
    .limit_i(lim_o),
    .upd_i  (eb_upd),
    .pass_i (pass_o),
    .code_i ({st_i.trim_o[6], st_i.trim_o}),
    .q_i    (st_i.eb_o),
    .w_i    (st_i.w_o),
    .end_i  (range_end),
    .d_o    (bs_o_d),
    .code_o (bs_code_o),
    .done_o (eb_done_o),
    .lost_o (eb_lost_o),
    .edge_o (eb_edge_o),
    .at_end_o(cut_o)
  );

  // a loaded bisection (edge_bisect's load: in and out, neither verified nor lost) and its first
  // code, or the bisection's own next state and code
  always_comb begin
    eb_e_d      = bs_e_d;
    eb_o_d      = bs_o_d;
    eb_code_e   = bs_code_e;
    eb_code_o   = bs_code_o;
    if (eb_load) begin
      eb_e_d      = '0;
      eb_e_d.in   = eb_in_e;
      eb_e_d.out  = eb_out_e;
      eb_o_d      = '0;
      eb_o_d.in   = eb_in_o;
      eb_o_d.out  = eb_out_o;
      eb_code_e   = ld_code_e;
      eb_code_o   = ld_code_o;
    end
  end

  // the edges as they stand at EvNext: the bisections' (the registers tup and tdn are written in
  // the same event), or the ones kept while the bit waited for other bits' repeated sweeps: at
  // the upper probe (tup_now, step 2), at the lower probe (tdn_now, step 3), and the upper edges
  // of the calculation (tup_c: in step 3b the ones verified at the lower probe, when the upper
  // probe follows it) with the upper probe's code (vup_c)
  assign tup_now_e = st_i.hold ? st_i.tup_e : st_i.eb_e.in[6:0];
  assign tup_now_o = st_i.hold ? st_i.tup_o : st_i.eb_o.in[6:0];
  assign tdn_now_e = (dn_ph && !st_i.hold) ? st_i.eb_e.in[6:0] : st_i.tdn_e;
  assign tdn_now_o = (dn_ph && !st_i.hold) ? st_i.eb_o.in[6:0] : st_i.tdn_o;
  assign tup_c_e   = (fol_ph && st_i.fw) ? st_i.eb_e.in[6:0] : st_i.tup_e;
  assign tup_c_o   = (fol_ph && st_i.fw) ? st_i.eb_o.in[6:0] : st_i.tup_o;
  assign vup_c     = (fol_ph && st_i.fw) ? st_i.vdn : st_i.vup;
  // the trackers for step 3, as a downward sweep would leave them: a run from the verified upper
  // edge (best_start, the bisection's limit) down to the lower edge that an upward sweep found
  always_comb begin
    trk_dn_e            = '0;
    trk_dn_e.best_len   = 8'd1;
    trk_dn_e.best_start = tup_now_e;
    trk_dn_e.best_end   = st_i.tdn_e;
    trk_dn_o            = '0;
    trk_dn_o.best_len   = 8'd1;
    trk_dn_o.best_start = tup_now_o;
    trk_dn_o.best_end   = st_i.tdn_o;
  end
  // the trackers for step 3b: a run from the lower edge verified at the lower probe (best_start,
  // the bisection's limit) up to the upper edge verified at V*
  always_comb begin
    trk_up_e            = '0;
    trk_up_e.best_len   = 8'd1;
    trk_up_e.best_start = tdn_now_e;
    trk_up_e.best_end   = st_i.tup_e;
    trk_up_o            = '0;
    trk_up_o.best_len   = 8'd1;
    trk_up_o.best_start = tdn_now_o;
    trk_up_o.best_end   = st_i.tup_o;
  end

  // the trim and strobe calculations (steps 4, 5 and 0b)
  // each trim: the edges' midpoint through the trim's nominal trip curve (step 4's text)
  trim_mid u_mid_e (.lo_i(tdn_now_e), .hi_i(tup_c_e), .trim_o(tr_e));
  trim_mid u_mid_o (.lo_i(tdn_now_o), .hi_i(tup_c_o), .trim_o(tr_o));
  assign vmid   = {1'b0, vup_c} + {1'b0, st_i.vdn};             // even by construction
  assign ssum   = {1'b0, st_i.slo} + {1'b0, st_i.shi} + 6'd1;
  // the window's middle is a half code (slo + shi odd, ssum even) and sc is its lower neighbour
  assign s_tie  = !ssum[0] && (st_i.sc == ssum[5:1] - 5'd1);
  assign csum   = {1'b0, start_e[4:0]} + {1'b0, end_e[4:0]};   // both even: csum[0] = 0
  assign try_n  = try_i + 4'd1;
  // the engine repeats a probe's sweep (for the bits whose probe moved) when its step after the
  // event is the step itself
  assign repeat_step = (phase_n_i == phase_i);

  // bits that the calculations drop by design: the shifted-out LSBs, the sign extensions, the
  // bisections' codes beyond the trims' 7 bits (a trial's code lies inside the range), and their
  // edges (the step reads whether an edge is cut, not the edge)
  assign unused_bits = ^{vmid[0], csum[0], eb_code_e[7],
                         eb_code_o[7], st_i.eb_e.in[7], st_i.eb_o.in[7], up_next[7],
                         dn_next[7], eb_edge_e, eb_edge_o};

  always_comb begin
    st_o       = st_i;
    st_o.trk_e = trk_e_d;
    st_o.trk_o = trk_o_d;
    st_o.eb_e  = eb_e_d;
    st_o.eb_o  = eb_o_d;

    if (ev_i == EvStart) begin
      st_o        = '0;
      st_o.result = 2'd1;
      st_o.ph     = PhLock;
      st_o.vref   = VrefReset;
      st_o.strobe = StrobeReset;
    end else if (alive) begin
      // the step shown in the status follows the engine's while the bit trains
      if (ev_i != EvNone) begin
        st_o.ph = phase_n_i;
      end

      unique case (ev_i)
        EvRetry: begin
          if (!locked_i) begin
            st_o.ltry   = try_n;
            st_o.strobe = lock_strobe(try_n[1:0]);
            st_o.vref   = lock_vref(try_n[3:2]);
          end
        end

        EvCentre: begin
          if (!locked_i) begin
            // no lock at any of the twelve tries
            st_o.ph     = st_i.ph;
            st_o.result = 2'd3;
            st_o.reason = 4'd4;
            st_o.fmask  = 2'b11;
          end else begin
            // the strobe's centring sweep begins: even strobe codes from 0, at the vref that
            // locked, trims 0
            st_o.run = 1'b1;
          end
        end

        EvTrial: begin
          if (st_i.run && (last_i || early_stop)) begin
            st_o.run = 1'b0;
          end
        end

        EvVtrial: begin
          if (st_i.run && trim_ph) begin
            // the bisections have taken the trial: the trims of the next one
            st_o.trim_e = eb_code_e[6:0];
            st_o.trim_o = eb_code_o[6:0];
            if (fol_ph) begin
              // step 3b: the upper edges at the lower probe; one lost or verified at +63 (a long
              // trial passed where a short one had failed) leaves the upper probe where it was
              if (eb_lost_e || eb_lost_o) begin
                st_o.run = 1'b0;
                st_o.fw  = 1'b0;
              end else if (eb_done_e && eb_done_o) begin
                st_o.run = 1'b0;
                st_o.fw  = !(cut_e || cut_o);
              end
            end else if (eb_lost_e || eb_lost_o) begin
              st_o.result = 2'd3;
              st_o.reason = up_ph ? 4'd6 : 4'd7;
              st_o.fmask  = {eb_lost_o, eb_lost_e};
            end else if (eb_done_e && eb_done_o) begin
              st_o.run = 1'b0;
              if (up_ph) begin
                st_o.cut[2] = st_i.cut[2] || cut_e;
                st_o.cut[3] = st_i.cut[3] || cut_o;
              end else begin
                st_o.cut[4] = st_i.cut[4] || cut_e;
                st_o.cut[5] = st_i.cut[5] || cut_o;
              end
              if (cut_e || cut_o) begin
                // an edge at the end of the trims' range: the probe moves outward, if it can,
                // and its sweep is repeated
                st_o.redo = 1'b1;
                if (!(up_ph ? up_ok : dn_ok)) begin
                  st_o.result = 2'd3;
                  st_o.reason = up_ph ? 4'd10 : 4'd11;
                  st_o.fmask  = {cut_o, cut_e};
                end else if (up_ph) begin
                  st_o.vup   = up_next[6:0];
                  st_o.vref  = up_next[6:0];
                  st_o.mv_up = st_i.mv_up + 4'd1;
                end else begin
                  st_o.vdn   = dn_next[6:0];
                  st_o.vref  = dn_next[6:0];
                  st_o.mv_dn = st_i.mv_dn + 4'd1;
                end
              end
            end
          end else if (st_i.run && (phase_i == PhStrobe)) begin
            // verifying the strobe window's upper end (vf 1), then its lower end (vf 2)
            if (pass_e) begin
              if (st_i.vf == 2'd1) begin
                st_o.vf     = 2'd2;
                st_o.strobe = st_i.slo;
              end else begin
                // the window's middle, halves up; at a half code, the one of its two neighbours
                // at which the trims' edges were verified when it is one (step 5's text)
                st_o.strobe = s_tie ? st_i.sc : ssum[5:1];
                st_o.run    = 1'b0;
                st_o.result = 2'd2;
              end
            end else if (st_i.slo == st_i.shi) begin
              st_o.result = 2'd3;
              st_o.reason = 4'd8;
              st_o.fmask  = 2'b11;
            end else if (st_i.vf == 2'd1) begin
              st_o.shi    = st_i.shi - 5'd1;
              st_o.strobe = st_i.shi - 5'd1;
            end else begin
              st_o.slo    = st_i.slo + 5'd1;
              st_o.strobe = st_i.slo + 5'd1;
            end
          end
        end

        EvCalc: begin
          st_o.run = !st_i.hold;
          unique case (phase_i)
            PhCentre: begin
              // the middle of the longest run of codes at which both slicers are error-free (the
              // strobe that locked if none is), then step 1: vref from code 0
              st_o.strobe = (st_i.trk_e.best_len != 8'd0) ? csum[5:1] :
                                                            lock_strobe(st_i.ltry[1:0]);
            end
            PhVref: begin
              st_o.vlo_e  = {start_e[4:0], 2'b00};
              st_o.vhi_e  = {end_e[4:0], 2'b00};
              st_o.vlo_o  = {start_o[4:0], 2'b00};
              st_o.vhi_o  = {end_o[4:0], 2'b00};
              st_o.vstar  = vstar_c;
              st_o.half   = half_c;
              st_o.cut[0] = (start_e == 7'sd0) || (end_e == 7'sd31) ||
                            (start_o == 7'sd0) || (end_o == 7'sd31);
              st_o.cut[1] = (half_c < h0_c);
              // both probes at V*
              st_o.vup    = vstar_c;
              st_o.vdn    = vstar_c;
              st_o.mv_up  = 4'd0;
              st_o.mv_dn  = 4'd0;
              st_o.fol    = 1'b1;
              st_o.fw     = 1'b0;
              st_o.vref   = vstar_c;
              st_o.trim_e = TrimMin;
              st_o.trim_o = TrimMin;
              if (none_e || none_o) begin
                st_o.result = 2'd3;
                st_o.reason = 4'd5;
                st_o.fmask  = {none_o, none_e};
              end
            end
            PhTrimUp, PhTrimDn, PhTrimFol: begin
              if (!st_i.hold) begin
                // the bisections load: the first trims of the edges' verification
                st_o.trim_e = eb_code_e[6:0];
                st_o.trim_o = eb_code_o[6:0];
                if (up_ph && ((st_i.mv_up == 4'd0) || (st_i.fol && low_in))) begin
                  // an upward sweep's runs' lower ends: the lower probe's edges at this code
                  // (the first sweep's, at V*, always; a later one's when both lie above -64
                  // and every sweep before it held them too)
                  st_o.tdn_e = start_e;
                  st_o.tdn_o = start_o;
                  st_o.vdn   = st_i.vup;
                end
                // whether the lower probe may still follow: a sweep whose run reached -64 ends
                // it, for every code further up (the eye sits lower there)
                if (up_ph) begin
                  st_o.fol = st_i.fol && low_in;
                end
                if (!fol_ph && (none_e || none_o)) begin
                  // no error-free trim at the probe: it could move only inward, and it moves
                  // outward from V* only
                  st_o.result = 2'd3;
                  st_o.reason = up_ph ? 4'd6 : 4'd7;
                  st_o.fmask  = {none_o, none_e};
                end
              end
            end
            PhStrobe: begin
              st_o.vf     = 2'd1;
              st_o.slo    = start_e[4:0];
              st_o.shi    = end_e[4:0];
              st_o.strobe = end_e[4:0];
              st_o.cut[6] = (start_e == 7'sd0) || (end_e == 7'sd31);
              if (none_e) begin
                st_o.result = 2'd3;
                st_o.reason = 4'd8;
                st_o.fmask  = 2'b11;
              end
            end
            default: begin
              st_o.result = 2'd3;
              st_o.reason = 4'd9;
            end
          endcase
        end

        EvNext: begin
          // every bit's edges at the probe are verified or its probe has moved: a bit whose probe
          // moved sweeps it again; one whose edges are verified keeps them, and waits while
          // the engine repeats the step for others, or takes the next step's codes
          if (st_i.redo) begin
            // a moved probe's sweep (its trims are the engine's position, which starts it: the
            // upper probe's from -64 while some bit's lower probe may still follow, else, as the
            // lower probe's, from the trims' middle)
            st_o.redo   = 1'b0;
            st_o.run    = 1'b1;
          end else begin
            if (!st_i.hold) begin
              if (up_ph) begin
                st_o.tup_e = st_i.eb_e.in[6:0];
                st_o.tup_o = st_i.eb_o.in[6:0];
              end else if (dn_ph) begin
                st_o.tdn_e = st_i.eb_e.in[6:0];
                st_o.tdn_o = st_i.eb_o.in[6:0];
              end else if (st_i.fw) begin
                // step 3b: the upper probe has followed the lower one
                st_o.tup_e = st_i.eb_e.in[6:0];
                st_o.tup_o = st_i.eb_o.in[6:0];
                st_o.vup   = st_i.vdn;
              end
            end
            if (repeat_step) begin
              st_o.hold = 1'b1;
              st_o.run  = 1'b0;
            end else begin
              st_o.hold = 1'b0;
              st_o.run  = 1'b1;
              if (up_ph) begin
                // step 3 begins with the verification of the lower edges that an upward sweep
                // found (no sweep): into the trackers
                st_o.vref   = st_i.vdn;
                st_o.run    = 1'b0;
                st_o.trk_e  = trk_dn_e;
                st_o.trk_o  = trk_dn_o;
                st_o.trim_e = '0;
                st_o.trim_o = '0;
              end else if (phase_n_i == PhTrimFol) begin
                // step 3b (no sweep): a bit whose upper probe may follow its moved lower one
                // verifies its upper edges at the lower probe (the trackers: their limits, the
                // lower edges); the others wait
                st_o.run = 1'b0;
                if (follow) begin
                  st_o.fw    = 1'b1;
                  st_o.trk_e = trk_up_e;
                  st_o.trk_o = trk_up_o;
                end else begin
                  st_o.hold = 1'b1;
                end
              end else begin
                st_o.vref   = vmid[7:1];
                st_o.trim_e = tr_e;
                st_o.trim_o = tr_o;
                st_o.sc     = st_i.strobe;     // the strobe of steps 1 to 4
                st_o.strobe = 5'd0;
              end
            end
          end
        end

        default: begin
          // EvNone: nothing asked of the bit (EvStart is taken above)
        end
      endcase

      // every way into the failed state returns the codes to their reset values
      if (st_o.result == 2'd3) begin
        st_o.run    = 1'b0;
        st_o.redo   = 1'b0;
        st_o.hold   = 1'b0;
        st_o.vref   = VrefReset;
        st_o.trim_e = '0;
        st_o.trim_o = '0;
        st_o.strobe = StrobeReset;
      end
    end else begin
      st_o = st_i;
    end
  end

endmodule
