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
// done_o, lost_o and edge_o are those of the next state (d_o): the trims of the next trial;
// at_end_o says whether edge_o is end_i (the caller's end of the trims' range, where an edge is
// taken to be no edge).
// Timing: the next state's code, done, lost and at_end_o are made from the state and the trial's
// code directly, each outcome's in parallel and the trial's result selecting late, not from d_o.
// What they turn on that the state and the trial's code alone set, the widths w_i (the package's
// eb_widths: whether in and out, the code and out, and in and the code lie more than one code
// apart, and whether out lies above in), comes in with the state: the training engine makes it
// when it writes a bit's state to its bank, before the bit is read for its next event, so that
// the step's word clock starts from it (docs/notes/logic-trim7-search.md, "Timing of the
// search's step"). w_i must be eb_widths(q_i.in, q_i.out, code_i).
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
  input  eb_w_t             w_i,       // eb_widths(q_i.in, q_i.out, code_i)
  input  logic signed [7:0] end_i,
  output eb_t               d_o,
  output logic signed [7:0] code_o,
  output logic              done_o,
  output logic              lost_o,
  output logic signed [7:0] edge_o,
  output logic              at_end_o
);

  logic              act;
  logic signed [7:0] c_hold, c_pass, c_fail, c_step;

  // an update changes the state unless the edge is lost or done (in verified and next to out)
  assign act = upd_i && !q_i.lost && !(q_i.ok && !w_i.io);

  // the codes that the state and its outcomes give, each from the widths: the state's own
  // (probe(in, out)), a pass that moved in to the trial's code (its probe with out), a failure
  // that moved out to it (the probe of in and it), a failure at in itself (in and out at most one
  // code apart) that stepped inward by one, to in + (in - out)
  assign c_hold = w_i.io ? 8'(({q_i.in[7], q_i.in} + {q_i.out[7], q_i.out}) >>> 1) : q_i.in;
  assign c_pass = w_i.co ? 8'(({code_i[7], code_i} + {q_i.out[7], q_i.out}) >>> 1) : code_i;
  assign c_fail = w_i.ic ? 8'(({q_i.in[7], q_i.in} + {code_i[7], code_i}) >>> 1) : q_i.in;
  assign c_step = (q_i.in == q_i.out) ? q_i.in : (w_i.ou ? q_i.in - 8'sd1 : q_i.in + 8'sd1);

  function automatic logic signed [7:0] probe(input logic signed [7:0] a,
                                               input logic signed [7:0] b);
    logic signed [8:0] sum;
    sum = {a[7], a} + {b[7], b};
    probe = eb_wide(a, b) ? 8'(sum >>> 1) : a;
  endfunction

  always_comb begin
    d_o = q_i;
    if (load_i) begin
      d_o.in   = in_i;
      d_o.out  = out_i;
      d_o.ok   = 1'b0;
      d_o.lost = 1'b0;
    end else if (act) begin
      if (w_i.io) begin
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
        d_o.in  = c_step;
      end
    end
  end

  // the next code, from the state and the trial's code directly (the same as probe(d_o.in,
  // d_o.out) in every case above, with the probes of the two outcomes in parallel)
  always_comb begin
    code_o = c_hold;
    if (load_i) begin
      code_o = probe(in_i, out_i);
    end else if (act) begin
      if (w_i.io) begin
        code_o = pass_i ? c_pass : c_fail;
      end else if (!pass_i && (q_i.in != limit_i)) begin
        code_o = c_step;                                    // not wide: the new in itself
      end
    end
  end

  // done, lost and the edge of the next state, also from the state and the trial's code directly,
  // each outcome's in parallel and the trial's result selecting late (the same as
  // d_o.ok && !wide(d_o.in, d_o.out) && !d_o.lost, d_o.lost and d_o.in in every case above):
  // a pass that moved in to the trial's code is done when that code lies next to out; a failure
  // that moved out to it, when in was verified and lies next to it; a pass at in itself (not wide:
  // in not yet verified, or the state would be done) is done; a failure there loses the edge at
  // the limit and otherwise steps inward, not done. With no update, the state's own.
  // at_end_o, whether that edge is end_i, is made the same way from compares of the state's codes
  // with end_i, not from edge_o: the inward step's edge, in -+ 1 (out above or below in) or in
  // (out at in), is end_i when in is end_i +- 1 or end_i
  always_comb begin
    logic at_in, at_step;
    at_in    = (q_i.in == end_i);
    at_step  = (q_i.in == q_i.out) ? at_in :
               (w_i.ou ? (q_i.in == end_i + 8'sd1) : (q_i.in == end_i - 8'sd1));
    done_o   = q_i.ok && !w_i.io && !q_i.lost;
    lost_o   = q_i.lost;
    edge_o   = q_i.in;
    at_end_o = at_in;
    if (load_i) begin
      done_o   = 1'b0;
      lost_o   = 1'b0;
      edge_o   = in_i;
      at_end_o = (in_i == end_i);
    end else if (act) begin
      if (w_i.io) begin
        done_o   = pass_i ? !w_i.co : (q_i.ok && !w_i.ic);
        lost_o   = 1'b0;
        edge_o   = pass_i ? code_i : q_i.in;
        at_end_o = pass_i ? (code_i == end_i) : at_in;
      end else begin
        done_o   = pass_i;
        lost_o   = !pass_i && (q_i.in == limit_i);
        edge_o   = (pass_i || (q_i.in == limit_i)) ? q_i.in : c_step;
        at_end_o = (pass_i || (q_i.in == limit_i)) ? at_in : at_step;
      end
    end
  end

endmodule
