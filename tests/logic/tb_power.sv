// The synthesised gv_logic locked at N = 12 around the behavioural plant, dumped over 1024 reference cycles for
// OpenSTA's power from simulated activity.
`timescale 1ps/1fs

module tb_power;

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

  // the netlist's ports are single bits, connected by the generated list
  gv_logic dut (
`include "gv_logic_ports.svh"
  );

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

  initial begin
    ref_clk = 1'b0;
    forever #10000 ref_clk = !ref_clk;
  end

  int cycles;

  initial begin
    rst_n   = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 6'd0;
    pwdata  = 32'd0;
    repeat (20) @(posedge ref_clk);
    #3000 rst_n = 1'b1;
    repeat (10) @(posedge ref_clk);

    // CTRL: enable at N = 12, bias delay as at reset
    @(posedge ref_clk);
    #1000;
    psel   = 1'b1;
    pwrite = 1'b1;
    pwdata = 32'h1905;
    @(posedge ref_clk);
    #1000 penable = 1'b1;
    @(posedge ref_clk);
    #1000;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;

    cycles = 0;
    while (!lock && cycles < 4000) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (!lock) $fatal(1, "no lock in 4000 reference cycles");
    $display("lock after %0d reference cycles", cycles);

    // the sequencer's cycle count stops 2047 cycles into NARROW
    repeat (2100) @(posedge ref_clk);
    $dumpfile("locked.vcd");
    $dumpvars(0, dut);
    repeat (1024) begin
      @(posedge ref_clk);
      if (!lock) $fatal(1, "lock lost in the dump");
    end
    $display("locked through 1024 reference cycles");
    $finish;
  end

endmodule
