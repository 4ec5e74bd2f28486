// Reset test of gv_logic: every output known, and at its reset code, with the ring stopped.
`timescale 1ps/1ps

module tb_gv_logic_reset;

  localparam real REF_PERIOD   = 20000.0;
  localparam int  RESET_CYCLES = 16;   // the stop delay of pd and hold is 12
  localparam int  AFTER_CYCLES = 8;

  logic        rst_n;            // unknown through the supply ramp, then low: the reset is an edge, as on the pin
  logic        ref_clk = 1'b0;
  logic        q = 1'b0;
  logic        d2 = 1'b0;          // ring stopped by pd
  logic        fb = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [31:0] pwdata = 32'd0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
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

  always #(REF_PERIOD / 2.0) ref_clk = !ref_clk;

  // OUTPUT BITS
  logic [91:0] outputs;

  assign outputs = {prdata, pready, pslverr, band_t, band_b, dac, prop_en, win, hold, div_rst, sel, qbuf_en, mux_sel,
                    a_dead, pd, bias_fast, lock, lor, cal_fail};

  int unknowns = 0;
  int wrong = 0;

  task automatic sample(input string when);
    int found;
    found = 0;
    for (int index = 0; index < $bits(outputs); index++) begin
      if ($isunknown(outputs[index])) found++;
    end
    if (found != 0) $display("%s: %0d unknown output bits (%b)", when, found, outputs);
    unknowns += found;
  endtask

  task automatic expect_code(input string name, input logic [31:0] value, input logic [31:0] wanted);
    if (value !== wanted) begin
      $display("%s = %h, reset code %h", name, value, wanted);
      wrong++;
    end
  endtask

  // RESET CODES: band 128, word 512, proportional off, dividers reset, bypass, phases gated, powered down,
  // bias path bypassed
  task automatic reset_codes();
    expect_code("band", 32'(16 * $countones(band_t) + band_b), 32'd128);
    expect_code("band_t", 32'(band_t), 32'h00FF);
    expect_code("dac", 32'(dac), 32'd64);
    expect_code("prop_en", 32'(prop_en), 32'd0);
    expect_code("win", 32'(win), 32'd0);
    expect_code("div_rst", 32'(div_rst), 32'd1);
    expect_code("sel", 32'(sel), 32'd2);
    expect_code("mux_sel", 32'(mux_sel), 32'd0);
    expect_code("qbuf_en", 32'(qbuf_en), 32'd0);
    expect_code("a_dead", 32'(a_dead), 32'd0);
    expect_code("pd", 32'(pd), 32'd1);
    expect_code("bias_fast", 32'(bias_fast), 32'd1);
    expect_code("hold", 32'(hold), 32'd1);
    expect_code("lock", 32'(lock), 32'd0);
    expect_code("lor", 32'(lor), 32'd0);
    expect_code("cal_fail", 32'(cal_fail), 32'd0);
    expect_code("pslverr", 32'(pslverr), 32'd0);
    expect_code("pready", 32'(pready), 32'd1);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    #(REF_PERIOD / 4.0);
    sample("reset held");
    reset_codes();

    rst_n = 1'b1;
    repeat (AFTER_CYCLES) @(posedge ref_clk);
    #(REF_PERIOD / 4.0);
    sample("reset released");
    reset_codes();

    // a reset in the middle of a read
    psel  = 1'b1;
    paddr = 6'h04;
    @(posedge ref_clk);
    penable = 1'b1;
    rst_n   = 1'b0;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    #(REF_PERIOD / 4.0);
    sample("second reset");
    expect_code("STATUS", prdata, 32'h0000_0400);

    $display("reset_code_errors = %0d", wrong);
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0 || wrong != 0) $fatal(1, "tb_gv_logic_reset failed");
    $finish;
  end

endmodule
