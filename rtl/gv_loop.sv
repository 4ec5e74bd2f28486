// Narrow-gear loop logic that the transistor loop run drives through d_cosim.
`timescale 1ps/1ps

module gv_loop (
  input  logic        rst_n,       // asynchronous assert, synchronised release per domain
  input  logic        ref_clk,     // 50 MHz
  input  logic        q,           // bbpd, 1 = DCO fast
  input  logic        d2,          // oscillator / 2
  input  logic        fb,          // divided clock
  input  logic [3:0]  k,           // proportional window, d2 cycles
  input  logic [7:0]  integral_step = 8'd4,  // narrow integral step, 64 a word LSB: set from the fine gain
  input  logic [15:0] acc_preset,
  input  logic [2:0]  sdm_preset,
  output logic [6:0]  dac,         // dac_r2r d6..d0
  output logic        prop_en,
  output logic        win
);

  localparam logic       NARROW              = 1'b0;
  localparam logic [5:0] NARROW_PROPORTIONAL = 6'd0;

  logic       filter_clock;
  logic       filter_reset_n;
  logic       window_reset_n;
  logic [9:0] word_next;

  // REFERENCE DOMAIN, FALLING EDGE
  // q is captured half a cycle after the bbpd decides, when it has long settled.
  assign filter_clock = ~ref_clk;

  gv_sync filter_sync (
    .clock         (filter_clock),
    .async_reset_n (rst_n),
    .sync_reset_n  (filter_reset_n)
  );

  gv_filter filter (
    .clock             (filter_clock),
    .reset_n           (filter_reset_n),
    .q                 (q),
    .gear              (NARROW),
    .drift_en          (1'b1),
    .drift_hold        (1'b0),
    .integral_step     (integral_step),
    .proportional_step (NARROW_PROPORTIONAL),
    .acc_preset        (acc_preset),
    .word_next         (word_next),
    .prop_en           (prop_en)
  );

  gv_sdm sdm (
    .clock       (filter_clock),
    .reset_n     (filter_reset_n),
    .word_next   (word_next),
    .word_preset (acc_preset[15:6]),
    .sdm_preset  (sdm_preset),
    .dac         (dac)
  );

  // DIVIDED DOMAIN
  gv_sync window_sync (
    .clock         (d2),
    .async_reset_n (rst_n),
    .sync_reset_n  (window_reset_n)
  );

  gv_window window (
    .clock   (d2),
    .reset_n (window_reset_n),
    .fb      (fb),
    .k       (k),
    .win     (win)
  );

endmodule
