// Unknown chanctl outputs after reset, with rst_n falling from X and unknown data inputs.

`timescale 1ns / 1ps

module chanctl_reset_case #(
    parameter string NAME    = "stopped",
    parameter bit    RUNNING = 0,  // clock runs while reset falls from X
    parameter bit    MIDWAY  = 0   // second reset in the middle of a change to lo
) ();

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
  int         checks;
  int         unknown;
  bit         done;

  chanctl dut (.*);

  // CLOCK
  initial begin
    clk = 1'b0;
    forever begin
      #HALF;
      clk = run_clock ? ~clk : 1'b0;
    end
  end

  // CHECK
  // code passes the selected trim input through, so its bits are judged once the trims are driven.
  task automatic check(input string when);
    logic [7:0] pins;
    int         bad;
    pins = {sel_hi, sel_lo, boost, code};
    bad  = 0;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      if (bit_index < 5 && ((^{trim_hi, trim_lo}) === 1'bx)) continue;
      if ((pins[bit_index] ^ pins[bit_index]) !== 1'b0) bad += 1;
    end
    checks += 1;
    unknown += bad;
    if (bad > 0)
      $display("unknown %s %0.3f us %s: %0d bits, sel_hi %b sel_lo %b boost %b code %b",
               NAME, $realtime / 1000.0, when, bad, sel_hi, sel_lo, boost, code);
  endtask

  task automatic check_clocks(input int count, input string when);
    repeat (count) begin
      @(negedge clk);
      check(when);
    end
  endtask

  // SEQUENCE
  initial begin
    checks    = 0;
    unknown   = 0;
    done      = 0;
    run_clock = RUNNING;
    #(4 * PERIOD + 777);

    // reset falls from X with range and trims unknown
    rst_n = 1'b0;
    #1 check("reset asserted");
    if (RUNNING) check_clocks(3, "in reset, clock running");
    else #(3 * PERIOD) check("in reset, clock stopped");

    trim_hi = 5'd21;
    trim_lo = 5'd10;
    #1 check("in reset, trims driven");

    // release with range still unknown
    #(PERIOD / 4);
    rst_n = 1'b1;
    #1 check("reset released");
    if (!RUNNING) begin
      #(2 * PERIOD) check("released, clock stopped");
      run_clock = 1;
    end
    check_clocks(20, "settle state, range unknown");
    range = 1'b1;
    check_clocks(300, "settle state and change to hi");

    if (MIDWAY) begin
      range = 1'b0;
      repeat (3) @(posedge clk);
      #(PERIOD / 4);
      rst_n = 1'b0;
      range = 1'bx;
      #1 check("reset in a change to lo");
      check_clocks(4, "in reset, range unknown");
      #(PERIOD / 4);
      rst_n = 1'b1;
      #1 check("reset released");
      check_clocks(40, "settle state, range unknown");
      range = 1'b0;
      check_clocks(260, "settle state, range lo");
    end
    done = 1;
  end

endmodule

module chanctl_reset_tb;

  chanctl_reset_case #(.NAME("stopped"), .RUNNING(0), .MIDWAY(0)) stopped ();
  chanctl_reset_case #(.NAME("running"), .RUNNING(1), .MIDWAY(0)) running ();
  chanctl_reset_case #(.NAME("midway"),  .RUNNING(1), .MIDWAY(1)) midway ();

  initial begin
    wait (stopped.done && running.done && midway.done);
    $display("reset_checks = %0d", stopped.checks + running.checks + midway.checks);
    $display("unknown_outputs = %0d", stopped.unknown + running.unknown + midway.unknown);
    $display("chanctl_reset_tb done");
    $finish;
  end

endmodule
