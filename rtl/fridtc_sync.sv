// ----------------------------------------------------------------------------
// fridtc_sync.sv : two-flop synchroniser
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fridtc_sync #(
  parameter int          WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= RESET;
      out   <= RESET;
    end else begin
      first <= in;
      out   <= first;
    end
  end

endmodule
