// Lock detector: detector balance, word margin and the exact d2 count over a frame.
`timescale 1ps/1ps

module gv_lockdet #(
  parameter int WINDOW     = 128,  // reference cycles of a ones count
  parameter int ONES_LOCK  = 16,   // ones within WINDOW / 2 of this to lock
  parameter int ONES_DROP  = 40,   // ones further than this from WINDOW / 2 drop lock
  parameter int RAIL_LOCK  = 16,   // word LSBs from either rail to lock
  parameter int RAIL_DROP  = 4,    // word LSBs from a rail that drop lock
  parameter int COUNT_TOL  = 1     // d2 count error allowed over a frame of two windows
) (
  input  logic        clock,       // ref_clk falling edge
  input  logic        reset_n,
  input  logic        enable,      // NARROW and LOCKED
  input  logic        locked,      // LOCKED: watch for a drop
  input  logic        q,
  input  logic [4:0]  count,
  input  logic [2:0]  half,
  input  logic [9:0]  word,
  output logic        lock_ready,  // a whole frame met every lock condition
  output logic        drop,
  output logic [15:0] last_count   // d2 count of the last frame
);

  localparam int ONES_BITS  = $clog2(WINDOW + 1);
  localparam int FRAME      = 2 * WINDOW;
  localparam int FRAME_BITS = $clog2(FRAME);
  localparam int MIDDLE     = WINDOW / 2;

  logic [FRAME_BITS-1:0] cycles;
  logic [ONES_BITS-1:0]  ones;
  logic [ONES_BITS-1:0]  ones_next;
  logic [12:0]           frame_count;
  logic [12:0]           frame_count_next;
  logic [12:0]           target;
  logic                  window_end;
  logic                  frame_end;
  logic                  ones_good;
  logic                  ones_bad;
  logic                  count_good;
  logic                  word_good;
  logic                  word_bad;
  logic                  frame_good;

  assign ones_next        = ones + {{(ONES_BITS-1){1'b0}}, q};
  assign frame_count_next = frame_count + {8'd0, count};
  assign target           = 13'(FRAME) * {10'd0, half};
  assign window_end       = cycles[FRAME_BITS-2:0] == (FRAME_BITS-1)'(WINDOW - 1);
  assign frame_end        = cycles == FRAME_BITS'(FRAME - 1);

  assign ones_good  = (ones_next >= ONES_BITS'(MIDDLE - ONES_LOCK)) && (ones_next <= ONES_BITS'(MIDDLE + ONES_LOCK));
  assign ones_bad   = (ones_next <  ONES_BITS'(MIDDLE - ONES_DROP)) || (ones_next >  ONES_BITS'(MIDDLE + ONES_DROP));
  assign count_good = (frame_count_next <= target + 13'(COUNT_TOL)) && (frame_count_next + 13'(COUNT_TOL) >= target);
  assign word_good  = (word >= 10'(RAIL_LOCK)) && (word <= 10'(1023 - RAIL_LOCK));
  assign word_bad   = (word <  10'(RAIL_DROP)) || (word >  10'(1023 - RAIL_DROP));

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      cycles      <= '0;
      ones        <= '0;
      frame_count <= 13'd0;
      frame_good  <= 1'b0;
      lock_ready  <= 1'b0;
      drop        <= 1'b0;
      last_count  <= 16'd0;
    end else if (!enable) begin
      cycles      <= '0;
      ones        <= '0;
      frame_count <= 13'd0;
      frame_good  <= 1'b1;
      lock_ready  <= 1'b0;
      drop        <= 1'b0;
    end else begin
      cycles     <= cycles + 1'b1;
      lock_ready <= 1'b0;
      drop       <= locked && word_bad;

      if (window_end) begin
        ones <= '0;
        if (locked && ones_bad) drop <= 1'b1;
      end else begin
        ones <= ones_next;
      end

      if (frame_end) begin
        frame_count <= 13'd0;
        last_count  <= {3'd0, frame_count_next};
        frame_good  <= 1'b1;
        lock_ready  <= !locked && frame_good && word_good && ones_good && count_good;
        if (locked && !count_good) drop <= 1'b1;
      end else begin
        frame_count <= frame_count_next;
        if (!word_good || (window_end && !ones_good)) frame_good <= 1'b0;
      end
    end
  end

endmodule
