// Reset synchroniser that asserts asynchronously and releases on the second clock edge.
`timescale 1ps/1ps

module gv_sync (
  input  logic clock,
  input  logic async_reset_n,
  output logic sync_reset_n
);

  logic first_stage;

  always_ff @(posedge clock or negedge async_reset_n) begin
    if (!async_reset_n) begin
      first_stage  <= 1'b0;
      sync_reset_n <= 1'b0;
    end else begin
      first_stage  <= 1'b1;
      sync_reset_n <= first_stage;
    end
  end

endmodule
