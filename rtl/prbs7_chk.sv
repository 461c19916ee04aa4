// prbs7_chk: self-synchronising PRBS7 checker (x^7 + x^6 + 1) for one DQ bit, Width bits a word
// clock, with lock detection and saturating error counts kept apart for the two slicers.
//
// Received word: data_i[0] is the earliest bit in time. Bits 0, 2, 4, ... come from the even
// slicer, bits 1, 3, 5, ... from the odd slicer (the deserialiser interleaves them so).
//
// Pipeline: data_i is registered (data_q) on every word clock. In the cycle that data_q holds a
// word, exp is the PRBS7 continuation of state_q (the seven bits before data_q[0] in time:
// state_q[k] = b[n-1-k], with n the index of data_q[0], as in prbs7.sv), err = data_q ^ exp, and
// count_i = 1 in that cycle adds err's ones to the counts at the next edge. So the word present
// at data_i before edge t is counted when count_i is high in the cycle after edge t.
//
// Two modes:
// - sync (after reset or resync_i): state_q is taken from the received stream (the last seven
//   bits of the previous word), so the checker needs no knowledge of the lane's latency. A word
//   is error-free when it equals the continuation of the stream's own last seven bits and is not
//   all zero (an all-zero stream satisfies the recurrence, but no seven bits of PRBS7 are all
//   zero, so a stuck-at-0 bit never locks). lock_words_i (V) consecutive error-free words lock.
//   V = 0 is taken as 1.
// - locked (locked_o = 1): the reference runs free (state_q takes exp's last seven bits), so an
//   error in the stream is counted once and does not propagate into later comparisons. It stays
//   locked until resync_i, whatever the errors.
//
// Counts: err_even_o counts mismatches at even word positions, err_odd_o at odd ones, each
// saturating at all ones (2^CntW - 1). clear_i zeroes both (it wins over count_i). The number of
// bits a count covers is Width/2 times the number of word clocks that count_i was high: the
// caller states it (vref_train counts a trial's N words; seq counts the mission's words).
//
// Flags: flag_even_o and flag_odd_o are 1 when their slicer made an error in the words counted
// since the last clear (a count above 0, without its width): what a trial that only asks
// "error-free?" needs (the byte's training reads them; the counts are for the registers).
//
// Sizes: Width = 16 (the word clock carries 16 bits of a 12.8 Gb/s lane at 800 MHz); CntW = 16
// bits of count (65535 errors, far above the 8 N of any trial).
module prbs7_chk #(
  parameter int unsigned Width = 16,
  parameter int unsigned CntW  = 16
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] data_i,        // received word, bit 0 earliest
  input  logic             resync_i,      // leave lock, take the state from the stream again
  input  logic [7:0]       lock_words_i,  // V: consecutive error-free words that lock
  input  logic             clear_i,       // zero both counts
  input  logic             count_i,       // count the errors of the word held this cycle
  output logic             locked_o,
  output logic             word_err_o,    // the word held this cycle has a mismatch
  output logic [CntW-1:0]  err_even_o,
  output logic [CntW-1:0]  err_odd_o,
  output logic             flag_even_o,
  output logic             flag_odd_o
);

  localparam int unsigned PopW = $clog2(Width / 2 + 1);

  logic [Width-1:0] data_q;
  logic [6:0]       state_q, state_d;
  logic [Width-1:0] exp_w, err_w;
  logic [6:0]       exp_last, data_last;
  logic             locked_q, locked_d;
  logic [7:0]       ok_cnt_q, ok_cnt_d;
  logic             word_ok;
  logic [CntW-1:0]  cnt_even_q, cnt_even_d, cnt_odd_q, cnt_odd_d;
  logic [PopW-1:0]  pop_even, pop_odd;
  logic             flag_even_q, flag_even_d, flag_odd_q, flag_odd_d;

  // The PRBS7 continuation of state_q, unrolled as in prbs7.sv.
  always_comb begin
    logic [Width+6:0] seq;  // seq[6:0] = past bits (seq[6] most recent), seq[Width+6:7] = new
    for (int k = 0; k < 7; k++) begin
      seq[6-k] = state_q[k];
    end
    for (int i = 0; i < int'(Width); i++) begin
      seq[7+i] = seq[7+i-6] ^ seq[7+i-7];
    end
    for (int i = 0; i < int'(Width); i++) begin
      exp_w[i] = seq[7+i];
    end
  end

  // The last seven bits in time of a word, in state order (element 0 = the latest bit).
  always_comb begin
    for (int k = 0; k < 7; k++) begin
      exp_last[k]  = exp_w[int'(Width)-1-k];
      data_last[k] = data_q[int'(Width)-1-k];
    end
  end

  assign err_w   = data_q ^ exp_w;
  assign word_ok = (err_w == '0) && (data_q != '0);

  // Ones of err at the even and at the odd positions.
  always_comb begin
    pop_even = '0;
    pop_odd  = '0;
    for (int i = 0; i < int'(Width); i += 2) begin
      pop_even = pop_even + PopW'(err_w[i]);
      pop_odd  = pop_odd + PopW'(err_w[i+1]);
    end
  end

  always_comb begin
    logic [CntW:0] sum_even, sum_odd;
    sum_even = {1'b0, cnt_even_q} + (CntW+1)'(pop_even);
    sum_odd  = {1'b0, cnt_odd_q} + (CntW+1)'(pop_odd);
    cnt_even_d  = cnt_even_q;
    cnt_odd_d   = cnt_odd_q;
    flag_even_d = flag_even_q;
    flag_odd_d  = flag_odd_q;
    if (clear_i) begin
      cnt_even_d  = '0;
      cnt_odd_d   = '0;
      flag_even_d = 1'b0;
      flag_odd_d  = 1'b0;
    end else if (count_i) begin
      cnt_even_d  = sum_even[CntW] ? '1 : sum_even[CntW-1:0];
      cnt_odd_d   = sum_odd[CntW] ? '1 : sum_odd[CntW-1:0];
      flag_even_d = flag_even_q || (pop_even != '0);
      flag_odd_d  = flag_odd_q || (pop_odd != '0);
    end
  end

  always_comb begin
    locked_d = locked_q;
    ok_cnt_d = ok_cnt_q;
    state_d  = locked_q ? exp_last : data_last;
    if (resync_i) begin
      locked_d = 1'b0;
      ok_cnt_d = '0;
    end else if (!locked_q) begin
      if (word_ok) begin
        ok_cnt_d = (ok_cnt_q == 8'hff) ? ok_cnt_q : ok_cnt_q + 8'd1;
        if ({1'b0, ok_cnt_q} + 9'd1 >= {1'b0, lock_words_i}) begin
          locked_d = 1'b1;
        end
      end else begin
        ok_cnt_d = '0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_q     <= '0;
      state_q    <= '0;
      locked_q   <= 1'b0;
      ok_cnt_q   <= '0;
      cnt_even_q <= '0;
      cnt_odd_q  <= '0;
      flag_even_q <= 1'b0;
      flag_odd_q  <= 1'b0;
    end else begin
      data_q     <= data_i;
      state_q    <= state_d;
      locked_q   <= locked_d;
      ok_cnt_q   <= ok_cnt_d;
      cnt_even_q <= cnt_even_d;
      cnt_odd_q  <= cnt_odd_d;
      flag_even_q <= flag_even_d;
      flag_odd_q  <= flag_odd_d;
    end
  end

  assign locked_o   = locked_q;
  assign word_err_o = |err_w;
  assign err_even_o = cnt_even_q;
  assign err_odd_o  = cnt_odd_q;
  assign flag_even_o = flag_even_q;
  assign flag_odd_o  = flag_odd_q;

endmodule
