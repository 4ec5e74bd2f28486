// APB register block on the reference clock.
`timescale 1ps/1ps

module gv_regs (
  input  logic         clock,           // ref_clk rising edge
  input  logic         reset_n,         // from the domain synchroniser
  input  logic [5:0]   paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]  pwdata,          // bits 31:24 are not mapped
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr,
  // CONTROL
  output logic         enable,
  output logic [1:0]   nsel,
  output logic [7:0]   bias_delay,      // bias bypass opening after ALIGN's release, 4 reference cycles a step
  output logic         relock_request,  // one cycle: nsel changed while enabled
  output logic [2:0][7:0]  window,    // WIN12, WIN10, WIN8: share, k
  output logic [7:0][23:0] gain,      // wide proportional, wide integral, narrow integral
  // STATUS
  input  logic         lock,
  input  logic         lor,
  input  logic         cal_fail,
  input  logic [3:0]   state,
  input  logic         mux_sel,
  input  logic         retried,
  input  logic         bias_fast,
  input  logic [7:0]   band,
  input  logic [9:0]   word,
  input  logic [6:0]   dac,
  input  logic [15:0]  count
);

  localparam logic [3:0] CTRL   = 4'h0;
  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [3:0] BAND   = 4'h2;
  localparam logic [3:0] WORD   = 4'h3;
  localparam logic [3:0] WIN8   = 4'h4;
  localparam logic [3:0] WIN12  = 4'h6;
  localparam logic [3:0] COUNT  = 4'h7;
  localparam logic [3:0] GAIN0  = 4'h8;

  // RESET VALUES
  // The bias bypass opens 100 cycles (2 us) after ALIGN's release, until the bias path's bench gives six of its
  // closed-switch time constants.
  localparam logic [7:0]      BIAS_DELAY_RESET = 8'd25;
  // Windows of N / 4 on average (N = 10 alternates 2 and 3); gains 1/16, 9/64 and 2 word LSB.
  localparam logic [23:0]     WINDOW_RESET = {8'h03, 8'h82, 8'h02};  // WIN12, WIN10, WIN8
  localparam logic [23:0]     GAIN_RESET   = {8'd128, 8'd9, 8'd4};

  logic [3:0]  index;
  logic [23:0] gain_read;
  logic [7:0]  window_read;
  logic       access;
  logic       writable;
  logic       refused;

  assign index    = paddr[5:2];
  assign access   = psel && penable && pwrite;
  assign writable = (index == CTRL) || ((index >= WIN8) && (index <= WIN12)) || (index >= GAIN0);
  assign refused  = (paddr[1:0] != 2'b00) || !writable || ((index == CTRL) && (pwdata[2:1] == 2'b11));

  assign pready  = 1'b1;
  assign pslverr = access && refused;

  // WRITES
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      enable         <= 1'b0;
      nsel           <= 2'd2;
      bias_delay     <= BIAS_DELAY_RESET;
      relock_request <= 1'b0;
      window         <= WINDOW_RESET;
      for (int entry = 0; entry < 8; entry++) gain[entry] <= GAIN_RESET;
    end else begin
      relock_request <= 1'b0;
      if (access && !refused) begin
        if (index == CTRL) begin
          enable         <= pwdata[0];
          nsel           <= pwdata[2:1];
          bias_delay     <= pwdata[15:8];
          relock_request <= enable && pwdata[0] && (pwdata[2:1] != nsel);
        end else if (index >= GAIN0) begin
          gain[index[2:0]] <= pwdata[23:0];
        end else begin
          window[index[1:0]] <= pwdata[7:0];
        end
      end
    end
  end

  // READS
  assign gain_read   = gain[index[2:0]];
  assign window_read = window[(index[1:0] == 2'd3) ? 2'd2 : index[1:0]];

  always_comb begin
    prdata = 32'd0;
    case (index)
      CTRL:    prdata = {16'd0, bias_delay, 5'd0, nsel, enable};
      STATUS:  prdata = {21'd0, bias_fast, retried, mux_sel, state, 1'b0, cal_fail, lor, lock};
      BAND:    prdata = {24'd0, band};
      WORD:    prdata = {9'd0, dac, 6'd0, word};
      COUNT:   prdata = {16'd0, count};
      default: begin
        if (index >= GAIN0)                           prdata = {8'd0, gain_read};
        else if ((index >= WIN8) && (index <= WIN12)) prdata = {24'd0, window_read};
      end
    endcase
  end

endmodule
