// FREQ's hand-over window: the mean word over WINDOW reference cycles in which the counted phase stayed within
// SPAN counts of the window's first count and the two half windows' phase sums differ by at most SLOPE N/2.
`timescale 1ps/1ps

module gv_freq_window #(
  parameter int WINDOW = 512,  // reference cycles averaged
  parameter int SPAN   = 1,    // phase counts the window may wander before it restarts
  parameter int SLOPE  = 8     // half-window phase sums may differ by SLOPE N/2
) (
  input  logic               clock,     // ref_clk falling edge
  input  logic               reset_n,
  input  logic               clear,     // FREQ's load: the window opens at phase 0
  input  logic               run,       // one cycle of FREQ before it settles
  input  logic               restart,   // opens again at this cycle's phase
  input  logic [2:0]         half,      // N / 2
  input  logic signed [11:0] phase,     // counted phase after this cycle
  input  logic [15:0]        word,      // word after this cycle, 1/64 LSB
  output logic               passed,    // this cycle ends a window that passes
  output logic [15:0]        mean       // the window's mean word, valid with passed
);

  localparam int WINDOW_BITS = $clog2(WINDOW);
  localparam int SUM_BITS    = 16 + WINDOW_BITS;
  localparam int HALF_SUM    = $clog2(WINDOW / 2 + 1) + 1;

  logic [WINDOW_BITS-1:0]     cycles;
  logic [SUM_BITS-1:0]        word_sum;
  logic [SUM_BITS-1:0]        word_sum_next;
  logic signed [11:0]         phase_start;
  logic signed [12:0]         deviation;
  logic signed [HALF_SUM-1:0] first_sum;
  logic signed [HALF_SUM-1:0] second_sum;
  logic signed [HALF_SUM:0]   drift;
  logic signed [HALF_SUM:0]   drift_limit;
  logic                       wandered;
  logic                       window_end;
  logic                       level;

  assign deviation     = 13'(phase) - 13'(phase_start);
  assign wandered      = restart || (deviation > 13'(SPAN)) || (deviation < -13'(SPAN));
  assign window_end    = cycles == WINDOW_BITS'(WINDOW - 1);
  assign word_sum_next = word_sum + SUM_BITS'(word);
  assign drift         = (HALF_SUM+1)'(second_sum + HALF_SUM'(deviation)) - (HALF_SUM+1)'(first_sum);
  assign drift_limit   = (HALF_SUM+1)'(SLOPE * half);
  assign level         = (drift <= drift_limit) && (drift >= -drift_limit);
  assign passed        = run && !wandered && window_end && level;
  assign mean          = word_sum_next[SUM_BITS-1:WINDOW_BITS];

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      cycles      <= '0;
      word_sum    <= '0;
      phase_start <= 12'sd0;
      first_sum   <= '0;
      second_sum  <= '0;
    end else if (clear) begin
      cycles      <= '0;
      word_sum    <= '0;
      phase_start <= 12'sd0;
      first_sum   <= '0;
      second_sum  <= '0;
    end else if (run) begin
      if (wandered || window_end) begin
        // a wander, a restart or a window's end opens the next window at this cycle's phase, unsummed
        cycles      <= '0;
        word_sum    <= '0;
        phase_start <= phase;
        first_sum   <= '0;
        second_sum  <= '0;
      end else begin
        cycles   <= cycles + 1'b1;
        word_sum <= word_sum_next;
        if (cycles < WINDOW_BITS'(WINDOW / 2)) first_sum  <= first_sum + HALF_SUM'(deviation);
        else                                   second_sum <= second_sum + HALF_SUM'(deviation);
      end
    end
  end

endmodule
