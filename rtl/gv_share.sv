// Window length that alternates between k and k + 1 in a set share of reference cycles.
`timescale 1ps/1ps

module gv_share (
  input  logic       clock,    // ref_clk falling edge
  input  logic       reset_n,
  input  logic [3:0] k,        // d2 cycles
  input  logic [3:0] share,    // cycles in 16 that use k + 1
  output logic [3:0] k_now
);

  logic [3:0] phase;
  logic [4:0] phase_next;
  logic       longer;

  // FIRST-ORDER ACCUMULATOR
  assign phase_next = {1'b0, phase} + {1'b0, share};
  assign longer     = phase_next[4] && (k != 4'hF);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      phase <= 4'd0;
      k_now <= 4'd0;
    end else begin
      phase <= phase_next[3:0];
      k_now <= k + {3'd0, longer};
    end
  end

endmodule
