// ----------------------------------------------------------------------------
// fridtc_modulator_tb.sv : code path against the Python reference
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fridtc_modulator_tb #(
  parameter int unsigned NINT       = 30,
  parameter logic [15:0] FRAC       = 16'd19661,
  parameter logic [14:0] GAIN_RESET = 15'd19968
);

  localparam real PERIOD = 10.0;

  logic        clk_div = 1'b0;
  logic        rst_n;
  logic [14:0] gain;

  logic [15:0] acc;
  logic [3:0]  div_p;
  logic [8:0]  dtc_code;

  int          file;
  int          cycles;
  int          failures;
  string       path;

  logic [14:0] next_gain;
  logic [15:0] expect_acc;
  logic [3:0]  expect_div_p;
  logic [8:0]  expect_code;

  fridtc_modulator #(
    .GAIN_RESET (GAIN_RESET),
    .FRAC_RESET (FRAC)
  ) modulator (
    .nint (5'(NINT)),
    .frac (FRAC),
    .*
  );

  always #(PERIOD / 2) clk_div = ~clk_div;

  // ------------------------------------------------------------ stimulus
  // Each row is the gain word held before an edge and the registers after it.
  // The code takes the word of the edge before, and the first code GAIN_RESET.
  initial begin
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "no +vectors=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    gain  = GAIN_RESET;
    rst_n = 1'b0;
    @(negedge clk_div);
    rst_n = 1'b1;

    while ($fscanf(file, "%h %h %h %h\n", next_gain, expect_acc, expect_div_p,
                   expect_code) == 4) begin
      gain = next_gain;
      @(posedge clk_div);
      #(PERIOD / 5);
      if (acc !== expect_acc || div_p !== expect_div_p || dtc_code !== expect_code) begin
        failures++;
        if (failures <= 5)
          $display("edge %0d: acc %0d/%0d div_p %0d/%0d code %0d/%0d", cycles,
                   acc, expect_acc, div_p, expect_div_p, dtc_code, expect_code);
      end
      @(negedge clk_div);
      cycles++;
    end
    $fclose(file);

    $display("cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
