// Analog control lines retimed to the rising reference edge.
`timescale 1ps/1ps

module gv_release (
  input  logic clock,               // ref_clk rising edge
  input  logic rst_n,               // the pin, sampled by the stop delay
  input  logic reset_n,             // from the domain synchroniser
  input  logic pd_request,
  input  logic hold_request,
  input  logic div_rst_request,
  input  logic filter_run_request,
  input  logic sdm_run_request,
  output logic pd,
  output logic hold,
  output logic div_rst,
  output logic filter_run,          // the loop filter's reset
  output logic sdm_run              // the modulator's reset
);

  // DELAYED STOP
  // A reset must not stop the ring before the cmux has left the loop side, so pd and hold follow
  // rst_n only after twelve reference cycles, and these flops have no asynchronous reset. The delay
  // outlasts the sequencer's own stop after release, so pd does not drop in between.
  logic [11:0] running;

  always_ff @(posedge clock) begin
    running <= {running[10:0], rst_n};
    pd      <= pd_request || !running[11];
    hold    <= hold_request || !running[11];
  end

  // RING START ON THE REFERENCE EDGE
  // hold and div_rst fall together; the ring and div2 start from their held state on this edge, and
  // gv_divider_start keeps div456 in reset for a few more d2 cycles.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      div_rst    <= 1'b1;
      filter_run <= 1'b0;
      sdm_run    <= 1'b0;
    end else begin
      div_rst    <= div_rst_request;
      filter_run <= filter_run_request;
      sdm_run    <= sdm_run_request;
    end
  end

endmodule
