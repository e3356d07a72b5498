// Register block: control, ratio, in-loop steps, limits, overrides and status.
`timescale 1ns / 1ps

module viglo_regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic  [3:0] address,
    input  logic [31:0] write_data,
    input  logic        write_enable,
    output logic [31:0] read_data,
    // to the sequencer
    output logic        run,
    output logic        clk_free,
    output logic [23:0] target,
    output logic        restart_request,
    output logic        step_request,
    output logic [23:0] step_target,
    output logic  [7:0] accept_width,
    output logic [11:0] kv_floor,
    output logic        band_override_enable,
    output logic  [3:0] band_override,
    output logic        code_override_enable,
    output logic  [6:0] code_override,
    // status
    input  logic  [3:0] state,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic  [1:0] fail_cause,
    input  logic        whi,
    input  logic        wlo,
    input  logic        aligned,
    input  logic        en,
    input  logic        counting,
    input  logic        count_fault,
    input  logic  [3:0] band,
    input  logic  [6:0] code,
    input  logic [11:0] kv_count,
    input  logic [11:0] band_count,
    input  logic [23:0] active_ratio,
    input  logic        step_accepted,
    input  logic        step_refused_size,
    input  logic        step_refused_range,
    input  logic        stepping,
    input  logic        self_restart
);

  localparam logic [3:0] CONTROL = 4'h0, RATIO = 4'h1, STEP = 4'h2, LIMITS = 4'h3,
                         OVERRIDE = 4'h4, STATUS = 4'h8, CALIBRATION = 4'h9,
                         BAND_COUNT = 4'hA, ACTIVE = 4'hB;
  localparam logic [23:0] RATIO_RESET = {4'd9, 20'd0};   // 900 MHz
  localparam logic [7:0]  ACCEPT_RESET = 8'd47;          // 0.046 VDD
  localparam logic [11:0] KV_FLOOR_RESET = 12'd64;       // 0.5 GHz/V at 1.8 V

  // N from 7 to 10, and no fraction with N = 10, which would pass 1 GHz.
  function automatic logic legal(input logic [23:0] ratio);
    return ratio[23:20] >= 4'd7 && ratio[23:20] <= 4'd10
        && !(ratio[23:20] == 4'd10 && ratio[19:0] != 20'd0);
  endfunction

  // WRITES
  logic error_ratio, error_step, error_range, lock_lost, count_error, restarted;
  logic locked_before;
  logic step_pending;

  // A step is pending from its write until the sequencer refuses, applies or abandons it.
  assign step_pending = step_request || stepping;

  // Written registers
  // Clocked only on a write, or on an applied step for RATIO.
  logic write_clk;

  viglo_icg write_gate (
      .clk      (ref_clk),
      .enable   (write_enable || step_accepted),
      .gated_clk(write_clk)
  );

  always_ff @(posedge write_clk or negedge rst_n) begin
    if (!rst_n) begin
      run                  <= 1'b0;
      clk_free             <= 1'b0;
      target               <= RATIO_RESET;
      step_target          <= RATIO_RESET;
      accept_width         <= ACCEPT_RESET;
      kv_floor             <= KV_FLOOR_RESET;
      band_override_enable <= 1'b0;
      band_override        <= '0;
      code_override_enable <= 1'b0;
      code_override        <= 7'd64;
    end else begin
      // RATIO follows the applied ratio, unless a RATIO write on the apply edge has just asked for a restart.
      if (step_accepted && !restart_request) target <= active_ratio;

      if (write_enable) begin
        case (address)
          CONTROL: begin
            run      <= write_data[0];
            clk_free <= write_data[2];
          end
          RATIO: begin
            if (legal(write_data[23:0])) target <= write_data[23:0];
          end
          STEP: begin
            if (legal(write_data[23:0]) && !step_pending) step_target <= write_data[23:0];
          end
          LIMITS: begin
            accept_width <= write_data[7:0];
            kv_floor     <= write_data[19:8];
          end
          OVERRIDE: begin
            band_override_enable <= write_data[0];
            band_override        <= write_data[4:1];
            code_override_enable <= write_data[5];
            code_override        <= write_data[12:6];
          end
          default: ;
        endcase
      end
    end
  end

  // Requests and sticky flags
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      restart_request <= 1'b0;
      step_request    <= 1'b0;
      error_ratio     <= 1'b0;
      error_step      <= 1'b0;
      error_range     <= 1'b0;
      lock_lost       <= 1'b0;
      count_error     <= 1'b0;
      restarted       <= 1'b0;
      locked_before   <= 1'b0;
    end else begin
      restart_request <= 1'b0;
      step_request    <= 1'b0;
      locked_before   <= locked;

      if (step_refused_size) error_step <= 1'b1;
      if (step_refused_range) error_range <= 1'b1;
      if (locked_before && !locked && en) lock_lost <= 1'b1;
      if (count_fault) count_error <= 1'b1;
      if (self_restart) restarted <= 1'b1;

      if (write_enable) begin
        case (address)
          CONTROL: begin
            if (write_data[1]) begin
              error_ratio  <= 1'b0;
              error_step   <= 1'b0;
              error_range  <= 1'b0;
              lock_lost    <= 1'b0;
              count_error  <= 1'b0;
              restarted    <= 1'b0;
            end
          end
          RATIO: begin
            if (legal(write_data[23:0])) restart_request <= 1'b1;
            else                         error_ratio <= 1'b1;
          end
          STEP: begin
            if (!legal(write_data[23:0])) error_ratio <= 1'b1;
            if (step_pending) error_step <= 1'b1;
            if (legal(write_data[23:0]) && !step_pending) step_request <= 1'b1;
          end
          default: ;
        endcase
      end
    end
  end

  // READS
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      case (address)
        CONTROL:     read_data <= {29'd0, clk_free, 1'b0, run};
        RATIO:       read_data <= {8'd0, target};
        STEP:        read_data <= {8'd0, step_target};
        LIMITS:      read_data <= {12'd0, kv_floor, accept_width};
        OVERRIDE:    read_data <= {19'd0, code_override, code_override_enable, band_override,
                                   band_override_enable};
        STATUS:      read_data <= {13'd0, restarted, count_error, counting, en, aligned, wlo, whi, lock_lost,
                                   error_range, error_step, error_ratio, fail_cause, cal_fail, locked, state};
        CALIBRATION: read_data <= {8'd0, kv_count, 1'b0, code, band};
        BAND_COUNT:  read_data <= {20'd0, band_count};
        ACTIVE:      read_data <= {8'd0, active_ratio};
        default:     read_data <= '0;
      endcase
    end
  end

endmodule
