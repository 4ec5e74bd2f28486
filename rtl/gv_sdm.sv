// First-order sigma-delta on the word's three fraction bits, driving the 7-bit DAC.
`timescale 1ps/1ps

module gv_sdm (
  input  logic       clock,        // ref_clk falling edge
  input  logic       reset_n,      // from the domain synchroniser
  input  logic [9:0] word_next,    // from the filter, same edge
  input  logic [9:0] word_preset,
  input  logic [2:0] sdm_preset,
  output logic [6:0] dac
);

  logic       started;
  logic [2:0] state_reg;
  logic [2:0] state;
  logic [6:0] dac_reg;
  logic [6:0] dac_preset;
  logic       preset_carry;
  logic [3:0] sum;
  logic [6:0] dac_next;

  function automatic logic [6:0] add_carry(input logic [6:0] coarse, input logic carry);
    return (coarse == 7'h7F) ? 7'h7F : coarse + {6'd0, carry};
  endfunction

  // PRESET UNTIL THE FIRST UPDATE
  // The preset state is read as the result of an update: that update carried exactly when the state is
  // below the word's fraction, so the DAC starts at the code the presets imply.
  assign preset_carry = sdm_preset < word_preset[2:0];
  assign dac_preset   = add_carry(word_preset[9:3], preset_carry);

  assign state = started ? state_reg : sdm_preset;
  assign dac   = started ? dac_reg : dac_preset;

  // MODULATOR
  assign sum      = {1'b0, state} + {1'b0, word_next[2:0]};
  assign dac_next = add_carry(word_next[9:3], sum[3]);

  // REGISTERS
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      started   <= 1'b0;
      state_reg <= 3'd0;
      dac_reg   <= 7'd0;
    end else begin
      started   <= 1'b1;
      state_reg <= sum[2:0];
      dac_reg   <= dac_next;
    end
  end

endmodule
