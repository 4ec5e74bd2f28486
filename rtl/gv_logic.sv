// Whole loop logic: registers, sequencer, filter and modulator, window and watchdog.
`timescale 1ps/1ps

module gv_logic (
  /* verilator lint_off SYNCASYNCNET */
  input  logic        rst_n,        // asynchronous assert, synchronised release per domain; also the stop delay's data
  /* verilator lint_on SYNCASYNCNET */
  input  logic        ref_clk,      // 50 MHz; the APB port is on it too
  input  logic        q,            // bbpd, 1 = DCO fast
  input  logic        d2,           // oscillator / 2
  input  logic        fb,           // divided clock
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic [14:0] band_t,       // thermometer segments of the band code
  output logic [3:0]  band_b,       // binary bits of the band code
  output logic [6:0]  dac,          // dac_r2r d6..d0
  output logic        prop_en,
  output logic        win,
  output logic        hold,         // ring and div2 held
  output logic        div_rst,
  output logic [1:0]  sel,          // div456: 00 /4, 01 /5, 10 /6
  output logic        qbuf_en,
  output logic        mux_sel,      // cmux: 0 bypass, 1 loop
  output logic        a_dead,       // cmux reference side stopped
  output logic        pd,
  output logic        bias_fast,    // bias_filter: 1 bypassed, 0 filtered
  output logic        lock,
  output logic        lor,
  output logic        cal_fail
);

  // WATCHDOG CONSTANTS
  localparam int LOR_PERIODS     = 3;   // reference periods without a toggle
  localparam int LOR_SLACK       = 2;   // d2 cycles over three measured periods (START, SEARCH, RELOCK)
  localparam int LOR_HELD_LIMIT  = 8;   // d2 cycles of a ring that runs while held: ref_watch let it go
  localparam int LOR_LOOSE_LIMIT = 30;  // d2 cycles until a period is measured, 2.4 periods of the fastest ring
  localparam int LOR_CLEAR       = 16;  // good periods that clear LOR

  logic            core_clock;
  logic            filter_clock;
  logic            apb_reset_n;
  logic            core_reset_n;
  logic            divided_reset_n;

  logic            enable;
  logic [1:0]      nsel;
  logic [7:0]      bias_delay;
  logic            relock_request;
  logic [2:0][7:0] window;
  logic [7:0][23:0] gain;

  logic [7:0]      band;
  logic [15:0]     freq_word;
  logic            gear;
  logic            pull;
  logic [3:0]      k;
  logic [2:0]      half;
  logic            pd_request;
  logic            hold_request;
  logic            div_rst_request;
  logic            div_rst_released;
  logic            filter_run_request;
  logic            sdm_run_request;
  logic            filter_run;
  logic            sdm_run;
  logic            lock_state;
  logic            retried;
  logic [3:0]      state;
  logic [15:0]     count_value;
  logic            lor_ref;
  logic            toggle;
  logic            near_target;
  logic            codes_free;

  logic [11:0]     code;
  logic [23:0]     gain_now;
  logic [7:0]      integral_step;
  logic [5:0]      proportional_step;
  logic [6:0]      pull_step;
  logic [9:0]      filter_word;
  logic [9:0]      sdm_word;
  logic [9:0]      word_taken;
  logic            filter_prop_en;
  logic            drift_en;

  // CLOCKS AND RESETS
  // The loop runs on the falling reference edge, half a cycle after the bbpd decides.
  assign core_clock = ~ref_clk;

  gv_sync apb_sync (
    .clock         (ref_clk),
    .async_reset_n (rst_n),
    .sync_reset_n  (apb_reset_n)
  );

  gv_sync core_sync (
    .clock         (core_clock),
    .async_reset_n (rst_n),
    .sync_reset_n  (core_reset_n)
  );

  gv_sync divided_sync (
    .clock         (d2),
    .async_reset_n (rst_n),
    .sync_reset_n  (divided_reset_n)
  );

  // REGISTERS
  gv_regs regs (
    .clock          (ref_clk),
    .reset_n        (apb_reset_n),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .prdata         (prdata),
    .pready         (pready),
    .pslverr        (pslverr),
    .enable         (enable),
    .nsel           (nsel),
    .bias_delay     (bias_delay),
    .relock_request (relock_request),
    .window         (window),
    .gain           (gain),
    .lock           (lock_state),
    .lor            (lor_ref),
    .cal_fail       (cal_fail),
    .state          (state),
    .mux_sel        (mux_sel),
    .retried        (retried),
    .bias_fast      (bias_fast),
    .band           (band),
    .word           (word_taken),
    .dac            (dac),
    .count          (count_value)
  );

  // SEQUENCER
  gv_seq seq (
    .clock           (core_clock),
    .reset_n         (core_reset_n),
    .enable          (enable),
    .nsel            (nsel),
    .relock_request  (relock_request),
    .window          (window),
    .q               (q),
    .code            (code),
    .lor_async       (lor),
    .word            (word_taken),
    .bias_delay      (bias_delay),
    .band            (band),
    .freq_word       (freq_word),
    .gear            (gear),
    .pull            (pull),
    .k               (k),
    .sel             (sel),
    .half            (half),
    .mux_sel         (mux_sel),
    .qbuf_en         (qbuf_en),
    .pd_request      (pd_request),
    .hold_request    (hold_request),
    .div_rst_request (div_rst_request),
    .filter_run      (filter_run_request),
    .sdm_run         (sdm_run_request),
    .lock            (lock_state),
    .bias_fast       (bias_fast),
    .cal_fail        (cal_fail),
    .retried         (retried),
    .state           (state),
    .count_value     (count_value),
    .lor_ref         (lor_ref),
    .toggle          (toggle),
    .near_target     (near_target)
  );

  gv_release release_lines (
    .clock              (ref_clk),
    .rst_n              (rst_n),
    .reset_n            (apb_reset_n),
    .pd_request         (pd_request),
    .hold_request       (hold_request),
    .div_rst_request    (div_rst_request),
    .filter_run_request (filter_run_request),
    .sdm_run_request    (sdm_run_request),
    .pd                 (pd),
    .hold               (hold),
    .div_rst            (div_rst_released),
    .filter_run         (filter_run),
    .sdm_run            (sdm_run)
  );

  // CODE FREEZE
  // The watchdog's flag closes the gate at once, since a dead reference leaves no edge to sample it on;
  // the synchronised copy keeps it closed until a clean edge after LOR clears.
  assign codes_free = !(lor || lor_ref);

  gv_clock_gate filter_gate (
    .clock       (core_clock),
    .enable      (codes_free),
    .gated_clock (filter_clock)
  );

  // GAINS AT THE CURRENT DAC CODE
  assign gain_now             = gain[dac[6:4]];
  assign integral_step        = pull ? 8'd0 : gear ? gain_now[15:8] : gain_now[7:0];
  // The pull-in step is 16 wide proportional steps (32 LSB, about 0.13 % at reset), well above the residual
  // that FREQ hands over, and scales with the gain table like the other steps.
  assign pull_step            = 7'(({1'b0, gain_now[23:16]} + 9'd2) >> 2);
  assign proportional_step    = pull ? (pull_step[6] ? 6'd63 : pull_step[5:0])
                                     : 6'(({1'b0, gain_now[23:16]} + 9'd32) >> 6);  // nearest word LSB

  // The drift path follows the ring's ramp from the bias opening on: not in the pull-in, nor while bypassed.
  assign drift_en             = !(gear && (pull || bias_fast));

  // FILTER AND MODULATOR
  gv_filter filter (
    .clock             (filter_clock),
    .reset_n           (filter_run),
    .q                 (q),
    .gear              (gear),
    .drift_en          (drift_en),
    .drift_hold        (state == 4'd7),  // LOCKED
    .integral_step     (integral_step),
    .proportional_step (proportional_step),
    .acc_preset        (freq_word),
    .word_next         (filter_word),
    .prop_en           (filter_prop_en)
  );

  assign sdm_word = filter_run ? filter_word : freq_word[15:6];

  gv_sdm sdm (
    .clock       (filter_clock),
    .reset_n     (sdm_run),
    .word_next   (sdm_word),
    .word_preset (10'd512),
    .sdm_preset  (3'd0),
    .dac         (dac)
  );

  always_ff @(posedge filter_clock or negedge core_reset_n) begin
    if (!core_reset_n) word_taken <= 10'd512;
    else               word_taken <= sdm_word;
  end

  // DIVIDED DOMAIN
  gv_fcount #(.WIDTH(12)) fcount (
    .clock   (d2),
    .reset_n (divided_reset_n),
    .code    (code)
  );

  gv_divider_start divider_start (
    .clock   (d2),
    .reset_n (divided_reset_n),
    .request (div_rst_released),
    .half    (half),
    .div_rst (div_rst)
  );

  gv_window window_unit (
    .clock   (d2),
    .reset_n (divided_reset_n),
    .fb      (fb),
    .k       (k),
    .win     (win)
  );

  gv_watchdog #(
    .PERIODS     (LOR_PERIODS),
    .SLACK       (LOR_SLACK),
    .HELD_LIMIT  (LOR_HELD_LIMIT),
    .LOOSE_LIMIT (LOR_LOOSE_LIMIT),
    .CLEAR       (LOR_CLEAR)
  ) watchdog (
    .clock       (d2),
    .reset_n     (divided_reset_n),
    .toggle      (toggle),
    .near_target (near_target),
    .held        (hold),
    .half        (half),
    .lor         (lor)
  );

  // OUTPUTS
  assign band_t  = 15'((16'd1 << band[7:4]) - 16'd1);  // segment i on when i < band / 16

  assign band_b  = band[3:0];
  assign prop_en = filter_prop_en && codes_free;
  assign lock    = lock_state && !lor;
  assign a_dead  = lor && mux_sel;

endmodule
