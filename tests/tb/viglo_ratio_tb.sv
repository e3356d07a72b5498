// Open testbench of the modulator and ratio register with a behavioural divider, loop and slips.
`timescale 1ns / 1ps

module viglo_ratio_tb;

  parameter int N = 9;
  parameter int FRACTION = 13107;

  localparam real REF_PERIOD = 10.0;
  localparam real FIRST_REF_EDGE = 5.0;
  // The divider's ratio latches are open from one ring period before the rising FB edge (plus
  // 110 ps) to 70 ps after it.
  localparam real LATCH_OPEN = 0.11;   // ns before the ring edge ahead of FB
  localparam real P_AFTER = 0.1;       // hold asked of p at the FB edge
  localparam real LOOP_GAIN = 0.05;  // behavioural loop pull per FB edge
  localparam int  DISTURB_EDGES = 10;

  logic              ref_clk = 1'b0;
  logic              fb = 1'b0;
  logic              rst_n;
  logic              en = 1'b0;
  logic       [19:0] fraction = FRACTION;
  logic signed [3:0] y;
  logic        [3:0] p;
  logic              aligned;

  viglo_mash mash (.ref_clk(ref_clk), .rst_n(rst_n), .fraction(fraction), .y(y));
  viglo_ratio ratio (.ref_clk(ref_clk), .fb(fb), .rst_n(rst_n), .en(en), .n(N[3:0]), .y(y),
                     .p(p), .aligned(aligned));

  // RUN SETTINGS
  int  cycles = 3000;
  int  en_at = 40;              // REF edge where the pump is enabled
  int  first_fb_at = 8;         // REF edge that the first FB edge follows
  real start_phase = 1.3;       // ns after that REF edge
  int  slip_at = 600;           // FB edge where a disturbance starts, 0 for none
  real slip_ns = 0.0;           // phase added over the disturbance
  int  slip2_at = 0;
  real slip2_ns = 0.0;
  int  log_file;

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("en_at=%d", en_at));
    void'($value$plusargs("start_phase=%f", start_phase));
    void'($value$plusargs("slip_at=%d", slip_at));
    void'($value$plusargs("slip_ns=%f", slip_ns));
    void'($value$plusargs("slip2_at=%d", slip2_at));
    void'($value$plusargs("slip2_ns=%f", slip2_ns));
    log_file = $fopen("ratio.log", "w");
    // Disables the realignment, to show that the checks see a misaligned select.
    if ($test$plusargs("no_realign")) force ratio.fix_next = 1'b0;
  end

  // REFERENCE AND CONTROLS
  int ref_count = 0;
  initial begin
    #(FIRST_REF_EDGE);
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD / 2) ref_clk = 1'b0;
      #(REF_PERIOD / 2);
    end
  end

  initial begin
    rst_n = 1'b0;
    #22 rst_n = 1'b1;
  end

  always @(posedge ref_clk) begin
    $fdisplay(log_file, "W %0d %0d", ref_count, ratio.ratio_next);
    if (ref_count == en_at) en <= 1'b1;
    if (ref_count == cycles) begin
      $fclose(log_file);
      $finish;
    end
    ref_count = ref_count + 1;
  end

  // P STABILITY AROUND RISING FB
  // A violation line names the FB edge and its phase error against the paired REF edge.
  realtime last_p_change = -100.0;
  realtime last_fb_rise = -100.0;
  int      fb_edge = -1;
  real     fb_phase = 0.0;

  // A change at the FB edge itself is the select's own move on that edge, and a change at a
  // REF edge is a slot written there while FB led it; each reaches the divider through a tree and
  // a flip-flop, after its latches have closed. Both are still held to the setup side.
  realtime last_ref_rise = -100.0;

  always @(posedge ref_clk) last_ref_rise = $realtime;

  always @(p) begin
    if ($realtime > last_fb_rise && $realtime > last_ref_rise && $realtime - last_fb_rise < P_AFTER)
      $fdisplay(log_file, "V %0d %0.3f hold %0.3f", fb_edge, fb_phase, $realtime - last_fb_rise);
    last_p_change = $realtime;
  end

  always @(p or aligned or y) begin
    if (rst_n && ($isunknown(p) || $isunknown(aligned) || $isunknown(y)))
      $fdisplay(log_file, "X %0.3f", $realtime);
  end

  // DIVIDER, OSCILLATOR AND LOOP
  // FB edge j is paired with REF edge k as a tri-state detector pairs them, and two edges of one
  // input with none of the other move the pairing by one (a cycle slip).
  initial begin : divider
    real     oscillator_period, phase_error, disturbance, interval;
    int      edge_index, paired, latched;
    realtime rise;

    oscillator_period = REF_PERIOD / (N + FRACTION / 1048576.0);
    #(FIRST_REF_EDGE + first_fb_at * REF_PERIOD + start_phase);
    paired = first_fb_at;
    edge_index = 0;
    forever begin
      rise = $realtime;
      fb = 1'b1;
      latched = (p < 4) ? 4 : p;
      phase_error = rise - (FIRST_REF_EDGE + paired * REF_PERIOD);
      if (phase_error >= REF_PERIOD) begin
        paired = paired + 1;
        phase_error = phase_error - REF_PERIOD;
        $fdisplay(log_file, "S %0d +1", edge_index);
      end else if (phase_error <= -REF_PERIOD) begin
        paired = paired - 1;
        phase_error = phase_error + REF_PERIOD;
        $fdisplay(log_file, "S %0d -1", edge_index);
      end
      if (rise - last_p_change < oscillator_period + LATCH_OPEN)
        $fdisplay(log_file, "V %0d %0.3f setup %0.3f", edge_index, phase_error, rise - last_p_change);
      last_fb_rise = rise;
      fb_edge = edge_index;
      fb_phase = phase_error;
      $fdisplay(log_file, "R %0d %0d %0d %0d %0.3f", edge_index, paired, p, ratio.aligned_fb,
                phase_error);

      disturbance = 0.0;
      if (slip_at > 0 && edge_index >= slip_at && edge_index < slip_at + DISTURB_EDGES)
        disturbance = slip_ns / DISTURB_EDGES;
      if (slip2_at > 0 && edge_index >= slip2_at && edge_index < slip2_at + DISTURB_EDGES)
        disturbance = slip2_ns / DISTURB_EDGES;
      interval = latched * oscillator_period - LOOP_GAIN * phase_error + disturbance;

      #(2 * oscillator_period) fb = 1'b0;
      #(interval - 2 * oscillator_period);
      edge_index = edge_index + 1;
      paired = paired + 1;
    end
  end

endmodule
