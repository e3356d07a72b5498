// Integrated clock gate: the kit's latch-and-AND cell, with its function for simulation.
`timescale 1ns / 1ps

module viglo_icg (
    input  logic clk,
    input  logic enable,      // taken while clk is low
    output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched <= enable;
  end

  assign gated_clk = clk && enable_latched;
`endif

endmodule
