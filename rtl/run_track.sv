// run_track: the longest run of passing trials in a code sweep, for one slicer of vref_train_bit.
//
// A sweep visits codes in order (pos_i, signed, any step); after each trial upd_i = 1 with
// pass_i = 1 when the trial was error-free. The tracker keeps the current run of passing trials
// and the longest run so far: its first code in sweep order (best_start_o), its last code in sweep
// order (best_end_o) and its length in trials (best_len_o; 0 = no trial passed yet). A run that
// ties the longest does not replace it (the first longest run is kept). fail_run_o counts the
// failing trials since the longest run last grew (saturating at 255): a pass that does not make
// the longest run longer leaves it as it is, so stray passes beyond an edge (a short trial that
// missed the one failing pattern) do not hold a sweep's early stop off, while one error inside
// the eye does not end it either (the run that follows grows the longest again). clear_i starts
// a new sweep (it wins over upd_i). Reset: cleared.
//
// Sizes: pos is 7-bit signed (the trim sweep's -31..+31 and the vref sweep's 0..62 fit); a run is
// at most 64 trials, 7 bits.
module run_track (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              clear_i,
  input  logic              upd_i,
  input  logic              pass_i,
  input  logic signed [6:0] pos_i,
  output logic [6:0]        best_len_o,
  output logic signed [6:0] best_start_o,
  output logic signed [6:0] best_end_o,
  output logic [7:0]        fail_run_o
);

  logic [6:0]        cur_len_q, cur_len_d, best_len_q, best_len_d;
  logic signed [6:0] cur_start_q, cur_start_d, best_start_q, best_start_d, best_end_q, best_end_d;
  logic [7:0]        fail_run_q, fail_run_d;

  always_comb begin
    logic [6:0]        len1;
    logic signed [6:0] start1;
    len1         = cur_len_q + 7'd1;
    start1       = (cur_len_q == 7'd0) ? pos_i : cur_start_q;
    cur_len_d    = cur_len_q;
    cur_start_d  = cur_start_q;
    best_len_d   = best_len_q;
    best_start_d = best_start_q;
    best_end_d   = best_end_q;
    fail_run_d   = fail_run_q;
    if (clear_i) begin
      cur_len_d    = '0;
      cur_start_d  = '0;
      best_len_d   = '0;
      best_start_d = '0;
      best_end_d   = '0;
      fail_run_d   = '0;
    end else if (upd_i) begin
      if (pass_i) begin
        cur_len_d   = len1;
        cur_start_d = start1;
        if (len1 > best_len_q) begin
          best_len_d   = len1;
          best_start_d = start1;
          best_end_d   = pos_i;
          fail_run_d   = '0;
        end
      end else begin
        cur_len_d  = '0;
        fail_run_d = (fail_run_q == 8'hff) ? fail_run_q : fail_run_q + 8'd1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cur_len_q    <= '0;
      cur_start_q  <= '0;
      best_len_q   <= '0;
      best_start_q <= '0;
      best_end_q   <= '0;
      fail_run_q   <= '0;
    end else begin
      cur_len_q    <= cur_len_d;
      cur_start_q  <= cur_start_d;
      best_len_q   <= best_len_d;
      best_start_q <= best_start_d;
      best_end_q   <= best_end_d;
      fail_run_q   <= fail_run_d;
    end
  end

  assign best_len_o   = best_len_q;
  assign best_start_o = best_start_q;
  assign best_end_o   = best_end_q;
  assign fail_run_o   = fail_run_q;

endmodule
