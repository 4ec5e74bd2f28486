// Self-checking testbench for the loop logic and the filter's wide gear.
`timescale 1ps/1ps

module tb_gv_loop;

  localparam int D2_PERIOD  = 3334;           // 600 MHz / 2, rounded to whole ps
  localparam int REF_PERIOD = 6 * D2_PERIOD;  // N = 12
  localparam int FB_DELAY   = 60;             // divider clock to output
  localparam int Q_DELAY    = 300;            // bbpd decision after ref_clk rises

  logic        rst_n;
  logic        ref_clk;
  logic        q;
  logic        d2;
  logic        fb;
  logic [3:0]  k;
  logic [15:0] acc_preset;
  logic [2:0]  sdm_preset;
  logic [6:0]  dac;
  logic        prop_en;
  logic        win;

  int passed;
  int failed;

  gv_loop dut (.*);

  // CHECK BOOKKEEPING
  `include "check.svh"

  function automatic logic [6:0] add_carry(input logic [6:0] coarse, input logic carry);
    return (coarse == 7'h7F) ? 7'h7F : coarse + {6'd0, carry};
  endfunction

  // integral of 4 and the drift path: the rate moves by one a decision, rate / 32 joins each step
  int rate_model;
  int frac_model;

  function automatic logic [15:0] accumulator_step(input logic [15:0] value, input logic fast);
    int total;
    int sum;
    rate_model = fast ? rate_model - 1 : rate_model + 1;
    if (rate_model > 255) rate_model = 255;
    if (rate_model < -255) rate_model = -255;
    total      = frac_model + rate_model;
    frac_model = total & 31;
    sum        = int'(value) + (fast ? -4 : 4) + (total >>> 5);
    if (sum < 0) return 16'h0000;
    if (sum > 16'hFFFF) return 16'hFFFF;
    return 16'(sum);
  endfunction

  function automatic logic [6:0] implied_dac(input logic [15:0] accumulator, input logic [2:0] state);
    return add_carry(accumulator[15:9], state < accumulator[8:6]);
  endfunction

  // CLOCKS AND DIVIDER
  int divide_count = 5;

  initial begin
    d2 = 1'b0;
    forever #(D2_PERIOD / 2) d2 = ~d2;
  end

  initial fb = 1'b0;

  always @(posedge d2) begin
    divide_count = (divide_count == 5) ? 0 : divide_count + 1;
    fb <= #(FB_DELAY) (divide_count < 3);
  end

  // ref_clk rises 20 ps after fb, as in lock with the DCO slightly fast
  initial begin
    ref_clk = 1'b0;
    #(D2_PERIOD / 2 + FB_DELAY + 20);
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD / 2);
      ref_clk = 1'b0;
      #(REF_PERIOD / 2);
    end
  end

  // DECISIONS
  localparam int ALL_SLOW = 0;
  localparam int ALL_FAST = 1;
  localparam int RANDOM   = 2;

  int          pattern = ALL_SLOW;
  logic [15:0] lfsr    = 16'hACE1;

  initial q = 1'b0;

  always @(posedge ref_clk) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    case (pattern)
      ALL_SLOW: q <= #(Q_DELAY) 1'b0;
      ALL_FAST: q <= #(Q_DELAY) 1'b1;
      default:  q <= #(Q_DELAY) lfsr[0];
    endcase
  end

  // UNKNOWN OUTPUTS
  int unknown_samples;

  always @(d2 or ref_clk or dac or prop_en or win) begin
    #1;
    // Icarus 13 reports $isunknown of a concatenation as 1, so reduce with xor instead
    if ($time > 1 && ^{dac, prop_en, win} === 1'bx) unknown_samples++;
  end

  // FILTER AND SDM AT EACH FALLING REFERENCE EDGE
  bit          checking;
  int          edges;
  int          step_errors;
  int          state_errors;
  int          dac_errors;
  int          hold_errors;
  int          first_updates;
  logic [15:0] acc_before;
  logic [15:0] acc_after;
  logic [2:0]  state_before;
  logic [2:0]  state_after;
  logic [3:0]  state_sum;
  logic [6:0]  dac_before;
  logic [6:0]  dac_last;
  logic        q_before;
  logic        prop_en_before;

  initial begin
    forever begin
      @(posedge ref_clk);
      #(REF_PERIOD / 4);
      acc_before     = dut.filter.accumulator;
      state_before   = dut.sdm.state;
      dac_before     = dac;
      q_before       = q;
      prop_en_before = prop_en;
      @(negedge ref_clk);
      #200;
      if (checking && rst_n) begin
        acc_after   = dut.filter.accumulator;
        state_after = dut.sdm.state;
        if (prop_en) begin
          edges++;
          if (!prop_en_before) first_updates++;
          if (acc_after != accumulator_step(acc_before, q_before)) step_errors++;
          state_sum = {1'b0, state_before} + {1'b0, acc_after[8:6]};
          if (state_after != state_sum[2:0]) state_errors++;
          if (dac != add_carry(acc_after[15:9], state_sum[3])) dac_errors++;
          if (prop_en_before && dac_before != dac_last) hold_errors++;
        end else begin
          if (acc_after != acc_preset || dac != implied_dac(acc_preset, sdm_preset)) hold_errors++;
        end
        dac_last = dac;
      end
    end
  end

  // WIDE GEAR, FILTER ALONE
  localparam logic [7:0] WIDE_BETA       = 8'd32;
  localparam logic [5:0] WIDE_PROPORTION = 6'd8;

  logic        wide_clock;
  logic [9:0]  wide_word;
  logic        wide_prop_en;
  logic [16:0] wide_sum;
  logic [15:0] wide_acc_next;
  logic [10:0] wide_word_sum;
  int          wide_edges;
  int          wide_errors;

  assign wide_clock = ~ref_clk;

  gv_filter wide (
    .clock             (wide_clock),
    .reset_n           (rst_n),
    .q                 (q),
    .gear              (1'b1),
    .drift_en          (1'b0),
    .drift_hold        (1'b0),
    .integral_step     (WIDE_BETA),
    .proportional_step (WIDE_PROPORTION),
    .acc_preset        (acc_preset),
    .word_next         (wide_word),
    .prop_en           (wide_prop_en)
  );

  initial begin
    forever begin
      @(posedge ref_clk);
      #(REF_PERIOD / 4);
      if (q) begin
        wide_sum      = {1'b0, wide.accumulator} - {9'd0, WIDE_BETA};
        wide_acc_next = wide_sum[16] ? 16'h0000 : wide_sum[15:0];
        wide_word_sum = {1'b0, wide_acc_next[15:6]} - {5'd0, WIDE_PROPORTION};
        if (wide_word_sum[10]) wide_word_sum = 11'd0;
      end else begin
        wide_sum      = {1'b0, wide.accumulator} + {9'd0, WIDE_BETA};
        wide_acc_next = wide_sum[16] ? 16'hFFFF : wide_sum[15:0];
        wide_word_sum = {1'b0, wide_acc_next[15:6]} + {5'd0, WIDE_PROPORTION};
        if (wide_word_sum[10]) wide_word_sum = 11'h3FF;
      end
      if (checking && rst_n) begin
        wide_edges++;
        if (wide_word != wide_word_sum[9:0]) wide_errors++;
      end
      @(negedge ref_clk);
      #200;
      if (checking && rst_n && wide_prop_en && wide.accumulator != wide_acc_next) wide_errors++;
    end
  end

  // WINDOW MONITOR
  int  fb_rise_time;
  int  win_rise_time;
  int  window_rises;
  int  window_falls;
  int  width_errors;
  int  start_errors;

  always @(posedge fb) fb_rise_time = $time;

  always @(posedge win) begin
    win_rise_time = $time;
    if (checking && rst_n) begin
      window_rises++;
      if (win_rise_time - fb_rise_time != D2_PERIOD - FB_DELAY) start_errors++;
    end
  end

  always @(negedge win) begin
    if (checking && rst_n) begin
      window_falls++;
      if ($time - win_rise_time != int'(k) * D2_PERIOD) width_errors++;
    end
  end

  // WATCHDOG
  initial begin
    #(2000 * REF_PERIOD);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "gv_loop testbench timed out");
  end

  // PHASES
  int falling_edges;

  task automatic clear_counts();
    edges         = 0;
    step_errors   = 0;
    state_errors  = 0;
    dac_errors    = 0;
    hold_errors   = 0;
    first_updates = 0;
    rate_model    = 0;
    frac_model    = 0;
    window_rises  = 0;
    window_falls  = 0;
    width_errors  = 0;
    start_errors  = 0;
    wide_edges    = 0;
    wide_errors   = 0;
  endtask

  task automatic run_phase(input logic [15:0] preset, input logic [2:0] state, input logic [3:0] length,
                           input int cycles);
    rst_n = 1'b0;
    #(1500);
    acc_preset = preset;
    sdm_preset = state;
    k          = length;
    #(3 * REF_PERIOD + 777);
    check("preset dac in reset", dac == implied_dac(preset, state));
    check("prop_en low in reset", prop_en == 1'b0);
    check("win low in reset", win == 1'b0);
    clear_counts();
    checking = 1'b1;
    rst_n    = 1'b1;
    falling_edges = 0;
    while (prop_en !== 1'b1 && falling_edges < 10) begin
      @(negedge ref_clk);
      #1;
      falling_edges++;
    end
    // two synchroniser edges, then the first update
    check("prop_en on the third falling edge after release", falling_edges == 3);
    repeat (cycles) @(posedge ref_clk);
    #(REF_PERIOD / 3);
    checking = 1'b0;
  endtask

  task automatic check_filter(input string name, input int cycles);
    check({name, ": filter edges counted"}, edges >= cycles - 4);
    check({name, ": one first update"}, first_updates == 1);
    check({name, ": accumulator step"}, step_errors == 0);
    check({name, ": sdm state"}, state_errors == 0);
    check({name, ": dac = I[9:3] + carry"}, dac_errors == 0);
    check({name, ": dac held between edges"}, hold_errors == 0);
    check({name, ": wide gear word and step"}, wide_errors == 0 && wide_edges >= cycles - 4);
  endtask

  initial begin
    passed     = 0;
    failed     = 0;
    rst_n      = 1'b0;
    k          = 4'd3;
    acc_preset = 16'h80C0;
    sdm_preset = 3'd1;
    checking   = 1'b0;

    // NARROW GEAR, WINDOW 3
    pattern = ALL_SLOW;
    fork
      run_phase(16'h80C0, 3'd1, 4'd3, 400);
      begin
        #(3 * REF_PERIOD + 5000);
        repeat (100) @(posedge ref_clk);
        pattern = ALL_FAST;
        repeat (100) @(posedge ref_clk);
        pattern = RANDOM;
      end
    join
    check_filter("narrow", 400);
    check("drift path: rate 0 to 100 slow, back by 100 fast, then a random walk",
          dut.filter.rate == 9'(rate_model) && rate_model != 0);
    check("window 3: count", window_rises >= 390 && window_falls >= 390);
    check("window 3: start one d2 cycle after fb", start_errors == 0);
    check("window 3: width", width_errors == 0);
    check("prop_en high when running", prop_en == 1'b1);

    // ASYNCHRONOUS ASSERTION
    fork
      @(posedge win);
      #(REF_PERIOD);
    join_any
    disable fork;
    #(D2_PERIOD / 3);
    rst_n = 1'b0;
    #1;
    check("reset clears win without a clock", win == 1'b0);
    check("reset clears prop_en without a clock", prop_en == 1'b0);
    check("reset restores the preset dac without a clock", dac == implied_dac(16'h80C0, 3'd1));

    // PRESET STATE ABOVE THE FRACTION
    pattern = RANDOM;
    run_phase(16'h4F40, 3'd6, 4'd1, 200);
    check_filter("preset above fraction", 200);
    check("window 1: width", width_errors == 0 && window_falls >= 190);

    // SATURATION AT THE TOP
    pattern = ALL_SLOW;
    run_phase(16'hFFE8, 3'd0, 4'd5, 40);
    check_filter("top", 40);
    check("accumulator saturates high", dut.filter.accumulator == 16'hFFFF);
    check("drift path: rate climbs one a slow decision", dut.filter.rate > 9'sd30);
    check("dac saturates at 127", dac == 7'd127);
    check("window 5: width", width_errors == 0 && window_falls >= 35);

    // SATURATION AT THE BOTTOM
    pattern = ALL_FAST;
    run_phase(16'h000A, 3'd3, 4'd0, 40);
    check_filter("bottom", 40);
    check("accumulator saturates low", dut.filter.accumulator == 16'h0000);
    check("drift path: rate falls one a fast decision", dut.filter.rate < -9'sd30);
    check("dac saturates at 0", dac == 7'd0);
    check("window 0: never opens", window_rises == 0 && win == 1'b0);

    // WINDOW AT N/2 AND ABOVE
    pattern = RANDOM;
    run_phase(16'h8000, 3'd0, 4'd6, 40);
    check("window 6: opens once, stays open", window_rises == 1 && window_falls == 0 && win == 1'b1);
    run_phase(16'h8000, 3'd0, 4'd9, 40);
    check("window 9: opens once, stays open", window_rises == 1 && window_falls == 0 && win == 1'b1);

    check("no unknown output after reset", unknown_samples == 0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "gv_loop testbench failed");
    $finish;
  end

endmodule
