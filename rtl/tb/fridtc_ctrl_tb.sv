// ----------------------------------------------------------------------------
// fridtc_ctrl_tb.sv : loop logic against the Python reference trace
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fridtc_ctrl_tb #(
  parameter int unsigned NINT = 30,
  parameter logic [15:0] FRAC = 16'd19661,
  parameter logic [8:0]  GAIN = 9'd312
);

  localparam real PERIOD    = 10.0;
  localparam real DIV_DELAY = 0.5;    // clk_div behind clk_ref in lock

  logic        clk_ref  = 1'b0;
  logic        clk_div  = 1'b0;
  logic        rst_n;
  logic        bb_early = 1'b0;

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

  int          file;
  int          cycles;
  int          failures;
  int          unknown;
  string       path;

  logic        sign;
  logic [3:0]  expect_div_p;
  logic [8:0]  expect_code;
  logic        expect_sign;
  logic [15:0] expect_residue;

  fridtc_ctrl #(
    .GAIN (GAIN)
  ) dut (
    .nint (5'(NINT)),
    .frac (FRAC),
    .*
  );

  // ------------------------------------------------------------ clocks
  always #(PERIOD / 2) clk_ref = ~clk_ref;

  initial begin
    #(DIV_DELAY);
    forever #(PERIOD / 2) clk_div = ~clk_div;
  end

  // ------------------------------------------------------------ checks
  function automatic int count_unknown();
    logic [47:0] word;
    word = {dtc_code, div_p, band, icp_trim, bb_trim, preset_en, preset_sel,
            cp_en, vco_en, lms_sign, lms_residue};
    count_unknown = 0;
    for (int index = 0; index < $bits(word); index++)
      if ($isunknown(word[index])) count_unknown++;
  endfunction

  task automatic compare(int row);
    if (div_p !== expect_div_p || dtc_code !== expect_code ||
        lms_sign !== expect_sign || lms_residue !== expect_residue) begin
      failures++;
      if (failures <= 5)
        $display("cycle %0d: div_p %0d/%0d code %0d/%0d sign %0b/%0b residue %0d/%0d",
                 row, div_p, expect_div_p, dtc_code, expect_code,
                 lms_sign, expect_sign, lms_residue, expect_residue);
    end
  endtask

  // ------------------------------------------------------------ stimulus
  initial begin
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "no +vectors=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    // reset between clock edges, outputs checked before any clock
    rst_n = 1'bx;
    #0.1 rst_n = 1'b0;
    #0.1 unknown = count_unknown();
    @(posedge clk_div);
    @(posedge clk_div);
    #(PERIOD * 0.7) rst_n = 1'b1;

    // Each row is bb_early after edge j and the outputs expected after it.
    // bb_early moves half a period after the edge, as the retiming flop does.
    while ($fscanf(file, "%h %h %h %h %h\n", sign, expect_div_p, expect_code,
                   expect_sign, expect_residue) == 5) begin
      @(posedge clk_div);
      #(PERIOD / 5);
      compare(cycles);
      unknown += count_unknown();
      #(PERIOD * 0.3) bb_early = sign;
      cycles++;
    end
    $fclose(file);

    $display("cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
