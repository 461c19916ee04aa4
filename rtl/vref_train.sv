// vref_train: the byte's training engine: one sequencer for the Vref, trim and strobe training of
// all NumBits bits, each bit on its own checker (prbs7_chk).
//
// What each bit keeps (its codes, its two slicers' run trackers and edge bisections, its windows
// and its status: vref_train_pkg's bit_state_t) is a register of this engine's bank. One wait
// counter, one step (phase), one code position and one trial schedule serve every bit: the bits
// sweep in step, and each takes part in a step only while its own search needs it (its run
// flag). One copy of the logic that updates a bit (vref_train_bit: the search, its header) serves
// the eight in turn: after each trial, and at each step's end, the engine makes a pass over the
// bits, one a word clock, in which each bit takes what the engine asks of it (below). A bit whose sweep
// has ended (its early stop) leaves the sweep and freezes, trackers and all, while the others
// sweep on; a bit whose edges are verified waits while the others verify theirs; a bit that
// fails leaves the training. The engine moves on when no bit takes part in its step any more.
// So each bit runs the search of vref_train_bit's header on the same trials at the same codes as
// a trainer of its own would; only when its trials run differs (the slowest bit sets each step's
// length), and on a lane whose errors depend on where in PRBS7 a short trial falls that can move
// a code or two (docs/notes/logic-trial-phase.md).
//
// Trial: set the codes, wait settle_i word clocks (0 is taken as 1), clear the checkers' counts
// and flags in the last settle cycle, count over N words (0 is taken as 1), then take each bit's
// error flags (StEval). Sweeps use short trials (trial_vref_i, trial_trim_i, trial_strobe_i
// words); the verifications of the edges long ones (trial_edge_i words: 16 words, 256 bits, give
// each slicer all 127 phases of PRBS7).
//
// Passes: a pass reads one bit a word clock (its state, its flags and the pass's event, held in
// the read stage's registers), makes its next state in the word clock after (into the third
// stage's register) and writes it to the bank in the one after that, so the per-bit logic lies
// between two registers and the bank's eight write multiplexers after a register; a pass takes
// NumBits word clocks to read and two more to write. The state written goes to the bank with the
// widths of its two bisections at its trims (vref_train_pkg's eb_widths), made from it in the
// write stage, which the step's bisections start from when the bit is next read (vref_train_bit's
// header, "Logic depth"); they hold for every bit that trains, since only the pass writes such a
// bit's state. In a sweep the next trial's codes are the engine's next position whatever the
// bits found, so a trial's pass runs while the next trial settles and counts, and the next
// trial's evaluation waits only for the pass to have read its bits: a sweep's trial takes
// max(settle + N + 1, NumBits) word clocks (8 with the reset settings). When a trial's pass has
// written its last bit and no bit sweeps any more (a register, none_q), the trial under way is
// dropped and the step ends once its pass is written. A verification's next codes are each
// bit's own, so its trial waits for its pass to be written: settle + N + NumBits + 4 word clocks
// (30). Each step's end (its calculation, or the next sweep's codes) is a pass of its own, as are
// the lock's retries and end and the start.
//
// Steps (tr_phase_e): lock (with up to twelve tries: vref 70, 30, 110, each with strobe 16, 24, 8,
// 0, each waiting lock_wait_i word clocks after the resynchronisation for every bit not yet
// locked), strobe centring (even strobe codes 0..30), coarse vref (codes 0, 4, .., 124: the
// position is the index 0..31), upper probe (trims -64, -62, .., +62, +63: every second code,
// TrimStep), lower probe (no sweep at first: it verifies the lower edges that the upper probe's
// sweeps found), the upper edges at the lower probe (step 3b, no sweep: only when some bit's
// upper probe may follow its moved lower probe), strobe (0..31); then each bit's strobe window
// is verified and the bit has trained. A probe's step is repeated (its sweep, then the
// verification of the edges it found) while some bit's probe has moved (its redo flag: an edge
// verified at the end of the trims' range); the bits whose edges are verified wait (hold). The
// repeated sweeps: the upper probe's from -64 again while some bit that moved may still have its
// lower probe follow (its fol flag), from trim 0 up otherwise; the lower probe's from trim 0 down
// to -64. What each step finds, and the status words: vref_train_bit's header.
//
// Codes to the analog: each bit's registers, but while a bit takes part in a sweep, the code the
// sweep moves is the engine's position (vref in the vref sweep, both trims in the trim sweeps,
// the strobe in the two strobe sweeps). Trims leave as they are kept, 7-bit two's complement
// (-64..+63), the slicer's t6:t0. While a bit does not train (never run, trained or failed), its
// codes are written through we_*_i (trims in the same form, wdata_i[6:0]).
//
// Each bit's checker is driven by the engine while that bit trains, and otherwise by the
// sequencer and the register interface (mis_*_i: the mission's count, and the clear and resync
// commands), so the mission counts and a test's counts use the same checkers.
//
// busy_o: the engine runs or some bit is training. ended_o: the engine has stopped and every bit
// has ended (trained or failed) since the last start. failed_o: the bits that failed. abort_i
// (the sequencer's training time-out) fails every bit still training with reason "stopped" (its
// codes to their reset values) and stops the engine.
module vref_train
  import vref_train_pkg::*;
#(
  parameter int unsigned NumBits = 8
) (
  input  logic                     clk_i,
  input  logic                     rst_ni,
  input  logic                     start_i,
  input  logic                     abort_i,
  input  logic [7:0]               settle_i,
  input  logic [7:0]               lock_words_i,
  input  logic [7:0]               lock_wait_i,
  input  logic [15:0]              trial_vref_i,
  input  logic [15:0]              trial_trim_i,
  input  logic [15:0]              trial_strobe_i,
  input  logic [15:0]              trial_edge_i,
  input  logic [7:0]               stop_after_i,
  // received words, one 16-bit word a bit a word clock, bit 0 earliest
  input  logic [NumBits-1:0][15:0] rx_data_i,
  // checker control when a bit is not training
  input  logic                     mis_clear_i,
  input  logic                     mis_count_i,
  input  logic                     mis_resync_i,
  // register writes of the codes
  input  logic [NumBits-1:0]       we_vref_i,
  input  logic [NumBits-1:0]       we_trim_e_i,
  input  logic [NumBits-1:0]       we_trim_o_i,
  input  logic [NumBits-1:0]       we_strobe_i,
  input  logic [6:0]               wdata_i,
  // codes
  output logic [NumBits-1:0][6:0]  vref_o,
  output logic [NumBits-1:0][6:0]  trim_even_o,
  output logic [NumBits-1:0][6:0]  trim_odd_o,
  output logic [NumBits-1:0][4:0]  strobe_o,
  // checkers
  output logic [NumBits-1:0]       locked_o,
  output logic [NumBits-1:0][15:0] err_even_o,
  output logic [NumBits-1:0][15:0] err_odd_o,
  // status
  output logic                     busy_o,
  output logic                     ended_o,
  output logic [NumBits-1:0]       trained_o,
  output logic [NumBits-1:0]       failed_o,
  output logic [NumBits-1:0][3:0]  reason_o,
  output logic [NumBits-1:0][1:0]  fail_mask_o,
  output logic [NumBits-1:0][31:0] status_o,
  output logic [NumBits-1:0][31:0] win_vref_o,
  output logic [NumBits-1:0][31:0] win_trim_o,
  output logic [NumBits-1:0][31:0] win_strobe_o,
  output logic [NumBits-1:0][31:0] win_probe_o
);

  localparam int unsigned KW = $clog2(NumBits);
  localparam logic [KW-1:0] LastBit = KW'(NumBits - 1);

  typedef enum logic [3:0] {
    StIdle,
    StLockSettle,
    StLockWait,
    StSettle,
    StCount,
    StEval,
    StWait,      // a pass runs; when it has ended, the step it belongs to goes on
    StCalc,
    StNext
  } tr_state_e;

  tr_state_e         state_q, state_d;
  tr_phase_e         phase_q, phase_d;
  logic signed [6:0] pos_q, pos_d;
  logic [15:0]       wait_q, wait_d;
  logic [3:0]        try_q, try_d;
  logic              rep_q, rep_d;       // the EvNext pass repeats its probe's sweep
  logic              full_q, full_d;     // ... the upper probe's from -64 (a bit that redoes it
                                         // may still have its lower probe follow it)
  logic              fol_q, fol_d;       // the EvNext pass leaving the lower probe enters step 3b
  logic              vfy_q, vfy_d;       // 0 sweeping, 1 verifying the edges

  // a pass over the bits: its event, the engine's step of it and after it, the trial's code, and
  // each bit's flags (a trial's error flags; at the lock's end, e holds the checkers' lock)
  logic              pass_q, pass_d;
  logic [KW-1:0]     pk_q, pk_d;
  tr_event_e         pev_q, pev_d;
  tr_phase_e         pph_q, pph_d, pphn_q, pphn_d;
  logic signed [6:0] ppos_q, ppos_d;
  logic              plast_q, plast_d;
  logic [NumBits-1:0] cap_e_q, cap_e_d, cap_o_q, cap_o_d;
  logic              begin_pass;
  tr_event_e         begin_ev;

  bit_state_t        bank_q [NumBits];
  bit_state_t        bank_d [NumBits];
  // the pass's read stage: the bit read (its state and flags, and the pass's context, held for
  // one word clock), whose next state the third stage below then writes back
  logic              rv_q, rv_d;
  logic [KW-1:0]     rk_q, rk_d;
  bit_state_t        r_st_q, r_st_d, st_new;
  tr_event_e         r_ev_q, r_ev_d;
  tr_phase_e         r_ph_q, r_ph_d, r_phn_q, r_phn_d;
  logic signed [6:0] r_pos_q, r_pos_d;
  logic              r_last_q, r_last_d, r_e_q, r_e_d, r_o_q, r_o_d;
  logic [3:0]        r_try_q, r_try_d;
  logic              r_we;
  // the third stage: the bit's next state, registered, then written to the bank
  logic              w_we_q, w_last_trial_q;
  logic [KW-1:0]     wk_q;
  bit_state_t        w_st_q, w_st_wr;
  // a sweep's trial pass that has written its last bit and left no bit sweeping
  logic              none_q, none_d, any_after;
  // which code the engine sweeps (registers, from the engine's next state)
  logic              sw_vref_q, sw_trim_q, sw_strobe_q;

  // the sweep now: its step, last code and trial length
  logic signed [6:0] step, last_pos, next_pos;
  logic [15:0]       trial_n;
  logic              settled, counted, lock_timeout, last;
  logic              t_resync, t_clear, t_count;

  logic [NumBits-1:0] chk_locked, alive, run_bits, redo_bits, full_bits, fw_bits, flag_e, flag_o;
  logic [NumBits-1:0] bit_ended;
  logic               any_run, any_redo, any_full, any_fw, all_locked, unit_free, pass_done;

  always_comb begin
    step     = 7'sd1;
    last_pos = 7'sd31;
    trial_n  = trial_trim_i;
    unique case (phase_q)
      PhVref: begin
        // the sweep's index: vref code 4 x index, 0..124
        step     = 7'sd1;
        last_pos = 7'sd31;
        trial_n  = trial_vref_i;
      end
      PhTrimUp: begin
        step     = TrimStep;
        last_pos = TrimMax;
        trial_n  = trial_trim_i;
      end
      PhTrimDn: begin
        step     = -TrimStep;
        last_pos = TrimMin;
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
    if (vfy_q) begin
      trial_n = trial_edge_i;
    end
  end

  assign settled      = ({8'd0, wait_q} + 24'd1 >= {16'd0, settle_i});
  assign counted      = ({1'b0, wait_q} + 17'd1 >= {1'b0, trial_n});
  assign lock_timeout = ({8'd0, wait_q} + 24'd1 >= {16'd0, lock_wait_i});
  assign last         = (pos_q == last_pos);
  // the next position: a step on, or the sweep's last code when a step would pass it (the trim
  // sweeps: +62, then +63)
  assign next_pos     = (step > 7'sd0) ? ((pos_q > last_pos - step) ? last_pos : pos_q + step)
                                       : ((pos_q < last_pos - step) ? last_pos : pos_q + step);

  // a bit's state after reset: never run, its codes at their reset values
  function automatic bit_state_t bit_reset();
    bit_state_t r;
    r        = '0;
    r.ph     = PhLock;
    r.vref   = VrefReset;
    r.strobe = StrobeReset;
    return r;
  endfunction

  // the step that follows an event (the status shows it from the pass on); an EvNext that repeats
  // its probe's sweep stays in its step
  function automatic tr_phase_e next_phase(input tr_event_e ev, input tr_phase_e ph,
                                           input logic rep, input logic fol);
    next_phase = ph;
    if (ev == EvCentre) begin
      next_phase = PhCentre;
    end else if (ev == EvCalc && ph == PhCentre) begin
      next_phase = PhVref;
    end else if (ev == EvCalc && ph == PhVref) begin
      next_phase = PhTrimUp;
    end else if (ev == EvNext && rep) begin
      next_phase = ph;
    end else if (ev == EvNext && ph == PhTrimUp) begin
      next_phase = PhTrimDn;
    end else if (ev == EvNext && ph == PhTrimDn && fol) begin
      next_phase = PhTrimFol;
    end else if (ev == EvNext) begin
      next_phase = PhStrobe;
    end
  endfunction

  // the bit of the pass, and its next state: read in one word clock, made in the next, written
  // in the one after
  always_comb begin
    rv_d     = pass_q;
    rk_d     = pk_q;
    r_st_d   = bank_q[pk_q];
    r_ev_d   = pev_q;
    r_ph_d   = pph_q;
    r_phn_d  = pphn_q;
    r_pos_d  = ppos_q;
    r_last_d = plast_q;
    r_try_d  = try_q;
    r_e_d    = cap_e_q[pk_q];
    r_o_d    = cap_o_q[pk_q];
    if (abort_i && !start_i) begin
      rv_d = 1'b0;
    end
  end

  vref_train_bit u_step (
    .ev_i        (rv_q ? r_ev_q : tr_event_e'(EvNone)),
    .st_i        (r_st_q),
    .phase_i     (r_ph_q),
    .phase_n_i   (r_phn_q),
    .pos_i       (r_pos_q),
    .last_i      (r_last_q),
    .try_i       (r_try_q),
    .stop_after_i(stop_after_i),
    .locked_i    (r_e_q),
    .err_e_i     (r_e_q),
    .err_o_i     (r_o_q),
    .st_o        (st_new)
  );

  // a bit that does not train is left as it is (its state as read may be a word clock old)
  assign r_we = rv_q && ((r_ev_q == EvStart) || (r_st_q.result == 2'd1));

  // the engine decides on what a pass found once its last bit is written (pass_done); a new pass
  // may begin reading while the last bit of the one before is written (unit_free)
  assign any_run    = |run_bits;
  assign any_redo   = |redo_bits;
  assign any_full   = |(redo_bits & full_bits);
  assign any_fw     = |fw_bits;
  assign all_locked = ((alive & ~chk_locked) == '0);
  assign unit_free  = !pass_q || (pk_q == LastBit);
  assign pass_done  = !pass_q && !rv_q && !w_we_q && !w_last_trial_q;

  // whether any bit still sweeps once the bit written now is in (for a sweep's trial pass's last
  // bit): the flag that lets the engine drop the trial under way is a register, so the pass's
  // result is not on the engine's decision path
  always_comb begin
    logic [NumBits-1:0] after;
    after = run_bits;
    if (w_we_q) begin
      after[wk_q] = w_st_q.run;
    end
    any_after = |after;
    none_d    = none_q;
    if (w_last_trial_q) begin
      none_d = !any_after;
    end
    if (begin_pass && (begin_ev != EvTrial)) begin
      none_d = 1'b0;
    end
    if (start_i || abort_i) begin
      none_d = 1'b0;
    end
  end

  always_comb begin
    state_d    = state_q;
    phase_d    = phase_q;
    pos_d      = pos_q;
    wait_d     = wait_q;
    try_d      = try_q;
    rep_d      = rep_q;
    full_d     = full_q;
    fol_d      = fol_q;
    vfy_d      = vfy_q;
    begin_pass = 1'b0;
    begin_ev   = tr_event_e'(EvNone);
    t_resync   = 1'b0;
    t_clear    = 1'b0;
    t_count    = 1'b0;

    unique case (state_q)
      StIdle: begin
        state_d = StIdle;
      end

      StLockSettle: begin
        wait_d = wait_q + 16'd1;
        if (settled) begin
          t_resync = 1'b1;
          wait_d   = '0;
          state_d  = StLockWait;
        end
      end

      StLockWait: begin
        wait_d = wait_q + 16'd1;
        if (all_locked || lock_timeout) begin
          // the lock ends when every bit has locked or the last try has timed out (a bit still
          // not locked then fails); otherwise the bits not locked try the next strobe
          begin_pass = 1'b1;
          begin_ev   = tr_event_e'((all_locked || (try_q == 4'd11)) ? EvCentre : EvRetry);
          wait_d     = '0;
          state_d    = StWait;
        end
      end

      StSettle: begin
        wait_d = wait_q + 16'd1;
        if (settled) begin
          t_clear = 1'b1;
          wait_d  = '0;
          state_d = StCount;
        end
      end

      StCount: begin
        t_count = 1'b1;
        wait_d  = wait_q + 16'd1;
        if (counted) begin
          wait_d  = '0;
          state_d = StEval;
        end
      end

      StEval: begin
        if (!unit_free) begin
          // the pass over the trial before is still reading its bits
          state_d = StEval;
        end else if (!vfy_q) begin
          // a sweep's trial: its pass runs while the next trial settles and counts (a trial after
          // the last bit has stopped is dropped once a pass has found that, below)
          begin_pass = 1'b1;
          begin_ev   = EvTrial;
          if (last) begin
            state_d = StWait;
          end else begin
            pos_d   = next_pos;
            state_d = StSettle;
          end
        end else begin
          // a verification's trial: the next trial's codes come from its pass
          begin_pass = 1'b1;
          begin_ev   = EvVtrial;
          state_d    = StWait;
        end
      end

      StWait: begin
        if (pass_done) begin
          wait_d  = '0;
          state_d = StSettle;
          unique case (pev_q)
            EvStart: begin
              state_d = StLockSettle;
            end
            EvRetry: begin
              try_d   = try_q + 4'd1;
              state_d = StLockSettle;
            end
            EvCentre: begin
              phase_d = PhCentre;
              pos_d   = 7'sd0;
            end
            EvTrial: begin
              state_d = StCalc;
            end
            EvVtrial: begin
              if (!any_run) begin
                state_d = tr_state_e'((phase_q == PhStrobe) ? StIdle : StNext);
              end
            end
            EvCalc: begin
              unique case (phase_q)
                PhCentre: begin
                  phase_d = PhVref;
                  pos_d   = 7'sd0;
                end
                PhVref: begin
                  phase_d = PhTrimUp;
                  pos_d   = TrimMin;
                end
                default: begin
                  // the edges' verification, or, when no bit verifies (every bit's probe moved,
                  // or waits), straight to the step's next sweep
                  vfy_d = 1'b1;
                  if (!any_run && (phase_q != PhStrobe)) begin
                    state_d = StNext;
                  end
                end
              endcase
            end
            EvNext: begin
              vfy_d = 1'b0;
              if (rep_q) begin
                // the probe's sweep again, for the bits whose probe moved: the upper probe's from
                // -64 when one of them may still have its lower probe follow it, else, as the
                // lower probe's, from the trims' middle (vref_train_bit's header)
                pos_d = ((phase_q == PhTrimUp) && full_q) ? TrimMin : 7'sd0;
              end else if (phase_q == PhTrimUp) begin
                // the lower probe's step begins with the verification of the lower edges that
                // the upward sweeps found: no sweep, straight to its calculation
                phase_d = PhTrimDn;
                pos_d   = 7'sd0;
                state_d = StCalc;
              end else if ((phase_q == PhTrimDn) && fol_q) begin
                // step 3b: the upper edges verified at the lower probe, for the bits whose upper
                // probe may follow their lower one: no sweep
                phase_d = PhTrimFol;
                pos_d   = 7'sd0;
                state_d = StCalc;
              end else begin
                phase_d = PhStrobe;
                pos_d   = 7'sd0;
              end
            end
            default: begin
              state_d = StIdle;
            end
          endcase
          // a step that would begin with no bit taking part ends the training (every bit has
          // trained or failed)
          if ((state_d == StSettle) && !any_run) begin
            state_d = StIdle;
          end
        end
      end

      StCalc: begin
        // after every bit's last trial is written
        if (pass_done) begin
          begin_pass = 1'b1;
          begin_ev   = EvCalc;
          state_d    = StWait;
        end
      end

      StNext: begin
        begin_pass = 1'b1;
        begin_ev   = EvNext;
        rep_d      = any_redo;
        full_d     = any_full;
        fol_d      = !any_redo && (phase_q == PhTrimDn) && any_fw;
        state_d    = StWait;
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    // a sweep's pass that has found no bit sweeping any more drops the trial under way
    if (((state_q == StSettle) || (state_q == StCount) || (state_q == StEval)) && !vfy_q &&
        none_q) begin
      state_d    = StCalc;
      wait_d     = '0;
      begin_pass = 1'b0;
      pos_d      = pos_q;
    end

    if (abort_i) begin
      state_d    = StIdle;
      begin_pass = 1'b0;
    end

    if (start_i) begin
      state_d    = StWait;
      phase_d    = PhLock;
      pos_d      = '0;
      wait_d     = '0;
      try_d      = '0;
      rep_d      = 1'b0;
      full_d     = 1'b0;
      fol_d      = 1'b0;
      vfy_d      = 1'b0;
      begin_pass = 1'b1;
      begin_ev   = EvStart;
    end
  end

  // the pass: its registers, and each bit's next state
  always_comb begin
    pass_d  = pass_q;
    pk_d    = pk_q;
    pev_d   = pev_q;
    pph_d   = pph_q;
    pphn_d  = pphn_q;
    ppos_d  = ppos_q;
    plast_d = plast_q;
    cap_e_d = cap_e_q;
    cap_o_d = cap_o_q;
    if (pass_q) begin
      pk_d = pk_q + KW'(1);
      if (pk_q == LastBit) begin
        pass_d = 1'b0;
      end
    end
    if (begin_pass) begin
      pass_d  = 1'b1;
      pk_d    = '0;
      pev_d   = begin_ev;
      pph_d   = tr_phase_e'((begin_ev == EvStart) ? PhLock : phase_q);
      pphn_d  = tr_phase_e'((begin_ev == EvStart) ? PhLock :
                            next_phase(begin_ev, phase_q, rep_d, fol_d));
      ppos_d  = pos_q;
      plast_d = last;
      if ((begin_ev == EvRetry) || (begin_ev == EvCentre)) begin
        cap_e_d = chk_locked;
        cap_o_d = '0;
      end else begin
        cap_e_d = flag_e;
        cap_o_d = flag_o;
      end
    end
    if (abort_i && !start_i) begin
      pass_d = 1'b0;
    end
  end

  // the state that the pass writes, with the widths of its bisections at its trims (what the
  // step's bisections start from when the bit is next read: vref_train_pkg's eb_widths), made
  // here from the state written, so that they hold for every bit that trains
  always_comb begin
    w_st_wr     = w_st_q;
    w_st_wr.w_e = eb_widths(w_st_q.eb_e.in, w_st_q.eb_e.out, {w_st_q.trim_e[6], w_st_q.trim_e});
    w_st_wr.w_o = eb_widths(w_st_q.eb_o.in, w_st_q.eb_o.out, {w_st_q.trim_o[6], w_st_q.trim_o});
  end

  always_comb begin
    for (int k = 0; k < int'(NumBits); k++) begin
      bit_state_t t;
      t = bank_q[k];
      if (w_we_q && (wk_q == KW'(k))) begin
        t = w_st_wr;
      end
      // register writes reach a bit that does not train (the register interface takes none while
      // the engine runs, so they never meet a pass's write)
      if (!alive[k]) begin
        if (we_vref_i[k]) begin
          t.vref = wdata_i;
        end
        if (we_trim_e_i[k]) begin
          t.trim_e = wdata_i;
        end
        if (we_trim_o_i[k]) begin
          t.trim_o = wdata_i;
        end
        if (we_strobe_i[k]) begin
          t.strobe = wdata_i[4:0];
        end
      end
      if (abort_i && alive[k]) begin
        t.result = 2'd3;
        t.reason = 4'd9;
        t.fmask  = 2'b00;
        t.run    = 1'b0;
        t.redo   = 1'b0;
        t.hold   = 1'b0;
        t.ph     = phase_q;
        t.vref   = VrefReset;
        t.trim_e = '0;
        t.trim_o = '0;
        t.strobe = StrobeReset;
      end
      bank_d[k] = t;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= StIdle;
      phase_q <= PhLock;
      pos_q   <= '0;
      wait_q  <= '0;
      try_q   <= '0;
      rep_q   <= 1'b0;
      full_q  <= 1'b0;
      fol_q   <= 1'b0;
      vfy_q   <= 1'b0;
      pass_q  <= 1'b0;
      pk_q    <= '0;
      pev_q   <= tr_event_e'(EvNone);
      pph_q   <= PhLock;
      pphn_q  <= PhLock;
      ppos_q  <= '0;
      plast_q <= 1'b0;
      cap_e_q <= '0;
      cap_o_q <= '0;
      rv_q     <= 1'b0;
      w_we_q   <= 1'b0;
      w_last_trial_q <= 1'b0;
      wk_q     <= '0;
      w_st_q   <= bit_reset();
      none_q   <= 1'b0;
      sw_vref_q   <= 1'b0;
      sw_trim_q   <= 1'b0;
      sw_strobe_q <= 1'b0;
      rk_q     <= '0;
      r_st_q   <= bit_reset();
      r_ev_q   <= tr_event_e'(EvNone);
      r_ph_q   <= PhLock;
      r_phn_q  <= PhLock;
      r_pos_q  <= '0;
      r_last_q <= 1'b0;
      r_try_q  <= '0;
      r_e_q    <= 1'b0;
      r_o_q    <= 1'b0;
    end else begin
      state_q <= state_d;
      phase_q <= phase_d;
      pos_q   <= pos_d;
      wait_q  <= wait_d;
      try_q   <= try_d;
      rep_q   <= rep_d;
      full_q  <= full_d;
      fol_q   <= fol_d;
      vfy_q   <= vfy_d;
      pass_q  <= pass_d;
      pk_q    <= pk_d;
      pev_q   <= pev_d;
      pph_q   <= pph_d;
      pphn_q  <= pphn_d;
      ppos_q  <= ppos_d;
      plast_q <= plast_d;
      cap_e_q <= cap_e_d;
      cap_o_q <= cap_o_d;
      rv_q     <= rv_d;
      w_we_q   <= r_we && !(abort_i && !start_i);
      w_last_trial_q <= rv_q && (r_ev_q == EvTrial) && (rk_q == LastBit) &&
                        !(abort_i && !start_i);
      wk_q     <= rk_q;
      w_st_q   <= st_new;
      none_q   <= none_d;
      sw_vref_q   <= !vfy_d && (state_d != StIdle) && (phase_d == PhVref);
      sw_trim_q   <= !vfy_d && (state_d != StIdle) &&
                     ((phase_d == PhTrimUp) || (phase_d == PhTrimDn));
      sw_strobe_q <= !vfy_d && (state_d != StIdle) &&
                     ((phase_d == PhStrobe) || (phase_d == PhCentre));
      rk_q     <= rk_d;
      r_st_q   <= r_st_d;
      r_ev_q   <= r_ev_d;
      r_ph_q   <= r_ph_d;
      r_phn_q  <= r_phn_d;
      r_pos_q  <= r_pos_d;
      r_last_q <= r_last_d;
      r_try_q  <= r_try_d;
      r_e_q    <= r_e_d;
      r_o_q    <= r_o_d;
    end
  end

  for (genvar k = 0; k < int'(NumBits); k++) begin : g_bit
    logic        c_resync, c_clear, c_count, sweeping, run_k;
    logic        word_err_k;
    logic [15:0] err_e_k, err_o_k;
    bit_state_t  b;

    always_ff @(posedge clk_i or negedge rst_ni) begin
      if (!rst_ni) begin
        bank_q[k] <= bit_reset();
      end else begin
        bank_q[k] <= bank_d[k];
      end
    end

    assign b     = bank_q[k];
    assign run_k = b.run;    // takes part in the engine's step (a name for benches to read)
    assign alive[k]   = (b.result == 2'd1);
    assign run_bits[k] = run_k;
    assign redo_bits[k] = b.redo;
    // a bit whose upper probe's sweep, repeated, starts at -64 (its lower probe may still follow
    // it), and one whose upper probe may follow its moved lower one (step 3b)
    assign full_bits[k] = b.fol;
    assign fw_bits[k]   = alive[k] && (b.mv_up == 4'd0) && (b.mv_dn != 4'd0);

    // the engine's commands reach the checkers of the bits that train: the resynchronisation
    // only those not locked yet, the trials' clear and count all of them
    assign c_resync = alive[k] ? (t_resync && !chk_locked[k]) : mis_resync_i;
    assign c_clear  = alive[k] ? t_clear : mis_clear_i;
    assign c_count  = alive[k] ? t_count : mis_count_i;

    prbs7_chk #(
      .Width(16),
      .CntW (16)
    ) u_chk (
      .clk_i       (clk_i),
      .rst_ni      (rst_ni),
      .data_i      (rx_data_i[k]),
      .resync_i    (c_resync),
      .lock_words_i(lock_words_i),
      .clear_i     (c_clear),
      .count_i     (c_count),
      .locked_o    (chk_locked[k]),
      .word_err_o  (word_err_k),
      .err_even_o  (err_e_k),
      .err_odd_o   (err_o_k),
      .flag_even_o (flag_e[k]),
      .flag_odd_o  (flag_o[k])
    );

    // the code that a sweep moves is the engine's position while the engine sweeps and the bit
    // trains (a bit whose own sweep has ended, or that does not sweep in this step, shows it too,
    // with its trackers frozen: no trial reads its codes until the next step sets them); the
    // selects are registers of their own, so that each code leaves through one multiplexer
    assign sweeping = alive[k];
    assign vref_o[k]      = (sw_vref_q && sweeping) ? {pos_q[4:0], 2'b00} : b.vref;
    assign trim_even_o[k] = (sw_trim_q && sweeping) ? pos_q : b.trim_e;
    assign trim_odd_o[k]  = (sw_trim_q && sweeping) ? pos_q : b.trim_o;
    assign strobe_o[k]    = (sw_strobe_q && sweeping) ? pos_q[4:0] : b.strobe;

    assign locked_o[k]    = chk_locked[k];
    assign err_even_o[k]  = err_e_k;
    assign err_odd_o[k]   = err_o_k;
    assign bit_ended[k]   = (b.result == 2'd2) || (b.result == 2'd3);
    assign failed_o[k]    = (b.result == 2'd3);
    assign trained_o[k]   = (b.result == 2'd2);
    assign reason_o[k]    = b.reason;
    assign fail_mask_o[k] = b.fmask;
    assign status_o[k]    = {b.sc, b.ph, 1'b0, b.cut, b.ltry, 1'b0, chk_locked[k], b.fmask,
                             b.reason, 2'd0, b.result};
    assign win_vref_o[k]  = {1'd0, b.vhi_o, 1'd0, b.vlo_o, 1'd0, b.vhi_e, 1'd0, b.vlo_e};
    assign win_trim_o[k]  = {1'd0, b.tdn_o, 1'd0, b.tdn_e, 1'd0, b.tup_o, 1'd0, b.tup_e};
    assign win_strobe_o[k] = {1'd0, b.half, 1'd0, b.vstar, 3'd0, b.shi, 3'd0, b.slo};
    assign win_probe_o[k]  = {8'd0, b.mv_dn, b.mv_up, 1'd0, b.vdn, 1'd0, b.vup};

    // what the pass alone reads: the strobe verification's phase, the trackers, the bisections
    // and their widths
    logic unused_word_err, unused_state;
    assign unused_word_err = word_err_k;
    assign unused_state    = ^{b.vf, b.hold, b.fw, b.trk_e, b.trk_o, b.eb_e, b.eb_o, b.w_e,
                               b.w_o};
  end

  assign busy_o  = (state_q != StIdle) || !pass_done || (|alive);
  assign ended_o = (state_q == StIdle) && pass_done && (&bit_ended);

endmodule
