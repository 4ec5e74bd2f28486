// Proportional window, open for k divided-clock cycles after each rise of fb.
`timescale 1ps/1ps

module gv_window (
  input  logic       clock,    // d2 rising edge
  input  logic       reset_n,  // from the domain synchroniser
  input  logic       fb,       // synchronous to d2, from the divider
  input  logic [3:0] k,        // window length in d2 cycles, 0 = closed
  output logic       win
);

  logic       fb_was_low;
  logic       fb_rise;
  logic [3:0] remaining;

  assign fb_rise = fb && fb_was_low;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      fb_was_low <= 1'b0;  // a window opens only on a rise seen after reset
      remaining  <= 4'd0;
      win        <= 1'b0;
    end else begin
      fb_was_low <= !fb;
      if (fb_rise) begin
        win       <= k != 4'd0;
        remaining <= (k != 4'd0) ? k - 4'd1 : 4'd0;
      end else if (remaining != 4'd0) begin
        win       <= 1'b1;
        remaining <= remaining - 4'd1;
      end else begin
        win       <= 1'b0;
      end
    end
  end

endmodule
