// chk_tb: prbs7_chk alone, in Icarus, for the pytest cases of the checker (tests/test_rtl_logic.py).
//
// +words=FILE holds one line a word clock, hex {ctrl[3:0], word[15:0]}: ctrl bit 0 resync, bit 1
// clear, bit 2 count; +n=N lines are applied; +v=V is the lock length. Line k's word is the
// received word of word clock k; line k's controls act in the cycle in which the checker holds
// that word (so count on line k counts word k's errors). After each word clock the bench prints
//   k locked word_err err_even err_odd
// (the state once word k has been taken and counted), then `chk_end = 1`.
`timescale 1ps/1ps
module chk_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] data;
  logic        resync, clear, count;
  logic [7:0]  v;
  logic        locked, word_err;
  logic [15:0] err_even, err_odd;
  logic [19:0] mem [0:16383];
  logic [3:0]  ctrl_next;
  logic        err_held;
  int          n, vv;
  string       f;

  prbs7_chk #(.Width(16), .CntW(16)) u_chk (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .data_i      (data),
    .resync_i    (resync),
    .lock_words_i(v),
    .clear_i     (clear),
    .count_i     (count),
    .locked_o    (locked),
    .word_err_o  (word_err),
    .err_even_o  (err_even),
    .err_odd_o   (err_odd)
  );

  always #624 clk = ~clk;

  initial begin
    if (!$value$plusargs("words=%s", f)) $fatal(1, "no +words=FILE");
    if (!$value$plusargs("n=%d", n)) $fatal(1, "no +n=N");
    if (!$value$plusargs("v=%d", vv)) $fatal(1, "no +v=V");
    if (n < 1 || n > 16384) $fatal(1, "n out of range");
    $readmemh(f, mem);
    v = 8'(vv);
    data = '0;
    {resync, clear, count} = 3'b000;
    ctrl_next = '0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    for (int k = 0; k <= n; k++) begin
      @(negedge clk);
      // the word of line k is taken at the next edge; the controls of line k - 1 act now, while
      // the checker holds word k - 1 (whose mismatch flag is read here)
      err_held = word_err;
      {clear, count} = {ctrl_next[1], ctrl_next[2]};
      resync = ctrl_next[0];
      if (k < n) begin
        if ($isunknown(mem[k])) $fatal(1, "line %0d of the word file is missing or garbled", k);
        data      = mem[k][15:0];
        ctrl_next = mem[k][19:16];
      end
      @(posedge clk);
      #1 if (k > 0) $display("%0d %0d %0d %0d %0d", k - 1, locked, err_held, err_even, err_odd);
    end
    $display("chk_end = 1");
    $finish;
  end
endmodule
