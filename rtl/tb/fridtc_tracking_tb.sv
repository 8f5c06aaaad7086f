// ----------------------------------------------------------------------------
// fridtc_tracking_tb.sv : divider-domain logic driven from a vector file
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fridtc_tracking_tb #(
  parameter int unsigned NINT         = 30,
  parameter logic [15:0] FRAC         = 16'd19661,
  parameter logic [15:0] FRAC_STEP    = FRAC,
  parameter logic [14:0] GAIN_LOAD    = 15'd16000,
  parameter int          BB_TRIM_BITS = 6
);

  localparam real         PERIOD     = 10.0;
  localparam logic [14:0] GAIN_RESET = 15'd14976;

  logic                    clk_div  = 1'b0;
  logic                    rst_n;
  logic                    bb_early = 1'b0;
  logic                    lms_run  = 1'b0;
  logic                    skew_run = 1'b0;
  logic                    stepped  = 1'b0;
  logic                    gain_load = 1'b0;
  logic [15:0]             frac;
  logic [15:0]             modulator_frac;

  logic [15:0]             acc;
  logic [3:0]              div_p;
  logic [8:0]              dtc_code;
  logic [14:0]             gain;
  logic [BB_TRIM_BITS-1:0] bb_trim;
  logic                    gain_settled;
  logic                    skew_settled;
  logic                    gain_limit;
  logic                    trim_limit;

  int                      vectors;
  int                      words;
  int                      cycles;
  string                   path;
  string                   out_path;
  logic [4:0]              next_bits;

  assign frac = stepped ? FRAC_STEP : FRAC;

  // class of the channel, as fridtc_ctrl registers it with the word
  localparam int NEAR_LIMIT = 1024;

  logic integer_channel;
  logic near_integer;

  assign integer_channel = frac == '0;
  assign near_integer    = frac != '0 &&
                           (frac <= 16'(NEAR_LIMIT) || frac >= 16'(17'h1_0000 - NEAR_LIMIT));

  fridtc_modulator #(
    .GAIN_RESET (GAIN_RESET),
    .FRAC_RESET (FRAC)
  ) modulator (
    .clk_div  (clk_div),
    .rst_n    (rst_n),
    .nint     (5'(NINT)),
    .frac     (modulator_frac),
    .gain     (gain),
    .acc      (acc),
    .div_p    (div_p),
    .dtc_code (dtc_code)
  );

  fridtc_tracking #(
    .BB_TRIM_BITS (BB_TRIM_BITS),
    .GAIN_RESET   (GAIN_RESET)
  ) tracking (
    .clk_div          (clk_div),
    .rst_n            (rst_n),
    .bb_early         (bb_early),
    .acc              (acc),
    .frac             (frac),
    .integer_channel  (integer_channel),
    .near_integer     (near_integer),
    .modulator_frac   (modulator_frac),
    .lms_run          (lms_run),
    .skew_run         (skew_run),
    .mu               (3'd2),
    .gain_load        (gain_load),
    .gain_init        (GAIN_LOAD),
    .trim_load        (1'b0),
    .trim_init        ('0),
    .settle_decisions (8'd64),
    .settle_wraps     (4'd4),
    .gain             (gain),
    .bb_trim          (bb_trim),
    .gain_settled     (gain_settled),
    .skew_settled     (skew_settled),
    .gain_limit       (gain_limit),
    .trim_limit       (trim_limit)
  );

  always #(PERIOD / 2) clk_div = ~clk_div;

  // ------------------------------------------------------------ stimulus
  // Each input row holds bb_early, lms_run, skew_run, the channel step and a
  // gain load for one edge. Each output row holds div_p, dtc_code, gain,
  // bb_trim, gain_settled and the near-integer step after that edge.
  initial begin
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "no +vectors=FILE given");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "no +out=FILE given");
    vectors = $fopen(path, "r");
    if (vectors == 0)
      $fatal(1, "cannot open %s", path);
    words = $fopen(out_path, "w");
    if (words == 0)
      $fatal(1, "cannot open %s", out_path);

    rst_n = 1'b0;
    @(negedge clk_div);
    rst_n = 1'b1;

    while ($fscanf(vectors, "%b\n", next_bits) == 1) begin
      {bb_early, lms_run, skew_run, stepped, gain_load} = next_bits;
      @(posedge clk_div);
      #(PERIOD / 5);
      $fdisplay(words, "%0d %0d %0d %0d %0d %0d", div_p, dtc_code, gain, bb_trim, gain_settled,
                tracking.near_shift);
      @(negedge clk_div);
      cycles++;
    end
    $fclose(vectors);
    $fclose(words);

    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
