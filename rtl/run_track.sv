// run_track: the longest run of passing trials in a code sweep, for one slicer of a bit of the
// byte's training: the next state of a tracker (vref_train_pkg's trk_t) from its state now and a
// trial's result. Combinational: the state is a register of the training engine's bank
// (vref_train), and one tracker serves every bit and slicer in turn.
//
// A sweep visits codes in order (pos_i, signed, any step); after each trial upd_i = 1 with
// pass_i = 1 when the trial was error-free. The tracker keeps the current run of passing trials
// and the longest run so far: its first code in sweep order (best_start), its last code in sweep
// order (best_end) and its length in trials (best_len; 0 = no trial passed yet). A run that ties
// the longest does not replace it (the first longest run is kept). fail_run counts the failing
// trials since the longest run last grew (saturating at 63): a pass that does not make the
// longest run longer leaves it as it is, so stray passes beyond an edge (a short trial that
// missed the one failing pattern) do not hold a sweep's early stop off, while one error inside
// the eye does not end it either (the run that follows grows the longest again). clear_i starts
// a new sweep (it wins over upd_i). The engine's start clears every tracker.
//
// Sizes: pos is 7-bit signed (the trim sweeps' -64..+63 and the vref and strobe sweeps' 0..31
// fit). A trim sweep has at most 65 trials (every second code, TrimStep, and +63), the vref and
// strobe sweeps 32; a run's length takes 8 bits, so that a trim sweep of every code (128 trials,
// a run of 128 longer than one of 127) would fit too; the fail count saturates at 63, above any
// early stop that the sweeps use.
module run_track
  import vref_train_pkg::*;
(
  input  logic              clear_i,
  input  logic              upd_i,
  input  logic              pass_i,
  input  logic signed [6:0] pos_i,
  input  trk_t              q_i,
  output trk_t              d_o
);

  always_comb begin
    logic [7:0]        len1;
    logic signed [6:0] start1;
    len1   = q_i.cur_len + 8'd1;
    start1 = (q_i.cur_len == 8'd0) ? pos_i : q_i.cur_start;
    d_o    = q_i;
    if (clear_i) begin
      d_o = '0;
    end else if (upd_i) begin
      if (pass_i) begin
        d_o.cur_len   = len1;
        d_o.cur_start = start1;
        if (len1 > q_i.best_len) begin
          d_o.best_len   = len1;
          d_o.best_start = start1;
          d_o.best_end   = pos_i;
          d_o.fail_run   = '0;
        end
      end else begin
        d_o.cur_len  = '0;
        d_o.fail_run = (q_i.fail_run == 6'h3f) ? q_i.fail_run : q_i.fail_run + 6'd1;
      end
    end
  end

endmodule
