// Pipelined 20-bit MASH 1-1-1 that sets the fractional part of the divider ratio.
`timescale 1ns / 1ps

module viglo_mash (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic       [19:0] fraction,
    output logic signed [3:0] y,         // -3 to +4
    output logic signed [9:0] phase      // sum of y less F, 1/256 of an oscillator period, see below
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

  // ACCUMULATED PHASE
  // With c the carries and r the residues of the three stages, y = F - (1 - z^-1)^3 r3 in units
  // of 2^-20 (F four edges late), so the sum of y less F is -(1 - z^-1)^2 r3: the divider's phase
  // step that the loop cannot follow, within two oscillator periods. After edge n the residues
  // give that sum through the y of edge n+1. It is kept to the top eight bits of r3, within 4/256
  // of a period, which the lock detector's trust test needs. F = 0 clears it with the rest.
  logic        [7:0] residue3_d1, residue3_d2;

  assign phase = -($signed({2'b00, residue3[19:12]}) - $signed({1'b0, residue3_d1, 1'b0})
                   + $signed({2'b00, residue3_d2}));

  // CLOCK GATES
  // In integer mode, once F = 0 has cleared every register, they hold zeros with their clock
  // stopped until F is nonzero again. The input register takes its clock only when F changes.
  logic idle;         // the registers were cleared on the last edge
  logic stage_clk, input_clk;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) idle <= 1'b1;
    else        idle <= clear;
  end

  viglo_icg stage_gate (.clk(ref_clk), .enable(!(clear && idle)), .gated_clk(stage_clk));
  viglo_icg input_gate (.clk(ref_clk), .enable(fraction != fraction_reg), .gated_clk(input_clk));

  always_ff @(posedge input_clk or negedge rst_n) begin
    if (!rst_n) fraction_reg <= '0;
    else        fraction_reg <= fraction;
  end

  // STAGES
  always_ff @(posedge stage_clk or negedge rst_n) begin
    if (!rst_n) begin
      {carry1, residue1} <= '0;
      {carry2, residue2} <= '0;
      {carry3, residue3} <= '0;
      {carry1_d1, carry1_d2, carry2_d1, carry2_d2, carry3_d1, carry3_d2} <= '0;
      {residue3_d1, residue3_d2} <= '0;
      y <= '0;
    end else if (clear) begin
      {carry1, residue1} <= '0;
      {carry2, residue2} <= '0;
      {carry3, residue3} <= '0;
      {carry1_d1, carry1_d2, carry2_d1, carry2_d2, carry3_d1, carry3_d2} <= '0;
      {residue3_d1, residue3_d2} <= '0;
      y <= '0;
    end else begin
      {carry1, residue1} <= {1'b0, residue1} + {1'b0, fraction_reg};
      {carry2, residue2} <= {1'b0, residue2} + {1'b0, residue1};
      {carry3, residue3} <= {1'b0, residue3} + {1'b0, residue2};
      carry1_d1 <= carry1;
      carry1_d2 <= carry1_d1;
      carry2_d1 <= carry2;
      carry2_d2 <= carry2_d1;
      carry3_d1 <= carry3;
      carry3_d2 <= carry3_d1;
      residue3_d1 <= residue3[19:12];
      residue3_d2 <= residue3_d1;
      y <= y_next;
    end
  end

endmodule
