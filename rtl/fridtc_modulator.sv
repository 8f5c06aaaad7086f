// ----------------------------------------------------------------------------
// fridtc_modulator.sv : first-order modulator and DTC code word
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fridtc_modulator #(
  parameter logic [8:0]  GAIN = 9'd312
) (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic [4:0]  nint,
  input  logic [15:0] frac,
  output logic [15:0] acc,
  output logic [3:0]  div_p,
  output logic [8:0]  dtc_code
);

  logic [3:0]  div_p_base;
  logic [16:0] sum;
  logic [16:0] lead;
  logic [16:0] span;
  logic [25:0] product;
  logic [9:0]  rounded;
  logic [8:0]  code;

  // accumulate
  assign div_p_base = 4'(nint - 5'd16);
  assign sum        = {1'b0, acc} + {1'b0, frac};
  assign lead       = {1'b0, sum[15:0]} + {1'b0, frac};

  // code = round(G * (1 - sum / 2^16)), saturated
  assign span    = 17'h10000 - {1'b0, sum[15:0]};
  assign product = 26'(GAIN * span) + 26'h8000;
  assign rounded = product[25:16];
  assign code    = (rounded > 10'd511) ? 9'd511 : rounded[8:0];

  // The sum registered at divider edge k sets the modulus of the cycle that
  // divider edge k+1 ends, and that edge lands sum / 2^16 of T_vco early. The
  // same sum therefore sets the code for reference edge k+1. The divider
  // latches its word one cycle after it arrives, so div_p carries the carry
  // of the next sum, one accumulation ahead.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      acc      <= '0;
      div_p    <= div_p_base;
      dtc_code <= (GAIN > 9'd511) ? 9'd511 : GAIN;
    end else begin
      acc      <= sum[15:0];
      div_p    <= div_p_base + 4'(lead[16]);
      dtc_code <= code;
    end
  end

endmodule
