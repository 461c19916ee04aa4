// stim_tb: runs the data path's RTL (prbs7 into gear16to8) and prints the serialiser's 8-bit inputs,
// one line a 1.6 GHz cycle, as two hex digits (d7..d0). The lane bench turns these into the
// serialiser's input waveforms. Words and cycles are counted, not timed.
//
// One line is printed for every 1.6 GHz cycle from the first. +lead=N holds reset for at least N
// cycles (default 3; zeros that let the lane settle), released while the word clock is low;
// +words=N prints 2N cycles more. The first bytes
// after reset are zero (the registers' reset values) until the first word arrives: the lane's
// comparison finds that latency on its preamble.
`timescale 1ps/1ps
module stim_tb;
  logic clk2x = 1'b0;
  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic [15:0] word;
  logic [7:0]  data;
  int unsigned words = 40;
  int unsigned lead  = 3;

  always #312 clk2x = ~clk2x;  // 1.6 GHz in whole picoseconds (624 ps period: the RTL is untimed)

  prbs7 #(.Width(16)) u_prbs (.clk_i(clk), .rst_ni(rst_n), .en_i(1'b1), .data_o(word));
  gear16to8 u_gear (.clk_i(clk), .clk2x_i(clk2x), .rst_ni(rst_n), .word_i(word), .data_o(data));

  always @(posedge clk2x) clk <= ~clk;  // word clock: clk2x divided by two, rising with it

  initial begin
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("lead=%d", lead));
    for (int unsigned c = 0; c < lead + 2 * words; c++) begin
      @(posedge clk2x);
      #1 $display("%02x", data);
      if (c + 1 >= lead && !rst_n && !clk) rst_n <= 1'b1;  // released while clk is low
    end
    $finish;
  end
endmodule
