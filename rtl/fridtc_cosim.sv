// ----------------------------------------------------------------------------
// fridtc_cosim.sv : d_cosim wrapper of the loop logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps vector bits MSB first, so the instance line in the deck lists
// din[4] .. din[0] and dout[31] .. dout[0] in that order.
//
//   din   4          3      2         1        0
//         frac_step  rst_n  bb_early  clk_ref  clk_div
//
//   dout  31      30     29         28:25       24:20    19:16     15:13  12:9   8:0
//         vco_en  cp_en  preset_en  preset_sel  bb_trim  icp_trim  band   div_p  dtc_code
module fridtc_cosim #(
  parameter int unsigned NINT       = 30,
  parameter logic [15:0] FRAC       = 16'd19661,
  parameter logic [15:0] FRAC_STEP  = FRAC,
  parameter logic [8:0]  GAIN       = 9'd312,
  parameter logic [2:0]  BAND       = 3'd4,
  parameter logic [3:0]  ICP_TRIM   = 4'd8,
  parameter logic [4:0]  BB_TRIM    = 5'd16,
  parameter logic [3:0]  PRESET_SEL = 4'd5,
  parameter logic        CP_EN      = 1'b1,
  parameter logic        VCO_EN     = 1'b1,
  parameter logic        PRESET_EN  = 1'b0
) (
  input  logic [4:0]  din,
  output logic [31:0] dout
);

  logic [8:0]  dtc_code;
  logic [3:0]  div_p;
  logic [2:0]  band;
  logic [3:0]  icp_trim;
  logic [4:0]  bb_trim;
  logic        preset_en;
  logic [3:0]  preset_sel;
  logic        cp_en;
  logic        vco_en;
  logic        lms_sign;
  logic [15:0] lms_residue;

  // channel word, stepped by din[4]
  if (NINT < 29 || NINT > 31)
    $error("NINT must be 29, 30 or 31");
  if (NINT == 31 && (FRAC != 0 || FRAC_STEP != 0))
    $error("NINT 31 is the integer channel, FRAC must be 0");

  logic [15:0] frac;
  assign frac = din[4] ? FRAC_STEP : FRAC;

  fridtc_ctrl #(
    .GAIN       (GAIN),
    .BAND       (BAND),
    .ICP_TRIM   (ICP_TRIM),
    .BB_TRIM    (BB_TRIM),
    .PRESET_SEL (PRESET_SEL),
    .CP_EN      (CP_EN),
    .VCO_EN     (VCO_EN),
    .PRESET_EN  (PRESET_EN)
  ) ctrl (
    .clk_div     (din[0]),
    .clk_ref     (din[1]),
    .bb_early    (din[2]),
    .rst_n       (din[3]),
    .nint        (5'(NINT)),
    .frac        (frac),
    .dtc_code    (dtc_code),
    .div_p       (div_p),
    .band        (band),
    .icp_trim    (icp_trim),
    .bb_trim     (bb_trim),
    .preset_en   (preset_en),
    .preset_sel  (preset_sel),
    .cp_en       (cp_en),
    .vco_en      (vco_en),
    .lms_sign    (lms_sign),
    .lms_residue (lms_residue)
  );

  assign dout = {vco_en, cp_en, preset_en, preset_sel, bb_trim, icp_trim,
                 band, div_p, dtc_code};

endmodule
