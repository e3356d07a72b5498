// Modulator and ratio register in one vector-port wrapper for co-simulation in ngspice.
// The femtosecond precision sets the co-simulation's time step, so FB edges are not rounded to 1 ps.
`timescale 1ns / 1fs

module viglo_cosim #(
    parameter int N = 9,          // 7 to 10
    parameter int FRACTION = 0    // 20-bit code
) (
    input  logic [3:0] controls,  // {REF, FB, EN, rst_n}
    output logic [3:0] p
);

  logic              ref_clk, fb, en, rst_n;
  logic signed [3:0] y;
  logic        [3:0] p_register;
  logic        [2:0] written;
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
      .p      (p_register),
      .aligned(aligned)
  );

  // N until the first three REF edges have written every slot, which read zero from reset. The
  // divider then starts at its ratio wherever a bench places REF, so a short run without REF
  // edges in the same places still predicts the FB edges.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) written <= '0;
    else        written <= {written[1:0], 1'b1};
  end

  // The select moves p on the FB edge that the divider has just latched. In the chip p then
  // comes through the FB tree and a flip-flop (or REF's tree and a slot), at least 0.5 ns after
  // the edge, past the 70 ps that the divider's ratio latches hold; the logic here answers in
  // 0.05 ns, so p is delayed by the rest.
  localparam real P_DELAY = 0.45;   // ns

  assign #(P_DELAY) p = written[2] ? p_register : N[3:0];

endmodule

// Modulator, ratio register and a counting divider for the settling run, where the oscillator is
// an event-driven model and the divider lives in logic. The ratio steps from N0 + F0 to N1 + F1
// at the first rising REF edge that sees STEP high.
module viglo_cosim_loop #(
    parameter int N0 = 9,
    parameter int FRACTION0 = 0,
    parameter int N1 = 9,
    parameter int FRACTION1 = 0
) (
    input  logic [4:0] controls,  // {REF, OSC, EN, rst_n, STEP}
    output logic [0:0] fb
);

  logic              ref_clk, osc, en, rst_n, step;
  logic              stepped;
  logic        [3:0] n;
  logic       [19:0] fraction;
  logic signed [3:0] y;
  logic        [3:0] p;
  logic              aligned;

  assign {ref_clk, osc, en, rst_n, step} = controls;

  // RATIO STEP
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) stepped <= 1'b0;
    else if (step) stepped <= 1'b1;
  end

  assign n        = stepped ? N1[3:0] : N0[3:0];
  assign fraction = stepped ? FRACTION1[19:0] : FRACTION0[19:0];

  viglo_mash mash (
      .ref_clk (ref_clk),
      .rst_n   (rst_n),
      .fraction(fraction),
      .y       (y)
  );

  viglo_ratio ratio (
      .ref_clk(ref_clk),
      .fb     (fb[0]),
      .rst_n  (rst_n),
      .en     (en),
      .n      (n),
      .y      (y),
      .p      (p),
      .aligned(aligned)
  );

  // DIVIDER
  // FB rises on the oscillator edge that completes a count of the ratio latched at the previous
  // FB edge, and falls halfway through the count. The slots read zero until the first REF edges
  // write them, and the model counts N0 then rather than 4, so the oscillator's phase before
  // release does not depend on where REF was placed. The ratio never falls under 4 in use.
  logic [3:0] count, ratio_latched;

  always_ff @(posedge osc or negedge rst_n) begin
    if (!rst_n) begin
      count         <= 4'd1;
      ratio_latched <= N0[3:0];
      fb            <= 1'b0;
    end else if (count >= ratio_latched) begin
      count         <= 4'd1;
      ratio_latched <= (p < 4'd4) ? N0[3:0] : p;
      fb            <= 1'b1;
    end else begin
      count <= count + 4'd1;
      if (count == ratio_latched >> 1) fb <= 1'b0;
    end
  end

endmodule
