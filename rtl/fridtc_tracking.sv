// ----------------------------------------------------------------------------
// fridtc_tracking.sv : DTC gain LMS and bang-bang skew loop
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fridtc_tracking #(
  parameter int          BB_TRIM_BITS = 6,
  parameter logic [14:0] GAIN_RESET   = 15'd19968,   // 312.0, 330 ps over a 1.06 ps step
  parameter int          NEAR_LIMIT   = 512,         // a wrap every 128 edges or fewer
  parameter int          WINDOW       = 16,          // edges either side of a wrap, inside the first lobe of the loop's step response
  parameter int          SKEW_BLOCK   = 256,         // early share outside 3/8 to 5/8 moves the trim
  parameter int          WRAP_DEAD    = 4            // nets of 0 and 2 give no sign; 8 hid saturated windows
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
  logic signed [16:0] step_amount;
  logic [6:0]        step_count;
  logic [2:0]        mu_shift;
  logic signed [8:0] window_net;
  logic              wrap_done;
  logic [1:0]        wrap_sign;
  logic              wrap_flat;
  logic              flat_early;
  logic [6:0]        before_early;
  logic              wrap_centred;
  logic [1:0]        last_sign;
  logic [3:0]        near_shift;
  logic signed [16:0] gain_next;
  logic signed [16:0] gain_drift;
  logic [15:0]       decisions;
  logic [14:0]       gain_mark;
  logic [3:0]        wraps;

  logic [16:0]       skew_edges;
  logic [16:0]       skew_ones;
  logic [16:0]       edges_now;
  logic [16:0]       ones_now;
  logic              skew_count;
  logic              skew_decide;
  logic              too_early;
  logic              too_late;
  logic [6:0]        since_wrap;
  logic              skew_skip;
  logic              skew_last_up;
  logic              skew_stepped;
  logic              skew_flat;
  logic              step_down;
  logic              step_up;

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
  // Near an integer each wrap gives one sign, and only when the edges before
  // it sat on the far side of the threshold. The step there starts at 32
  // codes and halves on every reversal down to half a code, because a fixed
  // step either takes hundreds of wraps or never settles. A smaller step
  // could crawl for four wraps by less than one code and pass the settling
  // test far from the right G.
  assign window_net = 9'(2 * (before_ones + after_ones + 7'(decision))) - 9'(2 * WINDOW);
  assign wrap_done  = near_integer && after_open && after_count == 7'(WINDOW - 1);
  assign wrap_sign  = window_net >= $signed(9'(WRAP_DEAD))  ? 2'b01 :
                      window_net <= -$signed(9'(WRAP_DEAD)) ? 2'b11 : 2'b00;
  assign mu_shift   = (mu > 3'd4) ? 3'd4 : mu;

  // The residue sign flips at the wrap, so a flop that reads the same on
  // every edge of both windows gives a net of zero. Such a wrap shows a phase
  // offset beyond the flop's reach, not a right G, and restarts the settling
  // count.
  assign wrap_flat  = (before_ones == '0 && after_ones + 7'(decision) == 7'(WINDOW)) ||
                      (before_ones == 7'(WINDOW) && after_ones + 7'(decision) == '0);
  assign flat_early = (before_ones == 7'(WINDOW)) ? !residue[15] : residue[15];

  always_comb begin
    step_valid  = 1'b0;
    step_amount = '0;
    step_count  = '0;
    if (lms_run && !integer_channel) begin
      if (!near_integer) begin
        step_valid  = 1'b1;
        step_amount = decision ? (17'sd1 <<< mu_shift) : -(17'sd1 <<< mu_shift);
        step_count  = 7'd1;
      end else if (wrap_done) begin
        step_valid  = 1'b1;
        step_count  = 7'(2 * WINDOW);
        if (wrap_sign == 2'b01)
          step_amount = 17'sd1 <<< near_shift;
        else if (wrap_sign == 2'b11)
          step_amount = -(17'sd1 <<< near_shift);
      end
    end
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      near_shift <= 4'd11;
      last_sign  <= 2'b00;
    end else if (!lms_run || !near_integer) begin
      near_shift <= 4'd11;
      last_sign  <= 2'b00;
    end else if (wrap_done && wrap_sign != 2'b00) begin
      last_sign <= wrap_sign;
      if (last_sign != 2'b00 && last_sign != wrap_sign && near_shift > 4'd5)
        near_shift <= near_shift - 4'd1;
    end
  end

  assign gain_next  = $signed({2'b00, gain}) + step_amount;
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
      if (near_integer && wrap_flat) begin
        decisions <= '0;
        wraps     <= '0;
        gain_mark <= 15'(gain_next);
      end else if (gain_drift >= 17'sd64 || gain_drift <= -17'sd64) begin
        decisions <= '0;
        wraps     <= '0;
        gain_mark <= 15'(gain_next);
      end else begin
        if (decisions < 16'hff00)
          decisions <= decisions + 16'(step_count);
        // a wrap seen before the skew has settled carries no sign
        if (near_integer && wraps != '1 && (skew_settled || !skew_run))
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

  assign skew_count  = !skew_skip;
  assign edges_now   = skew_edges + 17'(skew_count);
  assign ones_now    = skew_ones + 17'(skew_count && bb_early);

  // Near an integer a settled trim is decided once a wrap, from the early
  // share of the edges just before it. Their code is near zero, and the DTC's
  // curve can put them picoseconds off the mean of the other edges: centred on
  // the mean, the flop read those edges all one way and the wraps lost the
  // sign of the gain error (doc/failures.rst 9.7).
  assign before_early = residue[15] ? 7'(WINDOW) - before_ones : before_ones;
  assign wrap_centred = near_integer && skew_settled;
  assign too_early   = wrap_centred ? 11'(before_early) * 11'd8 > 11'(WINDOW) * 11'd5
                                    : 21'(ones_now) * 21'd8 > 21'(edges_now) * 21'd5;
  assign too_late    = wrap_centred ? 11'(before_early) * 11'd8 < 11'(WINDOW) * 11'd3
                                    : 21'(ones_now) * 21'd8 < 21'(edges_now) * 21'd3;
  assign skew_decide = wrap_centred ? wrap_done : edges_now == 17'(SKEW_BLOCK);

  // A flat wrap moves the trim one step against the flop's reading, so the
  // threshold comes back inside the phase excursion of the wraps. Once the
  // trim is settled near an integer, the wrap decision above takes its place.
  assign skew_flat   = wrap_done && wrap_flat && !skew_decide;
  assign step_down   = skew_decide ? too_early : skew_flat && flat_early;
  assign step_up     = skew_decide ? too_late  : skew_flat && !flat_early;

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
    end else if (skew_decide || skew_flat) begin
      skew_edges   <= '0;
      skew_ones    <= '0;
      skew_settled <= 1'b1;
      // A step back against the last one also counts as settled: without
      // noise on the sign the trim dithers about the threshold for ever.
      if (step_down) begin
        skew_settled <= skew_last_up && skew_stepped;
        skew_last_up <= 1'b0;
        skew_stepped <= 1'b1;
        if (bb_trim != '0) bb_trim <= bb_trim - 1'b1;
        if (bb_trim <= BB_TRIM_BITS'(1)) trim_limit <= 1'b1;
      end else if (step_up) begin
        skew_settled <= !skew_last_up && skew_stepped;
        skew_last_up <= 1'b1;
        skew_stepped <= 1'b1;
        if (bb_trim != TRIM_MAX) bb_trim <= bb_trim + 1'b1;
        if (bb_trim >= TRIM_MAX - 1'b1) trim_limit <= 1'b1;
      end
    end else if (edges_now != '1) begin
      skew_edges <= edges_now;
      skew_ones  <= ones_now;
    end
  end

endmodule
