// ----------------------------------------------------------------------------
// fridtc_ctrl.sv : loop logic of the fridtc synthesizer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fridtc_ctrl #(
  parameter logic [8:0]  GAIN       = 9'd312,     // 330 ps over a 1.06 ps DTC step
  parameter logic [2:0]  BAND       = 3'd4,
  parameter logic [3:0]  ICP_TRIM   = 4'd8,       // 200 uA
  parameter logic [4:0]  BB_TRIM    = 5'd16,      // zero skew
  parameter logic [3:0]  PRESET_SEL = 4'd5,       // 0.50 VDD
  parameter logic        CP_EN      = 1'b1,
  parameter logic        VCO_EN     = 1'b1,
  parameter logic        PRESET_EN  = 1'b0
) (
  input  logic        clk_div,
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        bb_early,
  input  logic [4:0]  nint,
  input  logic [15:0] frac,

  output logic [8:0]  dtc_code,
  output logic [3:0]  div_p,
  output logic [2:0]  band,
  output logic [3:0]  icp_trim,
  output logic [4:0]  bb_trim,
  output logic        preset_en,
  output logic [3:0]  preset_sel,
  output logic        cp_en,
  output logic        vco_en,

  output logic        lms_sign,
  output logic [15:0] lms_residue
);

  logic [1:0]  reset_sync;
  logic        ref_sync;
  logic        pump_on;
  logic        rst_div_n;
  logic [15:0] acc;
  logic [15:0] residue_hold;

  // ------------------------------------------------------------ static controls
  assign band       = BAND;
  assign icp_trim   = ICP_TRIM;
  assign bb_trim    = BB_TRIM;
  assign preset_en  = PRESET_EN;
  assign preset_sel = PRESET_SEL;
  assign cp_en      = CP_EN & pump_on;
  assign vco_en     = VCO_EN;

  // ------------------------------------------------------------ pump release
  // The pump turns on at a falling reference edge, half a cycle away from any
  // PFD pulse, so the first charge reaching the filter is a whole comparison.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) ref_sync <= 1'b0;
    else        ref_sync <= 1'b1;
  end

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) pump_on <= 1'b0;
    else        pump_on <= ref_sync;
  end

  // ------------------------------------------------------------ divider domain
  // reset release
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_div_n = reset_sync[1];

  fridtc_modulator #(
    .GAIN (GAIN)
  ) modulator (
    .clk_div  (clk_div),
    .rst_n    (rst_div_n),
    .nint     (nint),
    .frac     (frac),
    .acc      (acc),
    .div_p    (div_p),
    .dtc_code (dtc_code)
  );

  // LMS operands
  // bb_early at divider edge k+1 is the sign of edge k, whose residue is the
  // accumulator written at edge k-1, so the residue waits one extra stage.
  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      residue_hold <= '0;
      lms_sign     <= 1'b0;
      lms_residue  <= '0;
    end else begin
      residue_hold <= acc;
      lms_sign     <= bb_early;
      lms_residue  <= residue_hold;
    end
  end

endmodule
