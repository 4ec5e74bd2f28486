// Start-up sequencer with band search, frequency loop, alignment, gears, lock, relock and holdover.
`timescale 1ps/1ps

module gv_seq (
  input  logic             clock,             // ref_clk falling edge
  input  logic             reset_n,           // from the domain synchroniser
  input  logic             enable,
  input  logic [1:0]       nsel,
  input  logic             relock_request,
  input  logic [2:0][7:0]  window,            // WIN12, WIN10, WIN8
  input  logic             q,
  input  logic [11:0]      code,              // gv_fcount, asynchronous
  input  logic             lor_async,         // gv_watchdog, asynchronous
  input  logic [9:0]       word,              // the word the modulator took last
  input  logic [7:0]       bias_delay,        // bypass opening after ALIGN's release, 4 cycles a step
  output logic [7:0]       band,
  output logic [15:0]      freq_word,         // 1/64 LSB: the modulator's word in FREQ, the filter's preset after
  output logic             gear,              // 1 wide
  output logic             pull,              // WIDE before its first sign change: proportional only
  output logic [3:0]       k,                 // proportional window, d2 cycles
  output logic [1:0]       sel,
  output logic [2:0]       half,              // N / 2 of sel
  output logic             mux_sel,
  output logic             qbuf_en,
  output logic             pd_request,
  output logic             hold_request,
  output logic             div_rst_request,
  output logic             filter_run,
  output logic             sdm_run,
  output logic             lock,
  output logic             bias_fast,         // bias path bypassed: the bank follows the bias generator
  output logic             cal_fail,
  output logic             retried,
  output logic [3:0]       state,
  output logic [15:0]      count_value,       // COUNT register
  output logic             lor_ref,           // LOR in this domain
  output logic             toggle,            // one flip a reference cycle, for the watchdog
  output logic             near_target        // ring near its target: the watchdog's tight limit
);

  // SEQUENCER CONSTANTS (reference cycles unless stated)
  localparam int START_CYCLES    = 15;    // 300 ns with the ring held: the bias settles within 0.21 us at every corner (start bench)
  localparam int SEARCH_PRELUDE  = 4;     // bypass and phases gated before the first band
  localparam int SEARCH_SETTLE   = 4;     // after each band change, before counting
  localparam int SEARCH_SHORT    = 32;    // count length, first four steps
  localparam int SEARCH_LONG     = 64;    // count length, last four steps
  localparam int SEARCH_TIMEOUT  = 512;
  localparam int FREQ_GAIN_SHIFT = 14;    // 256 word LSB per d2 count of phase
  localparam int FREQ_WINDOW     = 512;   // hand-over average: a d2 count in it is 500 ppm at N = 8
  localparam int FREQ_SPAN       = 1;     // d2 counts of phase the window may wander
  localparam int FREQ_SLOPE      = 8;     // half-window phase sums within 8 N/2: 0.012 %
  localparam int FREQ_RAIL       = 64;    // word on a rail this long: saturated
  localparam int FREQ_TIMEOUT    = 1024;
  localparam int ALIGN_CYCLES    = 5;     // ring held from the second, released on the last
  localparam int PULL_TIMEOUT    = 1536;  // 10 ns of phase (a return from holdover) at 7 ps a cycle
  localparam int WIDE_WINDOW     = 32;
  localparam int WIDE_CHANGES    = 6;     // detector sign changes a window that mark a settled relay
  localparam int WIDE_WINDOWS    = 2;     // such windows in a row end WIDE
  localparam int WIDE_TIMEOUT    = 512;
  localparam logic [7:0] BIAS_DELAY_MIN = 8'd25;  // 100 cycles: six closed-bypass time constants after the release
  localparam int NARROW_TIMEOUT  = 1024;
  localparam int LOCK_WINDOW     = 128;   // ones count; the d2 count runs over two
  localparam int LOCK_ONES       = 16;    // 64 +- 16 ones to lock
  localparam int DROP_ONES       = 40;    // outside 64 +- 40 drops
  localparam int LOCK_RAIL       = 16;    // word LSBs from a rail to lock
  localparam int DROP_RAIL       = 4;     // word LSBs from a rail that drop
  localparam int LOCK_COUNT_TOL  = 1;     // d2 count over 256 cycles within 128 N +- 1
  localparam int RELOCK_CYCLES   = 2;
  localparam int MUX_WAIT        = 4;     // cmux handshake before the phases are gated
  localparam int GATE_WAIT       = 2;     // phases gated before pd
  // the watchdog's constants (LOR after 3 periods, 16 good periods clear it) are in gv_logic

  localparam logic [3:0] OFF      = 4'd0;
  localparam logic [3:0] START    = 4'd1;
  localparam logic [3:0] SEARCH   = 4'd2;
  localparam logic [3:0] FREQ     = 4'd3;
  localparam logic [3:0] ALIGN    = 4'd4;
  localparam logic [3:0] WIDE     = 4'd5;
  localparam logic [3:0] NARROW   = 4'd6;
  localparam logic [3:0] LOCKED   = 4'd7;
  localparam logic [3:0] RELOCK   = 4'd8;
  localparam logic [3:0] CAL_FAIL = 4'd9;

  logic [10:0] cycles;
  logic        holdover;        // FREQ after LOR: on to WIDE without ALIGN
  logic        retry_used;
  logic        relock_pending;
  logic        search_start;
  logic        band_step;       // FREQ railed: one band towards the rail
  logic        band_step_up;
  logic        band_moved;      // once an attempt
  logic        freq_load;
  logic [15:0] freq_load_value;
  logic [1:0]  lor_stages;
  logic        q_last;
  logic        pulling;
  logic        bias_pending;    // ALIGN released, bypass not yet opened
  logic [9:0]  bias_count;      // reference cycles since ALIGN's release
  logic        bias_due;
  logic [7:0]  bias_delay_used; // the written delay, not under the floor

  logic [4:0]  count;
  logic        search_done;
  logic [15:0] search_count;
  logic        freq_run;
  logic        freq_settled;
  logic        freq_railed;
  logic        freq_railed_high;
  logic        shift_ready;
  logic        lock_ready;
  logic        lock_drop;
  logic [15:0] lock_count;
  logic [3:0]  k_narrow;
  logic [7:0]  window_now;

  assign lor_ref = lor_stages[1];
  assign half    = 3'd4 + {1'b0, sel};

  // LOR INTO THIS DOMAIN
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      lor_stages <= 2'b00;
      toggle     <= 1'b0;
    end else begin
      lor_stages <= {lor_stages[0], lor_async};
      toggle     <= !toggle;
    end
  end

  // BLOCKS
  gv_search #(
    .SETTLE (SEARCH_SETTLE),
    .SHORT  (SEARCH_SHORT),
    .LONG   (SEARCH_LONG)
  ) search (
    .clock        (clock),
    .reset_n      (reset_n),
    .start        (search_start),
    .band_step    (band_step),
    .band_step_up (band_step_up),
    .count        (count),
    .half         (half),
    .band         (band),
    .done         (search_done),
    .last_count   (search_count)
  );

  assign freq_run = (state == FREQ) && !lor_ref;

  gv_freq #(
    .WIDTH       (12),
    .GAIN_SHIFT  (FREQ_GAIN_SHIFT),
    .WINDOW      (FREQ_WINDOW),
    .SPAN        (FREQ_SPAN),
    .SLOPE       (FREQ_SLOPE),
    .RAIL_CYCLES (FREQ_RAIL)
  ) freq (
    .clock       (clock),
    .reset_n     (reset_n),
    .code        (code),
    .half        (half),
    .load        (freq_load),
    .load_value  (freq_load_value),
    .run         (freq_run),
    .count       (count),
    .word        (freq_word),
    .settled     (freq_settled),
    .railed      (freq_railed),
    .railed_high (freq_railed_high)
  );

  gv_gearshift #(
    .WINDOW  (WIDE_WINDOW),
    .CHANGES (WIDE_CHANGES),
    .WINDOWS (WIDE_WINDOWS)
  ) gearshift (
    .clock   (clock),
    .reset_n (reset_n),
    .enable  ((state == WIDE) && !pull && !bias_fast && (cycles >= 11'd2)),
    .q       (q),
    .ready   (shift_ready)
  );

  gv_lockdet #(
    .WINDOW    (LOCK_WINDOW),
    .ONES_LOCK (LOCK_ONES),
    .ONES_DROP (DROP_ONES),
    .RAIL_LOCK (LOCK_RAIL),
    .RAIL_DROP (DROP_RAIL),
    .COUNT_TOL (LOCK_COUNT_TOL)
  ) lockdet (
    .clock      (clock),
    .reset_n    (reset_n),
    .enable     ((state == NARROW) || (state == LOCKED)),
    .locked     (state == LOCKED),
    .q          (q),
    .count      (count),
    .half       (half),
    .word       (word),
    .lock_ready (lock_ready),
    .drop       (lock_drop),
    .last_count (lock_count)
  );

  assign window_now = window[(sel == 2'd3) ? 2'd2 : sel];

  gv_share window_share (
    .clock   (clock),
    .reset_n (reset_n),
    .k       (window_now[3:0]),
    .share   (window_now[7:4]),
    .k_now   (k_narrow)
  );

  // The bypass opens once, in WIDE, the delay after ALIGN's release; a loss of reference holds it back.
  // A delay written under the floor acts as the floor, so that a plain write of CTRL cannot open the bypass
  // inside the release's kick.
  assign bias_delay_used = (bias_delay < BIAS_DELAY_MIN) ? BIAS_DELAY_MIN : bias_delay;
  assign bias_due    = bias_pending && (state == WIDE) && !lor_ref && (bias_count >= {bias_delay_used, 2'b00});

  assign gear        = state == WIDE;
  assign pull        = gear && pulling;
  assign count_value = ((state == NARROW) || (state == LOCKED)) ? lock_count : search_count;

  // SEQUENCER
  logic timed_out;

  always_comb begin
    case (state)
      SEARCH:  timed_out = cycles == 11'(SEARCH_TIMEOUT - 1);
      FREQ:    timed_out = cycles == 11'(FREQ_TIMEOUT - 1);
      // the gear's timeout waits for the bypass to open and restarts there
      WIDE:    timed_out = pull ? (cycles == 11'(PULL_TIMEOUT - 1))
                                : (!bias_pending && (cycles == 11'(WIDE_TIMEOUT - 1)));
      NARROW:  timed_out = cycles == 11'(NARROW_TIMEOUT - 1);
      default: timed_out = 1'b0;
    endcase
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state           <= OFF;
      cycles          <= 11'd0;
      holdover        <= 1'b0;
      retry_used      <= 1'b0;
      retried         <= 1'b0;
      pulling         <= 1'b1;
      q_last          <= 1'b0;
      relock_pending  <= 1'b0;
      search_start    <= 1'b0;
      band_step       <= 1'b0;
      band_step_up    <= 1'b0;
      band_moved      <= 1'b0;
      freq_load       <= 1'b0;
      freq_load_value <= 16'h8000;
      sel             <= 2'd2;
      k               <= 4'd0;
      near_target     <= 1'b0;
      mux_sel         <= 1'b0;
      qbuf_en         <= 1'b0;
      pd_request      <= 1'b0;  // pd waits for the mux; see gv_release
      hold_request    <= 1'b0;
      div_rst_request <= 1'b1;
      filter_run      <= 1'b0;
      sdm_run         <= 1'b0;
      lock            <= 1'b0;
      bias_fast       <= 1'b1;
      bias_pending    <= 1'b0;
      bias_count      <= 10'd0;
      cal_fail        <= 1'b0;
    end else begin : step
      logic enter_search;
      logic enter_holdover;
      logic give_up;

      enter_search   = 1'b0;
      enter_holdover = 1'b0;
      give_up        = timed_out;

      if (cycles != 11'h7FF) cycles <= cycles + 1'b1;
      search_start <= 1'b0;
      band_step    <= 1'b0;
      freq_load    <= 1'b0;
      q_last       <= q;
      if (state != WIDE) pulling <= 1'b1;
      if (relock_request) relock_pending <= 1'b1;
      if (bias_pending && (bias_count != 10'h3FF)) bias_count <= bias_count + 1'b1;

      // WINDOW LENGTH
      case (state)
        WIDE:           k <= {1'b0, half};
        NARROW, LOCKED: k <= k_narrow;
        default:        k <= 4'd0;
      endcase
      near_target <= (state == FREQ) || (state == ALIGN) || (state == WIDE) || (state == NARROW) || (state == LOCKED);

      if (!enable && (state != OFF)) begin
        // DISABLE: bypass now, phases and pd follow in OFF
        state        <= OFF;
        cycles       <= 11'd0;
        mux_sel      <= 1'b0;
        lock         <= 1'b0;
        filter_run   <= 1'b0;
        bias_fast    <= 1'b1;
        bias_pending <= 1'b0;
        give_up      = 1'b0;
      end else begin
        case (state)
          OFF: begin
            if (cycles == 11'(MUX_WAIT - 1)) qbuf_en <= 1'b0;
            if (cycles == 11'(MUX_WAIT + GATE_WAIT - 1)) begin
              pd_request      <= 1'b1;
              hold_request    <= 1'b1;
              div_rst_request <= 1'b1;
              sdm_run         <= 1'b0;
            end
            if (enable && (cycles >= 11'(MUX_WAIT + GATE_WAIT))) begin
              state        <= START;
              cycles       <= 11'd0;
              pd_request   <= 1'b0;
              retry_used   <= 1'b0;
              retried      <= 1'b0;
              cal_fail     <= 1'b0;
            end
          end

          START: begin
            if (cycles == 11'(START_CYCLES - 1)) enter_search = 1'b1;
          end

          SEARCH: begin
            if (lor_ref) begin
              cycles <= 11'd0;
            end else begin
              if (cycles == 11'(SEARCH_PRELUDE - 2)) begin
                // the divider is held in reset by now
                sel            <= (nsel == 2'd3) ? sel : nsel;
                relock_pending <= relock_request;
              end
              if (cycles == 11'(SEARCH_PRELUDE - 1)) search_start <= 1'b1;
              if (search_done && (cycles > 11'(SEARCH_PRELUDE))) begin
                state           <= FREQ;
                cycles          <= 11'd0;
                near_target     <= 1'b1;
                sdm_run         <= 1'b1;
                freq_load       <= 1'b1;
                freq_load_value <= 16'h8000;
              end
            end
          end

          FREQ: begin
            if (lor_ref) begin
              cycles <= 11'd0;
              give_up = 1'b0;
              if (!holdover) enter_search = 1'b1;
            end else if (freq_load) begin
              give_up = 1'b0;
            end else if (freq_railed) begin
              if (!band_moved && !holdover && (freq_railed_high ? (band != 8'd255) : (band != 8'd0))) begin
                // SEARCH keeps the highest band whose mid code lies below the target. Where a band step
                // is wider than the fine range (a thermometer segment boundary), only the band above
                // reaches the target, so a railed word moves the band once and FREQ starts again.
                band_step       <= 1'b1;
                band_step_up    <= freq_railed_high;
                bias_fast       <= 1'b1;
                bias_pending    <= 1'b0;
                band_moved      <= 1'b1;
                freq_load       <= 1'b1;
                freq_load_value <= 16'h8000;
                cycles          <= 11'd0;
                give_up = 1'b0;
              end else begin
                // a saturated word cannot reach the target: retry once like any timeout
                give_up = 1'b1;
              end
            end else if (freq_settled) begin
              state  <= holdover ? WIDE : ALIGN;
              cycles <= 11'd0;
              give_up = 1'b0;
            end
            if (relock_pending) begin
              state   <= RELOCK;
              cycles  <= 11'd0;
              give_up = 1'b0;
              enter_search = 1'b0;
            end
          end

          ALIGN: begin
            if (cycles == 11'd1) hold_request <= 1'b1;
            if (cycles == 11'(ALIGN_CYCLES - 1)) begin
              // released on the next rising reference edge by gv_release
              hold_request    <= 1'b0;
              div_rst_request <= 1'b0;
              state           <= WIDE;
              cycles          <= 11'd0;
              bias_pending    <= 1'b1;
              bias_count      <= 10'd0;
            end
          end

          WIDE: begin
            // the first decision worth taking is that of the first aligned fb edge
            if (cycles == 11'd1) filter_run <= 1'b1;
            // PULL-IN: the first sign change ends it and restarts the gear's own timeout
            if (pulling && (cycles >= 11'd3) && (q != q_last)) begin
              pulling <= 1'b0;
              cycles <= 11'd0;
            end
            // OPENING: the gear's windows and timeout start again after it
            if (bias_due) begin
              bias_fast    <= 1'b0;
              bias_pending <= 1'b0;
              if (!pulling) cycles <= 11'd0;
            end
            if (shift_ready) begin
              state  <= NARROW;
              cycles <= 11'd0;
            end
            if (lor_ref) enter_holdover = 1'b1;
          end

          NARROW: begin
            if (lock_ready) begin
              state      <= LOCKED;
              lock       <= 1'b1;
              mux_sel    <= 1'b1;
              qbuf_en    <= 1'b1;
              retry_used <= 1'b0;
              holdover   <= 1'b0;
            end
            if (lor_ref) enter_holdover = 1'b1;
          end

          LOCKED: begin
            if (!lor_ref && (lock_drop || relock_pending)) begin
              state   <= RELOCK;
              cycles  <= 11'd0;
              lock    <= 1'b0;
              mux_sel <= 1'b0;
              qbuf_en <= 1'b0;
            end
            if (lor_ref) enter_holdover = 1'b1;
          end

          RELOCK: begin
            mux_sel    <= 1'b0;
            qbuf_en    <= 1'b0;
            retry_used <= 1'b0;
            if (cycles == 11'(RELOCK_CYCLES - 1)) enter_search = 1'b1;
          end

          CAL_FAIL: begin
            if (relock_pending) begin
              state    <= RELOCK;
              cycles   <= 11'd0;
              cal_fail <= 1'b0;
            end
          end

          default: begin
            state  <= OFF;
            cycles <= 11'd0;
          end
        endcase

        // RELOCK REQUEST IN THE GEARS
        if ((state == WIDE) || (state == NARROW)) begin
          if (relock_pending) begin
            state  <= RELOCK;
            cycles <= 11'd0;
            give_up = 1'b0;
          end
        end

        if (enter_holdover) begin
          state           <= FREQ;
          cycles          <= 11'd0;
          holdover        <= 1'b1;
          lock            <= 1'b0;
          filter_run      <= 1'b0;
          freq_load       <= 1'b1;
          freq_load_value <= {word, 6'b100000};
          give_up         = 1'b0;
        end

        if (give_up) begin
          if (retry_used) begin
            state      <= CAL_FAIL;
            cal_fail   <= 1'b1;
            mux_sel    <= 1'b0;
            qbuf_en    <= 1'b0;
            lock       <= 1'b0;
            filter_run <= 1'b0;
          end else begin
            retry_used   <= 1'b1;
            retried      <= 1'b1;
            enter_search = 1'b1;
          end
        end

        // EVERY ENTRY TO SEARCH: bypass and phases gated first
        if (enter_search) begin
          state           <= SEARCH;
          cycles          <= 11'd0;
          band_moved      <= 1'b0;
          holdover        <= 1'b0;
          mux_sel         <= 1'b0;
          qbuf_en         <= 1'b0;
          lock            <= 1'b0;
          filter_run      <= 1'b0;
          sdm_run         <= 1'b0;
          hold_request    <= 1'b0;
          div_rst_request <= 1'b1;
        end

        // BYPASS CLOSED before any band change and through every start
        if (enter_search || (state == OFF) || (state == START) || (state == SEARCH) || (state == RELOCK)) begin
          bias_fast    <= 1'b1;
          bias_pending <= 1'b0;
        end
      end
    end
  end

endmodule
