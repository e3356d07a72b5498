// Testbench that logs the modulator output at every REF edge for the bit-true comparison.
`timescale 1ns / 1ps

module viglo_mash_tb;

  logic              ref_clk = 1'b0;
  logic              rst_n;
  logic       [19:0] fraction;
  logic signed [3:0] y;

  viglo_mash dut (.ref_clk(ref_clk), .rst_n(rst_n), .fraction(fraction), .y(y));

  // SCHEDULE
  // Fraction codes change between edges, at the falling REF edge.
  int unsigned first_code = 13107;
  int unsigned second_code = 0;
  int unsigned third_code = 13107;
  int          first_cycles = 1 << 18;
  int          second_cycles = 256;
  int          third_cycles = 256;
  int          log_file;
  int          edge_index = 0;
  int          total;

  always #5 ref_clk = ~ref_clk;

  initial begin
    void'($value$plusargs("first_code=%d", first_code));
    void'($value$plusargs("second_code=%d", second_code));
    void'($value$plusargs("third_code=%d", third_code));
    void'($value$plusargs("first_cycles=%d", first_cycles));
    void'($value$plusargs("second_cycles=%d", second_cycles));
    void'($value$plusargs("third_cycles=%d", third_cycles));
    total = first_cycles + second_cycles + third_cycles;
    log_file = $fopen("mash.log", "w");

    fraction = first_code[19:0];
    rst_n = 1'b0;
    #12;
    if ($isunknown(y)) $fdisplay(log_file, "X reset");
    rst_n = 1'b1;
  end

  always @(negedge ref_clk) begin
    if (rst_n === 1'b1) begin
      if (edge_index < first_cycles) fraction <= first_code[19:0];
      else if (edge_index < first_cycles + second_cycles) fraction <= second_code[19:0];
      else fraction <= third_code[19:0];
    end
  end

  // One line per edge: the code that the edge loaded and the output after it.
  always @(posedge ref_clk) begin
    if (rst_n === 1'b1) begin
      #1;
      if ($isunknown(y)) $fdisplay(log_file, "X %0d", edge_index);
      $fdisplay(log_file, "%0d %0d", fraction, y);
      edge_index = edge_index + 1;
      if (edge_index == total) begin
        $fclose(log_file);
        $finish;
      end
    end
  end

endmodule
