// bisect_tb: edge_bisect alone, in Icarus, for its pytest cases (tests/test_rtl_logic.py). The
// bisection is combinational (its state is a register of the training engine's bank): the bench
// holds the state, and a second instance with no load and no update gives the code, done, lost
// and edge of the state held, which is what a trial sees (and what the first takes as the trial's
// code, as the training engine gives it the slicer's trim).
//
// The bench's slicer: a long trial at code c passes when c lies on the inside of +edge (c <= edge
// when +out is above +in, c >= edge when below). +in, +out, +limit load the bisection; one trial
// a word clock until done or lost, at most 80; a trial's code outside the trims' -64..+63 stops
// the bench. Prints `trials edge done lost`, then `bisect_end = 1`. Codes may be negative (8-bit
// signed, so that out may lie one beyond the trims' range). The widths (w_i) are made from the
// state held and each instance's code, as the engine makes them from a bit's state. Each word
// clock it checks at_end_o, with end_i at +edge, against edge_o == end_i, in the held state and
// in the next one.
`timescale 1ps/1ps
module bisect_tb
  import vref_train_pkg::*;
;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic load = 1'b0;
  logic upd = 1'b0;
  logic pass;
  logic signed [7:0] in_c, out_c, limit_c, code, edge_c, code_n, edge_n, end_c;
  logic done, lost, done_n, lost_n, at_end, at_end_n;
  eb_t q, d, q_hold;
  eb_w_t w, w_now;
  int in_i, out_i, limit_i, edge_i, trials;

  edge_bisect u_eb (
    .load_i (load),
    .in_i   (in_c),
    .out_i  (out_c),
    .limit_i(limit_c),
    .upd_i  (upd),
    .pass_i (pass),
    .code_i (code),
    .q_i    (q),
    .w_i    (w),
    .end_i  (end_c),
    .d_o    (d),
    .code_o (code_n),
    .done_o (done_n),
    .lost_o (lost_n),
    .edge_o (edge_n),
    .at_end_o(at_end_n)
  );

  // the state held: its code (the trial's), done, lost and edge
  edge_bisect u_now (
    .load_i (1'b0),
    .in_i   (in_c),
    .out_i  (out_c),
    .limit_i(limit_c),
    .upd_i  (1'b0),
    .pass_i (1'b0),
    .code_i (8'sd0),
    .q_i    (q),
    .w_i    (w_now),
    .end_i  (end_c),
    .d_o    (q_hold),
    .code_o (code),
    .done_o (done),
    .lost_o (lost),
    .edge_o (edge_c),
    .at_end_o(at_end)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q <= '0;
    end else begin
      q <= d;
    end
  end

  assign pass = (out_i > in_i) ? (int'(code) <= edge_i) : (int'(code) >= edge_i);

  // each instance's widths, as the training engine keeps them with a bit's state
  assign w     = eb_widths(q.in, q.out, code);
  assign w_now = eb_widths(q.in, q.out, 8'sd0);

  // at_end_o against the edge it stands for, with end_i at the bench's edge, so that it is met
  // as the bisection closes in: each word clock, in the held state and in the next one
  assign end_c = 8'(edge_i);
  always @(posedge clk) begin
    if (rst_n && ((at_end !== (edge_c == end_c)) || (at_end_n !== (edge_n == end_c)))) begin
      $fatal(1, "at_end_o is not edge_o == end_i (edge %0d, next %0d, end %0d)", edge_c,
             edge_n, end_c);
    end
  end

  always #624 clk = ~clk;

  initial begin
    if (!$value$plusargs("in=%d", in_i)) $fatal(1, "no +in");
    if (!$value$plusargs("out=%d", out_i)) $fatal(1, "no +out");
    if (!$value$plusargs("limit=%d", limit_i)) $fatal(1, "no +limit");
    if (!$value$plusargs("edge=%d", edge_i)) $fatal(1, "no +edge");
    in_c = 8'(in_i);
    out_c = 8'(out_i);
    limit_c = 8'(limit_i);
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
    trials = 0;
    while (!done && !lost && trials < 80) begin
      // a trial's code is a trim: inside -64..+63 even when out lies one beyond the range
      if ((code > 8'sd63) || (code < -8'sd64)) $fatal(1, "a trial's code %0d is not a trim", code);
      @(negedge clk) upd = 1'b1;
      @(negedge clk) upd = 1'b0;
      trials++;
    end
    if (q_hold !== q) $fatal(1, "a bisection with no load and no update changed its state");
    $display("%0d %0d %0d %0d", trials, edge_c, done, lost);
    $display("bisect_end = 1");
    $finish;
  end

  logic unused_next;
  assign unused_next = ^{code_n, done_n, lost_n, edge_n};
endmodule
