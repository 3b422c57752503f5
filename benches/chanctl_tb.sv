// Random range, trim and reset sequences on chanctl, judged by chanctl_monitor.

`timescale 1ns / 1ps

module chanctl_tb;

  localparam int PERIOD = 30518;  // ns, 32.768 kHz
  localparam int HALF   = PERIOD / 2;

  logic       clk;
  logic       rst_n;
  logic       range;
  logic [4:0] trim_hi;
  logic [4:0] trim_lo;
  logic       sel_hi;
  logic       sel_lo;
  logic [4:0] code;
  logic       boost;
  bit         run_clock;
  int         seed;
  int         steps;
  int         clocks;

  chanctl dut (.*);

  chanctl_monitor monitor (.*);

  // CLOCK
  initial begin
    clk    = 1'b0;
    clocks = 0;
    forever begin
      #HALF;
      clk = run_clock ? ~clk : 1'b0;
      if (clk) clocks += 1;
    end
  end

  // RANDOM NUMBERS
  function automatic int pick(input int low, input int high);
    int value;
    value = $random(seed);
    if (value < 0) value = -value;
    return low + value % (high - low + 1);
  endfunction

  // Inputs move away from both clock edges, so the monitor's samples are never in a race.
  task automatic settle_after_edge();
    int offset;
    offset = pick(1, PERIOD - 6);
    if (offset > HALF - 3) offset += 5;
    #offset;
  endtask

  task automatic hold(input int count);
    repeat (count) @(posedge clk);
    settle_after_edge();
  endtask

  function automatic int hold_length();
    int kind;
    kind = pick(0, 99);
    if (kind < 25) return pick(1, 8);
    if (kind < 45) return pick(9, 60);
    if (kind < 60) return pick(240, 270);
    if (kind < 75) return pick(500, 525);
    return pick(61, 700);
  endfunction

  task automatic new_trims();
    trim_hi = pick(0, 31);
    trim_lo = pick(0, 30);
    if (trim_lo >= trim_hi) trim_lo += 1;
  endtask

  // RESET
  task automatic apply_reset(input bit stop_clock, input int clocks_low);
    rst_n = 1'b0;
    if (stop_clock) begin
      run_clock = 0;
      #(pick(2, 5) * PERIOD);
      if (pick(0, 1)) range = ~range;
      if (pick(0, 1)) new_trims();
      #(pick(1, 3) * PERIOD);
      run_clock = 1;
    end
    hold(clocks_low);
    rst_n = 1'b1;
  endtask

  // SEQUENCE
  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("steps=%d", steps)) steps = 1000;
    run_clock = 1;
    range     = pick(0, 1);
    new_trims();

    // rst_n starts unknown and falls from X
    #(3 * PERIOD + 4321);
    apply_reset(0, 3);
    settle_after_edge();

    for (int step = 0; step < steps; step++) begin
      int action;
      action = pick(0, 99);
      if (action < 62) begin
        range = ~range;
        hold(hold_length());
      end else if (action < 72) begin
        new_trims();
        hold(pick(1, 40));
      end else if (action < 80) begin
        range = ~range;
        hold(pick(1, 4));
        range = ~range;
        hold(hold_length());
      end else if (action < 88) begin
        // reset in the middle of a change
        range = ~range;
        hold(pick(1, 5));
        apply_reset(pick(0, 1), pick(1, 6));
        hold(hold_length());
      end else if (action < 94) begin
        apply_reset(pick(0, 1), pick(1, 6));
        hold(pick(1, 300));
      end else begin
        // clock stopped outside reset
        run_clock = 0;
        #(pick(2, 6) * PERIOD);
        if (pick(0, 1)) range = ~range;
        run_clock = 1;
        hold(hold_length());
      end
    end

    $display("clocks = %0d", clocks);
    $display("checks = %0d", monitor.checks);
    $display("failures = %0d", monitor.total());
    $display("chanctl_tb done");
    $finish;
  end

endmodule
