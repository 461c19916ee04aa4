// edge_bisect: the verification of one slicer's trim edge in the byte's training, by bisection:
// the next state of a bisection (vref_train_pkg's eb_t) from its state now and a long trial's
// result, and the code, done and lost flags of that next state. Combinational: the state is a
// register of the training engine's bank (vref_train), and one bisection serves every bit and
// slicer in turn.
//
// A short-trial sweep has found a run of error-free codes whose last code in sweep order is its
// edge; a short trial can miss the one failing pattern, so the true edge (the last code that a
// long trial, every PRBS7 phase at the slicer, finds error-free) may lie a few codes inward. The
// code after the edge is known to fail (a short trial found errors there, or it lies beyond the
// range). load_i starts with in_i (a code inward of the edge, taken as error-free but not yet
// verified) and out_i (the failing code next to the edge); limit_i is the run's innermost code
// (its tracker's best_start, which no trial moves while the edge is verified). Each long trial's
// result (upd_i, pass_i at code_i, the code of the state before it, which the caller holds: the
// slicer's trim, set to code_o at the load and after each update):
//   while |out - in| > 1: the code is the middle, floor((in + out) / 2); a pass moves in to it (and
//     verifies in), a failure moves out to it;
//   then, if in was never verified: the code is in; a pass verifies it (done); a failure steps in
//     and out inward by one; a failure at limit_i loses the edge (lost: the run has no code that
//     a long trial finds error-free).
// done_o: edge_o (= in) passed a long trial and the code next to it outward failed.
// Pass/fail of a long trial is monotonic in the trim (the slicer's trip point rises with it), so
// the edge found is the one a code-by-code verification finds, in log2(span) trials. code_o,
// done_o, lost_o and edge_o are those of the next state (d_o): the trims of the next trial.
// Codes: 8-bit signed: the trims' -64..+63, and out one beyond the range (+64 or -65) when the
// run reached the range's end, where no trial failed; the trial codes (code_o) stay inside the
// range, since a trial's code lies between in and out, never at out. An edge verified at the
// range's end (+63 or -64: that code passed a long trial) is not an edge: the caller moves its
// probe.
module edge_bisect
  import vref_train_pkg::*;
(
  input  logic              load_i,
  input  logic signed [7:0] in_i,
  input  logic signed [7:0] out_i,
  input  logic signed [7:0] limit_i,
  input  logic              upd_i,
  input  logic              pass_i,
  input  logic signed [7:0] code_i,
  input  eb_t               q_i,
  output eb_t               d_o,
  output logic signed [7:0] code_o,
  output logic              done_o,
  output logic              lost_o,
  output logic signed [7:0] edge_o
);

  function automatic logic wide(input logic signed [7:0] a, input logic signed [7:0] b);
    logic signed [8:0] diff;
    diff = {b[7], b} - {a[7], a};
    wide = (diff > 9'sd1) || (diff < -9'sd1);
  endfunction

  function automatic logic signed [7:0] probe(input logic signed [7:0] a,
                                               input logic signed [7:0] b);
    logic signed [8:0] sum;
    sum = {a[7], a} + {b[7], b};
    probe = wide(a, b) ? 8'(sum >>> 1) : a;
  endfunction

  always_comb begin
    d_o = q_i;
    if (load_i) begin
      d_o.in   = in_i;
      d_o.out  = out_i;
      d_o.ok   = 1'b0;
      d_o.lost = 1'b0;
    end else if (upd_i && !q_i.lost && !(q_i.ok && !wide(q_i.in, q_i.out))) begin
      if (wide(q_i.in, q_i.out)) begin
        if (pass_i) begin
          d_o.in = code_i;
          d_o.ok = 1'b1;
        end else begin
          d_o.out = code_i;
        end
      end else if (pass_i) begin
        d_o.ok = 1'b1;
      end else if (q_i.in == limit_i) begin
        d_o.lost = 1'b1;
      end else begin
        d_o.out = q_i.in;
        d_o.in  = q_i.in + (q_i.in - q_i.out);
      end
    end
  end

  // the next code, from the state and the trial's code directly (the same as probe(d_o.in,
  // d_o.out) in every case above, with the probes of the two outcomes in parallel)
  always_comb begin
    logic signed [7:0] c_pass, c_fail, c_step;
    c_pass = probe(code_i, q_i.out);                       // a pass moved in to the trial's code
    c_fail = probe(q_i.in, code_i);                        // a failure moved out to it
    c_step = q_i.in + (q_i.in - q_i.out);                  // a failure at in stepped inward
    code_o = probe(q_i.in, q_i.out);
    if (load_i) begin
      code_o = probe(in_i, out_i);
    end else if (upd_i && !q_i.lost && !(q_i.ok && !wide(q_i.in, q_i.out))) begin
      if (wide(q_i.in, q_i.out)) begin
        code_o = pass_i ? c_pass : c_fail;
      end else if (!pass_i && (q_i.in != limit_i)) begin
        code_o = c_step;                                    // not wide: the new in itself
      end
    end
  end
  assign done_o = d_o.ok && !wide(d_o.in, d_o.out) && !d_o.lost;
  assign lost_o = d_o.lost;
  assign edge_o = d_o.in;

endmodule
