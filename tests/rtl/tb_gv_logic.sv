// Self-checking testbench of gv_logic closed around the behavioural plant.
`timescale 1ps/1fs

module tb_gv_logic;

  localparam int OFF = 0, SEARCH = 2, FREQ = 3, ALIGN = 4, WIDE = 5, NARROW = 6, LOCKED = 7,
                 RELOCK = 8, CAL_FAIL = 9;
  localparam logic [31:0] CTRL_DELAY = 32'h1900;  // bias bypass opening 100 cycles after ALIGN's release

  logic        rst_n;
  logic        ref_clk;
  logic        q;
  logic        d2;
  logic        fb;
  logic [5:0]  paddr;
  logic [31:0] pwdata;
  logic        psel, penable, pwrite;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [14:0] band_t;
  logic [3:0]  band_b;
  logic [6:0]  dac;
  logic        prop_en, win, hold, div_rst;
  logic [1:0]  sel;
  logic        qbuf_en, mux_sel, a_dead, pd, bias_fast;
  logic        lock, lor, cal_fail;

  gv_logic dut (.*);

  tb_plant plant (
    .ref_clk (ref_clk),
    .band_t  (band_t),
    .band_b  (band_b),
    .dac     (dac),
    .prop_en (prop_en),
    .win     (win),
    .hold    (hold),
    .div_rst (div_rst),
    .sel     (sel),
    .pd      (pd),
    .d2      (d2),
    .fb      (fb),
    .q       (q)
  );

  int passed;
  int failed;

  `include "check.svh"

  // REFERENCE
  real ref_period  = 20000.0;
  bit  ref_running = 1'b1;
  real last_ref_rise;

  initial begin
    ref_clk = 1'b0;
    forever begin
      #(ref_period / 2.0) ref_clk = 1'b1;
      last_ref_rise = $realtime;
      #(ref_period / 2.0) ref_clk = 1'b0;
      if (!ref_running) wait (ref_running);
    end
  end

  // APB
  task automatic apb_write(input logic [5:0] address, input logic [31:0] data, output logic error);
    @(posedge ref_clk);
    #1000;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(posedge ref_clk);
    #1000;
    penable = 1'b1;
    #5000;
    error = pslverr;
    @(posedge ref_clk);
    #1000;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [31:0] data);
    @(posedge ref_clk);
    #1000;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge ref_clk);
    #1000;
    penable = 1'b1;
    #5000;
    data = prdata;
    @(posedge ref_clk);
    #1000;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // MONITORS
  // S3: SEARCH runs with the mux in bypass and the phases gated.
  always @(negedge ref_clk) begin
    if (rst_n && dut.state == 4'(SEARCH)) check("bypass and gated phases in SEARCH", !mux_sel && !qbuf_en);
  end

  // R9: neither pd nor hold stops the ring while the mux may still be on the loop side.
  realtime mux_left = 0.0;
  always @(negedge mux_sel) mux_left = $realtime;
  always @(posedge pd) begin
    if (rst_n) check("pd after the mux left the loop", !mux_sel && !qbuf_en && ($realtime - mux_left > 2.0 * ref_period));
  end
  always @(posedge hold) begin
    if (rst_n) check("hold with the mux in bypass", !mux_sel);
  end

  // R3 and R6: the bias path bypassed at every band change, open in the narrow gear and in lock
  always @(band_t or band_b) begin
    if (rst_n) check("bias path bypassed at a band change", bias_fast);
  end
  always @(negedge ref_clk) begin
    if (rst_n && (dut.state == 4'(NARROW) || dut.state == 4'(LOCKED))) check("bias path open in NARROW and LOCKED", !bias_fast);
  end

  // S5 and the code freeze
  always @(a_dead or lor or mux_sel) begin
    #1 check("a_dead = lor and mux_sel", a_dead == (lor && mux_sel));
  end
  always @(dac or band_t or band_b) begin
    if (rst_n && lor) check("codes frozen under LOR", 1'b0);
  end

  // TRACE (+trace)
  always @(dut.state) begin
    if ($test$plusargs("trace"))
      $display("%0.0f ns: state %0d band %0d word %0d dac %0d freq_word %0d", $realtime / 1000.0, dut.state,
               dut.seq.band, dut.word_taken, dac, dut.freq_word);
  end

  always @(negedge ref_clk) begin
    if ($test$plusargs("cycles") && (dut.state == 4'(WIDE) || dut.state == 4'(NARROW)))
      $display("%0.0f ns: state %0d q %0b word %0d dac %0d error %0.1f ps k %0d", $realtime / 1000.0, dut.state, q,
               dut.word_taken, dac, plant.last_fb_rise - last_ref_rise, dut.k);
  end

  // PHASE ERROR AT THE DETECTOR
  real worst_error;
  always @(posedge fb) begin
    real error;
    error = $realtime - last_ref_rise;
    if (error > ref_period / 2.0) error = error - ref_period;
    if (lock && (error > worst_error || -error > worst_error)) worst_error = error < 0.0 ? -error : error;
  end

  // HELPERS
  task automatic wait_lock(input string name, input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
    check({name, ": locks"}, lock);
  endtask

  task automatic hold_lock(input string name, input int cycles_held);
    logic locked_throughout;
    locked_throughout = 1'b1;
    worst_error = 0.0;
    repeat (cycles_held) begin
      @(posedge ref_clk);
      if (!lock) locked_throughout = 1'b0;
    end
    check({name, ": stays locked"}, locked_throughout);
    check({name, ": phase error under 100 ps"}, worst_error < 100.0);
    $display("%s: worst phase error %0.1f ps over %0d cycles", name, worst_error, cycles_held);
  endtask

  task automatic wait_state(input int wanted, input int limit, output bit seen);
    int cycles;
    cycles = 0;
    seen = 1'b0;
    while (!seen && cycles < limit) begin
      @(negedge ref_clk);
      seen = dut.state == 4'(wanted);
      cycles++;
    end
  endtask

  // CASES
  logic [31:0] data;
  logic        error;
  int          cycles;
  bit          seen;
  bit          held;
  bit          left_loop;
  real         stop_time;
  real         flag_time;
  logic [6:0]  frozen_dac;

  initial begin
    passed  = 0;
    failed  = 0;
    rst_n   = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 6'd0;
    pwdata  = 32'd0;
    repeat (20) @(posedge ref_clk);
    #3000 rst_n = 1'b1;
    repeat (10) @(posedge ref_clk);

    // REGISTERS
    apb_read(6'h00, data);
    check("CTRL resets to N = 12, disabled", data == 32'h1904);
    apb_read(6'h14, data);
    check("WIN10 resets to k 2, share 8", data == 32'h82);
    apb_read(6'h2C, data);
    check("GAIN3 resets", data == 32'h80_09_04);
    apb_write(6'h04, 32'h1, error);
    check("write to STATUS refused", error);
    apb_write(6'h00, CTRL_DELAY | 32'h7, error);
    check("nsel 3 refused", error);
    apb_read(6'h00, data);
    check("refused write changed nothing", data == 32'h1904);
    apb_write(6'h22, 32'h1, error);
    check("misaligned write refused", error);
    apb_write(6'h3C, 32'h80_09_05, error);
    check("GAIN7 written", !error);
    apb_read(6'h3C, data);
    check("GAIN7 reads back", data == 32'h80_09_05);
    apb_write(6'h3C, 32'h80_09_04, error);
    check("pd while disabled", pd && hold && !mux_sel && !qbuf_en);

    // LOCK AT N = 12
    apb_write(6'h00, CTRL_DELAY | 32'h5, error);
    wait_lock("N = 12", 4000, cycles);
    $display("N = 12: lock after %0d reference cycles", cycles);
    check("N = 12: mux on the loop and phases on", mux_sel && qbuf_en);
    hold_lock("N = 12", 300);
    apb_read(6'h1C, data);
    check("N = 12: COUNT = 128 N +- 1", data >= 1535 && data <= 1537);
    apb_read(6'h04, data);
    check("N = 12: STATUS reads LOCKED", data[7:4] == 4'(LOCKED) && data[0] && data[8] && !data[9] && !data[10]);

    // DIVIDER CHANGE THROUGH RELOCK
    apb_write(6'h00, CTRL_DELAY | 32'h1, error);
    wait_state(RELOCK, 10, seen);
    check("nsel write goes through RELOCK", seen && !lock);
    wait_lock("N = 8", 4000, cycles);
    $display("N = 8: lock after %0d reference cycles", cycles);
    check("N = 8: sel", sel == 2'd0);
    hold_lock("N = 8", 300);

    apb_write(6'h00, CTRL_DELAY | 32'h3, error);
    wait_state(RELOCK, 10, seen);
    wait_lock("N = 10", 4000, cycles);
    $display("N = 10: lock after %0d reference cycles", cycles);
    hold_lock("N = 10", 300);

    // LOSS OF REFERENCE
    @(negedge ref_clk);
    ref_running = 1'b0;
    stop_time   = last_ref_rise;
    wait (lor);
    #1;
    // the falling edge that stopped the reference still clocked the filter once
    frozen_dac = dac;
    flag_time  = $realtime;
    stop_time = last_ref_rise;
    $display("lor_periods = %0.2f", (flag_time - stop_time) / ref_period);
    check("LOR within 8 reference periods", (flag_time - stop_time) / ref_period <= 8.0);
    check("LOR drops lock and declares the reference side dead", !lock && a_dead && !prop_en);
    #(10.0 * ref_period);
    check("codes held while the reference is away", dac == frozen_dac);
    held = 1'b0;
    fork
      begin
        @(posedge hold);
        held = 1'b1;
      end
      begin
        ref_running = 1'b1;
        wait (!lor);
        check("LOR clears after 16 good periods", 1'b1);
        wait_lock("return of the reference", 4000, cycles);
        $display("return of the reference: lock after %0d reference cycles", cycles);
      end
    join_any
    disable fork;
    check("return of the reference: no ALIGN, mux stayed on the loop", !held && mux_sel);
    hold_lock("after the return of the reference", 300);

    // DISABLE AND RESTART
    apb_write(6'h00, CTRL_DELAY | 32'h2, error);
    #(20.0 * ref_period);
    check("disabled: pd, mux in bypass, phases gated", pd && !mux_sel && !qbuf_en && !lock);
    apb_write(6'h00, CTRL_DELAY | 32'h3, error);
    wait_lock("restart at N = 10", 4000, cycles);

    // DRIFT BEYOND THE WORD'S REACH: lock must drop within two windows
    plant.shift = -0.06;
    cycles = 0;
    while (lock && cycles < 600) begin
      @(posedge ref_clk);
      cycles++;
    end
    check("band shift of 6 %: lock drops within two windows", !lock && cycles <= 2 * 256 + 8);
    wait_lock("after the band shift", 4000, cycles);
    hold_lock("after the band shift", 300);

    // REFERENCE SLOWED TO 40 MHz
    ref_period = 25000.0;
    cycles = 0;
    while (lock && cycles < 600) begin
      @(posedge ref_clk);
      cycles++;
    end
    check("reference at 40 MHz: lock drops within two windows", !lock && cycles <= 2 * 256 + 8);
    ref_period = 20000.0;
    plant.shift = 0.0;
    wait_lock("back at 50 MHz", 4000, cycles);

    // SEGMENT GAP: bands 47 and 48 4 % apart, wider than the fine range, target 1 % below band 48 at mid
    // (N = 10). SEARCH keeps band 47, FREQ rails high and moves to band 48, which locks without a retry.
    apb_write(6'h00, CTRL_DELAY | 32'h0, error);
    plant.gap   = 0.04;
    plant.shift = 500e6 / (plant.band_low_hz * (plant.band_ratio ** 48) * 1.04) * 1.01 - 1.0;
    apb_write(6'h00, CTRL_DELAY | 32'h3, error);
    wait_lock("target in a segment gap", 4000, cycles);
    $display("target in a segment gap: lock after %0d reference cycles", cycles);
    apb_read(6'h08, data);
    $display("target in a segment gap: band %0d", data);
    check("target in a segment gap: band 48", data == 32'd48);
    apb_read(6'h04, data);
    check("target in a segment gap: no retry", !data[9]);
    plant.gap = 0.0;

    // END BAND: target 0.5 % inside band 255's reach locks, 0.5 % outside fails (N = 12)
    apb_write(6'h00, CTRL_DELAY | 32'h0, error);
    plant.shift = 600e6 / (plant.band_low_hz * (plant.band_ratio ** 255) * (1.0 + 63.0e-6 * plant.code_ppm))
                  / 0.995 - 1.0;
    apb_write(6'h00, CTRL_DELAY | 32'h5, error);
    wait_lock("target 0.5 % inside band 255", 6000, cycles);
    apb_write(6'h00, CTRL_DELAY | 32'h0, error);
    plant.shift = 600e6 / (plant.band_low_hz * (plant.band_ratio ** 255) * (1.0 + 63.0e-6 * plant.code_ppm))
                  / 1.005 - 1.0;
    apb_write(6'h00, CTRL_DELAY | 32'h5, error);
    cycles = 0;
    while (!cal_fail && cycles < 6000) begin
      @(posedge ref_clk);
      cycles++;
    end
    check("target 0.5 % outside band 255: CAL_FAIL", cal_fail && !lock && !mux_sel);

    // DETECTOR STUCK: timeout, one retry, then CAL_FAIL
    apb_write(6'h00, CTRL_DELAY | 32'h0, error);
    plant.shift = 0.0;
    force plant.q = 1'b0;
    apb_write(6'h00, CTRL_DELAY | 32'h5, error);
    // the flag of the previous case stands until START
    cycles = 0;
    while (cal_fail && cycles < 20) begin
      @(posedge ref_clk);
      cycles++;
    end
    check("stuck detector: cal_fail clears on enable", !cal_fail);
    cycles = 0;
    while (!cal_fail && cycles < 8000) begin
      @(posedge ref_clk);
      cycles++;
    end
    apb_read(6'h04, data);
    check("stuck detector: CAL_FAIL after one retry", cal_fail && data[9] && data[7:4] == 4'(CAL_FAIL));
    release plant.q;

    $display("tb_gv_logic: %0d checks passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_gv_logic failed");
    $finish;
  end

  // WATCHDOG ON THE WHOLE RUN
  initial begin
    #(1000e6);
    $fatal(1, "tb_gv_logic: time-out");
  end

endmodule
