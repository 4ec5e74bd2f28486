// Bang-bang loop filter with a saturating integral accumulator and narrow and wide gears.
`timescale 1ps/1ps

module gv_filter (
  input  logic        clock,              // ref_clk falling edge
  input  logic        reset_n,            // from the domain synchroniser
  input  logic        q,                  // 1 = DCO fast
  input  logic        gear,               // 0 narrow, 1 wide
  input  logic [7:0]  integral_step,      // accumulator LSBs, 4 = 1/16 word LSB
  input  logic [5:0]  proportional_step,  // word LSBs, wide gear only
  input  logic [15:0] acc_preset,
  output logic [9:0]  word_next,          // word after this edge, taken by the SDM on the same edge
  output logic        prop_en
);

  logic        started;
  logic [15:0] acc_state;
  logic [15:0] accumulator;
  logic [16:0] acc_raised;
  logic [16:0] acc_lowered;
  logic [15:0] acc_next;
  logic [9:0]  integral_word;
  logic [10:0] word_raised;
  logic [10:0] word_lowered;
  logic [9:0]  word_wide;

  // PRESET UNTIL THE FIRST UPDATE
  // The kit has no flop with an asynchronous load, so the register clears and the preset is muxed in
  // until the first update after reset. The preset only has to be stable while reset is held.
  assign accumulator = started ? acc_state : acc_preset;

  // INTEGRAL
  assign acc_raised  = {1'b0, accumulator} + {9'd0, integral_step};
  assign acc_lowered = {1'b0, accumulator} - {9'd0, integral_step};

  assign acc_next = q ? (acc_lowered[16] ? 16'h0000 : acc_lowered[15:0])
                      : (acc_raised[16]  ? 16'hFFFF : acc_raised[15:0]);

  assign integral_word = acc_next[15:6];

  // WIDE-GEAR PROPORTIONAL TERM
  assign word_raised  = {1'b0, integral_word} + {5'd0, proportional_step};
  assign word_lowered = {1'b0, integral_word} - {5'd0, proportional_step};

  assign word_wide = q ? (word_lowered[10] ? 10'h000 : word_lowered[9:0])
                       : (word_raised[10]  ? 10'h3FF : word_raised[9:0]);

  assign word_next = gear ? word_wide : integral_word;

  // REGISTERS
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      started   <= 1'b0;
      acc_state <= 16'h0000;
    end else begin
      started   <= 1'b1;
      acc_state <= acc_next;
    end
  end

  assign prop_en = started;

endmodule
