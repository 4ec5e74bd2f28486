// Lock detector: detector balance, word margin and the exact d2 count over two windows.
`timescale 1ps/1ps

module gv_lockdet #(
  parameter int WINDOW     = 128,  // reference cycles of a ones count
  parameter int ONES_LOCK  = 16,   // ones within WINDOW / 2 of this to lock
  parameter int ONES_DROP  = 40,   // ones further than this from WINDOW / 2 drop lock
  parameter int RAIL_LOCK  = 16,   // word LSBs from either rail to lock
  parameter int RAIL_DROP  = 4,    // word LSBs from a rail that drop lock
  parameter int COUNT_TOL  = 1     // d2 count error allowed over two windows
) (
  input  logic        clock,       // ref_clk falling edge
  input  logic        reset_n,
  input  logic        enable,      // NARROW and LOCKED
  input  logic        locked,      // LOCKED: watch for a drop
  input  logic        q,
  input  logic [4:0]  count,
  input  logic [2:0]  half,
  input  logic [9:0]  word,
  output logic        lock_ready,  // two windows in a row met every lock condition
  output logic        drop,
  output logic [15:0] last_count   // d2 count of the last two windows
);

  localparam int ONES_BITS   = $clog2(WINDOW + 1);
  localparam int WINDOW_BITS = $clog2(WINDOW);
  localparam int MIDDLE      = WINDOW / 2;

  // Every window end judges the last two windows, so a window that fails costs one window, not a frame.
  logic [WINDOW_BITS-1:0] cycles;
  logic [ONES_BITS-1:0]   ones;
  logic [ONES_BITS-1:0]   ones_next;
  logic [11:0]            window_count;
  logic [11:0]            window_count_next;
  logic [11:0]            previous_count;
  logic [12:0]            pair_count;
  logic [12:0]            target;
  logic                   window_end;
  logic                   ones_good;
  logic                   ones_bad;
  logic                   count_good;
  logic                   word_good;
  logic                   word_bad;
  logic                   window_good;     // word good through this window so far
  logic                   window_passed;   // this window meets every lock condition
  logic                   previous_good;   // the last window did
  logic                   previous_valid;  // a whole window lies behind this one

  assign ones_next         = ones + {{(ONES_BITS-1){1'b0}}, q};
  assign window_count_next = window_count + {7'd0, count};
  assign pair_count        = {1'b0, previous_count} + {1'b0, window_count_next};
  assign target            = 13'(2 * WINDOW) * {10'd0, half};
  assign window_end        = cycles == WINDOW_BITS'(WINDOW - 1);

  assign ones_good     = (ones_next >= ONES_BITS'(MIDDLE - ONES_LOCK)) && (ones_next <= ONES_BITS'(MIDDLE + ONES_LOCK));
  assign ones_bad      = (ones_next <  ONES_BITS'(MIDDLE - ONES_DROP)) || (ones_next >  ONES_BITS'(MIDDLE + ONES_DROP));
  assign count_good    = previous_valid && (pair_count <= target + 13'(COUNT_TOL)) && (pair_count + 13'(COUNT_TOL) >= target);
  assign word_good     = (word >= 10'(RAIL_LOCK)) && (word <= 10'(1023 - RAIL_LOCK));
  assign word_bad      = (word <  10'(RAIL_DROP)) || (word >  10'(1023 - RAIL_DROP));
  assign window_passed = window_good && word_good && ones_good;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      cycles         <= '0;
      ones           <= '0;
      window_count   <= 12'd0;
      previous_count <= 12'd0;
      window_good    <= 1'b0;
      previous_good  <= 1'b0;
      previous_valid <= 1'b0;
      lock_ready     <= 1'b0;
      drop           <= 1'b0;
      last_count     <= 16'd0;
    end else if (!enable) begin
      cycles         <= '0;
      ones           <= '0;
      window_count   <= 12'd0;
      previous_count <= 12'd0;
      window_good    <= 1'b1;
      previous_good  <= 1'b0;
      previous_valid <= 1'b0;
      lock_ready     <= 1'b0;
      drop           <= 1'b0;
    end else begin
      cycles     <= cycles + 1'b1;
      lock_ready <= 1'b0;
      drop       <= locked && word_bad;

      if (window_end) begin
        ones           <= '0;
        window_count   <= 12'd0;
        previous_count <= window_count_next;
        previous_good  <= window_passed;
        previous_valid <= 1'b1;
        window_good    <= 1'b1;
        if (previous_valid) last_count <= {3'd0, pair_count};
        lock_ready     <= !locked && window_passed && previous_good && count_good;
        if (locked && (ones_bad || !count_good)) drop <= 1'b1;
      end else begin
        ones         <= ones_next;
        window_count <= window_count_next;
        if (!word_good) window_good <= 1'b0;
      end
    end
  end

endmodule
