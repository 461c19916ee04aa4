// zq_cal: ZQ calibration: the pull-up code u against the bench 240 ohm resistor, then the
// pull-down code w against the calibrated pull-up replica, on the ZQ comparator.
//
// Codes: u and w are active-high 5-bit codes (a one adds a finger, so a higher code is a lower
// resistance). un_o = ~u is the pull-up code as the driver's and the ODT's pull-up legs take it
// (active-low fingers). The ODT takes the pull-up code.
//
// The comparator (cmp_i) is the slicer clocked on the word clock; its decision is registered here
// (cmp_q), so a decision is read one word clock after the comparator gave it.
// - sel_o = 0, pull-up phase: the sense node is the ZQ pad (replica pull-up leg against the bench
//   240 ohm to VSSQ); cmp_i = 1 means the pad is above VDDQ/2: the leg is below 240 ohm, u is too
//   high, so u steps down; cmp_i = 0 steps u up.
// - sel_o = 1, pull-down phase: the sense node is VDDQ Rpd/(Rpu + Rpd) (replica pull-up at the
//   found u against the replica pull-down at w); cmp_i = 1 means the pull-down is weaker than the
//   pull-up (w too low), so w steps up; cmp_i = 0 steps w down.
//
// Algorithm, each phase: an up/down tracking loop from mid-code 16. After every code change the
// loop waits settle_i word clocks (0 is taken as 1), then reads the decision. The first decision
// sets the direction; the phase ends at the first reversal of direction. The code kept is the one
// of the last two (neighbours) at which
//   pull-up:   the leg is at or below 240 ohm (cmp_i = 1),
//   pull-down: the pull-down is at or below the pull-up (cmp_i = 0),
// which in both phases is the later code when the loop was stepping up and the earlier (the
// higher) one when it was stepping down. A code at the end of its range (0 or 31) that still asks
// to go on is held there and read again, so a loop that cannot reverse (an open ZQ resistor keeps
// the pad at VDDQ: cmp_i = 1 always, u runs to 0) ends on its time-out.
//
// Time-out: each phase may take timeout_i word clocks from its start (its first settle); when the
// count reaches timeout_i the loop stops with timeout_pu_o or timeout_pd_o set and the codes as
// they stood. A phase needs at most 16 steps of settle_i + 1 word clocks before it reverses.
//
// Control: start_i (a pulse) starts from the pull-up phase in any state; abort_i stops the loop
// (codes kept). While the loop is not running (busy_o = 0) the codes are written by we_u_i and
// we_w_i (the register interface). Reset: u = w = 16, idle.
//
// Outputs are registers. Logic: a 16-bit timer and compare, a 5-bit step, an 8-bit settle count.
module zq_cal (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        abort_i,
  input  logic [7:0]  settle_i,
  input  logic [15:0] timeout_i,
  input  logic        cmp_i,
  input  logic        we_u_i,
  input  logic        we_w_i,
  input  logic [4:0]  wdata_u_i,
  input  logic [4:0]  wdata_w_i,
  output logic [4:0]  u_o,
  output logic [4:0]  un_o,
  output logic [4:0]  w_o,
  output logic        sel_o,
  output logic        busy_o,
  output logic        done_o,
  output logic        timeout_pu_o,
  output logic        timeout_pd_o,
  output logic [7:0]  steps_pu_o,
  output logic [7:0]  steps_pd_o
);

  localparam logic [4:0] MidCode = 5'd16;

  typedef enum logic [2:0] {
    StIdle,
    StSettle,
    StDecide,
    StDone,
    StFail
  } zq_state_e;

  zq_state_e  state_q, state_d;
  logic       cmp_q;
  logic [4:0] u_q, u_d, w_q, w_d;
  logic       phase_q, phase_d;     // 0: pull-up, 1: pull-down
  logic       first_q, first_d;     // no decision read yet in this phase
  logic       dir_up_q, dir_up_d;   // direction of the last step
  logic [7:0] wait_q, wait_d;
  logic [15:0] timer_q, timer_d;
  logic       to_pu_q, to_pu_d, to_pd_q, to_pd_d;
  logic [7:0] steps_pu_q, steps_pu_d, steps_pd_q, steps_pd_d;

  logic [4:0] code;
  logic       want_up;
  logic       settled;

  assign code    = phase_q ? w_q : u_q;
  assign want_up = phase_q ? cmp_q : ~cmp_q;
  assign settled = ({1'b0, wait_q} + 9'd1 >= {1'b0, settle_i});

  always_comb begin
    state_d    = state_q;
    u_d        = u_q;
    w_d        = w_q;
    phase_d    = phase_q;
    first_d    = first_q;
    dir_up_d   = dir_up_q;
    wait_d     = wait_q;
    timer_d    = timer_q;
    to_pu_d    = to_pu_q;
    to_pd_d    = to_pd_q;
    steps_pu_d = steps_pu_q;
    steps_pd_d = steps_pd_q;

    unique case (state_q)
      StIdle, StDone, StFail: begin
        if (we_u_i) begin
          u_d = wdata_u_i;
        end
        if (we_w_i) begin
          w_d = wdata_w_i;
        end
      end
      StSettle: begin
        timer_d = timer_q + 16'd1;
        wait_d  = wait_q + 8'd1;
        if (settled) begin
          state_d = StDecide;
        end
      end
      StDecide: begin
        timer_d = timer_q + 16'd1;
        wait_d  = '0;
        state_d = StSettle;
        if (first_q || (want_up == dir_up_q)) begin
          first_d  = 1'b0;
          dir_up_d = want_up;
          if (want_up && (code != 5'd31)) begin
            if (phase_q) begin
              w_d        = w_q + 5'd1;
              steps_pd_d = steps_pd_q + 8'd1;
            end else begin
              u_d        = u_q + 5'd1;
              steps_pu_d = steps_pu_q + 8'd1;
            end
          end else if (!want_up && (code != 5'd0)) begin
            if (phase_q) begin
              w_d        = w_q - 5'd1;
              steps_pd_d = steps_pd_q + 8'd1;
            end else begin
              u_d        = u_q - 5'd1;
              steps_pu_d = steps_pu_q + 8'd1;
            end
          end
        end else begin
          // first reversal: keep the later code when stepping up, the higher one when stepping down
          if (phase_q) begin
            w_d     = dir_up_q ? w_q : w_q + 5'd1;
            state_d = StDone;
          end else begin
            u_d     = dir_up_q ? u_q : u_q + 5'd1;
            phase_d = 1'b1;
            first_d = 1'b1;
            w_d     = MidCode;
            timer_d = '0;
          end
        end
      end
      default: begin
        state_d = StIdle;
      end
    endcase

    // time-out of the running phase
    if (((state_q == StSettle) || (state_q == StDecide)) && (timer_q >= timeout_i)) begin
      state_d = StFail;
      if (phase_q) begin
        to_pd_d = 1'b1;
      end else begin
        to_pu_d = 1'b1;
      end
    end

    if (abort_i) begin
      state_d = StIdle;
    end

    if (start_i) begin
      state_d    = StSettle;
      u_d        = MidCode;
      w_d        = MidCode;
      phase_d    = 1'b0;
      first_d    = 1'b1;
      dir_up_d   = 1'b0;
      wait_d     = '0;
      timer_d    = '0;
      to_pu_d    = 1'b0;
      to_pd_d    = 1'b0;
      steps_pu_d = '0;
      steps_pd_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= StIdle;
      cmp_q      <= 1'b0;
      u_q        <= MidCode;
      w_q        <= MidCode;
      phase_q    <= 1'b0;
      first_q    <= 1'b1;
      dir_up_q   <= 1'b0;
      wait_q     <= '0;
      timer_q    <= '0;
      to_pu_q    <= 1'b0;
      to_pd_q    <= 1'b0;
      steps_pu_q <= '0;
      steps_pd_q <= '0;
    end else begin
      state_q    <= state_d;
      cmp_q      <= cmp_i;
      u_q        <= u_d;
      w_q        <= w_d;
      phase_q    <= phase_d;
      first_q    <= first_d;
      dir_up_q   <= dir_up_d;
      wait_q     <= wait_d;
      timer_q    <= timer_d;
      to_pu_q    <= to_pu_d;
      to_pd_q    <= to_pd_d;
      steps_pu_q <= steps_pu_d;
      steps_pd_q <= steps_pd_d;
    end
  end

  assign u_o          = u_q;
  assign un_o         = ~u_q;
  assign w_o          = w_q;
  assign sel_o        = phase_q;
  assign busy_o       = (state_q == StSettle) || (state_q == StDecide);
  assign done_o       = (state_q == StDone);
  assign timeout_pu_o = to_pu_q;
  assign timeout_pd_o = to_pd_q;
  assign steps_pu_o   = steps_pu_q;
  assign steps_pd_o   = steps_pd_q;

endmodule
