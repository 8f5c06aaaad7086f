// ----------------------------------------------------------------------------
// fridtc_reset_tb.sv : unknown outputs of the loop logic after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fridtc_reset_tb #(
  parameter int BB_TRIM_BITS = 6
);

  localparam real REF_PERIOD = 10.0;
  localparam real DIV_PERIOD = 9.9;
  localparam int  CYCLES     = 400;

  logic        clk_ref  = 1'b0;
  logic        clk_div  = 1'b0;
  logic        rst_n;
  logic        bb_early = 1'b0;
  logic        psel     = 1'b0;
  logic        penable  = 1'b0;
  logic        pwrite   = 1'b0;
  logic [4:0]  paddr    = '0;
  logic [31:0] pwdata   = '0;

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

  int          unknown;
  int          checks;
  int          cycles;

  fridtc_ctrl #(.BB_TRIM_BITS(BB_TRIM_BITS)) dut (.*);

  // ------------------------------------------------------------ clocks
  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  initial begin
    #(3.3);
    forever #(DIV_PERIOD / 2) clk_div = ~clk_div;
  end

  // ------------------------------------------------------------ checks
  function automatic int count_unknown();
    logic [79:0] word;
    word = {prdata, pready, pslverr, dtc_code, div_p, band, icp_trim, bb_trim,
            preset_en, preset_sel, cp_en, vco_en, locked};
    count_unknown = 0;
    for (int index = 0; index < $bits(word); index++)
      if ($isunknown(word[index])) count_unknown++;
  endfunction

  task automatic apb_write(logic [4:0] address, logic [31:0] data);
    @(negedge clk_ref);
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    @(negedge clk_ref);
    penable = 1'b1;
    @(negedge clk_ref);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  always @(posedge clk_ref) begin
    if (checks > 0) begin
      unknown += count_unknown();
      checks++;
    end
  end

  // ------------------------------------------------------------ stimulus
  // Reset is asserted between clock edges and the outputs are read before any
  // clock, so every output must come from the asynchronous reset alone.
  initial begin
    rst_n = 1'bx;
    #0.1 rst_n = 1'b0;
    #0.1 unknown = count_unknown();
    checks = 1;
    repeat (5) @(posedge clk_ref);
    #(REF_PERIOD * 0.3) rst_n = 1'b1;

    repeat (20) @(posedge clk_ref);
    apb_write(5'h00, 32'h0000_0025);     // enable, lms_en, mu 2
    repeat (CYCLES) @(posedge clk_ref);

    // reset again while running
    #(REF_PERIOD * 0.4) rst_n = 1'b0;
    #0.1 unknown += count_unknown();
    repeat (5) @(posedge clk_ref);

    $display("cycles = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
