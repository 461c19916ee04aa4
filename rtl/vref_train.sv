// vref_train: Vref, trim and strobe training of the byte: NumBits instances of vref_train_bit,
// each with its own prbs7_chk on its received words, all run in parallel from one start.
//
// The algorithm is vref_train_bit's (its header). Each bit's checker is driven by its trainer
// while that trainer runs, and otherwise by the sequencer and the register interface (mis_*_i:
// the mission's count, and the clear and resync commands), so the mission counts and a test's
// counts use the same checkers.
//
// busy_o: some bit is training. ended_o: every bit has ended (trained or failed) since the last
// start. failed_o: the bits that failed. Per-bit words (status, windows) are vref_train_bit's.
module vref_train #(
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
  input  logic [5:0]               wdata_i,
  // codes
  output logic [NumBits-1:0][5:0]  vref_o,
  output logic [NumBits-1:0][5:0]  trim_even_o,
  output logic [NumBits-1:0][5:0]  trim_odd_o,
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
  output logic [NumBits-1:0][31:0] win_strobe_o
);

  logic [NumBits-1:0] bit_busy, bit_ended;

  for (genvar k = 0; k < int'(NumBits); k++) begin : g_bit
    logic        t_resync, t_clear, t_count;
    logic        c_resync, c_clear, c_count;
    logic        lock_k;
    logic        word_err_k;
    logic [15:0] err_e_k, err_o_k;

    assign c_resync = bit_busy[k] ? t_resync : mis_resync_i;
    assign c_clear  = bit_busy[k] ? t_clear : mis_clear_i;
    assign c_count  = bit_busy[k] ? t_count : mis_count_i;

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
      .locked_o    (lock_k),
      .word_err_o  (word_err_k),
      .err_even_o  (err_e_k),
      .err_odd_o   (err_o_k)
    );

    vref_train_bit u_bit (
      .clk_i         (clk_i),
      .rst_ni        (rst_ni),
      .start_i       (start_i),
      .abort_i       (abort_i),
      .settle_i      (settle_i),
      .lock_wait_i   (lock_wait_i),
      .trial_vref_i  (trial_vref_i),
      .trial_trim_i  (trial_trim_i),
      .trial_strobe_i(trial_strobe_i),
      .trial_edge_i  (trial_edge_i),
      .stop_after_i  (stop_after_i),
      .chk_locked_i  (lock_k),
      .chk_err_even_i(err_e_k),
      .chk_err_odd_i (err_o_k),
      .chk_resync_o  (t_resync),
      .chk_clear_o   (t_clear),
      .chk_count_o   (t_count),
      .we_vref_i     (we_vref_i[k]),
      .we_trim_e_i   (we_trim_e_i[k]),
      .we_trim_o_i   (we_trim_o_i[k]),
      .we_strobe_i   (we_strobe_i[k]),
      .wdata_i       (wdata_i),
      .vref_o        (vref_o[k]),
      .trim_even_o   (trim_even_o[k]),
      .trim_odd_o    (trim_odd_o[k]),
      .strobe_o      (strobe_o[k]),
      .busy_o        (bit_busy[k]),
      .ended_o       (bit_ended[k]),
      .failed_o      (failed_o[k]),
      .reason_o      (reason_o[k]),
      .fail_mask_o   (fail_mask_o[k]),
      .status_o      (status_o[k]),
      .win_vref_o    (win_vref_o[k]),
      .win_trim_o    (win_trim_o[k]),
      .win_strobe_o  (win_strobe_o[k])
    );

    assign locked_o[k]   = lock_k;
    assign err_even_o[k] = err_e_k;
    assign err_odd_o[k]  = err_o_k;
    assign trained_o[k]  = bit_ended[k] && !failed_o[k];

    logic unused_word_err;
    assign unused_word_err = word_err_k;
  end

  assign busy_o  = |bit_busy;
  assign ended_o = &bit_ended;

endmodule
