// Clock gate of the loop filter, the kit's latch-based gate in synthesis.
`timescale 1ps/1ps

module gv_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

`ifdef GV_KIT_CELLS
  sg13g2_lgcp_1 gate (
    .GCLK (gated_clock),
    .CLK  (clock),
    .GATE (enable)
  );
`else
  // SIMULATION MODEL OF sg13g2_lgcp_1
  logic enable_latched;

  always_latch begin
    if (!clock) enable_latched = enable;
  end

  assign gated_clock = clock & enable_latched;
`endif

endmodule
