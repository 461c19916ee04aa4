// prbs7: PRBS7 generator, x^7 + x^6 + 1, Width bits a word clock.
//
// The serial sequence is b[n] = b[n-6] ^ b[n-7]; data_o[0] is the earliest bit of the word in
// time, data_o[Width-1] the latest. After reset the state holds Seed, so the first word is fixed
// by Seed. en_i = 0 holds the state and the output word.
//
// state_q[k] holds b[n-1-k] for k = 0..6, where n is the index of data_o[0] in the next word.
module prbs7 #(
  parameter int unsigned Width = 16,
  parameter logic [6:0]  Seed  = 7'h7f
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             en_i,
  output logic [Width-1:0] data_o
);

  logic [6:0]       state_q, state_d;
  logic [Width-1:0] word_d, word_q;

  // Unrolled recurrence: each new bit is the XOR of the bits 6 and 7 places before it.
  always_comb begin
    logic [Width+6:0] seq;  // seq[6:0] = past bits (seq[6] most recent), seq[Width+6:7] = new
    for (int k = 0; k < 7; k++) begin
      seq[6-k] = state_q[k];
    end
    for (int i = 0; i < Width; i++) begin
      seq[7+i] = seq[7+i-6] ^ seq[7+i-7];
    end
    for (int i = 0; i < Width; i++) begin
      word_d[i] = seq[7+i];
    end
    for (int k = 0; k < 7; k++) begin
      state_d[k] = seq[Width+6-k];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= Seed;
      word_q  <= '0;
    end else if (en_i) begin
      state_q <= state_d;
      word_q  <= word_d;
    end
  end

  assign data_o = word_q;

endmodule
