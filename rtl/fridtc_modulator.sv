// ----------------------------------------------------------------------------
// fridtc_modulator.sv : first-order modulator and DTC code word
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fridtc_modulator (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic [4:0]  nint,
  input  logic [15:0] frac,
  input  logic [14:0] gain,
  output logic [15:0] acc,
  output logic [3:0]  div_p,
  output logic [8:0]  dtc_code
);

  logic [15:0] ahead;
  logic [16:0] span;
  logic [16:0] next_sum;
  logic [31:0] product;
  logic [9:0]  rounded;

  // look-ahead sum
  assign next_sum = {1'b0, ahead} + {1'b0, frac};

  // code = round(G * span / 2^16), G in 9.6 fixed point, saturated
  assign product = 32'(gain * span) + 32'h20_0000;
  assign rounded = product[31:22];

  // ahead holds the sum of the next edge, so the word for the divider and
  // the span for the code come from the same addition. A new fraction
  // therefore reaches the carry one edge before the accumulator, and the
  // divider never counts a modulus that the DTC code does not cancel.
  // Registering the span here leaves only the multiply and rounding in the
  // cycle that writes dtc_code.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      ahead    <= '0;
      acc      <= '0;
      span     <= 17'h1_0000;
      div_p    <= 4'd14;
      dtc_code <= '0;
    end else begin
      ahead    <= next_sum[15:0];
      acc      <= ahead;
      span     <= 17'h1_0000 - {1'b0, next_sum[15:0]};
      div_p    <= 4'(nint - 5'd16) + 4'(next_sum[16]);
      dtc_code <= (rounded > 10'd511) ? 9'd511 : rounded[8:0];
    end
  end

endmodule
