// Self-checking testbench for FREQ's hand-over windows: gv_freq on a ring whose frequency follows the word
// linearly, counted by a 12-flop Johnson counter. One run ends in the steady window at the entry; the other
// starts on a count that sits still near the level of 512 and ends in the slewing window.
`timescale 1ps/1ps

module tb_gv_freq;

  localparam int  WINDOW = 512;
  localparam int  HALF   = 4;           // N = 8
  localparam int  LIMIT  = 1024;        // FREQ's timeout in the sequencer

  logic        clock;
  logic        reset_n;
  logic [11:0] code;
  logic [2:0]  half;
  logic        load;
  logic [15:0] load_value;
  logic        run;
  logic [4:0]  count;
  logic [15:0] word;
  logic        settled;
  logic        railed;
  logic        railed_high;

  int passed;
  int failed;

  gv_freq #(
    .WIDTH       (12),
    .GAIN_SHIFT  (14),
    .WINDOW      (WINDOW),
    .SPAN        (1),
    .SLOPE       (8),
    .RAIL_CYCLES (64)
  ) dut (.*);

  `include "check.svh"

  function automatic logic [11:0] johnson(input int state);
    int s;
    s = state % 24;
    if (s < 0) s += 24;
    if (s <= 12) return 12'((1 << s) - 1);
    return 12'hFFF & ~12'((1 << (s - 12)) - 1);
  endfunction

  always #10000 clock = ~clock;

  // One FREQ run from the load. The ring's d2 phase runs HALF a cycle plus its excess, which moves by
  // HALF ppm_per_lsb (word - target) a cycle and starts at excess0 (a fraction of a count).
  task automatic run_freq(input string name, input real target, input real ppm_per_lsb, input real excess0,
                          input bit slewing_expected);
    real    excess;
    int     edges;
    int     last_step;
    int     opened;
    int     direction;
    int     previous;
    int     settled_at;
    longint words [$];
    longint sum;
    logic [15:0] expected;

    excess     = excess0;
    edges      = 0;
    last_step  = 0;
    opened     = 0;
    settled_at = -1;
    // the counter runs at N / 2 a cycle through the load, as through SEARCH
    for (int i = 1; i <= 8; i++) begin
      code = johnson(HALF * i);
      load = (i == 8);
      @(posedge clock);
      #1;
    end
    load     = 1'b0;
    run      = 1'b1;
    previous = 0;
    while (edges < LIMIT && settled_at < 0) begin
      // the ring at this cycle's word, counted at the next edge
      excess = excess + HALF * 1e-6 * ppm_per_lsb * (real'(word) / 64.0 - target);
      code   = johnson(HALF * (edges + 9) + int'($floor(excess)));
      @(posedge clock);
      #1;
      edges++;
      if (dut.phase != previous) begin
        direction = (dut.phase > previous) ? 1 : -1;
        if (direction != -last_step) opened = edges;
        last_step = direction;
        previous  = dut.phase;
      end
      words.push_back(longint'(32768) - (longint'(dut.phase) <<< 14));
      if (settled) settled_at = edges;
    end
    run = 1'b0;

    check({name, ": settled before the timeout"}, settled_at > 0);
    if (slewing_expected) begin
      check({name, ": the steady window at the entry fails"}, settled_at > WINDOW);
      check({name, ": the slewing window ends 512 cycles after the last onward step"},
            settled_at == opened + WINDOW);
    end else begin
      check({name, ": the steady window ends at the entry's 512th cycle"}, settled_at == WINDOW);
    end
    sum = 0;
    for (int i = settled_at - WINDOW; i < settled_at; i++) sum += words[i];
    expected = 16'(sum >>> 9);
    check({name, ": hands over the window's mean word"}, word == expected);
    $display("%s: settled at cycle %0d (first step window opened at %0d), word %0d/64, expected %0d/64",
             name, settled_at, opened, word, expected);
  endtask

  initial begin
    clock      = 1'b0;
    reset_n    = 1'b0;
    half       = 3'(HALF);
    load       = 1'b0;
    load_value = 16'h8000;
    run        = 1'b0;
    code       = '0;
    passed     = 0;
    failed     = 0;
    repeat (4) @(posedge clock);
    reset_n = 1'b1;
    // target a third of a level above 512 at 31 ppm a word LSB: the count dithers from the start
    run_freq("steady", 600.0, 31.25, 0.5, 1'b0);
    // target 48 LSB above 512 at 7.8 ppm a word LSB: 375 ppm slow at the entry's level, so the count sits
    // still for about 200 cycles before the dither with a fifth of the cycles on the level of 768
    run_freq("still start", 560.0, 7.8125, 0.3, 1'b1);
    $display("tb_gv_freq: %0d checks passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_gv_freq failed");
    $finish;
  end

endmodule
