// ----------------------------------------------------------------------------
// fridtc_logic_tb.sv : cocotb top of the loop logic against the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fridtc_logic_tb #(
  parameter int BB_TRIM_BITS = 6
);

  localparam real REF_HIGH = 5.0;
  localparam real DIV_HIGH = 0.5;
  localparam real RISE     = 0.0;

  // driven by the testbench
  logic        ref_kick = 1'b0;
  logic        div_kick = 1'b0;
  logic        rst_n;
  logic        bb_early = 1'b0;
  logic        psel     = 1'b0;
  logic        penable  = 1'b0;
  logic        pwrite   = 1'b0;
  logic [4:0]  paddr    = '0;
  logic [31:0] pwdata   = '0;
  logic        wake     = 1'b0;   // toggled by the testbench when a run of edges ends

  logic        clk_ref  = 1'b0;
  logic        clk_div  = 1'b0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [8:0]  dtc_code;
  logic [3:0]  div_p;
  logic [2:0]  band;
  logic [3:0]  icp_trim;
  logic [BB_TRIM_BITS-1:0] bb_trim;
  logic        preset_en;
  logic [3:0]  preset_sel;
  logic        cp_en;
  logic        vco_en;
  logic        locked;
  logic [35:0] outputs;

  fridtc_ctrl #(.BB_TRIM_BITS(BB_TRIM_BITS)) dut (.*);

  // Each kick toggles and gives one rising edge 1 ps later, so bb_early and
  // the APB inputs written with the kick are settled at the edge.
  always @(ref_kick) begin
    clk_ref <= #(RISE) 1'b1;
    clk_ref <= #(REF_HIGH) 1'b0;
  end

  always @(div_kick) begin
    clk_div <= #(RISE) 1'b1;
    clk_div <= #(DIV_HIGH) 1'b0;
  end

  // the trim sits on top, so its width moves no other field
  assign outputs = {8'(bb_trim), locked, vco_en, cp_en, preset_en, preset_sel,
                    icp_trim, band, div_p, dtc_code};

endmodule
