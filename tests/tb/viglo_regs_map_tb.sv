// Register port driver for the register map test: viglo_top and a bare viglo_regs on one bus.
`timescale 1ns / 1ps

module viglo_regs_map_tb;

  // BUS AND TOP
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic  [3:0] address = '0;
  logic [31:0] write_data = '0;
  logic        write_enable = 1'b0;
  logic [31:0] top_read, regs_read;
  logic  [3:0] p;
  logic        regen, en, pre, locked, cal_fail, cken;
  logic  [1:0] tap;
  logic  [3:0] band;
  logic  [6:0] code;

  always #5 ref_clk = ~ref_clk;

  // FB idle, PHOK high and VCTRL inside its window. With FB idle the FB-domain flip-flops are set
  // only by the falling edge of rst_n, so rst_n starts high.
  viglo_top top (
      .ref_clk(ref_clk), .rst_n(rst_n), .fb(1'b0), .phok(1'b1), .whi(1'b0), .wlo(1'b0),
      .address(address), .write_data(write_data), .write_enable(write_enable), .read_data(top_read),
      .p(p), .regen(regen), .en(en), .pre(pre), .tap(tap), .band(band), .code(code), .locked(locked),
      .cal_fail(cal_fail), .cken(cken));

  // BARE REGISTER BLOCK
  // Its status inputs come from the command file, and its outputs are printed.
  logic  [3:0] in_state = '0;
  logic        in_locked = 1'b0, in_cal_fail = 1'b0;
  logic  [1:0] in_fail_cause = '0;
  logic        in_whi = 1'b0, in_wlo = 1'b0, in_aligned = 1'b0, in_en = 1'b0, in_counting = 1'b0;
  logic        in_count_fault = 1'b0;
  logic  [3:0] in_band = '0;
  logic  [6:0] in_code = '0;
  logic [11:0] in_kv_count = '0, in_band_count = '0;
  logic [23:0] in_active_ratio = '0;
  logic        in_step_accepted = 1'b0, in_step_refused_size = 1'b0, in_step_refused_range = 1'b0;
  logic        in_stepping = 1'b0;
  logic        in_self_restart = 1'b0;

  logic        out_run, out_clk_free, out_restart_request, out_step_request;
  logic [23:0] out_target, out_step_target;
  logic  [7:0] out_accept_width;
  logic [11:0] out_kv_floor;
  logic        out_band_override_enable, out_code_override_enable;
  logic  [3:0] out_band_override;
  logic  [6:0] out_code_override;

  viglo_regs regs (
      .ref_clk(ref_clk), .rst_n(rst_n), .address(address), .write_data(write_data),
      .write_enable(write_enable), .read_data(regs_read),
      .run(out_run), .clk_free(out_clk_free), .target(out_target), .restart_request(out_restart_request),
      .step_request(out_step_request), .step_target(out_step_target), .accept_width(out_accept_width),
      .kv_floor(out_kv_floor), .band_override_enable(out_band_override_enable),
      .band_override(out_band_override), .code_override_enable(out_code_override_enable),
      .code_override(out_code_override),
      .state(in_state), .locked(in_locked), .cal_fail(in_cal_fail), .fail_cause(in_fail_cause),
      .whi(in_whi), .wlo(in_wlo), .aligned(in_aligned), .en(in_en), .counting(in_counting),
      .count_fault(in_count_fault), .band(in_band), .code(in_code), .kv_count(in_kv_count),
      .band_count(in_band_count), .active_ratio(in_active_ratio), .step_accepted(in_step_accepted),
      .step_refused_size(in_step_refused_size), .step_refused_range(in_step_refused_range),
      .stepping(in_stepping), .self_restart(in_self_restart));

  // PORT LISTS
  // The test reads these names and widths from the log, so the command file indexes them.
  task automatic list_ports();
    $display("INPUT 0 state %0d", $bits(in_state));
    $display("INPUT 1 locked %0d", $bits(in_locked));
    $display("INPUT 2 cal_fail %0d", $bits(in_cal_fail));
    $display("INPUT 3 fail_cause %0d", $bits(in_fail_cause));
    $display("INPUT 4 whi %0d", $bits(in_whi));
    $display("INPUT 5 wlo %0d", $bits(in_wlo));
    $display("INPUT 6 aligned %0d", $bits(in_aligned));
    $display("INPUT 7 en %0d", $bits(in_en));
    $display("INPUT 8 counting %0d", $bits(in_counting));
    $display("INPUT 9 count_fault %0d", $bits(in_count_fault));
    $display("INPUT 10 band %0d", $bits(in_band));
    $display("INPUT 11 code %0d", $bits(in_code));
    $display("INPUT 12 kv_count %0d", $bits(in_kv_count));
    $display("INPUT 13 band_count %0d", $bits(in_band_count));
    $display("INPUT 14 active_ratio %0d", $bits(in_active_ratio));
    $display("INPUT 15 step_accepted %0d", $bits(in_step_accepted));
    $display("INPUT 16 step_refused_size %0d", $bits(in_step_refused_size));
    $display("INPUT 17 step_refused_range %0d", $bits(in_step_refused_range));
    $display("INPUT 18 stepping %0d", $bits(in_stepping));
    $display("INPUT 19 self_restart %0d", $bits(in_self_restart));
    $display("OUTPUT 0 run %0d", $bits(out_run));
    $display("OUTPUT 1 target %0d", $bits(out_target));
    $display("OUTPUT 2 restart_request %0d", $bits(out_restart_request));
    $display("OUTPUT 3 step_request %0d", $bits(out_step_request));
    $display("OUTPUT 4 step_target %0d", $bits(out_step_target));
    $display("OUTPUT 5 accept_width %0d", $bits(out_accept_width));
    $display("OUTPUT 6 kv_floor %0d", $bits(out_kv_floor));
    $display("OUTPUT 7 band_override_enable %0d", $bits(out_band_override_enable));
    $display("OUTPUT 8 band_override %0d", $bits(out_band_override));
    $display("OUTPUT 9 code_override_enable %0d", $bits(out_code_override_enable));
    $display("OUTPUT 10 code_override %0d", $bits(out_code_override));
    $display("OUTPUT 11 clk_free %0d", $bits(out_clk_free));
  endtask

  task automatic set_input(input int index, input logic [31:0] value);
    case (index)
      0:  in_state = value[3:0];
      1:  in_locked = value[0];
      2:  in_cal_fail = value[0];
      3:  in_fail_cause = value[1:0];
      4:  in_whi = value[0];
      5:  in_wlo = value[0];
      6:  in_aligned = value[0];
      7:  in_en = value[0];
      8:  in_counting = value[0];
      9:  in_count_fault = value[0];
      10: in_band = value[3:0];
      11: in_code = value[6:0];
      12: in_kv_count = value[11:0];
      13: in_band_count = value[11:0];
      14: in_active_ratio = value[23:0];
      15: in_step_accepted = value[0];
      16: in_step_refused_size = value[0];
      17: in_step_refused_range = value[0];
      18: in_stepping = value[0];
      19: in_self_restart = value[0];
      default: begin
        $display("ERROR no input %0d", index);
        $finish(1);
      end
    endcase
  endtask

  // COMMANDS
  // Every command starts and ends just after a falling REF edge.
  //   X          reset for two cycles
  //   W a d      write d to address a on the next rising edge
  //   R a        read address a, printed after the next rising edge
  //   S i v      drive input i of the bare block
  //   O          print the bare block's outputs
  //   C n        n idle cycles
  string  path;
  integer file, count, operand_a, operand_b;
  byte    operation;

  initial begin
    if (!$value$plusargs("commands=%s", path)) begin
      $display("ERROR no +commands= file");
      $finish(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR cannot open %s", path);
      $finish(1);
    end
    list_ports();
    @(negedge ref_clk);

    forever begin
      count = $fscanf(file, " %c", operation);
      if (count != 1) break;
      case (operation)
        "X": begin
          rst_n = 1'b0;
          repeat (2) @(negedge ref_clk);
          rst_n = 1'b1;
          // viglo_top leaves reset on the second REF edge
          repeat (3) @(negedge ref_clk);
        end
        "W": begin
          if ($fscanf(file, " %h %h", operand_a, operand_b) != 2) begin
            $display("ERROR bad write command");
            $finish(1);
          end
          address = operand_a[3:0];
          write_data = operand_b;
          write_enable = 1'b1;
          @(negedge ref_clk);
          write_enable = 1'b0;
          write_data = '0;
        end
        "R": begin
          if ($fscanf(file, " %h", operand_a) != 1) begin
            $display("ERROR bad read command");
            $finish(1);
          end
          address = operand_a[3:0];
          @(negedge ref_clk);
          $display("READ %h %h %h", address, top_read, regs_read);
        end
        "S": begin
          if ($fscanf(file, " %d %h", operand_a, operand_b) != 2) begin
            $display("ERROR bad input command");
            $finish(1);
          end
          set_input(operand_a, operand_b);
        end
        "O": begin
          $display("PORTS %h %h %h %h %h %h %h %h %h %h %h %h", out_run, out_target, out_restart_request,
                   out_step_request, out_step_target, out_accept_width, out_kv_floor,
                   out_band_override_enable, out_band_override, out_code_override_enable,
                   out_code_override, out_clk_free);
        end
        "C": begin
          if ($fscanf(file, " %d", operand_a) != 1) begin
            $display("ERROR bad idle command");
            $finish(1);
          end
          repeat (operand_a) @(negedge ref_clk);
        end
        default: begin
          $display("ERROR unknown command %c", operation);
          $finish(1);
        end
      endcase
    end

    $display("END");
    $finish(0);
  end

endmodule
