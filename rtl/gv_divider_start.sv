// Divider reset stretched by a few divided-clock cycles after the ring starts, to place the first fb edge.
`timescale 1ps/1ps

module gv_divider_start (
  input  logic       clock,     // d2 rising edge
  input  logic       reset_n,   // from the domain synchroniser
  input  logic       request,   // div_rst from the reference domain
  input  logic [2:0] half,      // N / 2, static while request is high
  output logic       div_rst
);

  // div456 starts from zero and raises fb on the second d2 rise that sees its reset low. Released after
  // N/2 - 1 d2 rises, fb first rises N oscillator periods after the ring's first d2 rise, that is one
  // reference period after the release plus the ring's own start delay (under one oscillator period).
  // request changes while d2 runs only when it rises, and the output follows it at once; it falls at a
  // reference edge with the ring held, so the count starts cleanly on the first d2 rise.
  logic [2:0] remaining;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)               remaining <= 3'd0;
    else if (request)           remaining <= half - 3'd1;
    else if (remaining != 3'd0) remaining <= remaining - 3'd1;
  end

  assign div_rst = request || (remaining != 3'd0);

endmodule
