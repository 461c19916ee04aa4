// vref_train_pkg: the types of the byte's training engine (vref_train): what each bit keeps, and
// the engine's steps and events.
//
// bit_state_t is one bit's part of the training, all of it registers in vref_train's bank: its
// status fields, its codes, its windows, its two slicers' run trackers and edge bisections
// (vref_train_bit's header says what each holds), and the bisections' widths at the slicers'
// trims (eb_widths), which the engine makes when it writes the state. One copy of the logic that
// updates it (vref_train_bit) serves the eight bits in turn.
//
// Trims are 7-bit two's complement everywhere, -64..+63 (TrimMin, TrimMax), the code t6:t0 that
// the slicer takes as is (circuits/rx/slicer.sp: t6 the sign, weight -64; 0 the middle).
package vref_train_pkg;

  // the engine's steps (the status word's step field)
  typedef enum logic [2:0] {
    PhLock    = 3'd0,
    PhVref    = 3'd1,
    PhTrimUp  = 3'd2,
    PhTrimDn  = 3'd3,
    PhStrobe  = 3'd4,
    PhCentre  = 3'd5,
    PhTrimFol = 3'd6    // the upper edges at a moved lower probe, which the upper one follows
  } tr_phase_e;

  // what the engine asks of a bit in one of its passes over the bits
  typedef enum logic [2:0] {
    EvNone   = 3'd0,
    EvRetry  = 3'd1,   // a lock try timed out and another follows
    EvCentre = 3'd2,   // the lock ends: the strobe's centring begins
    EvTrial  = 3'd3,   // a sweep's trial was counted
    EvVtrial = 3'd4,   // a verification's trial was counted
    EvCalc   = 3'd5,   // every bit's sweep has ended
    EvNext   = 3'd6,   // every bit's trim edges at a probe are verified
    EvStart  = 3'd7    // the training starts
  } tr_event_e;

  // a slicer's longest run of passing trials in a sweep (run_track); a run's length in 8 bits
  // (run_track's header)
  typedef struct packed {
    logic [7:0]        cur_len;
    logic signed [6:0] cur_start;
    logic [7:0]        best_len;
    logic signed [6:0] best_start;
    logic signed [6:0] best_end;
    logic [5:0]        fail_run;
  } trk_t;

  // a slicer's trim edge verification (edge_bisect); its limit is the tracker's best_start; 8-bit
  // codes, since out may lie one beyond the trims' range
  typedef struct packed {
    logic signed [7:0] in;
    logic signed [7:0] out;
    logic              ok;
    logic              lost;
  } eb_t;

  // what a bisection's next state turns on that its state and the trial's code c alone set
  // (eb_widths of its in, out and c): whether in and out lie more than one code apart (io),
  // whether c and out do (co: after a pass, which moves in to c) and in and c do (ic: after a
  // failure, which moves out to c), and whether out lies above in (ou). The engine makes them
  // from a bit's state when it writes the state to its bank (vref_train), so that edge_bisect
  // starts from them
  typedef struct packed {
    logic io;
    logic co;
    logic ic;
    logic ou;
  } eb_w_t;

  typedef struct packed {
    // status
    logic [1:0]        result;   // 0 never run, 1 running, 2 trained, 3 failed
    logic [3:0]        reason;
    logic [1:0]        fmask;
    logic [6:0]        cut;
    logic [3:0]        ltry;     // the lock try (the one that locked, once locked): 0..11
    logic [2:0]        ph;       // the step shown in the status
    logic              run;      // takes part in the engine's step
    logic [1:0]        vf;       // strobe window verification: 1 its upper end, 2 its lower end
    logic              redo;     // its probe moved: the probe's sweep is repeated for this bit
    logic              hold;     // its edges at this probe are verified: it waits while others redo
    logic              fol;      // its lower probe may still follow its upper one: a moved upper
                                 // probe's sweep starts at -64 (vref_train_bit's header, step 2)
    logic              fw;       // its upper probe follows its moved lower one (step 3b)
    // codes
    logic [6:0]        vref;
    logic signed [6:0] trim_e;
    logic signed [6:0] trim_o;
    logic [4:0]        strobe;
    // windows
    logic [6:0]        vlo_e;
    logic [6:0]        vhi_e;
    logic [6:0]        vlo_o;
    logic [6:0]        vhi_o;
    logic [6:0]        vstar;
    logic [6:0]        half;
    logic [6:0]        vup;      // the upper probe's vref
    logic [6:0]        vdn;      // the lower probe's vref
    logic [3:0]        mv_up;    // moves of the upper probe (0..12)
    logic [3:0]        mv_dn;    // moves of the lower probe
    logic signed [6:0] tup_e;
    logic signed [6:0] tup_o;
    logic signed [6:0] tdn_e;
    logic signed [6:0] tdn_o;
    logic [4:0]        slo;
    logic [4:0]        shi;
    logic [4:0]        sc;       // the strobe at which the trims' edges were verified (step 4
                                 // keeps it for step 5's tie: vref_train_bit's header)
    // the slicers' trackers (e: the even slicer, in the strobe steps both; o: the odd slicer)
    trk_t              trk_e;
    trk_t              trk_o;
    eb_t               eb_e;
    eb_t               eb_o;
    // eb_widths of each bisection at its slicer's trim (the trial's code), made by the engine
    // when it writes the state to its bank; they hold for every bit that trains (result 1)
    eb_w_t             w_e;
    eb_w_t             w_o;
  } bit_state_t;

  // the codes' reset values and the trims' range (vref_train and vref_train_bit use them; the
  // other importers, which need the types only, do not)
  /* verilator lint_off UNUSEDPARAM */
  localparam logic [6:0]        VrefReset   = 7'd70;
  localparam logic [4:0]        StrobeReset = 5'd16;
  localparam logic signed [6:0] TrimMin     = -7'sd64;
  localparam logic signed [6:0] TrimMax     = 7'sd63;
  // the trim sweeps' step (every second code; the edges' verification resolves the code between)
  localparam logic signed [6:0] TrimStep    = 7'sd2;
  /* verilator lint_on UNUSEDPARAM */

  // whether two codes of a bisection lie more than one code apart (9-bit, so that no difference
  // of two 8-bit codes wraps)
  function automatic logic eb_wide(input logic signed [7:0] a, input logic signed [7:0] b);
    logic signed [8:0] diff;
    diff    = {b[7], b} - {a[7], a};
    eb_wide = (diff > 9'sd1) || (diff < -9'sd1);
  endfunction

  // the widths of a bisection whose in and out are a and b at trial code c (eb_w_t)
  function automatic eb_w_t eb_widths(input logic signed [7:0] a, input logic signed [7:0] b,
                                      input logic signed [7:0] c);
    eb_widths.io = eb_wide(a, b);
    eb_widths.co = eb_wide(c, b);
    eb_widths.ic = eb_wide(a, c);
    eb_widths.ou = (b > a);
  endfunction

endpackage
