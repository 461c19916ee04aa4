// gear16to8: 16-bit words on the 800 MHz word clock in, 8 bits on the 1.6 GHz clock out.
//
// clk2x_i is the serialiser's 1.6 GHz clock; clk_i is the word clock, derived from it by two, with
// its rising edges on rising edges of clk2x_i (the two are one timing domain). word_i is captured on
// clk_i. On clk2x_i the output register takes the low byte (word bits 7:0, the earlier bits in
// time) in the first fast cycle of a word and the high byte in the second, so data_o[0] of the low
// byte is the first bit on the line. sel_q is the half-word phase: it flips every fast cycle and is
// 1 at each word-clock rising edge. Reset sets it to 1, so rst_ni must be released while clk_i is
// low (after a falling edge of clk_i, as a reset synchronised on that edge gives), which makes the
// first fast edge after reset a word edge.
module gear16to8 (
  input  logic        clk_i,     // 800 MHz word clock
  input  logic        clk2x_i,   // 1.6 GHz, rising edges aligned with clk_i's
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  output logic [7:0]  data_o     // to the serialiser's d7..d0, d0 first in time
);

  logic [15:0] word_q;
  logic        sel_q;
  logic [7:0]  data_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q <= '0;
    end else begin
      word_q <= word_i;
    end
  end

  always_ff @(posedge clk2x_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sel_q  <= 1'b1;
      data_q <= '0;
    end else begin
      sel_q  <= ~sel_q;
      data_q <= sel_q ? word_q[15:8] : word_q[7:0];
    end
  end

  assign data_o = data_q;

endmodule
