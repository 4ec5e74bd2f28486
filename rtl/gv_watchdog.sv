// Loss-of-reference watchdog on the divided clock.
`timescale 1ps/1ps

module gv_watchdog #(
  parameter int PERIODS      = 3,   // reference periods without a toggle that flag LOR
  parameter int LOOSE_LIMIT  = 30,  // d2 cycles when the ring is not yet near its target (SEARCH)
  parameter int CLEAR        = 16   // good periods that clear LOR
) (
  input  logic       clock,        // d2
  input  logic       reset_n,      // from the domain synchroniser
  input  logic       toggle,       // flips each reference cycle, asynchronous
  input  logic       near_target,  // ring near its target, asynchronous and quasi-static
  input  logic [2:0] half,         // N / 2, changes only while near_target is low
  output logic       lor
);

  localparam int GAP_BITS   = $clog2(LOOSE_LIMIT + 1);
  localparam int CLEAR_BITS = $clog2(CLEAR + 1);

  logic [2:0]            toggle_stages;
  logic [1:0]            target_stages;
  logic                  edge_seen;
  logic [GAP_BITS-1:0]   gap;
  logic [GAP_BITS-1:0]   limit;
  logic [CLEAR_BITS-1:0] good;

  // SYNCHRONISERS
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      toggle_stages <= 3'b000;
      target_stages <= 2'b00;
    end else begin
      toggle_stages <= {toggle_stages[1:0], toggle};
      target_stages <= {target_stages[0], near_target};
    end
  end

  assign edge_seen = toggle_stages[2] ^ toggle_stages[1];
  assign limit     = target_stages[1] ? GAP_BITS'(PERIODS) * GAP_BITS'(half) : GAP_BITS'(LOOSE_LIMIT);

  // GAP SINCE THE LAST TOGGLE
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      gap  <= '0;
      good <= '0;
      lor  <= 1'b0;
    end else if (edge_seen) begin
      gap <= '0;
      if (!lor) begin
        good <= '0;
      end else if (gap >= limit - 1'b1) begin
        good <= '0;  // the period that just ended was too long
      end else if (good == CLEAR_BITS'(CLEAR - 1)) begin
        good <= '0;
        lor  <= 1'b0;
      end else begin
        good <= good + 1'b1;
      end
    end else if (gap >= limit - 1'b1) begin
      lor <= 1'b1;
    end else begin
      gap <= gap + 1'b1;
    end
  end

endmodule
