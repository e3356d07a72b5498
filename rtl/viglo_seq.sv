// Start-up sequencer: regulator up, band search, Kv count, pump code, release and in-loop steps.
`timescale 1ns / 1ps

module viglo_seq (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [23:0] target,                // {N, F}, used at the start of each band search
    input  logic        restart_request,       // new target while running
    input  logic        step_request,
    input  logic [23:0] step_target,
    input  logic  [7:0] accept_width,          // accepted VCTRL offset from Vmid, VDD/1024
    input  logic [11:0] kv_floor,              // smallest Kv count difference
    input  logic        band_override_enable,
    input  logic  [3:0] band_override,
    input  logic        code_override_enable,
    input  logic  [6:0] code_override,
    input  logic [11:0] fb_count,              // REF domain
    input  logic        window_fault,
    output logic        regen,
    output logic        en,
    output logic        pre,
    output logic  [1:0] tap,                   // S1 S0: 00 Vmid, 01 low tap, 10 high tap
    output logic  [3:0] band,
    output logic  [6:0] code,
    output logic  [3:0] ratio_n,
    output logic [19:0] ratio_fraction,
    output logic [23:0] active_ratio,
    output logic  [3:0] state,
    output logic        cal_fail,
    output logic  [1:0] fail_cause,            // 1 target out of range, 2 Kv floor, 3 code range
    output logic [11:0] kv_count,
    output logic [11:0] band_count,
    output logic        step_accepted,
    output logic        step_refused_size,
    output logic        step_refused_range,
    output logic        stepping,              // a step is being divided or applied
    output logic        counting,              // a count window is open
    output logic        self_restart           // pulse, the loop opened for a window fault
);

  localparam logic [3:0] IDLE = 4'd0, REG_UP = 4'd1, SETTLE = 4'd2, SEARCH = 4'd3,
                         NEIGHBOUR = 4'd4, KV_LOW = 4'd5, KV_HIGH = 4'd6, CHECK = 4'd7,
                         DIVIDE = 4'd8, PRESET = 4'd9, RUN = 4'd10, APPLY = 4'd11,
                         STEP_CHECK = 4'd12, FAIL = 4'd15;

  localparam int SETTLE_CYCLES = 512;
  // The first preset charges the filter from 0 V, which takes up to 7.1 us to come within 1 mV.
  localparam int START_CYCLES = 1024;
  localparam int BAND_GAP = 16;               // band change to count, for the FB crossing
  localparam int BAND_CYCLES = 256;
  localparam int KV_CYCLES = 512;
  localparam int COUNT_LAG = 4;               // FB count crossing, kept inside the settling time
  localparam int RANGE_LAG = 3;               // edges from CHECK or STEP_CHECK to its decision
  localparam logic [3:0] CALIBRATION_N = 4'd8;
  localparam logic [23:0] STEP_LIMIT = 24'd419431;   // 40 MHz, 0.4 of the reference, rounded up
  localparam logic [1:0] TAP_MIDDLE = 2'b00, TAP_LOW = 2'b01, TAP_HIGH = 2'b10;
  localparam logic [1:0] CAUSE_RANGE = 2'd1, CAUSE_KV = 2'd2, CAUSE_CODE = 2'd3;
  localparam logic [7:0] CODE_MIN = 8'd16, CODE_MAX = 8'd127;

  logic [3:0]  state_reg;
  logic [10:0] timer;
  logic [11:0] count_start;
  logic [11:0] count_edges;

  assign state = state_reg;
  assign count_edges = fb_count - count_start;

  // RATIO IN THE LOOP
  // The MASH gets a new fraction one edge before the ratio and the code change, so F = 0 clears
  // it on the edge where the integer ratio starts.
  logic [23:0] ratio_active;
  logic        ratio_live;                   // divider runs at the target, MASH on
  logic [19:0] mash_fraction;

  assign ratio_n        = ratio_live ? ratio_active[23:20] : CALIBRATION_N;
  assign ratio_fraction = ratio_live ? mash_fraction : 20'd0;
  assign active_ratio   = ratio_active;

  // BAND SEARCH STATE
  logic [3:0]  trial_bit;                    // one-hot, 0 when the four steps are done
  logic        kept_any;
  logic [11:0] count_above;                  // slowest band reaching the target, or band 0
  logic        neighbour_second;             // counting band + 1 after band 0
  logic [11:0] kv_low_count;
  logic [12:0] kv_difference;                // signed
  // A count over 512 REF cycles stays under 2048 (FB under 341.3 MHz with the loop open), so
  // bit 11 of the 12-bit difference of the two taps' counts is its sign.
  logic [11:0] kv_high_less_low;

  assign kv_high_less_low = count_edges - kv_low_count;
  logic [3:0]  band_kept;                    // trial bit kept while the count reaches the target

  // Count at or above the target: count 2^15 >= R with R = N 2^20 + F, that is count >=
  // ceil(R / 2^15). The neighbour test 2R < (C + count) 2^15 is count >= floor(R / 2^14) + 1 - C.
  // ratio_active and count_above stay put for a whole count window before the bounds are read.
  logic [9:0]         reach_bound;
  logic signed [12:0] neighbour_bound;
  logic               reaches_target, neighbour_reaches, above_reaches;

  assign reach_bound       = {1'b0, ratio_active[23:15]} + 10'(ratio_active[14:0] != 15'd0);
  assign neighbour_bound   = 13'({3'd0, ratio_active[23:14]} + 13'd1) - 13'({1'b0, count_above});
  assign reaches_target    = count_edges >= 12'(reach_bound);
  assign above_reaches     = count_above >= 12'(reach_bound);
  assign neighbour_reaches = neighbour_bound[12] || (count_edges >= neighbour_bound[11:0]);

  // RANGE TEST
  // Predicted VCTRL offset 2 span (T - C) / D, with span = VDD/9, within ACCEPT x VDD/1024.
  // In ratio units that is |R - C 2^15| <= 144 D ACCEPT. The test runs in the code divider's
  // registers, which are free in CHECK and STEP_CHECK: the offset and D ACCEPT on the first
  // edge, the limit on the second, the comparisons on the third, and the decision RANGE_LAG
  // edges after entry. ACCEPT is thus taken in the state's first cycle, so a LIMITS write on
  // the entry edge still counts. In RUN, kv_count equals kv_difference.
  logic [27:0] range_centre;
  logic [27:0] range_offset;                 // |R - C 2^15| of the ratio under test
  logic [19:0] range_product;                // D ACCEPT
  logic        in_range, step_size_ok;       // registered on the third edge

  function automatic logic [27:0] distance(input logic [27:0] a, input logic [27:0] b);
    return (a >= b) ? a - b : b - a;
  endfunction

  assign range_centre  = {1'b0, band_count, 15'd0};
  assign range_offset  = distance({4'd0, state_reg == CHECK ? ratio_active : step_target}, range_centre);
  assign range_product = 20'(kv_difference[11:0]) * 20'(accept_width);

  assign band_kept = reaches_target ? band : (band & ~trial_bit);

  // CODE DIVIDER
  // code = round(R / (1152 D)) with R = (N + F) 2^20, by restoring division of 2R + 1152 D by
  // 2304 D, one quotient bit a cycle. The denominator is held shifted by the bit in turn, and
  // one subtraction gives both the comparison and the new remainder.
  logic [33:0] divide_remainder;
  logic [33:0] divide_denominator;           // 2304 D shifted left by divide_bit - 1
  logic [7:0]  divide_quotient;
  logic [3:0]  divide_bit;                   // 8 down to 1, 0 when idle
  logic        divide_overflow;
  logic        divide_for_step;
  logic [23:0] divide_ratio;
  logic [34:0] divide_difference;

  assign divide_difference = {1'b0, divide_remainder} - {1'b0, divide_denominator};
  assign stepping = (state_reg == DIVIDE && divide_for_step) || state_reg == APPLY
                    || state_reg == STEP_CHECK;

  // CLOCK GATE
  // In RUN the sequencer only waits for one of these terms, so its clock stops. The timer holds
  // in RUN, where nothing reads it, and every way out of RUN clears it.
  logic sequencer_enable, sequencer_clk;

  assign sequencer_enable = state_reg != RUN || !run || restart_request || window_fault || step_request
                            || step_accepted || step_refused_size || step_refused_range;

  viglo_icg sequencer_gate (
      .clk      (ref_clk),
      .enable   (sequencer_enable),
      .gated_clk(sequencer_clk)
  );

  // CONTROL
  always_ff @(posedge sequencer_clk or negedge rst_n) begin
    if (!rst_n) begin
      state_reg          <= IDLE;
      timer              <= '0;
      count_start        <= '0;
      counting           <= 1'b0;
      regen              <= 1'b0;
      en                 <= 1'b0;
      pre                <= 1'b1;
      tap                <= TAP_MIDDLE;
      band               <= '0;
      code               <= 7'd64;
      ratio_active       <= '0;
      ratio_live         <= 1'b0;
      mash_fraction      <= '0;
      cal_fail           <= 1'b0;
      fail_cause         <= '0;
      kv_count           <= '0;
      band_count         <= '0;
      trial_bit          <= '0;
      kept_any           <= 1'b0;
      count_above        <= '0;
      neighbour_second   <= 1'b0;
      kv_low_count       <= '0;
      kv_difference      <= '0;
      divide_remainder   <= '0;
      divide_denominator <= '0;
      divide_quotient    <= '0;
      divide_bit         <= '0;
      divide_overflow    <= 1'b0;
      divide_for_step    <= 1'b0;
      divide_ratio       <= '0;
      step_accepted      <= 1'b0;
      step_refused_size  <= 1'b0;
      step_refused_range <= 1'b0;
      self_restart       <= 1'b0;
      in_range           <= 1'b0;
      step_size_ok       <= 1'b0;
    end else begin
      step_accepted      <= 1'b0;
      step_refused_size  <= 1'b0;
      step_refused_range <= 1'b0;
      self_restart       <= 1'b0;
      if (state_reg != RUN) timer <= timer + 11'd1;

      if (!run) begin
        state_reg  <= IDLE;
        regen      <= 1'b0;
        en         <= 1'b0;
        pre        <= 1'b1;
        tap        <= TAP_MIDDLE;
        ratio_live <= 1'b0;
        cal_fail   <= 1'b0;
        fail_cause <= '0;
        counting   <= 1'b0;
        divide_bit <= '0;
        timer      <= '0;
      end else if (restart_request && state_reg != IDLE && state_reg != REG_UP) begin
        // New target: loop open, preset to Vmid, settle, search again.
        state_reg  <= SETTLE;
        en         <= 1'b0;
        pre        <= 1'b1;
        tap        <= TAP_MIDDLE;
        ratio_live <= 1'b0;
        cal_fail   <= 1'b0;
        fail_cause <= '0;
        counting   <= 1'b0;
        divide_bit <= '0;
        timer      <= '0;
      end else begin
        case (state_reg)
          IDLE: begin
            state_reg <= REG_UP;
            regen     <= 1'b1;
            timer     <= '0;
          end

          // Regulator and pump bias start with the preset already closed onto Vmid.
          REG_UP, SETTLE: begin
            if (timer == 11'((state_reg == REG_UP ? START_CYCLES : SETTLE_CYCLES) - 1)) begin
              state_reg    <= SEARCH;
              ratio_active <= target;
              timer        <= '0;
              kept_any     <= 1'b0;
              if (band_override_enable) begin
                band      <= band_override;
                trial_bit <= '0;
              end else begin
                band      <= 4'b1000;
                trial_bit <= 4'b1000;
              end
            end
          end

          // BAND SEARCH
          SEARCH: begin
            if (timer == 11'(BAND_GAP - 1)) begin
              count_start <= fb_count;
              counting    <= 1'b1;
            end else if (timer == 11'(BAND_GAP + BAND_CYCLES - 1)) begin
              counting <= 1'b0;
              timer    <= '0;
              if (trial_bit == 4'd0) begin
                // overridden band, counted once
                band_count  <= count_edges;
                count_above <= count_edges;
                state_reg   <= KV_LOW;
                tap         <= TAP_LOW;
              end else begin
                if (reaches_target) begin
                  kept_any    <= 1'b1;
                  count_above <= count_edges;
                end
                if (trial_bit == 4'b0001) begin
                  band      <= band_kept;
                  trial_bit <= '0;
                  state_reg <= NEIGHBOUR;
                end else begin
                  band      <= band_kept | (trial_bit >> 1);
                  trial_bit <= trial_bit >> 1;
                end
              end
            end
          end

          // Band 0 is counted here when no trial reached the target, then the next slower band.
          NEIGHBOUR: begin
            if (timer == 11'd0) begin
              if (band == 4'd15) begin
                band_count <= count_above;
                state_reg  <= KV_LOW;
                tap        <= TAP_LOW;
                timer      <= '0;
              end else if (kept_any) begin
                band             <= band + 4'd1;
                neighbour_second <= 1'b1;
              end else begin
                neighbour_second <= 1'b0;
              end
            end else if (timer == 11'(BAND_GAP)) begin
              count_start <= fb_count;
              counting    <= 1'b1;
            end else if (timer == 11'(BAND_GAP + BAND_CYCLES)) begin
              counting <= 1'b0;
              timer    <= '0;
              if (!neighbour_second) begin
                count_above <= count_edges;
                kept_any    <= 1'b1;
              end else begin
                state_reg   <= KV_LOW;
                tap         <= TAP_LOW;
                // Band 0 short of the target stays, and fails the range check later.
                if (above_reaches && neighbour_reaches) begin
                  band_count <= count_edges;
                end else begin
                  band       <= band - 4'd1;
                  band_count <= count_above;
                end
              end
            end
          end

          // KV COUNT
          KV_LOW, KV_HIGH: begin
            if (timer == 11'(SETTLE_CYCLES + COUNT_LAG - 1)) begin
              count_start <= fb_count;
              counting    <= 1'b1;
            end else if (timer == 11'(SETTLE_CYCLES + COUNT_LAG + KV_CYCLES - 1)) begin
              counting <= 1'b0;
              timer    <= '0;
              if (state_reg == KV_LOW) begin
                kv_low_count <= count_edges;
                state_reg    <= KV_HIGH;
                tap          <= TAP_HIGH;
              end else begin
                kv_difference <= {kv_high_less_low[11], kv_high_less_low};
                state_reg     <= CHECK;
              end
            end
          end

          CHECK: begin
            kv_count <= kv_difference[11:0];
            if (timer == 11'd0) begin
              divide_remainder   <= 34'(range_offset);
              divide_denominator <= 34'(range_product);
            end else if (timer == 11'd1) begin
              divide_denominator <= (divide_denominator << 7) + (divide_denominator << 4);
            end else if (timer == 11'd2) begin
              in_range <= divide_remainder <= divide_denominator;
            end else if (timer != 11'(RANGE_LAG)) begin
              // waiting for the decision
            end else if (kv_difference[12] || kv_difference[11:0] < kv_floor) begin
              state_reg  <= FAIL;
              fail_cause <= CAUSE_KV;
            end else if (!in_range) begin
              state_reg  <= FAIL;
              fail_cause <= CAUSE_RANGE;
            end else begin
              state_reg          <= DIVIDE;
              divide_for_step    <= 1'b0;
              divide_ratio       <= ratio_active;
              divide_remainder   <= ({10'd0, ratio_active} << 1) + 34'(kv_difference[11:0]) * 34'd1152;
              divide_denominator <= (34'(kv_difference[11:0]) * 34'd2304) << 7;
              divide_quotient    <= '0;
              divide_bit         <= 4'd8;
              divide_overflow    <= 1'b0;
            end
          end

          // PUMP CODE
          DIVIDE: begin
            if (divide_bit != 4'd0) begin
              if (divide_bit == 4'd8 && divide_remainder >= (divide_denominator << 1))
                divide_overflow <= 1'b1;
              if (!divide_difference[34]) begin
                divide_remainder <= divide_difference[33:0];
                divide_quotient[3'(divide_bit - 4'd1)] <= 1'b1;
              end
              divide_denominator <= divide_denominator >> 1;
              divide_bit <= divide_bit - 4'd1;
            end else if (divide_for_step) begin
              if (!code_override_enable
                  && (divide_overflow || divide_quotient < CODE_MIN || divide_quotient > CODE_MAX)) begin
                state_reg          <= RUN;
                step_refused_range <= 1'b1;
              end else begin
                state_reg     <= APPLY;
                mash_fraction <= divide_ratio[19:0];
              end
            end else if (code_override_enable) begin
              code          <= code_override;
              state_reg     <= PRESET;
              tap           <= TAP_MIDDLE;
              ratio_live    <= 1'b1;
              mash_fraction <= ratio_active[19:0];
              timer         <= '0;
            end else if (divide_overflow || divide_quotient < CODE_MIN || divide_quotient > CODE_MAX) begin
              state_reg  <= FAIL;
              fail_cause <= CAUSE_CODE;
            end else begin
              code          <= divide_quotient[6:0];
              state_reg     <= PRESET;
              tap           <= TAP_MIDDLE;
              ratio_live    <= 1'b1;
              mash_fraction <= ratio_active[19:0];
              timer         <= '0;
            end
          end

          // New ratio and its pump code on the same REF edge.
          APPLY: begin
            state_reg     <= RUN;
            ratio_active  <= divide_ratio;
            step_accepted <= 1'b1;
            if (!code_override_enable) code <= divide_quotient[6:0];
          end

          // The preset opens, the ratio select aligns and the PFD starts on one REF edge.
          PRESET: begin
            if (timer == 11'(SETTLE_CYCLES - 1)) begin
              state_reg <= RUN;
              pre       <= 1'b0;
              en        <= 1'b1;
            end
          end

          // IN LOCK
          // A step's write moves to STEP_CHECK, which runs the range test and then decides.
          RUN, STEP_CHECK: begin
            // The window fault is the only restart that the logic makes by itself. A lost FB count
            // drops LOCKED in viglo_lock but leaves EN high, so the loop stays released.
            if (window_fault) begin
              state_reg    <= SETTLE;
              en           <= 1'b0;
              pre          <= 1'b1;
              tap          <= TAP_MIDDLE;
              ratio_live   <= 1'b0;
              timer        <= '0;
              self_restart <= 1'b1;
            end else if (state_reg == RUN) begin
              if (step_request) begin
                state_reg <= STEP_CHECK;
                timer     <= '0;
              end
            end else if (timer == 11'd0) begin
              divide_remainder   <= 34'(range_offset);
              divide_denominator <= 34'(range_product);
            end else if (timer == 11'd1) begin
              divide_denominator <= (divide_denominator << 7) + (divide_denominator << 4);
            end else if (timer == 11'd2) begin
              in_range     <= divide_remainder <= divide_denominator;
              step_size_ok <= 24'(distance({4'd0, step_target}, {4'd0, ratio_active})) <= STEP_LIMIT;
            end else if (timer == 11'(RANGE_LAG)) begin
              state_reg <= RUN;
              if (!step_size_ok) step_refused_size <= 1'b1;
              if (!in_range) step_refused_range <= 1'b1;
              if (step_size_ok && in_range) begin
                state_reg          <= DIVIDE;
                divide_for_step    <= 1'b1;
                divide_ratio       <= step_target;
                divide_remainder   <= ({10'd0, step_target} << 1) + 34'(kv_count) * 34'd1152;
                divide_denominator <= (34'(kv_count) * 34'd2304) << 7;
                divide_quotient    <= '0;
                divide_bit         <= 4'd8;
                divide_overflow    <= 1'b0;
              end
            end
          end

          FAIL: begin
            cal_fail <= 1'b1;
            en       <= 1'b0;
            pre      <= 1'b1;
            tap      <= TAP_MIDDLE;
          end

          default: state_reg <= FAIL;
        endcase

        // A step asked for while no loop runs is refused as a size error.
        if (step_request && state_reg != RUN) step_refused_size <= 1'b1;
      end
    end
  end

endmodule
