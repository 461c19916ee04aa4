// vref_train_bit: one bit's step of the byte's training: the next state of what a bit keeps
// (vref_train_pkg's bit_state_t: its codes, its slicers' trackers and bisections, its windows, its
// status) when the engine asks something of it (ev_i). Combinational: the states are registers
// of the engine's bank (vref_train), and this one copy serves the eight bits in turn, one a word
// clock, in each of the engine's passes.
//
// Codes (bit_state_t, to the analog through vref_train):
//   vref     7-bit vref DAC code, 0..127, vref = VDDQ (70 + code) / 200 (reset 70, 70 % of VDDQ);
//            the search uses codes 0..125, DDR5's VrefDQ range (35 % to 97.5 % of VDDQ)
//   trim_*   each slicer's signed trim, two's complement here, -31..+31 (reset 0); the slicer takes
//            it in sign-magnitude (t5 = 1: the threshold moves up), vref_train converts
//   strobe   5-bit strobe delay code, 0..31 (reset 16)
// While the bit takes part in a sweep (run), the code that the sweep moves is the engine's
// position, not this register (vref_train's header).
//
// The search, step by step (the engine's header gives the trials and their timing). With the
// threshold referred to the pad Th_s = vref + (offset_s + k t_s) / G, a slicer is error-free while
// Th_s lies inside the eye; the search measures each slicer's two edges at two vref codes, the
// probes, and only ever uses an edge that a sweep found inside its range.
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
//    code is 4 x its index), H limited so that V* - H >= 0 and V* + H <= 124. The probes: vup =
//    V* + H, vdn = V* - H (their sum 2 V*, even).
// 2. Upper probe (PhTrimUp): vref = vup; both trims swept -31 to +31 together, each slicer on its
//    own errors. A slicer whose run ends at +31 has not shown its edge: vup moves up by 8 codes
//    (to 126 at most, 127 when vup is odd, so that vup + vdn stays even: the DAC's top codes,
//    98 % and 98.5 % of VDDQ, serve the probe, never a trained code) and the probe's sweep is
//    repeated for the bit; a slicer with no error-free trim moves vup down by 8 (not below V*).
//    A probe moves one way only, four times at most: a move that cannot be made fails the bit
//    ("an upper edge beyond the reach of vref and trims" for an edge, "no error-free trim code
//    at the upper probe" for a slicer without one). Once both slicers' runs end inside the range,
//    t_up_s = the upper end of the longest run, verified by bisection with long trials
//    (edge_bisect: between a code 8 inward of the sweep's edge, not past the run's start, and the
//    failing code next to it; then stepwise inward if that inner code itself fails).
// 3. Lower probe (PhTrimDn): vref = vdn; both trims swept +31 down to -31; mirrored: an edge at
//    -31 moves vdn down by 8 (to 0 at least, 1 when odd), no error-free trim up by 8 (not above
//    V*); t_dn_s = the lower end of the longest run, verified.
// 4. vref = (vup + vdn) / 2, trim_s = round((t_up_s + t_dn_s) / 2), halves rounded up (toward
//    +31). The upper edge met at vup and the lower edge met at vdn put (vup + vdn) / 2 +
//    (offset + k trim_s) / G at the eye's centre, whatever the probes' distance from V*, as long
//    as vref is the probes' midpoint (so the probes' sum is kept even).
// 5. Strobe (PhStrobe): at these codes the strobe swept 0..31; a code passes when both slicers
//    are error-free; the longest run's upper end is verified with long trials (stepping down
//    while it fails), then its lower end (stepping up); strobe = round((lo + hi) / 2), halves
//    up. The bit has then trained.
// Early stop (stop_after_i = E > 0): a bit's sweep ends once every slicer it tracks has a run
// and has failed E codes since its longest run last grew (run_track's fail count); E = 0 sweeps
// every code. A step in which a slicer has no error-free code (none in the vref or strobe sweep,
// or none left when its verification reaches the run's other end) fails the bit with that step
// and slicer in the status; the bit's codes return to their reset values. The status flags a vref
// window cut by the search's range (lo at 0 or hi at 124), a limited H, a trim edge found at the
// end of the trims' range in some sweep of a probe (so that probe moved), and a strobe window at
// 0 or 31. The engine's abort (the sequencer's training time-out) fails a bit still training with
// reason "stopped" (vref_train).
//
// Events (vref_train_pkg's tr_event_e), each acting on a bit that trains (result 1) only; a bit
// that does not train is left as it is, except by EvStart:
//   EvStart   the training starts: every field to its start value, result 1 (running)
//   EvRetry   a lock try timed out and another follows (try_i: the try that timed out)
//   EvCentre  the lock ends (locked_i as the wait ended); the centring sweep begins
//   EvTrial   a sweep's trial at pos_i (last_i: the sweep's last code) with the flags err_*_i
//   EvVtrial  a verification's long trial with the flags err_*_i: the trims' bisections take it
//             and give the next trims, or the strobe window's ends step
//   EvCalc    every bit's sweep of step phase_i has ended: its calculation, or the start of its
//             edges' verification (the bisections' load and their first trims)
//   EvNext    every bit's trim edges at the probe phase_i are verified, or its probe moved: a
//             bit whose probe moved (redo) sweeps it again, the others keep their edges and wait
//             (hold) while the engine repeats the step (phase_n_i = phase_i), else the next
//             sweep's codes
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
//   [22:16] cut by the range: vref window, H limited, t_up_e, t_up_o, t_dn_e, t_dn_o (found at the
//           end of the trims' range in some sweep: that probe moved), strobe window
//   [26:24] the step (0 lock, 1 vref, 2 upper probe, 3 lower probe, 4 strobe, 5 strobe centring):
//           the engine's step as of the bit's last event (phase_n_i), the one it ended in after
// Windows: lo/hi of each slicer's vref window, V* and H; t_up, t_dn of each slicer; the strobe
// window's lo and hi; the probes' codes and moves (the register map's WIN_VREF, WIN_TRIM,
// WIN_STROBE, WIN_PROBE).
//
// Logic depth: the widest calculation is V* and H (a 4-input 7-bit sum, two compares and a 7-bit
// add); the probes' moves (an add, a compare, a mux) and the bisections' load and first probe
// (an add, a compare, a mux, an add) next.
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

  // edge verification at a probe: from the sweep's edge and a code EdgeSpan inward of it
  localparam logic signed [6:0] EdgeSpan = 7'sd8;
  // a probe's move (vref codes; even, so that the probes' sum stays even), the moves allowed,
  // the highest vref code of the coarse sweep, and the highest that an upper probe may move to
  // (126, 127 when odd: the DAC's 98 % and 98.5 % of VDDQ, above DDR5's range; a trained code,
  // the probes' midpoint, is at most 125)
  localparam logic [6:0] ProbeStep = 7'd8;
  localparam logic [2:0] MovesMax  = 3'd4;
  localparam logic [6:0] VrefTop   = 7'd124;
  localparam logic [6:0] ProbeTop  = 7'd126;

  logic              alive, strobe_ph, trim_ph, pass_e, pass_o, stop_e, stop_o, early_stop;
  logic              trk_clear, trk_upd, eb_load, eb_upd;
  trk_t              trk_e_d, trk_o_d;
  eb_t               eb_e_d, eb_o_d;
  logic signed [6:0] start_e, start_o, end_e, end_o;
  logic signed [6:0] eb_in_e, eb_in_o, eb_out_e, eb_out_o, outward;
  logic signed [6:0] eb_code_e, eb_code_o, eb_edge_e, eb_edge_o;
  logic              eb_done_e, eb_done_o, eb_lost_e, eb_lost_o;
  logic [6:0]        vstar_c, h0_c, hmax_c, half_c;
  logic signed [6:0] tsum_e, tsum_o, tr_e, tr_o;
  logic signed [5:0] tdn_now_e, tdn_now_o;
  logic [7:0]        vmid;
  logic [5:0]        ssum, csum;
  logic [3:0]        try_n;
  logic              repeat_step, cut_e, cut_o, none_e, none_o;
  logic [6:0]        up_lim, dn_lim, up_out, up_in, dn_out, dn_in;
  logic              up_out_ok, up_in_ok, dn_out_ok, dn_in_ok;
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

  assign alive     = (st_i.result == 2'd1);
  assign strobe_ph = (phase_i == PhStrobe) || (phase_i == PhCentre);
  assign trim_ph   = (phase_i == PhTrimUp) || (phase_i == PhTrimDn);
  assign start_e   = st_i.trk_e.best_start;
  assign start_o   = st_i.trk_o.best_start;
  assign end_e     = st_i.trk_e.best_end;
  assign end_o     = st_i.trk_o.best_end;

  // a trial's result, and whether the bit's sweep ends with it
  assign pass_e = strobe_ph ? (!err_e_i && !err_o_i) : !err_e_i;
  assign pass_o = !err_o_i;
  // a slicer may stop its sweep when it has a run and this failing trial makes E failures since
  // its run last grew
  assign stop_e = (st_i.trk_e.best_len != 6'd0) && !pass_e &&
                  ({2'b0, st_i.trk_e.fail_run} + 8'd1 >= stop_after_i);
  assign stop_o = (st_i.trk_o.best_len != 6'd0) && !pass_o &&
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

  // the probes' moves (steps 2 and 3): an edge at the end of the trims' range moves its probe
  // outward, a slicer with no error-free trim inward; the limits keep the probe's parity (so the
  // probes' sum stays even and their midpoint a code), outward within the search's codes, inward
  // not past V*
  assign cut_e  = (st_i.trk_e.best_len != 6'd0) && (end_e == ((phase_i == PhTrimUp) ? 7'sd31 :
                                                                                -7'sd31));
  assign cut_o  = (st_i.trk_o.best_len != 6'd0) && (end_o == ((phase_i == PhTrimUp) ? 7'sd31 :
                                                                                -7'sd31));
  assign none_e = (st_i.trk_e.best_len == 6'd0);
  assign none_o = (st_i.trk_o.best_len == 6'd0);
  assign up_lim = ProbeTop | {6'd0, st_i.vup[0]};
  assign dn_lim = {6'd0, st_i.vdn[0]};
  always_comb begin
    logic [7:0] up_t;
    up_t      = {1'b0, st_i.vup} + {1'b0, ProbeStep};
    up_out    = (up_t > {1'b0, up_lim}) ? up_lim : up_t[6:0];
    // a probe moves one way only: a slicer that needs it back after a move (the other slicer
    // moved it) cannot share it with the other, and the bit fails
    up_out_ok = (st_i.vup != up_lim) && (st_i.mv_up != MovesMax) &&
                ((st_i.mv_up == 3'd0) || !st_i.in_up);
    up_in     = st_i.vup - ProbeStep;
    up_in_ok  = ({1'b0, st_i.vup} >= {1'b0, st_i.vstar} + {1'b0, ProbeStep}) &&
                (st_i.mv_up != MovesMax) && ((st_i.mv_up == 3'd0) || st_i.in_up);
    dn_out    = (st_i.vdn < dn_lim + ProbeStep) ? dn_lim : (st_i.vdn - ProbeStep);
    dn_out_ok = (st_i.vdn != dn_lim) && (st_i.mv_dn != MovesMax) &&
                ((st_i.mv_dn == 3'd0) || !st_i.in_dn);
    dn_in     = st_i.vdn + ProbeStep;
    dn_in_ok  = ({1'b0, st_i.vdn} + {1'b0, ProbeStep} <= {1'b0, st_i.vstar}) &&
                (st_i.mv_dn != MovesMax) && ((st_i.mv_dn == 3'd0) || st_i.in_dn);
  end

  // the trims' verification: from the sweep's edge (out: the next code, which failed) and a code
  // EdgeSpan inward of it (in), not past the run's start (its limit)
  assign outward = (phase_i == PhTrimUp) ? 7'sd1 : -7'sd1;
  always_comb begin
    logic signed [6:0] in_e, in_o;
    if (phase_i == PhTrimUp) begin
      in_e    = end_e - EdgeSpan;
      in_o    = end_o - EdgeSpan;
      eb_in_e = (in_e < start_e) ? start_e : in_e;
      eb_in_o = (in_o < start_o) ? start_o : in_o;
    end else begin
      in_e    = end_e + EdgeSpan;
      in_o    = end_o + EdgeSpan;
      eb_in_e = (in_e > start_e) ? start_e : in_e;
      eb_in_o = (in_o > start_o) ? start_o : in_o;
    end
  end
  assign eb_out_e = end_e + outward;
  assign eb_out_o = end_o + outward;
  assign eb_load  = (ev_i == EvCalc) && alive && trim_ph && !st_i.hold;
  // a verification's trial was at the trims, which are the bisections' codes (set to them at the
  // load and after each update)
  assign eb_upd   = (ev_i == EvVtrial) && alive && st_i.run && trim_ph;

  edge_bisect u_eb_e (
    .load_i (eb_load),
    .in_i   (eb_in_e),
    .out_i  (eb_out_e),
    .limit_i(start_e),
    .upd_i  (eb_upd),
    .pass_i (pass_e),
    .code_i ({st_i.trim_e[5], st_i.trim_e}),
    .q_i    (st_i.eb_e),
    .d_o    (eb_e_d),
    .code_o (eb_code_e),
    .done_o (eb_done_e),
    .lost_o (eb_lost_e),
    .edge_o (eb_edge_e)
  );

  edge_bisect u_eb_o (
    .load_i (eb_load),
    .in_i   (eb_in_o),
    .out_i  (eb_out_o),
    .limit_i(start_o),
    .upd_i  (eb_upd),
    .pass_i (pass_o),
    .code_i ({st_i.trim_o[5], st_i.trim_o}),
    .q_i    (st_i.eb_o),
    .d_o    (eb_o_d),
    .code_o (eb_code_o),
    .done_o (eb_done_o),
    .lost_o (eb_lost_o),
    .edge_o (eb_edge_o)
  );

  // the trim and strobe calculations (steps 4, 5 and 0b); in step 4 the lower edges are the
  // bisections' (the register tdn is written in the same event)
  // the lower edges: the bisections' (the register tdn is written in the same event), or the
  // ones kept while the bit waited for other bits' repeated sweeps
  assign tdn_now_e = st_i.hold ? st_i.tdn_e : st_i.eb_e.in[5:0];
  assign tdn_now_o = st_i.hold ? st_i.tdn_o : st_i.eb_o.in[5:0];
  assign tsum_e = {st_i.tup_e[5], st_i.tup_e} + {tdn_now_e[5], tdn_now_e};
  assign tsum_o = {st_i.tup_o[5], st_i.tup_o} + {tdn_now_o[5], tdn_now_o};
  assign tr_e   = (tsum_e + 7'sd1) >>> 1;
  assign tr_o   = (tsum_o + 7'sd1) >>> 1;
  assign vmid   = {1'b0, st_i.vup} + {1'b0, st_i.vdn};          // even by construction
  assign ssum   = {1'b0, st_i.slo} + {1'b0, st_i.shi} + 6'd1;
  assign csum   = {1'b0, start_e[4:0]} + {1'b0, end_e[4:0]};   // both even: csum[0] = 0
  assign try_n  = try_i + 4'd1;
  // the engine repeats a probe's sweep (for the bits whose probe moved) when its step after the
  // event is the step itself
  assign repeat_step = (phase_n_i == phase_i);

  // bits that the calculations drop by design: the shifted-out LSBs and the sign extensions
  assign unused_bits = ^{vmid[0], ssum[0], csum[0], tr_e[6], tr_o[6], start_e[6],
                         start_o[6], end_e[6], end_o[6], eb_code_e[6], eb_code_o[6],
                         eb_edge_e, eb_edge_o, eb_done_e && eb_done_o};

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
            st_o.trim_e = eb_code_e[5:0];
            st_o.trim_o = eb_code_o[5:0];
            if (eb_lost_e || eb_lost_o) begin
              st_o.result = 2'd3;
              st_o.reason = (phase_i == PhTrimUp) ? 4'd6 : 4'd7;
              st_o.fmask  = {eb_lost_o, eb_lost_e};
            end else if (eb_done_e && eb_done_o) begin
              st_o.run = 1'b0;
            end
          end else if (st_i.run && (phase_i == PhStrobe)) begin
            // verifying the strobe window's upper end (vf 1), then its lower end (vf 2)
            if (pass_e) begin
              if (st_i.vf == 2'd1) begin
                st_o.vf     = 2'd2;
                st_o.strobe = st_i.slo;
              end else begin
                st_o.strobe = ssum[5:1];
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
              st_o.strobe = (st_i.trk_e.best_len != 6'd0) ? csum[5:1] : lock_strobe(st_i.ltry[1:0]);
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
              st_o.vup    = vstar_c + half_c;
              st_o.vdn    = vstar_c - half_c;
              st_o.mv_up  = 3'd0;
              st_o.mv_dn  = 3'd0;
              st_o.in_up  = 1'b0;
              st_o.in_dn  = 1'b0;
              st_o.vref   = vstar_c + half_c;
              st_o.trim_e = -6'sd31;
              st_o.trim_o = -6'sd31;
              if ((st_i.trk_e.best_len == 6'd0) || (st_i.trk_o.best_len == 6'd0)) begin
                st_o.result = 2'd3;
                st_o.reason = 4'd5;
                st_o.fmask  = {st_i.trk_o.best_len == 6'd0, st_i.trk_e.best_len == 6'd0};
              end
            end
            PhTrimUp, PhTrimDn: begin
              if (!st_i.hold) begin
                // the bisections load: the first trims of the edges' verification
                st_o.trim_e = eb_code_e[5:0];
                st_o.trim_o = eb_code_o[5:0];
                if (phase_i == PhTrimUp) begin
                  st_o.cut[2] = st_i.cut[2] || cut_e;
                  st_o.cut[3] = st_i.cut[3] || cut_o;
                end else begin
                  st_o.cut[4] = st_i.cut[4] || cut_e;
                  st_o.cut[5] = st_i.cut[5] || cut_o;
                end
                if (none_e || none_o) begin
                  // no error-free trim: the probe moves inward, if it can
                  st_o.run  = 1'b0;
                  st_o.redo = 1'b1;
                  if (phase_i == PhTrimUp) begin
                    st_o.vup   = up_in;
                    st_o.vref  = up_in;
                    st_o.mv_up = st_i.mv_up + 3'd1;
                    st_o.in_up = 1'b1;
                  end else begin
                    st_o.vdn   = dn_in;
                    st_o.vref  = dn_in;
                    st_o.mv_dn = st_i.mv_dn + 3'd1;
                    st_o.in_dn = 1'b1;
                  end
                  if (cut_e || cut_o ||
                      !((phase_i == PhTrimUp) ? up_in_ok : dn_in_ok)) begin
                    st_o.result = 2'd3;
                    st_o.reason = (phase_i == PhTrimUp) ? 4'd6 : 4'd7;
                    st_o.fmask  = {none_o, none_e};
                  end
                end else if (cut_e || cut_o) begin
                  // an edge at the end of the trims' range is not an edge: the probe moves
                  // outward, if it can
                  st_o.run  = 1'b0;
                  st_o.redo = 1'b1;
                  if (phase_i == PhTrimUp) begin
                    st_o.vup   = up_out;
                    st_o.vref  = up_out;
                    st_o.mv_up = st_i.mv_up + 3'd1;
                  end else begin
                    st_o.vdn   = dn_out;
                    st_o.vref  = dn_out;
                    st_o.mv_dn = st_i.mv_dn + 3'd1;
                  end
                  if (!((phase_i == PhTrimUp) ? up_out_ok : dn_out_ok)) begin
                    st_o.result = 2'd3;
                    st_o.reason = (phase_i == PhTrimUp) ? 4'd10 : 4'd11;
                    st_o.fmask  = {cut_o, cut_e};
                  end
                end
              end
            end
            PhStrobe: begin
              st_o.vf     = 2'd1;
              st_o.slo    = start_e[4:0];
              st_o.shi    = end_e[4:0];
              st_o.strobe = end_e[4:0];
              st_o.cut[6] = (start_e == 7'sd0) || (end_e == 7'sd31);
              if (st_i.trk_e.best_len == 6'd0) begin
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
          // the engine repeats the step for others, or takes the next sweep's codes
          if (st_i.redo) begin
            st_o.redo   = 1'b0;
            st_o.run    = 1'b1;
            st_o.trim_e = (phase_i == PhTrimUp) ? -6'sd31 : 6'sd31;
            st_o.trim_o = (phase_i == PhTrimUp) ? -6'sd31 : 6'sd31;
          end else begin
            if (!st_i.hold) begin
              if (phase_i == PhTrimUp) begin
                st_o.tup_e = st_i.eb_e.in[5:0];
                st_o.tup_o = st_i.eb_o.in[5:0];
              end else begin
                st_o.tdn_e = st_i.eb_e.in[5:0];
                st_o.tdn_o = st_i.eb_o.in[5:0];
              end
            end
            if (repeat_step) begin
              st_o.hold = 1'b1;
              st_o.run  = 1'b0;
            end else begin
              st_o.hold = 1'b0;
              st_o.run  = 1'b1;
              if (phase_i == PhTrimUp) begin
                st_o.vref   = st_i.vdn;
                st_o.trim_e = 6'sd31;
                st_o.trim_o = 6'sd31;
              end else begin
                st_o.vref   = vmid[7:1];
                st_o.trim_e = tr_e[5:0];
                st_o.trim_o = tr_o[5:0];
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
