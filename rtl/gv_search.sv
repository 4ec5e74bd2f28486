// Binary band search by counting d2 cycles against the target count.
`timescale 1ps/1ps

module gv_search #(
  parameter int SETTLE = 4,   // reference cycles after a band change before counting
  parameter int SHORT  = 32,  // count length of the first four steps
  parameter int LONG   = 64   // count length of the last four steps
) (
  input  logic        clock,      // ref_clk falling edge
  input  logic        reset_n,
  input  logic        start,      // begins at band 128
  input  logic        band_step,  // one band up or down once the search is done
  input  logic        band_step_up,
  input  logic [4:0]  count,      // d2 cycles in the last reference cycle
  input  logic [2:0]  half,       // N / 2
  output logic [7:0]  band,
  output logic        done,
  output logic [15:0] last_count  // d2 count of the last step
);

  localparam int CYCLE_BITS = $clog2(LONG);

  logic                  busy;
  logic                  counting;
  logic [2:0]            step;
  logic [CYCLE_BITS-1:0] cycles;
  logic [10:0]           total;
  logic [10:0]           total_next;
  logic [10:0]           target;
  logic                  short_step;
  logic                  step_end;
  logic [7:0]            trial;

  assign short_step = !step[2];
  assign target     = short_step ? 11'(SHORT) * {8'd0, half} : 11'(LONG) * {8'd0, half};
  assign total_next = total + {6'd0, count};
  assign step_end   = short_step ? (cycles == CYCLE_BITS'(SHORT - 1)) : (cycles == CYCLE_BITS'(LONG - 1));
  assign trial      = 8'h80 >> step;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      band       <= 8'd128;
      busy       <= 1'b0;
      done       <= 1'b0;
      counting   <= 1'b0;
      step       <= 3'd0;
      cycles     <= '0;
      total      <= 11'd0;
      last_count <= 16'd0;
    end else if (start) begin
      band     <= 8'd128;
      busy     <= 1'b1;
      done     <= 1'b0;
      counting <= 1'b0;
      step     <= 3'd0;
      cycles   <= '0;
      total    <= 11'd0;
    end else if (band_step && !busy) begin
      // FREQ railed: the band beside the searched one, towards the rail
      if (band_step_up && (band != 8'd255))     band <= band + 8'd1;
      else if (!band_step_up && (band != 8'd0)) band <= band - 8'd1;
    end else if (busy) begin
      if (!counting) begin
        if (cycles == CYCLE_BITS'(SETTLE - 1)) begin
          counting <= 1'b1;
          cycles   <= '0;
        end else begin
          cycles <= cycles + 1'b1;
        end
      end else if (step_end) begin
        // faster than the target: the trial bit goes
        last_count <= {5'd0, total_next};
        total      <= 11'd0;
        cycles     <= '0;
        counting   <= 1'b0;
        band       <= ((total_next > target) ? (band & ~trial) : band) | (trial >> 1);
        if (step == 3'd7) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          step <= step + 1'b1;
        end
      end else begin
        total  <= total_next;
        cycles <= cycles + 1'b1;
      end
    end
  end

endmodule
