// ----------------------------------------------------------------------------
// loop_behav.sv : loop logic with a counting divider, for bring-up
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// din[5] is the oscillator clock. dout[31] carries the divider output in
// place of vco_en, because d_cosim hangs with more than 32 output bits; the
// behavioural oscillator runs whatever its enable.
module loop_behav #(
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
  input  logic [5:0]  din,
  output logic [31:0] dout
);

  logic [31:0] core;
  logic [4:0] count = 5'd0;
  logic [4:0] load  = 5'd29;
  logic       divided = 1'b0;

  fridtc_cosim #(
    .NINT (NINT), .FRAC (FRAC), .FRAC_STEP (FRAC_STEP), .GAIN (GAIN), .BAND (BAND),
    .ICP_TRIM (ICP_TRIM), .BB_TRIM (BB_TRIM), .PRESET_SEL (PRESET_SEL),
    .CP_EN (CP_EN), .VCO_EN (VCO_EN), .PRESET_EN (PRESET_EN)
  ) logic_core (
    .din  (din[4:0]),
    .dout (core)
  );

  // divide by 16 + div_p; the output rises at each reload, so a word that
  // changes after an output edge sets the cycle after next, as in the
  // transistor divider
  always @(posedge din[5]) begin
    if (count == 5'd0) begin
      load    <= 5'd15 + {1'b0, core[12:9]};
      count   <= 5'd15 + {1'b0, core[12:9]};
      divided <= 1'b1;
    end else begin
      count <= count - 5'd1;
      if (count == load - 5'd7) divided <= 1'b0;
    end
  end

  assign dout = {divided, core[30:0]};

endmodule
