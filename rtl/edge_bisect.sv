// edge_bisect: the verification of one slicer's trim edge in vref_train_bit, by bisection.
//
// A short-trial sweep has found a run of error-free codes whose last code in sweep order is its
// edge; a short trial can miss the one failing pattern, so the true edge (the last code that a
// long trial, every PRBS7 phase at the slicer, finds error-free) may lie a few codes inward. The
// code after the edge is known to fail (a short trial found errors there, or it lies beyond the
// range). load_i starts with in_i (a code inward of the edge, taken as error-free but not yet
// verified), out_i (the failing code next to the edge) and limit_i (the run's innermost code).
// Each long trial's result (upd_i, pass_i at code_o):
//   while |out - in| > 1: code_o is the middle, floor((in + out) / 2); a pass moves in to it (and
//     verifies in), a failure moves out to it;
//   then, if in was never verified: code_o = in; a pass verifies it (done); a failure steps in and
//     out inward by one; a failure at limit_i loses the edge (lost_o: the run has no code that a
//     long trial finds error-free).
// done_o: edge_o (= in) passed a long trial and the code next to it outward failed.
// Pass/fail of a long trial is monotonic in the trim (the slicer's trip point rises with it), so
// the edge found is the one a code-by-code verification finds, in log2(span) trials. code_o is
// combinational from the registered state: the trainer registers it as the trim in the word
// clock after each update (and after the load).
// Codes: 7-bit signed (trims -31..+31, out one beyond the range when the run reached its end).
module edge_bisect (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              load_i,
  input  logic signed [6:0] in_i,
  input  logic signed [6:0] out_i,
  input  logic signed [6:0] limit_i,
  input  logic              upd_i,
  input  logic              pass_i,
  output logic signed [6:0] code_o,
  output logic              done_o,
  output logic              lost_o,
  output logic signed [6:0] edge_o
);

  logic signed [6:0] in_q, in_d, out_q, out_d, limit_q, limit_d;
  logic              ok_q, ok_d, lost_q, lost_d;

  function automatic logic wide(input logic signed [6:0] a, input logic signed [6:0] b);
    logic signed [7:0] diff;
    diff = {b[6], b} - {a[6], a};
    wide = (diff > 8'sd1) || (diff < -8'sd1);
  endfunction

  function automatic logic signed [6:0] probe(input logic signed [6:0] a,
                                               input logic signed [6:0] b);
    logic signed [7:0] sum;
    sum = {a[6], a} + {b[6], b};
    probe = wide(a, b) ? 7'(sum >>> 1) : a;
  endfunction

  always_comb begin
    in_d    = in_q;
    out_d   = out_q;
    limit_d = limit_q;
    ok_d    = ok_q;
    lost_d  = lost_q;
    if (load_i) begin
      in_d    = in_i;
      out_d   = out_i;
      limit_d = limit_i;
      ok_d    = 1'b0;
      lost_d  = 1'b0;
    end else if (upd_i && !lost_q && !(ok_q && !wide(in_q, out_q))) begin
      if (wide(in_q, out_q)) begin
        if (pass_i) begin
          in_d = code_o;
          ok_d = 1'b1;
        end else begin
          out_d = code_o;
        end
      end else if (pass_i) begin
        ok_d = 1'b1;
      end else if (in_q == limit_q) begin
        lost_d = 1'b1;
      end else begin
        out_d = in_q;
        in_d  = in_q + (in_q - out_q);
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      in_q    <= '0;
      out_q   <= '0;
      limit_q <= '0;
      ok_q    <= 1'b0;
      lost_q  <= 1'b0;
    end else begin
      in_q    <= in_d;
      out_q   <= out_d;
      limit_q <= limit_d;
      ok_q    <= ok_d;
      lost_q  <= lost_d;
    end
  end

  assign code_o      = probe(in_q, out_q);
  assign done_o      = ok_q && !wide(in_q, out_q) && !lost_q;
  assign lost_o      = lost_q;
  assign edge_o      = in_q;

endmodule
