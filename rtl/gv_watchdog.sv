// Loss-of-reference watchdog on the divided clock.
`timescale 1ps/1ps

module gv_watchdog #(
  parameter int PERIODS     = 3,   // reference periods without a toggle that flag LOR
  parameter int LOOSE_LIMIT = 30,  // d2 cycles while no whole period has been measured since the ring started
  parameter int SLACK       = 2,   // d2 cycles over PERIODS measured periods
  parameter int HELD_LIMIT  = 8,   // d2 cycles of a ring that runs while the logic holds it
  parameter int CLEAR       = 16   // good periods that clear LOR
) (
  input  logic       clock,        // d2
  input  logic       reset_n,      // from the domain synchroniser
  input  logic       toggle,       // flips each reference cycle, asynchronous
  input  logic       near_target,  // ring near its target, asynchronous and quasi-static
  input  logic       held,         // the logic holds the ring and div2, asynchronous
  input  logic [2:0] half,         // N / 2, changes only while near_target is low
  output logic       lor
);

  localparam int SPAN_MAX   = 15;
  localparam int SPAN_BITS  = $clog2(SPAN_MAX + 1);
  localparam int GAP_MAX    = PERIODS * SPAN_MAX + SLACK;
  localparam int GAP_BITS   = $clog2(GAP_MAX + 1);
  localparam int HELD_BITS  = $clog2(HELD_LIMIT + 1);
  localparam int CLEAR_BITS = $clog2(CLEAR + 1);

  logic [2:0]            toggle_stages;
  logic [1:0]            target_stages;
  logic                  ring_free;
  logic                  edge_seen;
  logic                  too_long;
  logic [GAP_BITS-1:0]   gap;
  logic [GAP_BITS-1:0]   limit;
  logic [SPAN_BITS-1:0]  span;
  logic [1:0]            edges;       // toggle edges since the ring started, up to two
  logic [HELD_BITS-1:0]  held_count;
  logic [CLEAR_BITS-1:0] good;

  // d2 stops while the ring is held, so the hold clears ring_free at once and its release reaches this domain
  // two d2 cycles after the ring starts again.
  gv_sync held_sync (
    .clock         (clock),
    .async_reset_n (reset_n && !held),
    .sync_reset_n  (ring_free)
  );

  // SYNCHRONISERS
  // Until ring_free, the toggle's last two stages both take the first, so that a toggle that moved while d2
  // stood still shows no edge when the ring starts again.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      toggle_stages <= 3'b000;
      target_stages <= 2'b00;
    end else begin
      toggle_stages <= ring_free ? {toggle_stages[1:0], toggle} : {toggle_stages[0], toggle_stages[0], toggle};
      target_stages <= {target_stages[0], near_target};
    end
  end

  assign edge_seen = toggle_stages[2] ^ toggle_stages[1];

  // LIMIT
  // Near the target a reference period is N/2 d2 cycles. Elsewhere (START, SEARCH, RELOCK) it is the last whole
  // period measured, which one search step moves by about a quarter at most; until one is measured after the
  // ring starts, the limit is sized for the fastest ring.
  assign limit = target_stages[1] ? GAP_BITS'(PERIODS) * GAP_BITS'(half)
               : (edges == 2'd2)  ? GAP_BITS'(PERIODS) * GAP_BITS'(span) + GAP_BITS'(SLACK)
               :                    GAP_BITS'(LOOSE_LIMIT);

  assign too_long = gap >= limit - 1'b1;

  // PERIOD MEASUREMENT
  // The first toggle edge after the ring starts ends a period that the ring ran only in part.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      span  <= '0;
      edges <= 2'd0;
    end else if (!ring_free) begin
      edges <= 2'd0;
    end else if (edge_seen && !too_long) begin
      if (edges != 2'd0) span <= (gap + 1'b1 > GAP_BITS'(SPAN_MAX)) ? SPAN_BITS'(SPAN_MAX) : SPAN_BITS'(gap + 1'b1);
      if (edges != 2'd2) edges <= edges + 1'b1;
    end
  end

  // GAP SINCE THE LAST TOGGLE
  // A ring that runs while the logic holds it has been let go by ref_watch, which does so only when no
  // reference edge came for about 40 ns: it flags after HELD_LIMIT d2 cycles.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      gap        <= '0;
      held_count <= '0;
      good       <= '0;
      lor        <= 1'b0;
    end else begin
      if (ring_free || edge_seen) held_count <= '0;
      else if (held_count != HELD_BITS'(HELD_LIMIT)) held_count <= held_count + 1'b1;
      if (!ring_free && !edge_seen && (held_count >= HELD_BITS'(HELD_LIMIT - 1))) lor <= 1'b1;

      if (!ring_free) begin
        gap <= '0;
      end else if (edge_seen) begin
        gap <= '0;
        if (!lor) begin
          good <= '0;
        end else if (too_long) begin
          good <= '0;  // the period that just ended was too long
        end else if (good == CLEAR_BITS'(CLEAR - 1)) begin
          good <= '0;
          lor  <= 1'b0;
        end else begin
          good <= good + 1'b1;
        end
      end else if (too_long) begin
        lor <= 1'b1;
      end else begin
        gap <= gap + 1'b1;
      end
    end
  end

endmodule
