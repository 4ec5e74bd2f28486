// Behavioural oscillator, dividers and detector that close the loop around gv_logic in its testbenches.
`timescale 1ps/1fs

module tb_plant (
  input  logic        ref_clk,
  input  logic [14:0] band_t,
  input  logic [3:0]  band_b,
  input  logic [6:0]  dac,
  input  logic        prop_en,
  input  logic        win,
  input  logic        hold,
  input  logic        div_rst,
  input  logic [1:0]  sel,
  input  logic        pd,
  output logic        d2,
  output logic        fb,
  output logic        q
);

  // TABLES
  // Bands step 0.43 % from 313.8 MHz (932 MHz at band 255); a DAC code is 340 ppm about code 64.
  real band_low_hz   = 313.8e6;
  real band_ratio    = 1.00429;
  real code_ppm      = 340.0;
  real prop_ppm      = 200.0;   // between the two q states
  real tau_cycles    = 2.5;     // DAC filter
  real shift         = 0.0;     // every band moved by this fraction
  real gap           = 0.0;     // extra step into band 48 and above, as at a segment boundary
  real q_delay_ps    = 300.0;
  real start_error_ps = 0.0;   // added to the ring start after a release

  real vc_code       = 64.0;
  real last_fb_rise  = 0.0;
  real next_edge     = 0.0;
  int  band;

  always_comb begin
    band = 16 * $countones(band_t) + int'(band_b);
  end

  function automatic real oscillator_hz();
    real proportional;
    proportional = 0.0;
    if (prop_en && win) proportional = q ? -0.5e-6 * prop_ppm : 0.5e-6 * prop_ppm;
    return band_low_hz * (band_ratio ** band) * (1.0 + 1e-6 * code_ppm * (vc_code - 64.0))
           * (1.0 + shift) * (band >= 48 ? 1.0 + gap : 1.0) * (1.0 + proportional);
  endfunction

  // DAC FILTER, one step a reference cycle
  always @(posedge ref_clk) begin
    vc_code = vc_code + (real'(dac) - vc_code) * (1.0 - $exp(-1.0 / tau_cycles));
  end

  // RING AND DIV2
  // Held, d2 stays low; the first d2 rise comes one oscillator period after release.
  initial begin
    d2 = 1'b0;
    forever begin
      if (pd !== 1'b0 || hold !== 1'b0) begin
        d2 = 1'b0;
        wait (pd === 1'b0 && hold === 1'b0);
        next_edge = $realtime + 1e12 / oscillator_hz() + start_error_ps;
      end
      #(next_edge - $realtime);
      if (pd === 1'b0 && hold === 1'b0) begin
        d2 = !d2;
        next_edge = next_edge + 1e12 / oscillator_hz();
      end
    end
  end

  // DIV456
  // The transistor counter: state0 <= next, state1 <= state0, state2 <= state1 on d2 rising,
  // next = !(rst | state1 & (!sel1 | !state0) | state2 & (sel0 | sel1)), fb = state1.
  logic [2:0] divider = 3'b000;
  logic       divider_next;

  assign divider_next = !(div_rst || divider[1] && (!sel[1] || !divider[0]) || divider[2] && (sel[0] || sel[1]));

  always @(posedge d2) begin
    divider <= {divider[1], divider[0], divider_next};
    if (divider[0] && !divider[1]) last_fb_rise = $realtime;
  end

  assign fb = divider[1];

  // BBPD: q = 1 when fb rose before the reference edge
  always @(posedge ref_clk) begin
    q <= #(q_delay_ps) fb;
  end

  initial q = 1'b0;

endmodule
