// ----------------------------------------------------------------------------
// fridtc_cosim.sv : d_cosim wrapper of the divider-domain logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps vector bits MSB first, so the instance line in the deck lists
// din[4] .. din[0] and dout[13] .. dout[0] in that order. Band, trims, preset
// and oscillator enable are constants in runs started in lock, so the deck
// ties them off and they have no bit here.
//
//   din   4          3      2         1        0
//         frac_step  rst_n  bb_early  clk_ref  clk_div
//
//   dout  13     12:9   8:0
//         cp_en  div_p  dtc_code
module fridtc_cosim #(
  parameter int unsigned NINT      = 30,
  parameter logic [15:0] FRAC      = 16'd19661,
  parameter logic [15:0] FRAC_STEP = FRAC,
  parameter logic [8:0]  GAIN      = 9'd312,
  parameter logic        CP_EN     = 1'b1,
  parameter logic [2:0]  PUMP_WAIT = 3'd1       // 3: pump on after the first running-code comparison at R = 30.3
) (
  input  logic [4:0]  din,
  output logic [13:0] dout
);

  logic        clk_div;
  logic        clk_ref;
  logic        rst_n;
  logic [1:0]  reset_sync;
  logic        rst_div_n;
  logic [2:0]  ref_seen;
  logic        pump_on;
  logic        cp_en;
  logic [15:0] frac;
  logic [15:0] acc;
  logic [3:0]  div_p;
  logic [8:0]  dtc_code;

  assign clk_div = din[0];
  assign clk_ref = din[1];
  assign rst_n   = din[3];

  // ------------------------------------------------------------ channel word
  if (NINT < 29 || NINT > 31)
    $error("NINT must be 29, 30 or 31");
  if (NINT == 31 && (FRAC != 0 || FRAC_STEP != 0))
    $error("NINT 31 is the integer channel, FRAC must be 0");

  assign frac = din[4] ? FRAC_STEP : FRAC;

  // ------------------------------------------------------------ pump release
  // The pump turns on at a falling reference edge, half a cycle away from any
  // PFD pulse, so the first charge reaching the filter is a whole comparison.
  // It waits PUMP_WAIT rising reference edges after reset release: with 1 its
  // first comparison takes the modulator's reset code; with 3, at R = 30.3,
  // the second one on the running code, after the PFD has paired the first
  // (at R = 29.7 the third comparison can still take the reset code).
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)                     ref_seen <= 3'd0;
    else if (ref_seen != PUMP_WAIT) ref_seen <= ref_seen + 3'd1;
  end

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) pump_on <= 1'b0;
    else        pump_on <= (ref_seen == PUMP_WAIT);
  end

  assign cp_en = CP_EN & pump_on;

  // ------------------------------------------------------------ divider domain
  // reset release
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_div_n = reset_sync[1];

  fridtc_modulator #(
    .GAIN_RESET ({GAIN, 6'd0}),
    .FRAC_RESET (FRAC)
  ) modulator (
    .clk_div  (clk_div),
    .rst_n    (rst_div_n),
    .nint     (5'(NINT)),
    .frac     (frac),
    .gain     ({GAIN, 6'd0}),
    .acc      (acc),
    .div_p    (div_p),
    .dtc_code (dtc_code)
  );

  assign dout = {cp_en, div_p, dtc_code};

endmodule
