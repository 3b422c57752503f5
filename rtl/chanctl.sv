// Range switch and trim code sequencer of the pyroelectric readout channel.

`timescale 1ns / 1ps

module chanctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range,      // high selects the hi range
    input  logic [4:0] trim_hi,
    input  logic [4:0] trim_lo,
    output logic       sel_hi,
    output logic       sel_lo,
    output logic [4:0] code,
    output logic       boost
);

  // STATES
  localparam logic [2:0] LO    = 3'd0;
  localparam logic [2:0] TO_HI = 3'd1;
  localparam logic [2:0] HI    = 3'd2;
  localparam logic [2:0] TO_LO = 3'd3;
  localparam logic [2:0] BOOST = 3'd4;

  logic       range_meta;
  logic       range_sync;
  logic [2:0] state;
  logic [2:0] state_next;
  logic [8:0] count;
  logic [8:0] count_next;
  logic       recover;      // boost window follows a range change, not a reset
  logic       trim_sel_hi;

  // RANGE SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range_meta <= 1'b0;
      range_sync <= 1'b0;
    end else begin
      range_meta <= range;
      range_sync <= range_meta;
    end
  end

  // NEXT STATE
  // The overlap states leave after two clocks (count 0, 1), so every way into them
  // clears the count, the end of the boost window too. The lo-range boost
  // window counts on from the overlap. After reset it ends at its 256th clock. After
  // a change to lo it runs 512 clocks, because a hi range railed by the lamp leaves
  // IN some 0.3 V high and the boosted lo chain needs about 12 ms to clear it.
  always_comb begin
    state_next = state;
    count_next = count + 9'd1;
    case (state)
      LO: begin
        count_next = 9'd0;
        if (range_sync) state_next = TO_HI;
      end
      HI: begin
        count_next = 9'd0;
        if (!range_sync) state_next = TO_LO;
      end
      TO_HI:
        if (count != 9'd0) state_next = HI;
      TO_LO:
        if (count != 9'd0) state_next = BOOST;
      BOOST:
        if (count == (recover ? 9'd511 : 9'd255)) begin
          state_next = range_sync ? TO_HI : LO;
          count_next = 9'd0;
        end
      default: begin
        state_next = BOOST;
        count_next = 9'd0;
      end
    endcase
  end

  // STATE AND SWITCH REGISTERS
  // Reset enters the boost window on the lo range, which is the settle state.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= BOOST;
      count       <= 9'd0;
      recover     <= 1'b0;
      sel_hi      <= 1'b0;
      sel_lo      <= 1'b1;
      boost       <= 1'b1;
      trim_sel_hi <= 1'b0;
    end else begin
      state       <= state_next;
      count       <= count_next;
      recover     <= state_next == TO_LO || (recover && state_next == BOOST);
      sel_hi      <= state_next != LO && state_next != BOOST;
      sel_lo      <= state_next != HI;
      boost       <= state_next == TO_LO || state_next == BOOST;
      trim_sel_hi <= state_next == TO_HI || state_next == HI;
    end
  end

  // TRIM CODE
  // The trim inputs are static, so the code follows them with the clock stopped.
  assign code = trim_sel_hi ? trim_hi : trim_lo;

endmodule
