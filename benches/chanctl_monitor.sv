// Checker of the chanctl pins against the channel plan, counting each violation once.

`timescale 1ns / 1ps

module chanctl_monitor #(
    parameter int SETTLE  = 256,  // clocks of the settle state after the release of reset
    parameter int OVERLAP = 2,    // clocks with both networks selected on a range change
    parameter int WINDOW  = 512,  // boost clocks from the start of a change to lo
    parameter int SYNC    = 3     // rising edges the range pin needs to reach the sequencer
) (
    input logic       clk,
    input logic       rst_n,
    input logic       range,
    input logic [4:0] trim_hi,
    input logic [4:0] trim_lo,
    input logic       sel_hi,
    input logic       sel_lo,
    input logic [4:0] code,
    input logic       boost
);

  // KINDS
  localparam int SETTLE_STATE = 0;
  localparam int BOOST_WINDOW = 1;
  localparam int OVERLAP_RULE = 2;
  localparam int CODE_RULE    = 3;
  localparam int RANGE_RULE   = 4;
  localparam int BOTH_LOW     = 5;
  localparam int UNKNOWN      = 6;
  localparam int KINDS        = 7;

  localparam logic [1:0] NONE = 2'b00;
  localparam logic [1:0] LO   = 2'b01;
  localparam logic [1:0] HI   = 2'b10;
  localparam logic [1:0] BOTH = 2'b11;

  int   failures [KINDS];
  bit   active [KINDS];
  int   checks;
  int   edges;               // rising edges since the release of reset
  bit   armed;               // reset has been asserted once
  logic requests [SYNC+1];   // range at the latest rising edges, newest first
  int   window_end;
  int   overlap_start;
  bit   in_overlap;
  bit   overlap_to_hi;
  logic [1:0] previous;

  function automatic string kind_name(input int kind);
    case (kind)
      SETTLE_STATE: return "settle";
      BOOST_WINDOW: return "boost";
      OVERLAP_RULE: return "overlap";
      CODE_RULE:    return "code";
      RANGE_RULE:   return "range";
      BOTH_LOW:     return "both_low";
      default:      return "unknown";
    endcase
  endfunction

  // A violation is counted when its check turns from passing to failing.
  task automatic judge(input int kind, input bit bad, input string detail);
    if (bad && !active[kind]) begin
      failures[kind] += 1;
      $display("violation %0.3f us %s, edge %0d: %s", $realtime / 1000.0, kind_name(kind), edges, detail);
    end
    active[kind] = bad;
  endtask

  // Icarus gives $isunknown of a concatenation as 1, so the reduction XOR stands in.
  function automatic bit unknown_outputs();
    return (^{sel_hi, sel_lo, code, boost}) === 1'bx;
  endfunction

  function automatic int total();
    total = 0;
    for (int kind = 0; kind < KINDS; kind++) total += failures[kind];
  endfunction

  function automatic bit requested(input bit hi);
    requested = 0;
    for (int index = 0; index <= SYNC; index++) if (requests[index] === hi) requested = 1;
  endfunction

  function automatic bit held_request(input bit hi);
    held_request = 1;
    for (int index = 0; index < SYNC; index++) if (requests[index] !== hi) held_request = 0;
  endfunction

  initial begin
    for (int kind = 0; kind < KINDS; kind++) begin
      failures[kind] = 0;
      active[kind]   = 0;
    end
    checks = 0;
    armed  = 0;
    edges  = 0;
  end

  // RESET
  task automatic check_reset();
    checks += 1;
    judge(UNKNOWN, unknown_outputs(), "output unknown in reset");
    if (unknown_outputs()) return;
    judge(SETTLE_STATE, {sel_hi, sel_lo} != LO || code !== trim_lo, "reset does not hold lo with trim_lo");
    judge(BOOST_WINDOW, boost !== 1'b1, "boost off in reset");
  endtask

  always @(negedge rst_n) begin
    armed         = 1;
    edges         = 0;
    window_end    = SETTLE;
    in_overlap    = 0;
    previous      = LO;
    for (int index = 0; index <= SYNC; index++) requests[index] = 1'bx;
    for (int kind = 0; kind < KINDS; kind++) active[kind] = 0;
    #1 check_reset();
  end

  always @(posedge rst_n) if (armed) #1 check_cycle();

  // CYCLE
  always @(posedge clk)
    if (armed && rst_n === 1'b1) begin
      edges += 1;
      for (int index = SYNC; index > 0; index--) requests[index] = requests[index-1];
      requests[0] = range;
    end

  always @(negedge clk)
    if (armed) begin
      if (rst_n === 1'b0) check_reset();
      else if (rst_n === 1'b1) check_cycle();
    end

  task automatic check_cycle();
    logic [1:0] selected;
    logic [4:0] expected;
    bit         can_start;
    bit         bad_overlap;
    bit         boost_due;
    bit         waiting;
    int         step;

    checks += 1;
    judge(UNKNOWN, unknown_outputs(), "output unknown");
    if (unknown_outputs()) return;
    selected = {sel_hi, sel_lo};

    // settle state
    if (edges < SETTLE) begin
      judge(SETTLE_STATE, selected != LO || code !== trim_lo, "settle state left early");
      judge(BOOST_WINDOW, boost !== 1'b1, "boost off in the settle state");
      previous = selected;
      return;
    end
    judge(SETTLE_STATE, 0, "");
    judge(BOTH_LOW, selected == NONE, "both networks open");

    // make-before-break
    can_start   = (previous == LO || previous == HI) && !in_overlap;
    bad_overlap = 0;
    waiting     = 0;
    if (in_overlap) begin
      step = edges - overlap_start;
      if (step < OVERLAP) bad_overlap = selected != BOTH;
      else bad_overlap = selected != (overlap_to_hi ? HI : LO);
      if (bad_overlap || step >= OVERLAP) in_overlap = 0;
    end else if (can_start && selected != previous && selected != NONE) begin
      overlap_to_hi = previous == LO;
      judge(RANGE_RULE, edges < window_end || !requested(overlap_to_hi),
            edges < window_end ? "change inside the boost window" : "change without a range request");
      if (selected == BOTH) begin
        in_overlap    = 1;
        overlap_start = edges;
      end else bad_overlap = 1;
      if (!overlap_to_hi) window_end = edges + WINDOW;
    end else begin
      bad_overlap = selected == BOTH;
      waiting = can_start && selected == previous && edges >= window_end && held_request(previous == LO);
      judge(RANGE_RULE, waiting, "range request not followed");
    end
    judge(OVERLAP_RULE, bad_overlap, "networks not switched make-before-break with the overlap");

    // boost window
    boost_due = edges < window_end;
    judge(BOOST_WINDOW, boost !== boost_due, boost_due ? "boost off inside its window" : "boost on outside a window");

    // trim code
    case (selected)
      HI:      expected = trim_hi;
      LO:      expected = trim_lo;
      BOTH:    expected = overlap_to_hi ? trim_hi : trim_lo;
      default: expected = code;
    endcase
    judge(CODE_RULE, code !== expected, "code is not the selected range's trim");
    previous = selected;
  endtask

endmodule
