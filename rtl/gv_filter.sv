// Bang-bang loop filter with a saturating integral accumulator, narrow and wide gears, and a drift path.
`timescale 1ps/1ps

module gv_filter (
  input  logic        clock,              // ref_clk falling edge
  input  logic        reset_n,            // from the domain synchroniser
  input  logic        q,                  // 1 = DCO fast
  input  logic        gear,               // 0 narrow, 1 wide
  input  logic        drift_en,           // drift path runs: the bias path open, not in the pull-in
  input  logic        drift_hold,         // LOCKED: the rate stops learning and leaks towards 0
  input  logic [7:0]  integral_step,      // accumulator LSBs, 4 = 1/16 word LSB
  input  logic [5:0]  proportional_step,  // word LSBs, wide gear only
  input  logic [15:0] acc_preset,
  output logic [9:0]  word_next,          // word after this edge, taken by the SDM on the same edge
  output logic        prop_en
);

  // DRIFT PATH
  // A third integrator for the ring's slow ramp (the bias line's sag after the opening, up to 0.45 ppm a cycle):
  // each decision moves the rate by one, and rate / 32 accumulator LSBs join the integral every cycle, so that
  // the ones balance of a lock window stays at its middle while the ring drifts. In LOCKED the rate learns no
  // more and moves one towards 0 every 64 cycles: a third integrator that keeps learning sets the bang-bang
  // loop into a slow limit cycle of nanoseconds (ss_hot model) or spoils its bandwidth (ff_cold model).
  localparam int RATE_SHIFT = 5;           // at 4 the rate overshoots and the ones spread grows (ss_hot model)
  localparam logic signed [8:0] RATE_MAX = 9'sd255;  // 8 accumulator LSBs a cycle, about ten times the sag's ramp

  logic               started;
  logic [15:0]        acc_state;
  logic [15:0]        accumulator;
  logic signed [8:0]  rate;
  logic signed [9:0]  rate_moved;
  logic signed [8:0]  rate_next;
  logic signed [8:0]  rate_leaked;
  logic [5:0]         leak_count;          // LOCKED cycles, one leak step at each wrap
  logic [RATE_SHIFT-1:0] rate_frac;
  logic signed [10:0] rate_total;
  logic signed [5:0]  drift;
  logic signed [9:0]  step_signed;
  logic signed [17:0] acc_sum;
  logic [15:0]        acc_next;
  logic [9:0]         integral_word;
  logic [10:0]        word_raised;
  logic [10:0]        word_lowered;
  logic [9:0]         word_wide;

  // PRESET UNTIL THE FIRST UPDATE
  // The kit has no flop with an asynchronous load, so the register clears and the preset is muxed in
  // until the first update after reset. The preset only has to be stable while reset is held.
  assign accumulator = started ? acc_state : acc_preset;

  // RATE AND ITS SHARE OF THIS CYCLE
  assign rate_moved = q ? (10'(rate) - 10'sd1) : (10'(rate) + 10'sd1);
  assign rate_leaked = (rate == 9'sd0) ? rate : (rate[8] ? rate + 9'sd1 : rate - 9'sd1);
  assign rate_next  = !drift_en                    ? rate
                    : drift_hold                   ? ((leak_count == 6'd63) ? rate_leaked : rate)
                    : (rate_moved >  10'(RATE_MAX))  ? RATE_MAX
                    : (rate_moved < -10'(RATE_MAX))  ? -RATE_MAX
                    :                                rate_moved[8:0];
  assign rate_total = $signed({6'd0, rate_frac}) + 11'(rate_next);
  assign drift      = drift_en ? 6'(rate_total >>> RATE_SHIFT) : 6'sd0;

  // INTEGRAL
  assign step_signed = q ? -$signed({2'b00, integral_step}) : $signed({2'b00, integral_step});
  assign acc_sum     = $signed({2'b00, accumulator}) + 18'(step_signed) + 18'(drift);

  assign acc_next = acc_sum[17]              ? 16'h0000
                  : (acc_sum > 18'sh0FFFF)   ? 16'hFFFF
                  :                            acc_sum[15:0];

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
      rate       <= 9'sd0;
      rate_frac  <= '0;
      leak_count <= 6'd0;
    end else begin
      started   <= 1'b1;
      acc_state <= acc_next;
      rate      <= rate_next;
      if (drift_en) rate_frac <= rate_total[RATE_SHIFT-1:0];
      if (drift_en && drift_hold) leak_count <= leak_count + 6'd1;
    end
  end

  assign prop_en = started;

endmodule
