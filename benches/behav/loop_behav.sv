// ----------------------------------------------------------------------------
// loop_behav.sv : loop logic with the fitted counting divider
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// din[5] is the oscillator clock and dout[14] the divider output, both ahead
// of the wrapper's own bits. Icarus runs one instance a simulation, so the
// bench-only divider is compiled into the same top as the loop logic.
module loop_behav #(
  parameter int unsigned NINT      = 30,
  parameter logic [15:0] FRAC      = 16'd19661,
  parameter logic [15:0] FRAC_STEP = FRAC,
  parameter logic [8:0]  GAIN      = 9'd312,
  parameter logic        CP_EN     = 1'b1,
  parameter logic [2:0]  PUMP_WAIT = 3'd1
) (
  input  logic [5:0]  din,
  output logic [14:0] dout
);

  logic [13:0] core;
  logic [4:0]  count   = 5'd0;
  logic [4:0]  load    = 5'd29;
  logic        divided = 1'b0;

  fridtc_cosim #(
    .NINT (NINT), .FRAC (FRAC), .FRAC_STEP (FRAC_STEP), .GAIN (GAIN), .CP_EN (CP_EN),
    .PUMP_WAIT (PUMP_WAIT)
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

  assign dout = {divided, core};

endmodule
