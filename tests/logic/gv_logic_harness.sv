// Test harness that closes gv_logic's loops around an oscillator, divider and detector driven from cocotb.
`timescale 1ps/1fs

module gv_logic_harness;

  // DRIVEN FROM COCOTB
  logic        rst_n;                       // x until cocotb drives it, so the first reset is an edge
  logic        q = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [31:0] pwdata = 32'd0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;

  logic        ref_run = 1'b0;
  real         ref_half_ps = 10000.0;
  real         fast_period_ps = 3333.0;     // oscillator period, q = 0 in the window
  real         neutral_period_ps = 3333.0;
  real         slow_period_ps = 3333.0;     // q = 1 in the window
  real         one_shot_ps = 40000.0;       // hold release without a reference edge

  // LOGIC
  logic        ref_clk = 1'b0;
  logic        d2 = 1'b0;
  logic        fb;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [14:0] band_t;
  logic [3:0]  band_b;
  logic [6:0]  dac;
  logic        prop_en, win, hold, div_rst;
  logic [1:0]  sel;
  logic        qbuf_en, mux_sel, a_dead, pd, bias_fast;
  logic        lock, lor, cal_fail;

  gv_logic logic_top (
    .rst_n, .ref_clk, .q, .d2, .fb,
    .paddr, .pwdata, .psel, .penable, .pwrite, .prdata, .pready, .pslverr,
    .band_t, .band_b, .dac, .prop_en, .win, .hold, .div_rst, .sel,
    .qbuf_en, .mux_sel, .a_dead, .pd, .bias_fast, .lock, .lor, .cal_fail
  );

  // REFERENCE
  // Stopping ref_run after an edge leaves ref_clk at that edge's level.
  always begin
    wait (ref_run);
    #(ref_half_ps);
    if (ref_run) ref_clk = ~ref_clk;
  end

  // HOLD
  // The analog one-shot, retriggered by every reference edge, lets the ring and div2 go when no reference edge
  // came for one_shot_ps, so a reference lost in ALIGN cannot hold them for good.
  logic ring_hold;
  logic ref_alive = 1'b0;
  real  last_ref_edge_ps = 0.0;

  always @(ref_clk) begin
    last_ref_edge_ps = $realtime;
    ref_alive = 1'b1;
  end

  always begin
    wait (ref_alive);
    #(last_ref_edge_ps + one_shot_ps - $realtime);
    if ($realtime + 0.01 >= last_ref_edge_ps + one_shot_ps) ref_alive = 1'b0;
  end

  assign ring_hold = hold && ref_alive;

  // OSCILLATOR / 2
  // d2 toggles once an oscillator period. The period is chosen just after each edge, from the proportional
  // unit's state then (window and q), so a window that opens on a d2 rise acts on the next half cycle.
  // Held or powered down, div2 parks d2 low; released, d2 rises one oscillator period later.
  logic running;
  real  next_edge_ps;
  real  period_ps;

  assign running = !ring_hold && !pd;

  always begin
    wait (running);
    next_edge_ps = $realtime + neutral_period_ps;
    while (running) begin
      #(next_edge_ps - $realtime);
      if (running) begin
        d2 = ~d2;
        #0.001;
        if (prop_en && win) period_ps = q ? slow_period_ps : fast_period_ps;
        else period_ps = neutral_period_ps;
        next_edge_ps = next_edge_ps + period_ps;
      end
    end
    d2 = 1'b0;
  end

  // DIV456
  // The counter of the transistor divider: state0 <= next, state1 <= state0, state2 <= state1 on d2 rising,
  // next = !(rst | state1 & (!sel1 | !state0) | state2 & (sel0 | sel1)), fb = state1.
  logic [2:0] divider = 3'b000;
  logic       divider_next;

  assign divider_next = !(div_rst || divider[1] && (!sel[1] || !divider[0]) || divider[2] && (sel[0] || sel[1]));
  assign fb = divider[1];

  always @(posedge d2) divider <= {divider[1], divider[0], divider_next};

  // OBSERVATION
  longint d2_rises = 0;
  longint d2_at_ref = 0;
  longint fb_rise_fs = 0;
  logic   fb_at_ref = 1'b0;

  always @(posedge d2) d2_rises++;
  always @(posedge fb) fb_rise_fs = longint'($realtime * 1000.0);
  // d2 is counted 600 ps after the reference edge, clear of the d2 rise that a locked fb brings with it.
  always @(posedge ref_clk) fb_at_ref = fb;

  always @(posedge ref_clk) begin
    #600.0;
    d2_at_ref = d2_rises;
  end

endmodule
