// ----------------------------------------------------------------------------
// fridtc_ctrl_gate.sv : routed netlist under the logic's own name
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The flow writes the netlist without parameters; the gate-level benches
// rename its module fridtc_ctrl_routed and build their tops against this one.
module fridtc_ctrl #(
  parameter int BB_TRIM_BITS = 6
) (
  input  logic                    clk_ref,
  input  logic                    clk_div,
  input  logic                    rst_n,
  input  logic                    bb_early,
  input  logic                    psel,
  input  logic                    penable,
  input  logic                    pwrite,
  input  logic [4:0]              paddr,
  input  logic [31:0]             pwdata,
  output logic [31:0]             prdata,
  output logic                    pready,
  output logic                    pslverr,
  output logic [8:0]              dtc_code,
  output logic [3:0]              div_p,
  output logic [2:0]              band,
  output logic [3:0]              icp_trim,
  output logic [BB_TRIM_BITS-1:0] bb_trim,
  output logic                    preset_en,
  output logic [3:0]              preset_sel,
  output logic                    cp_en,
  output logic                    vco_en,
  output logic                    locked
);

  initial begin
    if (BB_TRIM_BITS != 6)
      $fatal(1, "the routed netlist has a 6-bit trim, not %0d", BB_TRIM_BITS);
  end

  fridtc_ctrl_routed routed (.*);

endmodule
