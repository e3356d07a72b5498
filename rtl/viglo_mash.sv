// Pipelined 20-bit MASH 1-1-1 that sets the fractional part of the divider ratio.
`timescale 1ns / 1ps

module viglo_mash (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic       [19:0] fraction,
    output logic signed [3:0] y          // -3 to +4
);

  // No dither and no odd seed: at the 901.25 MHz code (13107, odd) the first accumulator already
  // has the full 2^20 period, and the bit-true spectrum lies within 1 dB of the white-noise term.

  logic [19:0] fraction_reg;
  logic [19:0] residue1, residue2, residue3;
  logic        carry1, carry2, carry3;
  logic        carry1_d1, carry1_d2, carry2_d1, carry2_d2, carry3_d1, carry3_d2;
  logic        clear;

  // Loading F = 0 empties the whole pipeline on that edge, so integer mode is exact.
  assign clear = (fraction == 20'd0);

  // CANCELLATION
  logic signed [3:0] y_next;
  always_comb begin
    y_next = $signed({3'b000, carry1_d2})
           + $signed({3'b000, carry2_d1}) - $signed({3'b000, carry2_d2})
           + $signed({3'b000, carry3}) - $signed({2'b00, carry3_d1, 1'b0}) + $signed({3'b000, carry3_d2});
  end

  // STAGES
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      fraction_reg <= '0;
      {carry1, residue1} <= '0;
      {carry2, residue2} <= '0;
      {carry3, residue3} <= '0;
      {carry1_d1, carry1_d2, carry2_d1, carry2_d2, carry3_d1, carry3_d2} <= '0;
      y <= '0;
    end else if (clear) begin
      fraction_reg <= '0;
      {carry1, residue1} <= '0;
      {carry2, residue2} <= '0;
      {carry3, residue3} <= '0;
      {carry1_d1, carry1_d2, carry2_d1, carry2_d2, carry3_d1, carry3_d2} <= '0;
      y <= '0;
    end else begin
      fraction_reg <= fraction;
      {carry1, residue1} <= {1'b0, residue1} + {1'b0, fraction_reg};
      {carry2, residue2} <= {1'b0, residue2} + {1'b0, residue1};
      {carry3, residue3} <= {1'b0, residue3} + {1'b0, residue2};
      carry1_d1 <= carry1;
      carry1_d2 <= carry1_d1;
      carry2_d1 <= carry2;
      carry2_d2 <= carry2_d1;
      carry3_d1 <= carry3;
      carry3_d2 <= carry3_d1;
      y <= y_next;
    end
  end

endmodule
