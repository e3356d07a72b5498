// Modulator and ratio register in one vector-port wrapper for co-simulation in ngspice.
`timescale 1ns / 1ps

module viglo_cosim #(
    parameter int N = 9,          // 7 to 10
    parameter int FRACTION = 0    // 20-bit code
) (
    input  logic [3:0] controls,  // {REF, FB, EN, rst_n}
    output logic [3:0] p
);

  logic              ref_clk, fb, en, rst_n;
  logic signed [3:0] y;
  logic              aligned;   // left to the lock detector in the chip

  assign {ref_clk, fb, en, rst_n} = controls;

  viglo_mash mash (
      .ref_clk (ref_clk),
      .rst_n   (rst_n),
      .fraction(FRACTION[19:0]),
      .y       (y)
  );

  viglo_ratio ratio (
      .ref_clk(ref_clk),
      .fb     (fb),
      .rst_n  (rst_n),
      .en     (en),
      .n      (N[3:0]),
      .y      (y),
      .p      (p),
      .aligned(aligned)
  );

endmodule
