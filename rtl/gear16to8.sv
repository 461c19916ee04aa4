// gear16to8: 16-bit words on the 800 MHz word clock in, 8 bits on the 1.6 GHz clock out.
//
// clk2x_i is the serialiser's 1.6 GHz clock; clk_i is the word clock, derived from it by two, with
// its rising edges on rising edges of clk2x_i. word_i is captured on clk_i (word_q). Call the
// clk2x_i edges that coincide with clk_i's rising edges word edges, and the others (clk_i's
// falling edges) mid edges.
//
// The crossing. Nothing in the clk2x_i domain samples word_q on a word edge, where word_q
// changes: on each mid edge, half a word clock (625 ps) after word_q changed and half a word
// clock before it changes again, the output register takes the low byte (word bits 7:0, the
// earlier bits in time) and hi_q the high byte; on the word edge after it the output register
// takes hi_q. So each word reaches the clk2x_i domain with 625 ps of setup and 625 ps of hold
// whatever the skew between the two clock trees, within those bounds; the SDC says so to the
// timing tools (a hold multicycle of one clk2x_i cycle on the paths from word_q,
// flow/vepod_ctrl.sdc). data_o[0] of the low byte is the first bit on the line.
//
// Phase and reset. sel_q is the half-word phase: 1 on the word edges. The clk2x_i registers
// take their reset from a synchroniser of their own on clk2x_i (rst2x_q, two stages, asserted
// at once with rst_ni, released on clk2x_i), not from rst_ni directly. rst_ni is released while
// clk_i is low, after one of its falling edges (a mid edge) and before the next word edge, as
// vepod_ctrl's header asks (the SDC times it so: flow/vepod_ctrl.sdc): the first stage then
// leaves reset at that word edge and the second at the mid edge after it, so the first edge on
// which the clk2x_i registers run is a word edge, where sel_q's reset value 1 belongs.
//
// Latency: each word leaves as it would from a gearbox that takes both bytes straight from
// word_q (its low byte on the mid edge after the word's clk_i edge, its high byte on the word
// edge after that): no extra latency. After the reset's release the clk2x_i registers start one
// mid edge later than the clk_i ones, so the first word (word_q of the first clk_i edge after the
// release) is not sent: the output holds its reset zeros for two more clk2x_i cycles, and the line
// sends from the second word on.
module gear16to8 (
  input  logic        clk_i,     // 800 MHz word clock
  input  logic        clk2x_i,   // 1.6 GHz, rising edges aligned with clk_i's
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  output logic [7:0]  data_o     // to the serialiser's d7..d0, d0 first in time
);

  logic [15:0] word_q;
  logic [1:0]  rst2x_q;
  logic        rst2x_n;
  logic        sel_q;
  logic [7:0]  hi_q, data_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q <= '0;
    end else begin
      word_q <= word_i;
    end
  end

  // the reset's release into the clk2x_i domain
  always_ff @(posedge clk2x_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst2x_q <= '0;
    end else begin
      rst2x_q <= {rst2x_q[0], 1'b1};
    end
  end
  assign rst2x_n = rst2x_q[1];

  always_ff @(posedge clk2x_i or negedge rst2x_n) begin
    if (!rst2x_n) begin
      sel_q  <= 1'b1;
      hi_q   <= '0;
      data_q <= '0;
    end else begin
      sel_q <= ~sel_q;
      if (sel_q) begin
        // a word edge: the high byte taken on the mid edge before
        data_q <= hi_q;
      end else begin
        // a mid edge: word_q has been stable for half a word clock
        data_q <= word_q[7:0];
        hi_q   <= word_q[15:8];
      end
    end
  end

  assign data_o = data_q;

endmodule
