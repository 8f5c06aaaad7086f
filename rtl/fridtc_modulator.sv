// ----------------------------------------------------------------------------
// fridtc_modulator.sv : first-order modulator and DTC code word
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fridtc_modulator #(
  parameter logic [14:0] GAIN_RESET = 15'd14976,   // gain word held in reset
  parameter logic [15:0] FRAC_RESET = 16'd0        // channel fraction held in reset
) (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic [4:0]  nint,
  input  logic [15:0] frac,
  input  logic [14:0] gain,
  output logic [15:0] acc,
  output logic [3:0]  div_p,
  output logic [8:0]  dtc_code
);

  localparam int ROWS = 18;

  logic [15:0] lead;
  logic [15:0] ahead;
  logic        carry;
  logic [16:0] next_sum;

  logic [31:0] sum_part;
  logic [31:0] carry_part;
  logic [63:0] reduced;
  logic [24:0] low_sum;
  logic [24:0] code_plain;
  logic [24:0] code_raised;
  logic [9:0]  code_sum;
  logic [9:0]  code_sum_up;
  logic [9:0]  code_full;

  // ------------------------------------------------------------ accumulator
  // lead holds the sum two edges ahead of acc. A new fraction reaches the
  // carry for div_p one edge before acc, and the code's multiply starts from
  // lead a whole edge before its code is written.
  //
  // The adders are built as carry-select blocks: mapped onto the kit's
  // cells, a carry chain becomes a ripple of maj3 cells at 0.9 ns a bit at
  // ss, and a 16-bit chain is beyond the divider cycle.
  function automatic logic [24:0] add_select(logic [23:0] first, logic [23:0] second, logic carry_in);
    logic [24:0] result;
    logic [4:0]  plain;
    logic [4:0]  raised;
    logic        carry;
    carry = carry_in;
    for (int block = 0; block < 6; block++) begin
      plain  = {1'b0, first[4 * block +: 4]} + {1'b0, second[4 * block +: 4]};
      raised = {1'b0, first[4 * block +: 4]} + {1'b0, second[4 * block +: 4]} + 5'd1;
      // AND-OR, not a mux: Yosys shares the two adders in front of a mux
      // into one with a muxed carry, which ripples again.
      {carry, result[4 * block +: 4]} = ({5{carry}} & raised) | ({5{!carry}} & plain);
    end
    result[24] = carry;
    return result;
  endfunction

  logic [24:0] lead_sum;

  assign lead_sum = add_select(24'(lead), 24'(frac), 1'b0);
  assign next_sum = lead_sum[16:0];

  // ------------------------------------------------------------ code
  // code = round(G * (2^16 - sum) / 2^16), G in 9.6 fixed point, saturated.
  // With 2^16 - sum = ~sum + 1 the product is the rows of G * ~sum, one more
  // G and the rounding half. The first edge reduces them to a sum and a
  // carry word, the second adds those and saturates, so the code written at
  // edge k takes the gain word held before edge k-1.
  function automatic logic [63:0] reduce_rows(logic [15:0] rest, logic [14:0] word);
    logic [31:0] rows [3 * ROWS - 4];
    logic [31:0] first;
    logic [31:0] second;
    logic [31:0] third;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      rows[bit_index] = rest[bit_index] ? 32'(word) << bit_index : '0;
    rows[16] = 32'(word);
    rows[17] = 32'h20_0000;

    // three rows into two, oldest first, which gives a balanced tree
    for (int step = 0; step < ROWS - 2; step++) begin
      first                     = rows[3 * step];
      second                    = rows[3 * step + 1];
      third                     = rows[3 * step + 2];
      rows[ROWS + 2 * step]     = first ^ second ^ third;
      rows[ROWS + 2 * step + 1] = ((first & second) | (first & third) | (second & third)) << 1;
    end
    return {rows[3 * ROWS - 6], rows[3 * ROWS - 5]};
  endfunction

  assign reduced = reduce_rows(~lead, gain);

  // Only the carry out of the low 22 bits reaches the code. The top bits add
  // modulo 2^10, which holds every code up to the saturation.
  assign low_sum     = add_select(24'(sum_part[21:0]), 24'(carry_part[21:0]), 1'b0);
  assign code_plain  = add_select(24'(sum_part[31:22]), 24'(carry_part[31:22]), 1'b0);
  assign code_raised = add_select(24'(sum_part[31:22]), 24'(carry_part[31:22]), 1'b1);
  assign code_sum    = code_plain[9:0];
  assign code_sum_up = code_raised[9:0];
  assign code_full   = ({10{low_sum[22]}} & code_sum_up) | ({10{!low_sum[22]}} & code_sum);

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      lead       <= FRAC_RESET;
      ahead      <= '0;
      acc        <= '0;
      carry      <= 1'b0;
      div_p      <= 4'd14;
      sum_part   <= {1'b0, GAIN_RESET, 16'd0} + 32'h20_0000;
      carry_part <= '0;
      dtc_code   <= '0;
    end else begin
      lead       <= next_sum[15:0];
      ahead      <= lead;
      acc        <= ahead;
      carry      <= next_sum[16];
      div_p      <= 4'(nint - 5'd16) + 4'(carry);
      sum_part   <= reduced[63:32];
      carry_part <= reduced[31:0];
      dtc_code   <= (code_full > 10'd511) ? 9'd511 : code_full[8:0];
    end
  end

endmodule
