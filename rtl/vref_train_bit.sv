// vref_train_bit: Vref, per-slicer trim and strobe training of one DQ bit, on its own checker.
//
// Codes (registers, outputs):
//   vref_o      6-bit vref DAC code, 0..63 (reset 30)
//   trim_*_o    each slicer's signed trim in sign-magnitude as the slicer takes it: t5 the sign
//               (1 = the threshold moves up), t4:t0 the magnitude; -31..+31 (reset 0). Inside,
//               the search counts in two's complement.
//   strobe_o    5-bit strobe delay code, 0..31 (reset 16)
// While the trainer is not running they are written through we_*_i (the register interface;
// trims in sign-magnitude).
//
// Trial: set the codes, wait settle_i word clocks (0 is taken as 1; the analog and the model's
// pipeline need them), clear the checker's counts in the last settle cycle, count over N words
// (0 is taken as 1), then read the two counts (one word clock, in which the next codes are set).
// A trial is error-free for a slicer when its count is 0. A trial takes settle + N + 1 word
// clocks. Sweeps use short trials (trial_vref_i, trial_trim_i, trial_strobe_i words); each edge
// that a trim or strobe sweep found is then verified with long trials (trial_edge_i words: 16
// words, 256 bits, give each slicer all 127 phases of PRBS7, so every pattern of the sequence).
// A short trial may miss the one pattern that fails just outside the eye, and the sweep then
// runs a few codes past the edge; the verification does not. Trim edges: by bisection
// (edge_bisect, one a slicer, both in the same trials) between a code 8 inward of the sweep's
// edge (not past the run's start) and the failing code next to it, then stepwise inward if that
// inner code itself fails; the load and each verification trial are followed by one word clock
// that reads the bisections and sets the next trims (StVerify). Strobe edges: the code steps inward by one while it fails.
//
// Algorithm (all 8 bits run it in parallel, each in its own instance):
// 0. Lock: vref 30, trims 0, strobe 16; after the settle the checker is resynchronised and must
//    lock (lock_words consecutive error-free words) within lock_wait_i word clocks. If it does not,
//    the strobe code steps to 24, 8, 0 and it tries again; if none locks: "no lock". The checker
//    then runs free for the rest of the training, so codes that leave the eye show as errors.
// 0b. Strobe centring: at the lock's vref and trims, the even strobe codes 0, 2, ..., 30 swept
//    (a code passes when both slicers are error-free); the strobe for steps 1 to 4 is the middle
//    of the longest run (the strobe that locked when no code passed). A lock can come at the edge
//    of the strobe window (V error-free words say nothing of the margin), where the eye is too
//    thin for the vref and trim searches.
// 1. Coarse vref search: trims 0, the strobe of step 0b, vref stepped over the even codes 0, 2,
//    ..., 62; for each slicer (its own count) the longest run of error-free codes, [lo_s, hi_s].
//    V* = round((lo_e + hi_e + lo_o + hi_o) / 4), halves rounded up: the midpoint of the two
//    slicers' vref windows, the bit's vref. H = floor(((hi_e - lo_e) + (hi_o - lo_o)) / 4), the
//    mean half-width, limited so that V* - H >= 0 and V* + H <= 63.
// 2. Upper probe: vref = V* + H; both trims swept -31 to +31 together, each slicer on its own
//    count; t_up_s = the upper end of its longest error-free run, verified.
// 3. Lower probe: vref = V* - H; both trims swept +31 down to -31; t_dn_s = the lower end of the
//    longest run, verified.
// 4. trim_s = round((t_up_s + t_dn_s) / 2), halves rounded up (toward +31); vref = V*. With the
//    threshold Th = vref + (offset + k t) / G, the upper edge U met at V* + H and the lower edge L
//    met at V* - H put V* + (offset + k trim_s) / G at (U + L) / 2, the eye's centre, whatever H
//    is: offset and vref error are removed by the one search.
// 5. Strobe: at these codes the strobe swept 0..31; a code passes when both slicers are
//    error-free; the longest run's upper end is verified (stepping down), then its lower end
//    (stepping up); strobe = the middle, round((lo + hi) / 2), halves up.
// Early stop (stop_after_i = E > 0): a sweep ends once every slicer it tracks has a run and has
// failed E codes since its longest run last grew (run_track's fail count; the sweeps start inside
// the eye or below it, so the longest run is then behind them); E = 0 sweeps every code. The run
// found is the same whenever the error-free codes of a slicer form one run.
// A step in which a slicer has no error-free code (none in the sweep, or none left when its
// verification reaches the run's other end) fails the bit with that step and slicer in the
// status; the bit's codes return to their reset values. An edge that the sweep found at the end
// of its code range (vref window at 0 or 62, t_up at +31, t_dn at -31, strobe window at 0 or 31)
// and a limited H are flagged in the status as cut by the range. abort_i (the sequencer's
// training time-out) stops the bit with reason "stopped".
//
// Status word (status_o):
//   [1:0]   0 never run, 1 running, 2 trained, 3 failed
//   [7:4]   reason: 0 none, 4 no lock, 5 no error-free vref code, 6 no error-free trim code at
//           the upper probe, 7 at the lower probe, 8 no error-free strobe code, 9 stopped
//   [9:8]   failing slicers (bit 8 even, bit 9 odd; both set for the strobe step)
//   [10]    checker locked (live)
//   [13:12] the lock try that locked (0: strobe 16, 1: 24, 2: 8, 3: 0)
//   [22:16] cut by the range: vref window, H limited, t_up_e, t_up_o, t_dn_e, t_dn_o, strobe window
//   [26:24] step now (0 lock, 1 vref, 2 upper probe, 3 lower probe, 4 strobe, 5 strobe centring)
// win_vref_o: [5:0] lo_e, [13:8] hi_e, [21:16] lo_o, [29:24] hi_o
// win_trim_o: [5:0] t_up_e, [13:8] t_up_o, [21:16] t_dn_e, [29:24] t_dn_o (6-bit two's complement)
// win_strobe_o: [4:0] strobe lo, [12:8] strobe hi, [21:16] V*, [29:24] H
//
// Logic depth: the widest step is the vref calculation (a 4-input 8-bit sum, a shift, two
// compares and a 6-bit add), done in one word clock of its own (StCalc); no multiply or divide.
// The trims' mean is taken in the word clock after the lower probe's verification (StNext).
module vref_train_bit (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        abort_i,
  input  logic [7:0]  settle_i,
  input  logic [7:0]  lock_wait_i,
  input  logic [15:0] trial_vref_i,
  input  logic [15:0] trial_trim_i,
  input  logic [15:0] trial_strobe_i,
  input  logic [15:0] trial_edge_i,
  input  logic [7:0]  stop_after_i,
  // the bit's checker
  input  logic        chk_locked_i,
  input  logic [15:0] chk_err_even_i,
  input  logic [15:0] chk_err_odd_i,
  output logic        chk_resync_o,
  output logic        chk_clear_o,
  output logic        chk_count_o,
  // register writes (taken only while not running)
  input  logic        we_vref_i,
  input  logic        we_trim_e_i,
  input  logic        we_trim_o_i,
  input  logic        we_strobe_i,
  input  logic [5:0]  wdata_i,
  // codes
  output logic [5:0]  vref_o,
  output logic [5:0]  trim_even_o,
  output logic [5:0]  trim_odd_o,
  output logic [4:0]  strobe_o,
  // status
  output logic        busy_o,
  output logic        ended_o,      // trained or failed
  output logic        failed_o,
  output logic [3:0]  reason_o,
  output logic [1:0]  fail_mask_o,
  output logic [31:0] status_o,
  output logic [31:0] win_vref_o,
  output logic [31:0] win_trim_o,
  output logic [31:0] win_strobe_o
);

  localparam logic [5:0] VrefReset   = 6'd30;
  localparam logic [4:0] StrobeReset = 5'd16;

  typedef enum logic [3:0] {
    StIdle,
    StLockSettle,
    StLockWait,
    StSettle,
    StCount,
    StEval,
    StCalc,
    StVerify,
    StNext,
    StDone,
    StFail
  } tr_state_e;

  typedef enum logic [2:0] {
    PhLock   = 3'd0,
    PhVref   = 3'd1,
    PhTrimUp = 3'd2,
    PhTrimDn = 3'd3,
    PhStrobe = 3'd4,
    PhCentre = 3'd5
  } tr_phase_e;

  tr_state_e         state_q, state_d;
  tr_phase_e         phase_q, phase_d;
  logic signed [6:0] pos_q, pos_d;
  logic [15:0]       wait_q, wait_d;
  logic [1:0]        try_q, try_d;
  logic [5:0]        vref_q, vref_d;
  logic signed [5:0] trim_e_q, trim_e_d, trim_o_q, trim_o_d;
  logic [4:0]        strobe_q, strobe_d;
  logic [5:0]        vlo_e_q, vlo_e_d, vhi_e_q, vhi_e_d, vlo_o_q, vlo_o_d, vhi_o_q, vhi_o_d;
  logic [5:0]        vstar_q, vstar_d, half_q, half_d;
  logic signed [6:0] tup_e_q, tup_e_d, tup_o_q, tup_o_d, tdn_e_q, tdn_e_d, tdn_o_q, tdn_o_d;
  logic [4:0]        slo_q, slo_d, shi_q, shi_d;
  logic [1:0]        result_q, result_d;
  logic [3:0]        reason_q, reason_d;
  logic [1:0]        fmask_q, fmask_d;
  logic [6:0]        cut_q, cut_d;
  // edge verification: 0 sweeping, 1 verifying (the strobe's upper end), 2 the strobe's lower end
  logic [1:0]        vf_q, vf_d;
  // the trims' edge verification (edge_bisect, one a slicer)
  logic              eb_load, eb_upd;
  logic signed [6:0] eb_in_e, eb_in_o, eb_out_e, eb_out_o, outward;
  logic signed [6:0] eb_code_e, eb_code_o, eb_edge_e, eb_edge_o;
  logic              eb_done_e, eb_done_o, eb_lost_e, eb_lost_o;

  // trackers: e = even slicer (in the strobe step: both slicers), o = odd slicer
  logic              trk_clear, trk_upd, pass_e, pass_o;
  logic [6:0]        len_e, len_o;
  logic signed [6:0] start_e, start_o, end_e, end_o;
  logic [7:0]        frun_e, frun_o;

  // step constants
  logic signed [6:0] step, last_pos;
  logic [15:0]       trial_n;

  // vref calculation
  logic [7:0]        sum4, dsum;
  logic [5:0]        vstar_c, h0_c, hmax_c, half_c;
  // trim and strobe calculation
  logic signed [6:0] tsum_e, tsum_o;
  logic [5:0]        ssum;

  logic              settled, counted, lock_timeout, sweep_end, stop_e, stop_o, early_stop;
  logic              strobe_ph;
  logic [5:0]        csum;
  logic [7:0]        sum4p;
  logic signed [6:0] tr_e, tr_o;
  logic              unused_bits;

  function automatic logic signed [5:0] sm_to_tc(input logic [5:0] sm);
    sm_to_tc = sm[5] ? $signed({1'b0, sm[4:0]}) : -$signed({1'b0, sm[4:0]});
  endfunction

  // tc is -31..+31 (never -32), so the magnitude fits t4:t0
  function automatic logic [5:0] tc_to_sm(input logic signed [5:0] tc);
    logic [4:0] mag;
    mag = (tc > 6'sd0) ? tc[4:0] : 5'(-tc);
    tc_to_sm = {tc > 6'sd0, mag};
  endfunction

  run_track u_trk_e (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .clear_i     (trk_clear),
    .upd_i       (trk_upd),
    .pass_i      (pass_e),
    .pos_i       (pos_q),
    .best_len_o  (len_e),
    .best_start_o(start_e),
    .best_end_o  (end_e),
    .fail_run_o  (frun_e)
  );

  run_track u_trk_o (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .clear_i     (trk_clear),
    .upd_i       (trk_upd),
    .pass_i      (pass_o),
    .pos_i       (pos_q),
    .best_len_o  (len_o),
    .best_start_o(start_o),
    .best_end_o  (end_o),
    .fail_run_o  (frun_o)
  );

  // step constants of the current sweep
  always_comb begin
    step     = 7'sd1;
    last_pos = 7'sd31;
    trial_n  = trial_trim_i;
    unique case (phase_q)
      PhVref: begin
        step     = 7'sd2;
        last_pos = 7'sd62;
        trial_n  = trial_vref_i;
      end
      PhTrimUp: begin
        step     = 7'sd1;
        last_pos = 7'sd31;
        trial_n  = trial_trim_i;
      end
      PhTrimDn: begin
        step     = -7'sd1;
        last_pos = -7'sd31;
        trial_n  = trial_trim_i;
      end
      PhStrobe: begin
        step     = 7'sd1;
        last_pos = 7'sd31;
        trial_n  = trial_strobe_i;
      end
      PhCentre: begin
        step     = 7'sd2;
        last_pos = 7'sd30;
        trial_n  = trial_strobe_i;
      end
      default: begin
        step     = 7'sd1;
        last_pos = 7'sd31;
        trial_n  = trial_trim_i;
      end
    endcase
    if (vf_q != 2'd0) begin
      trial_n = trial_edge_i;
    end
  end

  // the strobe code of each lock try
  logic [4:0] lock_strobe;
  always_comb begin
    unique case (try_q)
      2'd0:    lock_strobe = 5'd16;
      2'd1:    lock_strobe = 5'd24;
      2'd2:    lock_strobe = 5'd8;
      default: lock_strobe = 5'd0;
    endcase
  end

  // a trial's result, and whether the sweep ends with it
  assign strobe_ph = (phase_q == PhStrobe) || (phase_q == PhCentre);
  assign pass_e = strobe_ph ? ((chk_err_even_i == '0) && (chk_err_odd_i == '0))
                            : (chk_err_even_i == '0);
  assign pass_o = (chk_err_odd_i == '0);
  // a slicer may stop its sweep when it has a run and this failing trial makes E failures since
  // its run last grew
  assign stop_e = (len_e != 7'd0) && !pass_e && ({1'b0, frun_e} + 9'd1 >= {1'b0, stop_after_i});
  assign stop_o = (len_o != 7'd0) && !pass_o && ({1'b0, frun_o} + 9'd1 >= {1'b0, stop_after_i});
  assign early_stop = (stop_after_i != 8'd0) && stop_e && (strobe_ph || stop_o);
  assign sweep_end  = (pos_q == last_pos) || early_stop;

  assign settled      = ({8'd0, wait_q} + 24'd1 >= {16'd0, settle_i});
  assign counted      = ({1'b0, wait_q} + 17'd1 >= {1'b0, trial_n});
  assign lock_timeout = ({8'd0, wait_q} + 24'd1 >= {16'd0, lock_wait_i});

  // the vref calculation (step 1), from the trackers' registered results
  always_comb begin
    logic [5:0] lo_e, hi_e, lo_o, hi_o;
    lo_e    = start_e[5:0];
    hi_e    = end_e[5:0];
    lo_o    = start_o[5:0];
    hi_o    = end_o[5:0];
    sum4    = {2'b0, lo_e} + {2'b0, hi_e} + {2'b0, lo_o} + {2'b0, hi_o};
    sum4p   = sum4 + 8'd2;
    vstar_c = sum4p[7:2];
    dsum    = ({2'b0, hi_e} - {2'b0, lo_e}) + ({2'b0, hi_o} - {2'b0, lo_o});
    h0_c    = dsum[7:2];
    hmax_c  = (vstar_c < (6'd63 - vstar_c)) ? vstar_c : (6'd63 - vstar_c);
    half_c  = (h0_c < hmax_c) ? h0_c : hmax_c;
  end

  // the trim and strobe calculations (steps 4 and 5)
  assign tsum_e = tup_e_q + eb_edge_e;
  assign tsum_o = tup_o_q + eb_edge_o;
  assign ssum   = {1'b0, slo_q} + {1'b0, shi_q} + 6'd1;
  assign csum   = {1'b0, start_e[4:0]} + {1'b0, end_e[4:0]};   // both even: csum[0] = 0

  // edge verification at a probe (edge_bisect): from the sweep's edge (out: the next code, which
  // failed) and a code EdgeSpan inward of it (in), not past the run's start
  localparam logic signed [6:0] EdgeSpan = 7'sd8;
  assign outward = (phase_q == PhTrimUp) ? 7'sd1 : -7'sd1;
  always_comb begin
    logic signed [6:0] in_e, in_o;
    if (phase_q == PhTrimUp) begin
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
  // the bisections load when a trim sweep ends (StCalc) and take each verification trial's result
  assign eb_load  = (state_q == StCalc) && ((phase_q == PhTrimUp) || (phase_q == PhTrimDn));
  assign eb_upd   = (state_q == StEval) && (vf_q != 2'd0) &&
                    ((phase_q == PhTrimUp) || (phase_q == PhTrimDn));
  assign eb_out_e = end_e + outward;
  assign eb_out_o = end_o + outward;

  edge_bisect u_eb_e (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .load_i     (eb_load),
    .in_i       (eb_in_e),
    .out_i      (eb_out_e),
    .limit_i    (start_e),
    .upd_i      (eb_upd),
    .pass_i     (pass_e),
    .code_o     (eb_code_e),
    .done_o     (eb_done_e),
    .lost_o     (eb_lost_e),
    .edge_o     (eb_edge_e)
  );

  edge_bisect u_eb_o (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .load_i     (eb_load),
    .in_i       (eb_in_o),
    .out_i      (eb_out_o),
    .limit_i    (start_o),
    .upd_i      (eb_upd),
    .pass_i     (pass_o),
    .code_o     (eb_code_o),
    .done_o     (eb_done_o),
    .lost_o     (eb_lost_o),
    .edge_o     (eb_edge_o)
  );

  assign tr_e = (tsum_e + 7'sd1) >>> 1;
  assign tr_o = (tsum_o + 7'sd1) >>> 1;

  // bits that the calculations drop by design: the shifted-out LSBs and the sign extensions
  assign unused_bits = ^{dsum[1:0], sum4p[1:0], ssum[0], csum[0], tr_e[6], tr_o[6], start_e[6],
                         start_o[6], end_e[6], end_o[6], tup_e_q[6], tup_o_q[6], tdn_e_q[6],
                         tdn_o_q[6], eb_code_e[6], eb_code_o[6]};

  always_comb begin

    state_d   = state_q;
    phase_d   = phase_q;
    pos_d     = pos_q;
    wait_d    = wait_q;
    try_d     = try_q;
    vref_d    = vref_q;
    trim_e_d  = trim_e_q;
    trim_o_d  = trim_o_q;
    strobe_d  = strobe_q;
    vlo_e_d   = vlo_e_q;
    vhi_e_d   = vhi_e_q;
    vlo_o_d   = vlo_o_q;
    vhi_o_d   = vhi_o_q;
    vstar_d   = vstar_q;
    half_d    = half_q;
    tup_e_d   = tup_e_q;
    tup_o_d   = tup_o_q;
    tdn_e_d   = tdn_e_q;
    tdn_o_d   = tdn_o_q;
    slo_d     = slo_q;
    shi_d     = shi_q;
    result_d  = result_q;
    reason_d  = reason_q;
    fmask_d   = fmask_q;
    cut_d     = cut_q;
    vf_d      = vf_q;
    trk_clear = 1'b0;
    trk_upd   = 1'b0;
    chk_resync_o = 1'b0;
    chk_clear_o  = 1'b0;
    chk_count_o  = 1'b0;

    unique case (state_q)
      StIdle, StDone, StFail: begin
        if (we_vref_i) begin
          vref_d = wdata_i;
        end
        if (we_trim_e_i) begin
          trim_e_d = sm_to_tc(wdata_i);
        end
        if (we_trim_o_i) begin
          trim_o_d = sm_to_tc(wdata_i);
        end
        if (we_strobe_i) begin
          strobe_d = wdata_i[4:0];
        end
      end

      StLockSettle: begin
        wait_d = wait_q + 16'd1;
        if (settled) begin
          chk_resync_o = 1'b1;
          wait_d       = '0;
          state_d      = StLockWait;
        end
      end

      StLockWait: begin
        wait_d = wait_q + 16'd1;
        if (chk_locked_i) begin
          // the strobe's centring sweep begins: even strobe codes from 0, vref 30, trims 0
          phase_d   = PhCentre;
          pos_d     = 7'sd0;
          strobe_d  = 5'd0;
          wait_d    = '0;
          trk_clear = 1'b1;
          state_d   = StSettle;
        end else if (lock_timeout) begin
          wait_d = '0;
          if (try_q == 2'd3) begin
            state_d  = StFail;
            reason_d = 4'd4;
            fmask_d  = 2'b11;
          end else begin
            try_d   = try_q + 2'd1;
            state_d = StLockSettle;
            unique case (try_q)
              2'd0:    strobe_d = 5'd24;
              2'd1:    strobe_d = 5'd8;
              default: strobe_d = 5'd0;
            endcase
          end
        end
      end

      StSettle: begin
        wait_d = wait_q + 16'd1;
        if (settled) begin
          chk_clear_o = 1'b1;
          wait_d      = '0;
          state_d     = StCount;
        end
      end

      StCount: begin
        chk_count_o = 1'b1;
        wait_d      = wait_q + 16'd1;
        if (counted) begin
          wait_d  = '0;
          state_d = StEval;
        end
      end

      StEval: begin
        if (vf_q == 2'd0) begin
          // a sweep's trial
          trk_upd = 1'b1;
          if (sweep_end) begin
            state_d = StCalc;
          end else begin
            pos_d   = pos_q + step;
            state_d = StSettle;
            unique case (phase_q)
              PhVref:             vref_d = pos_d[5:0];
              PhTrimUp, PhTrimDn: begin
                trim_e_d = pos_d[5:0];
                trim_o_d = pos_d[5:0];
              end
              PhStrobe, PhCentre: strobe_d = pos_d[4:0];
              default:            state_d = StSettle;
            endcase
          end
        end else if (phase_q == PhStrobe) begin
          // verifying the strobe window's upper end (vf 1), then its lower end (vf 2)
          state_d = StSettle;
          if (pass_e) begin
            if (vf_q == 2'd1) begin
              vf_d     = 2'd2;
              strobe_d = slo_q;
            end else begin
              state_d = StNext;
            end
          end else if (slo_q == shi_q) begin
            state_d  = StFail;
            reason_d = 4'd8;
            fmask_d  = 2'b11;
          end else if (vf_q == 2'd1) begin
            shi_d    = shi_q - 5'd1;
            strobe_d = shi_q - 5'd1;
          end else begin
            slo_d    = slo_q + 5'd1;
            strobe_d = slo_q + 5'd1;
          end
        end else begin
          // verifying the trims' edges at a probe: each slicer's bisection takes the result
          state_d = StVerify;
        end
      end

      StVerify: begin
        // the word clock after the bisections' load or a verification trial: their new state, and
        // the trims of the next trial
        wait_d   = '0;
        state_d  = StSettle;
        trim_e_d = eb_code_e[5:0];
        trim_o_d = eb_code_o[5:0];
        if (eb_lost_e || eb_lost_o) begin
          state_d  = StFail;
          reason_d = (phase_q == PhTrimUp) ? 4'd6 : 4'd7;
          fmask_d  = {eb_lost_o, eb_lost_e};
        end else if (eb_done_e && eb_done_o) begin
          state_d = StNext;
        end
      end

      StCalc: begin
        // a sweep has ended: the vref calculation, or the start of an edge's verification
        wait_d  = '0;
        state_d = StSettle;
        unique case (phase_q)
          PhCentre: begin
            // the middle of the longest run of codes at which both slicers are error-free (the
            // strobe that locked if none is), then step 1: vref from code 0
            trk_clear = 1'b1;
            strobe_d  = (len_e != 7'd0) ? csum[5:1] : lock_strobe;
            phase_d   = PhVref;
            pos_d     = 7'sd0;
            vref_d    = 6'd0;
          end
          PhVref: begin
            trk_clear = 1'b1;
            vlo_e_d  = start_e[5:0];
            vhi_e_d  = end_e[5:0];
            vlo_o_d  = start_o[5:0];
            vhi_o_d  = end_o[5:0];
            vstar_d  = vstar_c;
            half_d   = half_c;
            cut_d[0] = (start_e == 7'sd0) || (end_e == 7'sd62) ||
                       (start_o == 7'sd0) || (end_o == 7'sd62);
            cut_d[1] = (half_c < h0_c);
            phase_d  = PhTrimUp;
            pos_d    = -7'sd31;
            vref_d   = vstar_c + half_c;
            trim_e_d = -6'sd31;
            trim_o_d = -6'sd31;
            if ((len_e == 7'd0) || (len_o == 7'd0)) begin
              state_d  = StFail;
              reason_d = 4'd5;
              fmask_d  = {len_o == 7'd0, len_e == 7'd0};
            end
          end
          PhTrimUp, PhTrimDn: begin
            vf_d     = 2'd1;
            state_d  = StVerify;
            if (phase_q == PhTrimUp) begin
              cut_d[2] = (end_e == 7'sd31);
              cut_d[3] = (end_o == 7'sd31);
            end else begin
              cut_d[4] = (end_e == -7'sd31);
              cut_d[5] = (end_o == -7'sd31);
            end
            if ((len_e == 7'd0) || (len_o == 7'd0)) begin
              state_d  = StFail;
              reason_d = (phase_q == PhTrimUp) ? 4'd6 : 4'd7;
              fmask_d  = {len_o == 7'd0, len_e == 7'd0};
            end
          end
          PhStrobe: begin
            vf_d     = 2'd1;
            slo_d    = start_e[4:0];
            shi_d    = end_e[4:0];
            strobe_d = end_e[4:0];
            cut_d[6] = (start_e == 7'sd0) || (end_e == 7'sd31);
            if (len_e == 7'd0) begin
              state_d  = StFail;
              reason_d = 4'd8;
              fmask_d  = 2'b11;
            end
          end
          default: begin
            state_d  = StFail;
            reason_d = 4'd9;
          end
        endcase
      end

      StNext: begin
        // an edge is verified: the next sweep, or the end
        trk_clear = 1'b1;
        vf_d      = 2'd0;
        wait_d    = '0;
        state_d   = StSettle;
        unique case (phase_q)
          PhTrimUp: begin
            tup_e_d  = eb_edge_e;
            tup_o_d  = eb_edge_o;
            phase_d  = PhTrimDn;
            pos_d    = 7'sd31;
            vref_d   = vstar_q - half_q;
            trim_e_d = 6'sd31;
            trim_o_d = 6'sd31;
          end
          PhTrimDn: begin
            tdn_e_d  = eb_edge_e;
            tdn_o_d  = eb_edge_o;
            phase_d  = PhStrobe;
            pos_d    = 7'sd0;
            vref_d   = vstar_q;
            trim_e_d = tr_e[5:0];
            trim_o_d = tr_o[5:0];
            strobe_d = 5'd0;
          end
          PhStrobe: begin
            strobe_d = ssum[5:1];
            state_d  = StDone;
            result_d = 2'd2;
          end
          default: begin
            state_d  = StFail;
            reason_d = 4'd9;
          end
        endcase
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    // every way into the failed state returns the codes to their reset values
    if ((state_d == StFail) && (state_q != StFail)) begin
      result_d = 2'd3;
      vref_d   = VrefReset;
      trim_e_d = '0;
      trim_o_d = '0;
      strobe_d = StrobeReset;
    end

    if (abort_i && (state_q != StIdle) && (state_q != StDone) && (state_q != StFail)) begin
      state_d  = StFail;
      result_d = 2'd3;
      reason_d = 4'd9;
      fmask_d  = 2'b00;
      vref_d   = VrefReset;
      trim_e_d = '0;
      trim_o_d = '0;
      strobe_d = StrobeReset;
    end

    if (start_i) begin
      state_d   = StLockSettle;
      phase_d   = PhLock;
      pos_d     = '0;
      wait_d    = '0;
      try_d     = '0;
      vref_d    = VrefReset;
      trim_e_d  = '0;
      trim_o_d  = '0;
      strobe_d  = StrobeReset;
      vlo_e_d   = '0;
      vhi_e_d   = '0;
      vlo_o_d   = '0;
      vhi_o_d   = '0;
      vstar_d   = '0;
      half_d    = '0;
      tup_e_d   = '0;
      tup_o_d   = '0;
      tdn_e_d   = '0;
      tdn_o_d   = '0;
      slo_d     = '0;
      shi_d     = '0;
      result_d  = 2'd1;
      reason_d  = '0;
      fmask_d   = '0;
      cut_d     = '0;
      vf_d      = '0;
      trk_clear = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= StIdle;
      phase_q  <= PhLock;
      pos_q    <= '0;
      wait_q   <= '0;
      try_q    <= '0;
      vref_q   <= VrefReset;
      trim_e_q <= '0;
      trim_o_q <= '0;
      strobe_q <= StrobeReset;
      vlo_e_q  <= '0;
      vhi_e_q  <= '0;
      vlo_o_q  <= '0;
      vhi_o_q  <= '0;
      vstar_q  <= '0;
      half_q   <= '0;
      tup_e_q  <= '0;
      tup_o_q  <= '0;
      tdn_e_q  <= '0;
      tdn_o_q  <= '0;
      slo_q    <= '0;
      shi_q    <= '0;
      result_q <= '0;
      reason_q <= '0;
      fmask_q  <= '0;
      cut_q    <= '0;
      vf_q     <= '0;
    end else begin
      state_q  <= state_d;
      phase_q  <= phase_d;
      pos_q    <= pos_d;
      wait_q   <= wait_d;
      try_q    <= try_d;
      vref_q   <= vref_d;
      trim_e_q <= trim_e_d;
      trim_o_q <= trim_o_d;
      strobe_q <= strobe_d;
      vlo_e_q  <= vlo_e_d;
      vhi_e_q  <= vhi_e_d;
      vlo_o_q  <= vlo_o_d;
      vhi_o_q  <= vhi_o_d;
      vstar_q  <= vstar_d;
      half_q   <= half_d;
      tup_e_q  <= tup_e_d;
      tup_o_q  <= tup_o_d;
      tdn_e_q  <= tdn_e_d;
      tdn_o_q  <= tdn_o_d;
      slo_q    <= slo_d;
      shi_q    <= shi_d;
      result_q <= result_d;
      reason_q <= reason_d;
      fmask_q  <= fmask_d;
      cut_q    <= cut_d;
      vf_q     <= vf_d;
    end
  end

  assign vref_o      = vref_q;
  assign trim_even_o = tc_to_sm(trim_e_q);
  assign trim_odd_o  = tc_to_sm(trim_o_q);
  assign strobe_o    = strobe_q;
  assign busy_o      = (result_q == 2'd1);
  assign ended_o     = (result_q == 2'd2) || (result_q == 2'd3);
  assign failed_o    = (result_q == 2'd3);
  assign reason_o    = reason_q;
  assign fail_mask_o = fmask_q;

  assign status_o = {5'd0, phase_q, 1'b0, cut_q, 2'd0, try_q, 1'b0, chk_locked_i, fmask_q,
                     reason_q, 2'd0, result_q};
  assign win_vref_o   = {2'd0, vhi_o_q, 2'd0, vlo_o_q, 2'd0, vhi_e_q, 2'd0, vlo_e_q};
  assign win_trim_o   = {2'd0, tdn_o_q[5:0], 2'd0, tdn_e_q[5:0], 2'd0, tup_o_q[5:0],
                         2'd0, tup_e_q[5:0]};
  assign win_strobe_o = {2'd0, half_q, 2'd0, vstar_q, 3'd0, shi_q, 3'd0, slo_q};

endmodule
