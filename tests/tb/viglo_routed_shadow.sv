// The routed netlist of viglo_top beside the logic testbench's RTL, for an activity dump of every cell.
`timescale 1ns / 1ps

// A second top module: compile it with viglo_logic_tb and the routed netlist, whose module is
// renamed viglo_top_routed, and the kit's cell models (FUNCTIONAL, UNIT_DELAY=#1). The unit delay
// on each flip-flop keeps the zero-delay clock tree free of races.
module viglo_routed_shadow;

  // ROUTED NETLIST
  logic [31:0] read_data;
  logic  [3:0] p;
  logic        regen, en, pre;
  logic  [1:0] tap;
  logic  [3:0] band;
  logic  [6:0] code;
  logic        locked, cal_fail, cken;

  viglo_top_routed routed (
      .ref_clk(viglo_logic_tb.ref_clk), .rst_n(viglo_logic_tb.rst_n), .fb(viglo_logic_tb.fb),
      .phok(viglo_logic_tb.phok), .whi(viglo_logic_tb.whi), .wlo(viglo_logic_tb.wlo),
      .address(viglo_logic_tb.address), .write_data(viglo_logic_tb.write_data),
      .write_enable(viglo_logic_tb.write_enable), .read_data(read_data), .p(p), .regen(regen), .en(en),
      .pre(pre), .tap(tap), .band(band), .code(code), .locked(locked), .cal_fail(cal_fail), .cken(cken));

  // DUMP AND COMPARISON
  // Joins the testbench's dump in the time step that opens it. Outputs are compared with the RTL's
  // at each falling REF edge of the window, far from the REF and FB edges in lock.
  int differences = 0;

  initial begin : window
    if ($test$plusargs("vcd=")) begin
      @(viglo_logic_tb.activity_dump.opened);
      $dumpvars(0, routed);
      repeat (viglo_logic_tb.activity_dump.dump_cycles) begin
        @(negedge viglo_logic_tb.ref_clk);
        if ({read_data, p, regen, en, pre, tap, band, code, locked, cal_fail, cken} !==
            {viglo_logic_tb.read_data, viglo_logic_tb.p, viglo_logic_tb.regen, viglo_logic_tb.en,
             viglo_logic_tb.pre, viglo_logic_tb.tap, viglo_logic_tb.band, viglo_logic_tb.code,
             viglo_logic_tb.locked, viglo_logic_tb.cal_fail, viglo_logic_tb.cken})
          differences++;
      end
      $display("INFO %s routed netlist outputs differ from the RTL in %0d of %0d REF cycles", viglo_logic_tb.case_name,
               differences, viglo_logic_tb.activity_dump.dump_cycles);
    end
  end

endmodule
