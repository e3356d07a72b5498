// Clock generator logic: modulator, ratio register, sequencer, lock detector and registers.
`timescale 1ns / 1ps

module viglo_top (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        phok,
    input  logic        whi,
    input  logic        wlo,
    input  logic  [3:0] address,
    input  logic [31:0] write_data,
    input  logic        write_enable,
    output logic [31:0] read_data,
    output logic  [3:0] p,              // divider ratio, FB domain
    output logic        regen,
    output logic        en,
    output logic        pre,
    output logic  [1:0] tap,            // S1 S0
    output logic  [3:0] band,
    output logic  [6:0] code,
    output logic        locked,
    output logic        cal_fail,
    output logic        cken            // CLK gate enable, to the vco cell
);

  logic              run, clk_free, restart_request, step_request;
  logic       [23:0] target, step_target, active_ratio;
  logic        [7:0] accept_width;
  logic       [11:0] kv_floor, kv_count, band_count, fb_count;
  logic              band_override_enable, code_override_enable;
  logic        [3:0] band_override;
  logic        [6:0] code_override;
  logic        [3:0] ratio_n, state;
  logic       [19:0] ratio_fraction;
  logic        [1:0] fail_cause;
  logic              step_accepted, step_refused_size, step_refused_range, stepping;
  logic signed [3:0] y;
  logic signed [9:0] mash_phase;
  logic              aligned, window_fault, count_fault, whi_sync, wlo_sync, counting;
  logic              self_restart;

  // REF-DOMAIN RESET
  // Asserted with rst_n at once, released on the second REF edge after rst_n rises, so rst_n
  // may rise at any time. The FB domain's resets follow it through their own two flip-flops.
  logic [1:0] reset_sync;
  logic       rst_ref_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign rst_ref_n = reset_sync[1];

  viglo_regs registers (
      .ref_clk             (ref_clk),
      .rst_n               (rst_ref_n),
      .address             (address),
      .write_data          (write_data),
      .write_enable        (write_enable),
      .read_data           (read_data),
      .run                 (run),
      .clk_free            (clk_free),
      .target              (target),
      .restart_request     (restart_request),
      .step_request        (step_request),
      .step_target         (step_target),
      .accept_width        (accept_width),
      .kv_floor            (kv_floor),
      .band_override_enable(band_override_enable),
      .band_override       (band_override),
      .code_override_enable(code_override_enable),
      .code_override       (code_override),
      .state               (state),
      .locked              (locked),
      .cal_fail            (cal_fail),
      .fail_cause          (fail_cause),
      .whi                 (whi_sync),
      .wlo                 (wlo_sync),
      .aligned             (aligned),
      .en                  (en),
      .counting            (counting),
      .count_fault         (count_fault),
      .band                (band),
      .code                (code),
      .kv_count            (kv_count),
      .band_count          (band_count),
      .active_ratio        (active_ratio),
      .step_accepted       (step_accepted),
      .step_refused_size   (step_refused_size),
      .step_refused_range  (step_refused_range),
      .stepping            (stepping),
      .self_restart        (self_restart)
  );

  viglo_seq sequencer (
      .ref_clk             (ref_clk),
      .rst_n               (rst_ref_n),
      .run                 (run),
      .target              (target),
      .restart_request     (restart_request),
      .step_request        (step_request),
      .step_target         (step_target),
      .accept_width        (accept_width),
      .kv_floor            (kv_floor),
      .band_override_enable(band_override_enable),
      .band_override       (band_override),
      .code_override_enable(code_override_enable),
      .code_override       (code_override),
      .fb_count            (fb_count),
      .window_fault        (window_fault),
      .regen               (regen),
      .en                  (en),
      .pre                 (pre),
      .tap                 (tap),
      .band                (band),
      .code                (code),
      .ratio_n             (ratio_n),
      .ratio_fraction      (ratio_fraction),
      .active_ratio        (active_ratio),
      .state               (state),
      .cal_fail            (cal_fail),
      .fail_cause          (fail_cause),
      .kv_count            (kv_count),
      .band_count          (band_count),
      .step_accepted       (step_accepted),
      .step_refused_size   (step_refused_size),
      .step_refused_range  (step_refused_range),
      .stepping            (stepping),
      .counting            (counting),
      .self_restart        (self_restart)
  );

  viglo_mash mash (
      .ref_clk (ref_clk),
      .rst_n   (rst_ref_n),
      .fraction(ratio_fraction),
      .y       (y),
      .phase   (mash_phase)
  );

  viglo_ratio ratio (
      .ref_clk(ref_clk),
      .fb     (fb),
      .rst_n  (rst_ref_n),
      .en     (en),
      .n      (ratio_n),
      .y      (y),
      .p      (p),
      .aligned(aligned)
  );

  viglo_lock lock_detector (
      .ref_clk     (ref_clk),
      .rst_n       (rst_ref_n),
      .fb          (fb),
      .enable      (en),
      .aligned     (aligned),
      .phok        (phok),
      .whi         (whi),
      .wlo         (wlo),
      .phase       (mash_phase),
      .fb_count    (fb_count),
      .locked      (locked),
      .window_fault(window_fault),
      .count_fault (count_fault),
      .whi_sync    (whi_sync),
      .wlo_sync    (wlo_sync)
  );

  // CLOCK GATE ENABLE
  // One flip-flop, since the vco cell's gate takes CKEN into the ring's domain through two more.
  // LOCKED can outlast EN by an edge when the loop opens, and this flip-flop adds one, so the
  // terms that open the loop (RUN cleared, a restart, a window fault) clear CKEN on EN's edge.
  logic loop_opening;

  assign loop_opening = !run || restart_request || window_fault;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) cken <= 1'b0;
    else            cken <= clk_free || (locked && en && !loop_opening);
  end

endmodule
