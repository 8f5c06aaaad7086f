// ----------------------------------------------------------------------------
// fridtc_tracking.sv : DTC gain LMS and bang-bang skew loop
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fridtc_tracking #(
  parameter int          BB_TRIM_BITS = 5,
  parameter logic [14:0] GAIN_RESET   = 15'd19968,   // 312.0, 330 ps over a 1.06 ps step
  parameter int          NEAR_LIMIT   = 512,         // a wrap every 128 edges or fewer
  parameter int          WINDOW       = 32,          // LMS edges taken either side of a wrap
  parameter int          SKEW_BLOCK   = 256,
  parameter int          SKEW_LIMIT   = 32           // early count off half the block by more than this
) (
  input  logic                    clk_div,
  input  logic                    rst_n,
  input  logic                    bb_early,
  input  logic [15:0]             acc,
  input  logic [15:0]             frac,
  input  logic                    lms_run,
  input  logic                    skew_run,
  input  logic [2:0]              mu,
  input  logic                    gain_load,
  input  logic [14:0]             gain_init,
  input  logic                    trim_load,
  input  logic [BB_TRIM_BITS-1:0] trim_init,
  input  logic [7:0]              settle_decisions,
  input  logic [3:0]              settle_wraps,
  output logic [14:0]             gain,
  output logic [BB_TRIM_BITS-1:0] bb_trim,
  output logic                    gain_settled,
  output logic                    skew_settled,
  output logic                    gain_limit,
  output logic                    trim_limit
);

  localparam logic [14:0]             GAIN_MAX = 15'(511 * 64);
  localparam logic [BB_TRIM_BITS-1:0] TRIM_MAX = '1;
  localparam int                      SKEW_HALF = SKEW_BLOCK / 2;

  logic [15:0]       residue;
  logic [15:0]       residue_last;
  logic              decision;
  logic              wrap;
  logic              integer_channel;
  logic              near_integer;
  logic [15:0]       frac_down;

  logic [WINDOW-1:0] history;
  logic [6:0]        filled;
  logic [6:0]        before_ones;
  logic [6:0]        after_ones;
  logic [6:0]        after_count;
  logic              after_open;
  logic [6:0]        window_ones;

  logic              step_valid;
  logic signed [8:0] step_decisions;
  logic [6:0]        step_count;
  logic [2:0]        mu_shift;
  logic signed [16:0] gain_next;
  logic signed [16:0] gain_drift;
  logic [15:0]       decisions;
  logic [14:0]       gain_mark;
  logic [3:0]        wraps;

  logic [8:0]        skew_edges;
  logic [8:0]        skew_ones;
  logic [6:0]        since_wrap;
  logic              skew_skip;
  logic              skew_last_up;
  logic              skew_stepped;

  // ------------------------------------------------------------ operands
  // bb_early read at divider edge k+1 is the sign of edge k, and the residue
  // of edge k is the sum written at edge k-1, so acc is held one stage.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      residue      <= '0;
      residue_last <= '0;
    end else begin
      residue      <= acc;
      residue_last <= residue;
    end
  end

  assign decision        = bb_early == residue[15];
  assign frac_down       = 16'(17'h1_0000 - {1'b0, frac});
  assign integer_channel = frac == '0;
  assign near_integer    = !integer_channel &&
                           (frac <= 16'(NEAR_LIMIT) || frac_down <= 16'(NEAR_LIMIT));
  assign wrap            = (residue_last[15:14] == 2'b11 && residue[15:14] == 2'b00) ||
                           (residue_last[15:14] == 2'b00 && residue[15:14] == 2'b11);

  // ------------------------------------------------------------ wrap windows
  // Near an integer the residue ramps slowly and a flop offset would bias
  // every decision alike. Only equal numbers of edges just before and just
  // after each wrap are used, so the offset cancels.
  assign window_ones = 7'($countones(history));

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      filled      <= '0;
      before_ones <= '0;
      after_ones  <= '0;
      after_count <= '0;
      after_open  <= 1'b0;
    end else if (!lms_run || !near_integer) begin
      filled      <= '0;
      after_open  <= 1'b0;
      after_count <= '0;
    end else begin
      history <= {history[WINDOW-2:0], decision};
      if (filled < 7'(WINDOW))
        filled <= filled + 7'd1;

      if (after_open) begin
        after_ones  <= after_ones + 7'(decision);
        after_count <= after_count + 7'd1;
        if (after_count == 7'(WINDOW - 1))
          after_open <= 1'b0;
      end else if (wrap && filled == 7'(WINDOW)) begin
        before_ones <= window_ones;
        after_ones  <= 7'(decision);
        after_count <= 7'd1;
        after_open  <= 1'b1;
      end
    end
  end

  // ------------------------------------------------------------ gain step
  always_comb begin
    step_valid     = 1'b0;
    step_decisions = '0;
    step_count     = '0;
    if (lms_run && !integer_channel) begin
      if (!near_integer) begin
        step_valid     = 1'b1;
        step_decisions = decision ? 9'sd1 : -9'sd1;
        step_count     = 7'd1;
      end else if (after_open && after_count == 7'(WINDOW - 1)) begin
        step_valid     = 1'b1;
        step_decisions = 9'(2 * (before_ones + after_ones + 7'(decision))) - 9'(2 * WINDOW);
        step_count     = 7'(2 * WINDOW);
        // A wrap that leaves most of the window on one side steps four times
        // further, because wraps can be 65536 edges apart.
        if (step_decisions >= 9'sd24 || step_decisions <= -9'sd24)
          step_decisions = step_decisions <<< 2;
      end
    end
  end

  assign mu_shift   = (mu > 3'd4) ? 3'd4 : mu;
  assign gain_next  = $signed({2'b00, gain}) + ($signed(17'(step_decisions)) <<< mu_shift);
  assign gain_drift = gain_next - $signed({2'b00, gain_mark});

  // ------------------------------------------------------------ gain word
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      gain       <= GAIN_RESET;
      gain_limit <= 1'b0;
    end else if (gain_load) begin
      gain       <= gain_init;
      gain_limit <= 1'b0;
    end else if (step_valid) begin
      if (gain_next <= 0) begin
        gain       <= '0;
        gain_limit <= 1'b1;
      end else if (gain_next >= $signed({2'b00, GAIN_MAX})) begin
        gain       <= GAIN_MAX;
        gain_limit <= 1'b1;
      end else begin
        gain       <= 15'(gain_next);
      end
    end
  end

  // ------------------------------------------------------------ settling test
  // Counted in decisions, not edges, so a channel that wraps once in 65536
  // edges is not declared settled between wraps. Near an integer one wrap
  // gives all 64 decisions at once, so G must also hold still over the last
  // settle_wraps wraps.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      decisions <= '0;
      gain_mark <= GAIN_RESET;
      wraps     <= '0;
    end else if (!lms_run) begin
      decisions <= '0;
      gain_mark <= gain;
      wraps     <= '0;
    end else if (step_valid) begin
      if (gain_drift >= 17'sd64 || gain_drift <= -17'sd64) begin
        decisions <= '0;
        wraps     <= '0;
        gain_mark <= 15'(gain_next);
      end else begin
        if (decisions < 16'hff00)
          decisions <= decisions + 16'(step_count);
        if (near_integer && wraps != '1)
          wraps <= wraps + 4'd1;
      end
    end
  end

  assign gain_settled = !lms_run || integer_channel ||
                        (decisions >= 16'(settle_decisions) &&
                         (!near_integer || wraps >= settle_wraps));

  // ------------------------------------------------------------ skew loop
  // Near an integer a wrong G leaves a phase transient and its overshoot
  // after every wrap, which would drag the mean of the sign and the trim with
  // it. Three windows of edges after each wrap are left out of the mean.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      since_wrap <= 7'(3 * WINDOW);
    else if (wrap)
      since_wrap <= '0;
    else if (since_wrap != 7'(3 * WINDOW))
      since_wrap <= since_wrap + 7'd1;
  end

  assign skew_skip = near_integer && (wrap || since_wrap != 7'(3 * WINDOW));

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      bb_trim      <= BB_TRIM_BITS'(1 << (BB_TRIM_BITS - 1));
      skew_edges   <= '0;
      skew_ones    <= '0;
      skew_settled <= 1'b0;
      skew_last_up <= 1'b0;
      skew_stepped <= 1'b0;
      trim_limit   <= 1'b0;
    end else if (trim_load) begin
      bb_trim      <= trim_init;
      skew_last_up <= 1'b0;
      skew_stepped <= 1'b0;
      skew_edges   <= '0;
      skew_ones    <= '0;
      skew_settled <= 1'b0;
      trim_limit   <= 1'b0;
    end else if (!skew_run) begin
      skew_edges   <= '0;
      skew_ones    <= '0;
      skew_settled <= 1'b0;
      skew_stepped <= 1'b0;
    end else if (skew_skip) begin
      skew_edges   <= skew_edges;
    end else if (skew_edges == 9'(SKEW_BLOCK - 1)) begin
      skew_edges   <= '0;
      skew_ones    <= '0;
      skew_settled <= 1'b1;
      // A step back against the last one also counts as settled: without
      // noise on the sign the trim dithers about the threshold for ever.
      if (skew_ones + 9'(bb_early) > 9'(SKEW_HALF + SKEW_LIMIT)) begin
        skew_settled <= skew_last_up && skew_stepped;
        skew_last_up <= 1'b0;
        skew_stepped <= 1'b1;
        if (bb_trim != '0) bb_trim <= bb_trim - 1'b1;
        if (bb_trim <= BB_TRIM_BITS'(1)) trim_limit <= 1'b1;
      end else if (skew_ones + 9'(bb_early) < 9'(SKEW_HALF - SKEW_LIMIT)) begin
        skew_settled <= !skew_last_up && skew_stepped;
        skew_last_up <= 1'b1;
        skew_stepped <= 1'b1;
        if (bb_trim != TRIM_MAX) bb_trim <= bb_trim + 1'b1;
        if (bb_trim >= TRIM_MAX - 1'b1) trim_limit <= 1'b1;
      end
    end else begin
      skew_edges <= skew_edges + 9'd1;
      skew_ones  <= skew_ones + 9'(bb_early);
    end
  end

endmodule
