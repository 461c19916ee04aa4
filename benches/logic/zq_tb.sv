// zq_tb: zq_cal alone, in Icarus, for the pytest cases of the ZQ loop (tests/test_rtl_logic.py).
//
// The comparator is the bench's, from two crossing codes: in the pull-up phase (sel 0) it gives
// 1 for u >= +pu (the leg at or below 240 ohm from code pu up), always 1 with +open=1; in the
// pull-down phase (sel 1) 1 for w < +pd (the pull-down weaker than the pull-up below code pd).
// +settle and +timeout are zq_cal's settings. start is pulsed after reset; the bench runs until
// done or a time-out, at most 4000 word clocks, and prints
//   u w un sel done timeout_pu timeout_pd steps_pu steps_pd cycles
// (cycles: word clocks from the start to the end), then `zq_end = 1`.
`timescale 1ps/1ps
module zq_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [4:0]  u, un, w;
  logic        sel, busy, done, to_pu, to_pd, cmp;
  logic [7:0]  steps_pu, steps_pd;
  int          pu, pd, open_zq, settle, timeout, cycles;

  zq_cal u_zq (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .start_i     (start),
    .abort_i     (1'b0),
    .settle_i    (8'(settle)),
    .timeout_i   (16'(timeout)),
    .cmp_i       (cmp),
    .we_u_i      (1'b0),
    .we_w_i      (1'b0),
    .wdata_u_i   (5'd0),
    .wdata_w_i   (5'd0),
    .u_o         (u),
    .un_o        (un),
    .w_o         (w),
    .sel_o       (sel),
    .busy_o      (busy),
    .done_o      (done),
    .timeout_pu_o(to_pu),
    .timeout_pd_o(to_pd),
    .steps_pu_o  (steps_pu),
    .steps_pd_o  (steps_pd)
  );

  assign cmp = sel ? (int'(w) < pd) : ((open_zq != 0) || (int'(u) >= pu));

  always #624 clk = ~clk;

  initial begin
    if (!$value$plusargs("pu=%d", pu)) $fatal(1, "no +pu");
    if (!$value$plusargs("pd=%d", pd)) $fatal(1, "no +pd");
    if (!$value$plusargs("settle=%d", settle)) $fatal(1, "no +settle");
    if (!$value$plusargs("timeout=%d", timeout)) $fatal(1, "no +timeout");
    if (!$value$plusargs("open=%d", open_zq)) open_zq = 0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 1;
    while (!(done || to_pu || to_pd) && cycles < 4000) begin
      @(posedge clk);
      #1 cycles++;
    end
    $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", u, w, un, sel, done, to_pu, to_pd,
             steps_pu, steps_pd, cycles);
    $display("zq_end = 1");
    $finish;
  end
endmodule
