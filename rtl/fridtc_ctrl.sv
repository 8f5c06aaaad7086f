// ----------------------------------------------------------------------------
// fridtc_ctrl.sv : loop logic of the fridtc synthesizer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fridtc_ctrl #(
  parameter int          BB_TRIM_BITS = 6,
  parameter int          PRESET_WAIT  = 256,        // filter preset settling, reference cycles
  parameter int          BAND_WAIT    = 16,         // divider settling after a band change
  parameter logic [10:0] TRIM_TARGET  = 11'd973,    // 20 * 16384-cycle count step for 0.66 mA*MHz/V
  parameter logic [6:0]  COUNT_STEP   = 7'd21,      // preset steps per 1024-cycle count, in 64ths, at 100 MHz/V
  parameter logic [3:0]  SEARCH_LEVEL = 4'd6,       // band search preset 0.55 VDD, about the steepest tuning
  parameter int          NEAR_LIMIT   = 1024        // near an integer: a wrap every 64 edges or more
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

  // ------------------------------------------------------------ states
  typedef enum logic [2:0] {
    RESET       = 3'd0,
    PRESET      = 3'd1,
    BAND_SEARCH = 3'd2,
    GAIN_CAL    = 3'd3,
    ACQUIRE     = 3'd4,
    CALIBRATE   = 3'd5,
    LOCKED      = 3'd6
  } state_t;

  typedef enum logic [2:0] {
    SEARCH      = 3'd0,
    NEIGHBOURS  = 3'd1,
    CHOOSE      = 3'd2,
    LEVELS      = 3'd3,
    TRIM        = 3'd4,
    RELEASE     = 3'd5
  } phase_t;

  localparam logic [2:0] ADDR_CTRL     = 3'd0;
  localparam logic [2:0] ADDR_CHANNEL  = 3'd1;
  localparam logic [2:0] ADDR_BAND     = 3'd2;
  localparam logic [2:0] ADDR_DTC_GAIN = 3'd3;
  localparam logic [2:0] ADDR_TRIM     = 3'd4;
  localparam logic [2:0] ADDR_STATUS   = 3'd5;
  localparam logic [2:0] ADDR_COUNT    = 3'd6;
  localparam logic [2:0] ADDR_LOCKCFG  = 3'd7;

  localparam logic [14:0] GAIN_RESET = 15'd14976;   // 234.0
  localparam logic [15:0] LEVEL_HALF = 16'd16384;

  // ------------------------------------------------------------ reset release
  logic [1:0] ref_reset;
  logic [1:0] div_reset;
  logic       rst_ref_n;
  logic       rst_div_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) ref_reset <= '0;
    else        ref_reset <= {ref_reset[0], 1'b1};
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) div_reset <= '0;
    else        div_reset <= {div_reset[0], 1'b1};
  end

  assign rst_ref_n = ref_reset[1];
  assign rst_div_n = div_reset[1];

  // ------------------------------------------------------------ registers
  logic                    enable;
  logic                    keep_band;
  logic                    lms_en;
  logic                    skew_en;
  logic [2:0]              mu;
  logic [4:0]              nint_word;
  logic [15:0]             frac_word;
  logic [2:0]              band_word;
  logic                    band_force;
  logic [14:0]             gain_word;
  logic                    gain_force;
  logic [3:0]              icp_word;
  logic [BB_TRIM_BITS-1:0] bb_word;
  logic                    trim_force;
  logic                    lock_lost;
  logic                    band_fail;
  logic                    trim_fail;
  logic                    acquire_fail;
  logic                    cal_fail;
  logic [3:0]              lock_log2;
  logic [15:0]             timeout;
  logic [7:0]              settle_decisions;
  logic [3:0]              settle_wraps;
  logic [15:0]             band_count;
  logic [15:0]             gain_count;

  logic                    write;
  logic [2:0]              address;
  logic                    start;
  logic                    channel_write;

  state_t                  state;
  phase_t                  phase;
  logic                    set_lock_lost;
  logic                    set_band_fail;
  logic                    set_trim_fail;
  logic                    set_acquire_fail;
  logic                    set_cal_fail;

  logic [14:0]             gain_seen;
  logic [BB_TRIM_BITS-1:0] bb_seen;

  assign write   = psel && penable && pwrite;
  assign address = paddr[4:2];
  assign pready  = 1'b1;
  assign pslverr = 1'b0;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      enable           <= 1'b0;
      keep_band        <= 1'b0;
      lms_en           <= 1'b1;
      skew_en          <= 1'b1;
      mu               <= 3'd2;
      nint_word        <= 5'd30;
      frac_word        <= 16'd19661;
      band_word        <= 3'd3;
      band_force       <= 1'b0;
      gain_word        <= GAIN_RESET;
      gain_force       <= 1'b0;
      icp_word         <= 4'd8;
      bb_word          <= BB_TRIM_BITS'(1 << (BB_TRIM_BITS - 1));
      trim_force       <= 1'b0;
      lock_lost        <= 1'b0;
      band_fail        <= 1'b0;
      trim_fail        <= 1'b0;
      acquire_fail     <= 1'b0;
      cal_fail         <= 1'b0;
      lock_log2        <= 4'd13;
      timeout          <= 16'd12000;
      settle_decisions <= 8'd64;
      settle_wraps     <= 4'd4;
      start            <= 1'b0;
      channel_write    <= 1'b0;
    end else begin
      channel_write <= 1'b0;
      if (state != RESET)
        start <= 1'b0;

      if (write) begin
        case (address)
          ADDR_CTRL: begin
            enable    <= pwdata[0];
            keep_band <= pwdata[1];
            lms_en    <= pwdata[2];
            skew_en   <= pwdata[3];
            mu        <= pwdata[6:4];
            if ((pwdata[0] && !enable) || (pwdata[0] && pwdata[8]))
              start <= 1'b1;
          end
          ADDR_CHANNEL: begin
            frac_word     <= pwdata[15:0];
            nint_word     <= pwdata[20:16];
            channel_write <= 1'b1;
            if (enable)
              start <= 1'b1;
          end
          ADDR_BAND: begin
            band_word  <= pwdata[2:0];
            band_force <= pwdata[8];
          end
          ADDR_DTC_GAIN: begin
            gain_word  <= pwdata[14:0];
            gain_force <= pwdata[16];
          end
          ADDR_TRIM: begin
            icp_word   <= pwdata[3:0];
            bb_word    <= pwdata[8 +: BB_TRIM_BITS];
            trim_force <= pwdata[16];
          end
          ADDR_LOCKCFG: begin
            lock_log2        <= pwdata[3:0];
            timeout          <= pwdata[19:4];
            settle_decisions <= pwdata[27:20];
            settle_wraps     <= pwdata[31:28];
          end
          default: ;
        endcase
      end

      // sticky flags, write 1 to clear
      if (write && address == ADDR_STATUS) begin
        if (pwdata[9])  lock_lost    <= 1'b0;
        if (pwdata[10]) band_fail    <= 1'b0;
        if (pwdata[11]) trim_fail    <= 1'b0;
        if (pwdata[12]) acquire_fail <= 1'b0;
        if (pwdata[13]) cal_fail     <= 1'b0;
      end
      if (set_lock_lost)    lock_lost    <= 1'b1;
      if (set_band_fail)    band_fail    <= 1'b1;
      if (set_trim_fail)    trim_fail    <= 1'b1;
      if (set_acquire_fail) acquire_fail <= 1'b1;
      if (set_cal_fail)     cal_fail     <= 1'b1;
    end
  end

  always_comb begin
    case (address)
      ADDR_CTRL:     prdata = {25'd0, mu, skew_en, lms_en, keep_band, enable};
      ADDR_CHANNEL:  prdata = {11'd0, nint_word, frac_word};
      ADDR_BAND:     prdata = {23'd0, band_force, 5'd0, band};
      ADDR_DTC_GAIN: prdata = {15'd0, gain_force, 1'b0, gain_seen};
      ADDR_TRIM:     prdata = {15'd0, trim_force, 8'(bb_seen), 4'd0, icp_trim};
      ADDR_STATUS:   prdata = {18'd0, cal_fail, acquire_fail, trim_fail, band_fail,
                               lock_lost, locked, 5'd0, state};
      ADDR_COUNT:    prdata = {gain_count, band_count};
      ADDR_LOCKCFG:  prdata = {settle_wraps, settle_decisions, timeout, lock_log2};
      default:       prdata = '0;
    endcase
  end

  // ------------------------------------------------------------ crossings to clk_div
  // Words cross by a toggle: the word is held in the reference domain and
  // the divider domain takes it when the synchronised toggle changes.
  logic        channel_toggle;
  logic        gain_toggle;
  logic        trim_toggle;
  logic [20:0] channel_hold;
  logic [14:0] gain_hold;
  logic [BB_TRIM_BITS-1:0] trim_hold;
  logic        lms_request;
  logic        skew_request;

  logic [2:0]  toggles_div;
  logic [2:0]  toggles_seen;
  logic [1:0]  runs_div;
  logic [2:0]  mu_div;
  logic [4:0]  nint_div;
  logic [15:0] frac_div;
  logic        integer_div;
  logic        near_div;
  logic [7:0]  decisions_div;
  logic [3:0]  wraps_div;

  fridtc_sync #(.WIDTH(5)) to_div (
    .clk   (clk_div),
    .rst_n (rst_div_n),
    .in    ({channel_toggle, gain_toggle, trim_toggle, lms_request, skew_request}),
    .out   ({toggles_div, runs_div})
  );

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      toggles_seen  <= '0;
      nint_div      <= 5'd30;
      frac_div      <= '0;
      integer_div   <= 1'b1;
      near_div      <= 1'b0;
      mu_div        <= 3'd2;
      decisions_div <= 8'd64;
      wraps_div     <= 4'd4;
    end else begin
      toggles_seen <= toggles_div;
      // The channel's class is taken with its word, so that no LMS path
      // starts with the comparisons.
      if (toggles_div[2] != toggles_seen[2]) begin
        {nint_div, frac_div} <= channel_hold;
        integer_div          <= channel_hold[15:0] == '0;
        near_div             <= channel_hold[15:0] != '0 &&
                                (channel_hold[15:0] <= 16'(NEAR_LIMIT) ||
                                 channel_hold[15:0] >= 16'(17'h1_0000 - NEAR_LIMIT));
      end
      // quasi-static while the loops run, taken with every run request
      if (!runs_div[1]) begin
        mu_div        <= (mu > 3'd4) ? 3'd4 : mu;
        decisions_div <= settle_decisions;
        wraps_div     <= settle_wraps;
      end
    end
  end

  // ------------------------------------------------------------ divider domain
  logic [15:0] acc;
  logic [15:0] modulator_frac;
  logic [14:0] gain;
  logic        gain_settled;
  logic        skew_settled;
  logic        gain_limit;
  logic        trim_limit;

  fridtc_modulator #(
    .GAIN_RESET (GAIN_RESET)
  ) modulator (
    .clk_div  (clk_div),
    .rst_n    (rst_div_n),
    .nint     (nint_div),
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
    .rst_n            (rst_div_n),
    .bb_early         (bb_early),
    .acc              (acc),
    .frac             (frac_div),
    .integer_channel  (integer_div),
    .near_integer     (near_div),
    .modulator_frac   (modulator_frac),
    .lms_run          (runs_div[1]),
    .skew_run         (runs_div[0]),
    .mu               (mu_div),
    .gain_load        (toggles_div[1] != toggles_seen[1]),
    .gain_init        (gain_hold),
    .trim_load        (toggles_div[0] != toggles_seen[0]),
    .trim_init        (trim_hold),
    .settle_decisions (decisions_div),
    .settle_wraps     (wraps_div),
    .gain             (gain),
    .bb_trim          (bb_trim),
    .gain_settled     (gain_settled),
    .skew_settled     (skew_settled),
    .gain_limit       (gain_limit),
    .trim_limit       (trim_limit)
  );

  // edge count and read-back snapshot
  logic [15:0] div_count;
  logic [15:0] div_gray;
  logic [5:0]  snapshot_edges;
  logic        snapshot_toggle;
  logic [14:0] gain_snapshot;
  logic [BB_TRIM_BITS-1:0] bb_snapshot;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      div_count       <= '0;
      div_gray        <= '0;
      snapshot_edges  <= '0;
      snapshot_toggle <= 1'b0;
      gain_snapshot   <= GAIN_RESET;
      bb_snapshot     <= BB_TRIM_BITS'(1 << (BB_TRIM_BITS - 1));
    end else begin
      div_count      <= div_count + 16'd1;
      div_gray       <= (div_count + 16'd1) ^ ((div_count + 16'd1) >> 1);
      snapshot_edges <= snapshot_edges + 6'd1;
      if (snapshot_edges == '0) begin
        gain_snapshot   <= gain;
        bb_snapshot     <= bb_trim;
        snapshot_toggle <= !snapshot_toggle;
      end
    end
  end

  // ------------------------------------------------------------ crossings to clk_ref
  logic [15:0] gray_ref;
  logic [15:0] div_seen;
  logic [4:0]  flags_ref;
  logic        snapshot_last;

  fridtc_sync #(.WIDTH(16)) count_to_ref (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .in    (div_gray),
    .out   (gray_ref)
  );

  fridtc_sync #(.WIDTH(5)) flags_to_ref (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .in    ({gain_settled, skew_settled, gain_limit, trim_limit, snapshot_toggle}),
    .out   (flags_ref)
  );

  // The count is decoded into a register of its own, a third stage after the
  // synchroniser, so that no count comparison starts behind the decoder.
  // Every window and difference is taken from it alike, one cycle later.
  function automatic logic [15:0] gray_binary(logic [15:0] gray);
    logic [15:0] prefix;
    prefix = gray;
    for (int span = 1; span < 16; span *= 2)
      prefix = prefix ^ (prefix >> span);
    return prefix;
  endfunction

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) div_seen <= '0;
    else            div_seen <= gray_binary(gray_ref);
  end

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      snapshot_last <= 1'b0;
      gain_seen     <= GAIN_RESET;
      bb_seen       <= BB_TRIM_BITS'(1 << (BB_TRIM_BITS - 1));
    end else begin
      snapshot_last <= flags_ref[0];
      if (flags_ref[0] != snapshot_last) begin
        gain_seen <= gain_snapshot;
        bb_seen   <= bb_snapshot;
      end
    end
  end

  // ------------------------------------------------------------ lock detection
  logic [15:0] ref_count;
  logic [15:0] difference;
  logic [15:0] difference_last;
  logic [16:0] quiet;
  logic        count_moved;
  logic [15:0] moved;
  logic        quiet_window;

  assign count_moved  = difference != difference_last;
  assign moved        = difference - difference_last;
  assign quiet_window = quiet >= (17'd1 << lock_log2);

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ref_count       <= '0;
      difference      <= '0;
      difference_last <= '0;
      quiet           <= '0;
    end else begin
      ref_count       <= ref_count + 16'd1;
      difference      <= ref_count - div_seen;
      difference_last <= difference;
      if (count_moved || state != ACQUIRE)
        quiet <= '0;
      else if (!quiet[16])
        quiet <= quiet + 17'd1;
    end
  end

  // ------------------------------------------------------------ sequencer
  logic [16:0] wait_count;
  logic [14:0] window_count;
  logic [15:0] count_start;
  logic [15:0] div_before;
  logic [15:0] measured;
  logic        counting;
  logic [1:0]  bit_step;
  logic [1:0]  neighbour;
  logic [2:0]  band_center;
  logic [2:0]  band_best;
  logic        have_high;
  logic [15:0] low_now;
  logic [15:0] high_now;
  logic        pump_request;
  logic [15:0] error_best;
  logic [15:0] error_now;
  logic [15:0] count_chosen;
  logic [3:0]  level_low;
  logic [15:0] count_low;
  logic [15:0] count_high;
  logic        measure_high;
  logic [1:0]  shifts;
  logic [3:0]  trim_code;
  logic [1:0]  trim_prep;
  logic [3:0]  trim_best;
  logic [15:0] trim_error;
  logic        retried;
  logic [16:0] acquire_cycles;
  logic [16:0] since_lock;
  logic        drift_up;
  logic        drift_seen;
  logic [15:0] slope;
  logic signed [23:0] level_offset;
  logic signed [23:0] level_steps;
  localparam logic signed [23:0] LEVEL_SEARCH = $signed({20'd0, SEARCH_LEVEL});
  logic [3:0]  level_estimate;
  logic [3:0]  level_guess;
  logic [15:0] trim_product;

  // The count over a window, the slope and the level estimate are
  // registered. A window starts from the count one cycle before its first
  // edge, so its length is unchanged.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      div_before     <= '0;
      measured       <= '0;
      slope          <= '0;
      level_estimate <= SEARCH_LEVEL;
    end else begin
      div_before     <= div_seen;
      measured       <= div_seen - count_start;
      slope          <= count_high - count_low;
      level_estimate <= level_guess;
    end
  end

  assign error_now  = (measured >= 16'd1024) ? measured - 16'd1024 : 16'd1024 - measured;
  assign trim_error = (16'(trim_product) >= 16'(TRIM_TARGET)) ? trim_product - 16'(TRIM_TARGET)
                                                              : 16'(TRIM_TARGET) - trim_product;
  // preset level just below the estimated lock voltage
  assign level_offset = $signed(24'(1024)) - $signed({8'd0, count_chosen});
  assign level_steps  = (level_offset * $signed({17'd0, COUNT_STEP})) >>> 6;
  assign level_guess  = (level_steps < -LEVEL_SEARCH) ? 4'd0 :
                        (level_steps > 24'sd9 - LEVEL_SEARCH) ? 4'd9 :
                        4'(level_steps + LEVEL_SEARCH);
  assign low_now  = measure_high ? count_low : measured;
  assign high_now = measure_high ? measured : count_high;

  function automatic logic [15:0] count_window(phase_t which);
    case (which)
      SEARCH:  count_window = 16'd256;
      LEVELS:  count_window = 16'd16384;
      default: count_window = 16'd1024;
    endcase
  endfunction

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state            <= RESET;
      phase            <= SEARCH;
      band             <= 3'd3;
      icp_trim         <= 4'd8;
      preset_en        <= 1'b1;
      preset_sel       <= SEARCH_LEVEL;
      vco_en           <= 1'b0;
      wait_count       <= '0;
      window_count     <= '0;
      count_start      <= '0;
      counting         <= 1'b0;
      bit_step         <= '0;
      neighbour        <= '0;
      band_best        <= '0;
      band_center      <= '0;
      have_high        <= 1'b0;
      error_best       <= '1;
      count_chosen     <= 16'd1024;
      level_low        <= SEARCH_LEVEL;
      count_low        <= '0;
      count_high       <= '0;
      measure_high     <= 1'b0;
      shifts           <= '0;
      trim_code        <= '0;
      trim_prep        <= '0;
      trim_product     <= '0;
      trim_best        <= 4'd8;
      retried          <= 1'b0;
      acquire_cycles   <= '0;
      since_lock       <= '0;
      drift_up         <= 1'b0;
      drift_seen       <= 1'b0;
      band_count       <= '0;
      gain_count       <= '0;
      set_lock_lost    <= 1'b0;
      set_band_fail    <= 1'b0;
      set_trim_fail    <= 1'b0;
      set_acquire_fail <= 1'b0;
      set_cal_fail     <= 1'b0;
    end else begin
      set_lock_lost    <= 1'b0;
      set_band_fail    <= 1'b0;
      set_trim_fail    <= 1'b0;
      set_acquire_fail <= 1'b0;
      set_cal_fail     <= 1'b0;
      if (wait_count != '0)
        wait_count <= wait_count - 17'd1;

      // frequency count over a window of reference cycles
      if (counting) begin
        if (window_count != '0)
          window_count <= window_count - 15'd1;
      end

      if (!enable) begin
        state     <= RESET;
        vco_en    <= 1'b0;
        preset_en <= 1'b1;
        counting  <= 1'b0;
      end else if (channel_write && state != RESET && !(keep_band && state >= ACQUIRE)) begin
        state      <= PRESET;
        preset_en  <= 1'b1;
        preset_sel <= SEARCH_LEVEL;
        retried    <= 1'b0;
        counting   <= 1'b0;
        wait_count <= 17'(PRESET_WAIT);
      end else if (channel_write && keep_band && state >= ACQUIRE) begin
        state          <= ACQUIRE;
        acquire_cycles <= '0;
        since_lock     <= '0;
        drift_seen     <= 1'b0;
      end else begin
        case (state)
          RESET: begin
            vco_en    <= 1'b0;
            preset_en <= 1'b1;
            counting  <= 1'b0;
            if (start) begin
              state      <= PRESET;
              vco_en     <= 1'b1;
              preset_sel <= SEARCH_LEVEL;
              retried    <= 1'b0;
              band       <= band_word;
              wait_count <= 17'(PRESET_WAIT);
            end
          end

          PRESET: begin
            vco_en     <= 1'b1;
            preset_en  <= 1'b1;
            drift_seen <= 1'b0;
            if (wait_count == '0) begin
              state     <= BAND_SEARCH;
              counting  <= 1'b0;
              bit_step  <= 2'd0;
              neighbour <= 2'd0;
              error_best <= '1;
              if (band_force || retried) begin
                phase <= CHOOSE;
                if (band_force) band <= band_word;
              end else begin
                phase <= SEARCH;
                band  <= 3'b100;
              end
              wait_count <= 17'(BAND_WAIT);
            end
          end

          BAND_SEARCH: begin
            // The release waits one cycle, for the level estimate registered
            // from the last count_chosen.
            if (phase == RELEASE) begin
              if (wait_count != 17'(BAND_WAIT)) begin
                band_count <= count_chosen;
                // a retried neighbour is one band from the nearest by choice
                if (error_best > 16'd16 && !retried) begin
                  set_band_fail <= 1'b1;
                  state         <= RESET;
                end else begin
                  state        <= GAIN_CAL;
                  phase        <= LEVELS;
                  shifts       <= '0;
                  measure_high <= 1'b0;
                  have_high    <= 1'b0;
                  level_low    <= level_estimate;
                  preset_sel   <= level_estimate;
                  wait_count   <= 17'(PRESET_WAIT);
                end
              end
            end else if (wait_count == '0 && !counting) begin
              counting     <= 1'b1;
              count_start  <= div_before;
              window_count <= 15'(count_window(phase));
            end else if (counting && window_count == '0) begin
              counting   <= 1'b0;
              wait_count <= 17'(BAND_WAIT);
              case (phase)
                // binary search for the slowest band at or above the target
                SEARCH: begin
                  case (bit_step)
                    2'd0: band <= {measured >= 16'd256, 2'b10};
                    2'd1: band <= {band[2], measured >= 16'd256, 1'b1};
                    default: begin
                      band        <= {band[2:1], measured >= 16'd256};
                      band_center <= {band[2:1], measured >= 16'd256};
                      band_best   <= {band[2:1], measured >= 16'd256};
                      phase       <= NEIGHBOURS;
                    end
                  endcase
                  bit_step <= bit_step + 2'd1;
                end
                // the chosen band and both neighbours over 1024 cycles
                NEIGHBOURS: begin
                  if (error_now < error_best) begin
                    error_best   <= error_now;
                    count_chosen <= measured;
                    band_best    <= band;
                  end
                  neighbour <= neighbour + 2'd1;
                  case (neighbour)
                    2'd0: band <= (band_center != 3'd0) ? band_center - 3'd1 : band_center;
                    2'd1: band <= (band_center != 3'd7) ? band_center + 3'd1 : band_center;
                    default: ;
                  endcase
                  if (neighbour == 2'd2) begin
                    phase <= RELEASE;
                    band  <= (error_now < error_best) ? band : band_best;
                  end
                end
                // one band only, forced or a retry
                default: begin
                  error_best   <= error_now;
                  count_chosen <= measured;
                  phase        <= RELEASE;
                end
              endcase
            end
          end

          GAIN_CAL: begin
            case (phase)
              LEVELS: begin
                if (trim_force) begin
                  phase <= RELEASE;
                end else if (wait_count == '0 && !counting) begin
                  counting     <= 1'b1;
                  count_start  <= div_before;
                  window_count <= 15'(LEVEL_HALF);
                end else if (counting && window_count == '0) begin
                  counting   <= 1'b0;
                  count_low  <= low_now;
                  count_high <= high_now;
                  if (!measure_high && !have_high) begin
                    measure_high <= 1'b1;
                    preset_sel   <= level_low + 4'd1;
                    wait_count   <= 17'(PRESET_WAIT);
                  end else if (high_now < LEVEL_HALF && level_low < 4'd9 && shifts != 2'd2) begin
                    // the pair moves once or twice when it misses the lock point
                    shifts       <= shifts + 2'd1;
                    count_low    <= high_now;
                    level_low    <= level_low + 4'd1;
                    measure_high <= 1'b1;
                    preset_sel   <= level_low + 4'd2;
                    wait_count   <= 17'(PRESET_WAIT);
                  end else if (low_now > LEVEL_HALF && level_low > 4'd0 && shifts != 2'd2) begin
                    shifts       <= shifts + 2'd1;
                    count_high   <= low_now;
                    have_high    <= 1'b1;
                    level_low    <= level_low - 4'd1;
                    measure_high <= 1'b0;
                    preset_sel   <= level_low - 4'd1;
                    wait_count   <= 17'(PRESET_WAIT);
                  end else begin
                    phase      <= TRIM;
                    trim_code  <= '0;
                    trim_prep  <= 2'd2;
                    trim_best  <= '0;
                    error_best <= '1;
                  end
                end
              end

              // pump trim nearest to (12 + code) * slope = TRIM_TARGET
              // The slope register takes the new counts one cycle after they
              // are written, so it is judged on the second cycle. The product
              // then grows by the slope a code, in place of a multiply.
              TRIM: begin
                if (trim_prep != '0) begin
                  trim_prep <= trim_prep - 2'd1;
                  if (trim_prep == 2'd1) begin
                    gain_count   <= slope;
                    trim_product <= 16'({slope, 3'b000} + {slope, 2'b00});
                    if (slope[15] || slope == '0 ||
                        23 * 32'(slope) > 2 * 32'(TRIM_TARGET) ||
                        55 * 32'(slope) < 2 * 32'(TRIM_TARGET)) begin
                      set_trim_fail <= 1'b1;
                      state         <= RESET;
                    end
                  end
                end else begin
                  if (trim_error < error_best) begin
                    error_best <= trim_error;
                    trim_best  <= trim_code;
                  end
                  trim_product <= trim_product + slope;
                  trim_code    <= trim_code + 4'd1;
                  if (trim_code == 4'd15)
                    phase <= RELEASE;
                end
              end

              // preset at the level nearer the lock point, then release
              default: begin
                if (!trim_force && phase == RELEASE && wait_count == '0 && !counting) begin
                  icp_trim   <= trim_best;
                  preset_sel <= (32'(LEVEL_HALF - count_low) * 2 < 32'(slope)) ? level_low
                                                                               : level_low + 4'd1;
                  wait_count <= 17'(PRESET_WAIT);
                  counting   <= 1'b1;
                end else if (trim_force && !counting) begin
                  icp_trim   <= icp_word;
                  preset_sel <= level_low;
                  wait_count <= 17'(PRESET_WAIT);
                  counting   <= 1'b1;
                end else if (counting && wait_count == '0) begin
                  counting       <= 1'b0;
                  state          <= ACQUIRE;
                  preset_en      <= 1'b0;
                  acquire_cycles <= '0;
                end
              end
            endcase
          end

          ACQUIRE: begin
            preset_en      <= 1'b0;
            acquire_cycles <= acquire_cycles + 17'd1;
            since_lock     <= '0;
            if (quiet_window) begin
              state <= CALIBRATE;
            end else if (acquire_cycles >= 17'(timeout)) begin
              if (!retried) begin
                retried    <= 1'b1;
                state      <= PRESET;
                preset_en  <= 1'b1;
                preset_sel <= SEARCH_LEVEL;
                band       <= (count_chosen < 16'd1024) ? ((band != 3'd0) ? band - 3'd1 : band)
                                                        : ((band != 3'd7) ? band + 3'd1 : band);
                wait_count <= 17'(PRESET_WAIT);
              end else begin
                set_acquire_fail <= 1'b1;
                state            <= RESET;
              end
            end
          end

          CALIBRATE, LOCKED: begin
            if (!since_lock[16])
              since_lock <= since_lock + 17'd1;

            // A loss inside the window of a relock is a railed oscillator
            // only if the one before it was too, with the count moving the
            // same way. A single glitch, or two slips around a relock, are
            // reacquired on the same band.
            if (count_moved) begin
              set_lock_lost  <= 1'b1;
              state          <= ACQUIRE;
              acquire_cycles <= '0;
              drift_up       <= !moved[15];
              drift_seen     <= since_lock < (17'd1 << lock_log2);
              if (since_lock < (17'd1 << lock_log2) && drift_seen && drift_up == !moved[15]) begin
                if (!retried) begin
                  retried    <= 1'b1;
                  state      <= PRESET;
                  preset_en  <= 1'b1;
                  preset_sel <= SEARCH_LEVEL;
                  band       <= (count_chosen < 16'd1024) ? ((band != 3'd0) ? band - 3'd1 : band)
                                                          : ((band != 3'd7) ? band + 3'd1 : band);
                  wait_count <= 17'(PRESET_WAIT);
                end else begin
                  set_acquire_fail <= 1'b1;
                  state            <= RESET;
                end
              end
            // The divider-domain flags answer a run request four to six
            // cycles late, so they are read from the 17th cycle on.
            end else if (since_lock > 17'd16 && (flags_ref[2] || flags_ref[1])) begin
              set_cal_fail <= 1'b1;
              state        <= RESET;
            end else if (state == CALIBRATE && since_lock > 17'd16 && flags_ref[4] &&
                         (flags_ref[3] || !skew_en)) begin
              state <= LOCKED;
            end
          end

          default: state <= RESET;
        endcase
      end
    end
  end

  assign locked = state == LOCKED;

  // ------------------------------------------------------------ pump release
  // The pump turns on at a falling reference edge, half a cycle away from any
  // PFD pulse, so the first charge reaching the filter is a whole comparison.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) pump_request <= 1'b0;
    else            pump_request <= state == ACQUIRE || state == CALIBRATE || state == LOCKED;
  end

  always_ff @(negedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) cp_en <= 1'b0;
    else            cp_en <= pump_request;
  end

  // ------------------------------------------------------------ requests to clk_div
  // A new word is sent only once the divider domain has acknowledged the
  // last one. The divider clock stops while the oscillator is off, and two
  // toggles sent meanwhile would cancel; a held request keeps the newest word.
  logic [2:0] acks_ref;
  logic [2:0] want;
  logic [2:0] pending;
  logic [2:0] toggles;
  logic       gain_write;
  logic       trim_write;

  fridtc_sync #(.WIDTH(3)) acks_to_ref (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .in    (toggles_seen),
    .out   (acks_ref)
  );

  assign toggles = {channel_toggle, gain_toggle, trim_toggle};
  assign want    = {channel_write, gain_write, trim_write} | {3{state == RESET && start}};

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      gain_write     <= 1'b0;
      trim_write     <= 1'b0;
      pending        <= '0;
      channel_toggle <= 1'b0;
      gain_toggle    <= 1'b0;
      trim_toggle    <= 1'b0;
      channel_hold   <= {5'd30, 16'd0};
      gain_hold      <= GAIN_RESET;
      trim_hold      <= BB_TRIM_BITS'(1 << (BB_TRIM_BITS - 1));
      lms_request    <= 1'b0;
      skew_request   <= 1'b0;
    end else begin
      gain_write <= write && address == ADDR_DTC_GAIN;
      trim_write <= write && address == ADDR_TRIM;

      for (int index = 0; index < 3; index++) begin
        if (toggles[index] == acks_ref[index] && (want[index] || pending[index]))
          pending[index] <= 1'b0;
        else if (want[index])
          pending[index] <= 1'b1;
      end

      if (toggles[2] == acks_ref[2] && (want[2] || pending[2])) begin
        channel_hold   <= {nint_word, frac_word};
        channel_toggle <= !channel_toggle;
      end
      if (toggles[1] == acks_ref[1] && (want[1] || pending[1])) begin
        gain_hold   <= gain_word;
        gain_toggle <= !gain_toggle;
      end
      if (toggles[0] == acks_ref[0] && (want[0] || pending[0])) begin
        trim_hold   <= bb_word;
        trim_toggle <= !trim_toggle;
      end

      lms_request  <= (state == CALIBRATE || state == LOCKED) && lms_en && !gain_force;
      skew_request <= (state == CALIBRATE || state == LOCKED) && skew_en;
    end
  end

endmodule
