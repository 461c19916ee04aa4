// slice_mode: the byte's slices' mode (regs' MODE: 0 idle, 1 write, 2 read) turned into the two
// static pins of every dq_slice, oe_o (the driver's output enable, active-high) and odt_n_o (the
// DQ and strobe terminations' enable, active-low: 0 holds them on), so that no setting of the
// register drives a pad and terminates it at once (the slice's header: oe = 1 with odtn = 0 would
// have the driver fight its own 60 ohm to VDDQ).
//
// Break before make. Both pins are flip-flops, each set from the mode and the other pin's state:
//   oe_q    <= (mode == write) & odt_n_q        the driver on only once the terminations are off
//   odt_n_q <= ~((mode == read) & ~oe_q)        the terminations on only once the driver is off
// From reset (idle: oe 0, odt_n 1) a write takes oe high one clock after MODE is written; a change
// from write to read drops oe at the first clock and the terminations come on at the second, and
// from read to write the terminations go off at the first and oe rises at the second: one word
// clock (1.25 ns) of idle between the two, against the driver's 90 ps from oe to its legs off at
// ss (the slice's mode bench). No state has oe_q = 1 and odt_n_q = 0: oe_q rises only with
// odt_n_q = 1 and mode = write, in which case odt_n_q stays 1; odt_n_q falls only with mode = read,
// in which case oe_q falls at the same edge (the logic bench's mode test walks every change).
//
// The pins are static between mode changes and come straight from flip-flops (no decode glitch
// reaches the analog). odt_n_o leaves on the core supply: the terminations' gates sit at VDDQ
// when off, and VDD and VDDQ share their nominal 0.7 V, so a VDDQ 5 % above VDD leaves those
// gates 35 mV below their source (the legs off, with the leakage of that); no level shifter is
// built.
module slice_mode (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic [1:0] mode_i,      // regs' MODE: 0 idle, 1 write, 2 read (3 never reaches here)
  output logic       oe_o,
  output logic       odt_n_o
);
  localparam logic [1:0] ModeWrite = 2'd1;
  localparam logic [1:0] ModeRead  = 2'd2;

  logic oe_q, odt_n_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      oe_q    <= 1'b0;
      odt_n_q <= 1'b1;
    end else begin
      oe_q    <= (mode_i == ModeWrite) && odt_n_q;
      odt_n_q <= !((mode_i == ModeRead) && !oe_q);
    end
  end

  assign oe_o    = oe_q;
  assign odt_n_o = odt_n_q;
endmodule
