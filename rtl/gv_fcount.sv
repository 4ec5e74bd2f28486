// Free-running Johnson counter on the divided clock, read in the reference domain.
`timescale 1ps/1ps

module gv_fcount #(
  parameter int WIDTH = 12  // 2 WIDTH states, more than d2 cycles in a reference period
) (
  input  logic             clock,    // d2
  input  logic             reset_n,  // from the domain synchroniser
  output logic [WIDTH-1:0] code      // one bit changes per d2 edge
);

  // One inverter between the last flop and the first, so the counter keeps up with d2 at any corner.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) code <= '0;
    else          code <= {code[WIDTH-2:0], ~code[WIDTH-1]};
  end

endmodule
