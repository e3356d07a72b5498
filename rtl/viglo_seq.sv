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
    output logic        counting               // a count window is open
);

  localparam logic [3:0] IDLE = 4'd0, REG_UP = 4'd1, SETTLE = 4'd2, SEARCH = 4'd3,
                         NEIGHBOUR = 4'd4, KV_LOW = 4'd5, KV_HIGH = 4'd6, CHECK = 4'd7,
                         DIVIDE = 4'd8, PRESET = 4'd9, RUN = 4'd10, APPLY = 4'd11,
                         FAIL = 4'd15;

  localparam int SETTLE_CYCLES = 512;
  // The first preset charges the filter from 0 V, which takes up to 7.1 us to come within 1 mV.
  localparam int START_CYCLES = 1024;
  localparam int BAND_GAP = 16;               // band change to count, for the FB crossing
  localparam int BAND_CYCLES = 256;
  localparam int KV_CYCLES = 512;
  localparam int COUNT_LAG = 4;               // FB count crossing, kept inside the settling time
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
  logic [3:0]  band_kept;                    // trial bit kept while the count reaches the target

  // Count at or above the target: count 2^15 >= N 2^20 + F.
  function automatic logic reaches(input logic [11:0] count, input logic [23:0] ratio);
    return {count, 15'd0} >= {3'd0, ratio};
  endfunction

  // Predicted VCTRL offset 2 span (T - C) / D, with span = VDD/9, within ACCEPT x VDD/1024.
  // In ratio units that is |R - C 2^15| <= 144 D ACCEPT.
  function automatic logic in_range(input logic [23:0] ratio, input logic [11:0] count,
                                    input logic [11:0] difference, input logic [7:0] width);
    logic [27:0] centre, offset;
    logic [27:0] limit;
    centre = {1'b0, count, 15'd0};
    offset = ({4'd0, ratio} >= centre) ? {4'd0, ratio} - centre : centre - {4'd0, ratio};
    limit  = 28'(difference) * 28'(width) * 28'd144;
    return offset <= limit;
  endfunction

  assign band_kept = reaches(count_edges, ratio_active) ? band : (band & ~trial_bit);

  // CODE DIVIDER
  // code = round(R / (1152 D)) with R = (N + F) 2^20, by restoring division of 2R + 1152 D by
  // 2304 D, one quotient bit a cycle.
  logic [33:0] divide_remainder;
  logic [33:0] divide_denominator;
  logic [7:0]  divide_quotient;
  logic [3:0]  divide_bit;                   // 8 down to 1, 0 when idle
  logic        divide_overflow;
  logic        divide_for_step;
  logic [23:0] divide_ratio;
  logic [33:0] shifted_denominator;

  assign shifted_denominator = divide_denominator << (divide_bit - 4'd1);
  assign stepping = (state_reg == DIVIDE && divide_for_step) || state_reg == APPLY;

  // CONTROL
  always_ff @(posedge ref_clk or negedge rst_n) begin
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
    end else begin
      step_accepted      <= 1'b0;
      step_refused_size  <= 1'b0;
      step_refused_range <= 1'b0;
      timer              <= timer + 11'd1;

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
                if (reaches(count_edges, ratio_active)) begin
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
                if (reaches(count_above, ratio_active)
                    && {3'd0, ratio_active, 1'b0} < {({1'b0, count_above} + {1'b0, count_edges}), 15'd0}) begin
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
                kv_difference <= {1'b0, count_edges} - {1'b0, kv_low_count};
                state_reg     <= CHECK;
              end
            end
          end

          CHECK: begin
            kv_count <= kv_difference[11:0];
            if (kv_difference[12] || kv_difference[11:0] < kv_floor) begin
              state_reg  <= FAIL;
              fail_cause <= CAUSE_KV;
            end else if (!in_range(ratio_active, band_count, kv_difference[11:0], accept_width)) begin
              state_reg  <= FAIL;
              fail_cause <= CAUSE_RANGE;
            end else begin
              state_reg          <= DIVIDE;
              divide_for_step    <= 1'b0;
              divide_ratio       <= ratio_active;
              divide_remainder   <= ({10'd0, ratio_active} << 1) + 34'(kv_difference[11:0]) * 34'd1152;
              divide_denominator <= 34'(kv_difference[11:0]) * 34'd2304;
              divide_quotient    <= '0;
              divide_bit         <= 4'd8;
              divide_overflow    <= 1'b0;
            end
          end

          // PUMP CODE
          DIVIDE: begin
            if (divide_bit != 4'd0) begin
              if (divide_bit == 4'd8 && divide_remainder >= (divide_denominator << 8))
                divide_overflow <= 1'b1;
              if (divide_remainder >= shifted_denominator) begin
                divide_remainder <= divide_remainder - shifted_denominator;
                divide_quotient[3'(divide_bit - 4'd1)] <= 1'b1;
              end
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
          RUN: begin
            if (window_fault) begin
              state_reg  <= SETTLE;
              en         <= 1'b0;
              pre        <= 1'b1;
              tap        <= TAP_MIDDLE;
              ratio_live <= 1'b0;
              timer      <= '0;
            end else if (step_request) begin
              if ((step_target >= ratio_active ? step_target - ratio_active
                                               : ratio_active - step_target) > STEP_LIMIT)
                step_refused_size <= 1'b1;
              if (!in_range(step_target, band_count, kv_count, accept_width))
                step_refused_range <= 1'b1;
              if ((step_target >= ratio_active ? step_target - ratio_active
                                               : ratio_active - step_target) <= STEP_LIMIT
                  && in_range(step_target, band_count, kv_count, accept_width)) begin
                state_reg          <= DIVIDE;
                divide_for_step    <= 1'b1;
                divide_ratio       <= step_target;
                divide_remainder   <= ({10'd0, step_target} << 1) + 34'(kv_count) * 34'd1152;
                divide_denominator <= 34'(kv_count) * 34'd2304;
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
