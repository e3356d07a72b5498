// Testbench of the modulator's phase output against the sum of y less F kept here in full.
`timescale 1ns / 1ps

module viglo_mash_phase_tb;

  logic              ref_clk = 1'b0;
  logic              rst_n = 1'b0;
  logic       [19:0] fraction = 20'd13107;
  logic signed [3:0] y;
  logic signed [9:0] phase;

  viglo_mash dut (.ref_clk(ref_clk), .rst_n(rst_n), .fraction(fraction), .y(y), .phase(phase));

  always #5 ref_clk = ~ref_clk;

  // y after edge n holds F of edge n-4, so the sum takes F four edges late; F = 0 clears both.
  localparam int EDGES = 200000;
  localparam longint PERIOD_UNITS = 1 << 20;
  longint            sum = 0;
  longint            fraction_delay [4];
  logic signed [9:0] phase_before = '0;
  int                edge_index = 0;
  int                checked = 0;
  int                worst = 0;
  bit                cleared = 0;

  initial begin
    for (int index = 0; index < 4; index++) fraction_delay[index] = 0;
    #22 rst_n = 1'b1;
  end

  always @(posedge ref_clk) begin
    int error;
    if (rst_n) begin
      #1;
      if (dut.clear) begin
        sum = 0;
        for (int index = 0; index < 4; index++) fraction_delay[index] = 0;
        cleared = 1;
      end else begin
        sum += longint'(y) * PERIOD_UNITS - fraction_delay[3];
        for (int index = 3; index > 0; index--) fraction_delay[index] = fraction_delay[index - 1];
        fraction_delay[0] = fraction;
        // The phase of the edge before predicts the sum through this edge's y.
        if (!cleared && edge_index > 0) begin
          error = int'(phase_before) * (PERIOD_UNITS / 256) - int'(sum);
          if (error < 0) error = -error;
          if (error > worst) worst = error;
          checked++;
        end
        cleared = 0;
      end
      phase_before = phase;
      edge_index++;
      // a large code, integer mode and a small code after it
      if (edge_index == 3000) fraction = 20'd524365;
      if (edge_index == 6000) fraction = 20'd0;
      if (edge_index == 6100) fraction = 20'd999;
      if (edge_index == EDGES) begin
        $display("PHASE checked %0d worst %0d", checked, worst);
        $finish;
      end
    end
  end

endmodule
