// Wide-gear exit on the density of sign changes of the detector.
`timescale 1ps/1ps

module gv_gearshift #(
  parameter int WINDOW  = 32,  // reference cycles
  parameter int CHANGES = 6,   // sign changes a window that mark a settled relay
  parameter int WINDOWS = 2    // good windows in a row
) (
  input  logic clock,    // ref_clk falling edge
  input  logic reset_n,
  input  logic enable,   // WIDE
  input  logic q,
  output logic ready
);

  localparam int CYCLE_BITS  = $clog2(WINDOW);
  localparam int CHANGE_BITS = $clog2(WINDOW + 1);
  localparam int GOOD_BITS   = $clog2(WINDOWS + 1);

  logic                   q_last;
  logic [CYCLE_BITS-1:0]  cycles;
  logic [CHANGE_BITS-1:0] changes;
  logic [CHANGE_BITS-1:0] changes_next;
  logic [GOOD_BITS-1:0]   good;
  logic                   window_end;

  assign changes_next = changes + {{(CHANGE_BITS-1){1'b0}}, q ^ q_last};
  assign window_end   = cycles == CYCLE_BITS'(WINDOW - 1);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      q_last  <= 1'b0;
      cycles  <= '0;
      changes <= '0;
      good    <= '0;
      ready   <= 1'b0;
    end else if (!enable) begin
      q_last  <= q;
      cycles  <= '0;
      changes <= '0;
      good    <= '0;
      ready   <= 1'b0;
    end else begin
      q_last <= q;
      cycles <= cycles + 1'b1;
      if (window_end) begin
        changes <= '0;
        if (changes_next >= CHANGE_BITS'(CHANGES)) begin
          if (good == GOOD_BITS'(WINDOWS - 1)) ready <= 1'b1;
          else                                 good  <= good + 1'b1;
        end else begin
          good <= '0;
        end
      end else begin
        changes <= changes_next;
      end
    end
  end

endmodule
