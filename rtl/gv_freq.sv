// Frequency loop: d2 count per reference cycle from the sampled Johnson counter, and the FREQ state's word.
`timescale 1ps/1ps

module gv_freq #(
  parameter int WIDTH        = 12,   // Johnson counter flops
  parameter int GAIN_SHIFT   = 14,   // word step per count of phase, in 1/64 word LSB (256 LSB)
  parameter int WINDOW       = 256,  // reference cycles averaged for the hand-over word
  parameter int SPAN         = 1,    // phase counts the window may wander before it restarts
  parameter int SLOPE        = 8,    // half-window phase sums may differ by SLOPE N/2 (0.05 %)
  parameter int RAIL_CYCLES  = 64    // word on a rail this long: the target is out of reach
) (
  input  logic             clock,       // ref_clk falling edge
  input  logic             reset_n,
  input  logic [WIDTH-1:0] code,        // from gv_fcount, asynchronous
  input  logic [2:0]       half,        // N / 2
  input  logic             load,        // start the loop from load_value
  input  logic [15:0]      load_value,  // word in 1/64 LSB
  input  logic             run,         // FREQ and the reference present
  output logic [4:0]       count,       // d2 cycles in the last reference cycle
  output logic [15:0]      word,        // 1/64 LSB; the averaged word once settled
  output logic             settled,
  output logic             railed,
  output logic             railed_high  // railed at the top: the ring is too slow
);

  localparam int STATES      = 2 * WIDTH;

  // SAMPLING
  // The code changes one bit per d2 edge, so a sample caught mid-change reads the old or the new value.
  logic [WIDTH-1:0] first_stage;
  logic [WIDTH-1:0] second_stage;
  logic [4:0]       ones;
  logic [4:0]       value;
  logic [4:0]       value_last;
  logic [5:0]       difference;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      first_stage  <= '0;
      second_stage <= '0;
      value_last   <= 5'd0;
    end else begin
      first_stage  <= code;
      second_stage <= first_stage;
      value_last   <= value;
    end
  end

  always_comb begin
    ones = 5'd0;
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
      ones = ones + {4'd0, second_stage[bit_index]};
    end
  end

  assign value      = second_stage[WIDTH-1] ? 5'(STATES) - ones : ones;
  assign difference = {1'b0, value} - {1'b0, value_last};
  assign count      = difference[5] ? 5'(difference + 6'(STATES)) : difference[4:0];

  // PHASE
  logic signed [11:0] phase;
  logic signed [12:0] phase_sum;
  logic signed [11:0] phase_next;

  assign phase_sum  = 13'(phase) + 13'(signed'({1'b0, count})) - 13'(signed'({1'b0, half}));
  assign phase_next = (phase_sum > 13'sd2047)  ? 12'sd2047
                    : (phase_sum < -13'sd2048) ? -12'sd2048
                    : phase_sum[11:0];

  // WORD
  // Proportional on the counted phase, which is integral on the frequency error.
  logic [15:0]        base;
  logic signed [27:0] word_wide;
  logic [15:0]        word_next;
  logic               word_railed;

  assign word_wide   = 28'(signed'({1'b0, base})) - (28'(phase_next) <<< GAIN_SHIFT);
  assign word_next   = (word_wide < 0)            ? 16'h0000
                     : (word_wide > 28'sh00FFFF)  ? 16'hFFFF
                     : word_wide[15:0];
  assign word_railed = (word_next == 16'h0000) || (word_next == 16'hFFFF);

  // HAND-OVER WINDOWS
  // The average word over a window in which the phase neither wandered nor drifted holds the frequency
  // to within the phase resolution of the window, far finer than a single word under the dither.
  // Where the target lies near one of the word's levels (one a count of phase), the phase crosses that
  // level's count slowly and sits still on it meanwhile; a window that holds part of the crossing and the
  // dither after it fails the slope check. The slewing window opens again at every step of the phase that
  // does not reverse the step before it, so that one window starts where the dither starts; the first
  // window to pass hands over.
  logic                      step_up;
  logic                      step_down;
  logic                      last_up;     // direction of the last step; neither before the first
  logic                      last_down;
  logic                      onward;      // a first step, or a step on in the last step's direction
  logic                      window_run;
  logic                      steady_passed;
  logic                      slewing_passed;
  logic [15:0]               steady_mean;
  logic [15:0]               slewing_mean;
  logic [$clog2(RAIL_CYCLES+1)-1:0] rail_cycles;

  assign step_up    = phase_next > phase;
  assign step_down  = phase_next < phase;
  assign onward     = (step_up && !last_down) || (step_down && !last_up);
  assign window_run = run && !settled;

  gv_freq_window #(
    .WINDOW (WINDOW),
    .SPAN   (SPAN),
    .SLOPE  (SLOPE)
  ) steady (
    .clock   (clock),
    .reset_n (reset_n),
    .clear   (load),
    .run     (window_run),
    .restart (1'b0),
    .half    (half),
    .phase   (phase_next),
    .word    (word_next),
    .passed  (steady_passed),
    .mean    (steady_mean)
  );

  gv_freq_window #(
    .WINDOW (WINDOW),
    .SPAN   (SPAN),
    .SLOPE  (SLOPE)
  ) slewing (
    .clock   (clock),
    .reset_n (reset_n),
    .clear   (load),
    .run     (window_run),
    .restart (onward),
    .half    (half),
    .phase   (phase_next),
    .word    (word_next),
    .passed  (slewing_passed),
    .mean    (slewing_mean)
  );

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      phase       <= 12'sd0;
      base        <= 16'h8000;
      word        <= 16'h8000;
      settled     <= 1'b0;
      railed      <= 1'b0;
      railed_high <= 1'b0;
      rail_cycles <= '0;
      last_up     <= 1'b0;
      last_down   <= 1'b0;
    end else if (load) begin
      phase       <= 12'sd0;
      base        <= load_value;
      word        <= load_value;
      settled     <= 1'b0;
      railed      <= 1'b0;
      railed_high <= 1'b0;
      rail_cycles <= '0;
      last_up     <= 1'b0;
      last_down   <= 1'b0;
    end else if (window_run) begin
      phase <= phase_next;
      word  <= word_next;

      if (step_up || step_down) begin
        last_up   <= step_up;
        last_down <= step_down;
      end

      if (!word_railed) begin
        rail_cycles <= '0;
      end else if (rail_cycles == ($bits(rail_cycles))'(RAIL_CYCLES - 1)) begin
        railed      <= 1'b1;
        railed_high <= word_next[15];
      end else begin
        rail_cycles <= rail_cycles + 1'b1;
      end

      if (steady_passed) begin
        settled <= 1'b1;
        word    <= steady_mean;
      end else if (slewing_passed) begin
        settled <= 1'b1;
        word    <= slewing_mean;
      end
    end
  end

endmodule
