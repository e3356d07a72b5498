// Self-checking testbench of viglo_top around a behavioural model of the analog loop.
`timescale 1ns / 1ps

module viglo_logic_tb;

  // MODEL PARAMETER SETS
  // Kv/f0 in per volt at VREG = 1.00, 1.125 and 1.25 V is the slope of a parabola in ln f through
  // band 0's CLK frequencies at 0.50, 0.64 and 0.78 of VDD, and band0_at_middle and band_step
  // (relative, per band code) come from bands 0 and 15 at Vmid. All are from the vco bench on the
  // schematic (signoff sim signoff/viglo.toml vco at tt, ss and ff, and benches/crossings.toml at
  // ss_cold, on the ring of commit 72f6eea with the buffer's dummy wire loads of 39cd125). The
  // PFD reset pulse is reset_up_ps of the pfd bench on the schematic (tt, ss, ff and ss_cold).
  // That bench measured PHOK thresholds of 1.19 to 1.48 ns, inside the 1.0 and 1.9 ns that the
  // cases use as bounds.
  string corner_name = "tt";
  real   vdd, gain_low, gain_middle, gain_high;   // Kv/f0 at 1.00, 1.125 and 1.25 V
  real   gain_scale;
  real   band0_at_middle;                          // Hz
  real   band_step;                                // relative, per band code
  real   reset_pulse;                              // ns

  task automatic set_corner(input string name);
    corner_name = name;
    // tt 27 C 1.8 V, ss -40 C 1.71 V, ss 125 C 1.71 V, ff -40 C 1.89 V
    if (name == "tt")           begin vdd = 1.80; gain_low = 2.70; gain_middle = 2.20; gain_high = 1.70; gain_scale = 1.00; band0_at_middle = 1.243e9; band_step = 0.0972; reset_pulse = 0.237; end
    else if (name == "ss_cold") begin vdd = 1.71; gain_low = 4.01; gain_middle = 3.07; gain_high = 2.14; gain_scale = 1.00; band0_at_middle = 0.826e9; band_step = 0.1351; reset_pulse = 0.330; end
    else if (name == "ss_hot")  begin vdd = 1.71; gain_low = 2.44; gain_middle = 1.94; gain_high = 1.44; gain_scale = 1.00; band0_at_middle = 0.924e9; band_step = 0.1157; reset_pulse = 0.302; end
    else if (name == "ff")      begin vdd = 1.89; gain_low = 2.70; gain_middle = 2.24; gain_high = 1.77; gain_scale = 1.00; band0_at_middle = 1.759e9; band_step = 0.0785; reset_pulse = 0.186; end
    // A ring with a quarter of the tt gain, for a Kv count under its floor.
    else if (name == "flat")    begin vdd = 1.80; gain_low = 2.70; gain_middle = 2.20; gain_high = 1.70; gain_scale = 0.25; band0_at_middle = 1.243e9; band_step = 0.0972; reset_pulse = 0.237; end
    // A ring 44% slow at tt, for a target that no band reaches.
    else if (name == "slow")    begin vdd = 1.80; gain_low = 2.70; gain_middle = 2.20; gain_high = 1.70; gain_scale = 1.00; band0_at_middle = 0.70e9; band_step = 0.0972; reset_pulse = 0.237; end
    else                        begin corner_name = "none"; vdd = 1.80; gain_low = 2.70; gain_middle = 2.20; gain_high = 1.70; gain_scale = 1.00; band0_at_middle = 1.243e9; band_step = 0.0972; reset_pulse = 0.237; end
    build_gain_table();
  endtask

  // LOOP CONSTANTS
  localparam real REF_PERIOD = 10.0;        // ns
  localparam int  STEPS = 20;               // model steps a REF period
  localparam real STEP = REF_PERIOD / STEPS;
  localparam real FILTER_R = 4.6e3;
  localparam real FILTER_C1 = 96e-12;
  localparam real FILTER_C2 = 5.4e-12;
  localparam real PRESET_R = 6.9e3;         // ladder and switch, about 1.1 us with R and C1
  localparam real PUMP_UNIT = 0.3125e-6;    // A at 1.8 V
  localparam real FB_HIGH = 2.0;            // oscillator periods
  // The divider's ratio latches are open from one ring period before the rising FB edge (plus
  // 110 ps) to 70 ps after it: 1.54 ns at 0.7 GHz. p must hold still over that window.
  localparam real P_BEFORE = 1.6;           // ns of setup asked of p
  localparam real P_AFTER = 0.1;            // ns of hold asked of p
  localparam real WANDER = 10.0;            // ns of FB wander either side: the detector's pairing
  localparam int  MODULUS = 1 << 20;
  localparam real MODULUS_REAL = 1048576.0;

  // DUT
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb = 1'b0;
  logic        phok = 1'b1;
  logic        whi = 1'b0;
  logic        wlo = 1'b0;
  logic  [3:0] address = '0;
  logic [31:0] write_data = '0;
  logic        write_enable = 1'b0;
  logic [31:0] read_data;
  logic  [3:0] p;
  logic        regen, en, pre;
  logic  [1:0] tap;
  logic  [3:0] band;
  logic  [6:0] code;
  logic        locked, cal_fail, cken;

  viglo_top dut (
      .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .phok(phok), .whi(whi), .wlo(wlo),
      .address(address), .write_data(write_data), .write_enable(write_enable), .read_data(read_data),
      .p(p), .regen(regen), .en(en), .pre(pre), .tap(tap), .band(band), .code(code), .locked(locked),
      .cal_fail(cal_fail), .cken(cken));

  // RUN STATE
  string   case_name = "none";
  int      failures = 0;
  int      checks = 0;
  longint  ref_cycle = 0;
  real     phok_threshold = 1.45;   // ns
  real     leakage = 0.0;           // A drawn from VCTRL
  real     drift = 1.0;             // frequency factor standing in for temperature
  int      swallow = 0;             // FB edges that the divider drops
  real     vctrl, vc1;
  real     gain_table[0:2000];      // ln f / f(Vmid) against V, 1 mV steps

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  task automatic check(input bit condition, input string text);
    checks++;
    if (condition) begin
      $display("CHECK %s PASS %s", case_name, text);
    end else begin
      failures++;
      $display("CHECK %s FAIL %s", case_name, text);
    end
  endtask

  // OSCILLATOR
  function automatic real gain_at(input real v);
    real gain;
    if (v < 1.125) gain = gain_middle + (gain_middle - gain_low) * (v - 1.125) / 0.125;
    else           gain = gain_middle + (gain_high - gain_middle) * (v - 1.125) / 0.125;
    if (gain < 0.3) gain = 0.3;
    if (gain > 6.0) gain = 6.0;
    return gain * gain_scale;
  endfunction

  function automatic real middle();
    return 0.64 * vdd;
  endfunction

  function automatic real tap_voltage(input logic [1:0] select);
    real step_v;
    step_v = 0.1 * vdd / 1.8;
    case (select)
      2'b01:   return middle() - step_v;
      2'b10:   return middle() + step_v;
      default: return middle();
    endcase
  endfunction

  task automatic build_gain_table();
    int start;
    start = $rtoi(middle() * 1000.0 + 0.5);
    gain_table[start] = 0.0;
    for (int index = start + 1; index <= 2000; index++)
      gain_table[index] = gain_table[index - 1] + 0.001 * gain_at((index - 0.5) / 1000.0);
    for (int index = start - 1; index >= 0; index--)
      gain_table[index] = gain_table[index + 1] - 0.001 * gain_at((index + 0.5) / 1000.0);
  endtask

  function automatic real frequency(input int band_code, input real v);
    real position, fraction_part;
    int  index;
    position = v * 1000.0;
    if (position < 0.0) position = 0.0;
    if (position > 1999.0) position = 1999.0;
    index = $rtoi(position);
    fraction_part = position - index;
    return band0_at_middle / (1.0 + band_step * band_code)
         * $exp(gain_table[index] + fraction_part * (gain_table[index + 1] - gain_table[index]));
  endfunction

  // Count that the sequencer reads over CYCLES with the divider at 8.
  function automatic real model_count(input int band_code, input real v, input int cycles);
    return frequency(band_code, v) * cycles * REF_PERIOD * 1e-9 / 8.0;
  endfunction

  // The sequencer's rule on model counts.
  function automatic int model_band(input real ratio);
    int  chosen, trial;
    real above, below, target_count;
    target_count = 32.0 * ratio;
    chosen = 0;
    for (int bit_value = 8; bit_value >= 1; bit_value = bit_value / 2) begin
      trial = chosen | bit_value;
      if ($floor(model_count(trial, middle(), 256)) >= target_count) chosen = trial;
    end
    if (chosen == 15) return chosen;
    above = $floor(model_count(chosen, middle(), 256));
    below = $floor(model_count(chosen + 1, middle(), 256));
    if (above < target_count) return chosen;
    return (target_count - below < above - target_count) ? chosen + 1 : chosen;
  endfunction

  function automatic real model_kv_difference(input int band_code);
    return model_count(band_code, tap_voltage(2'b10), 512) - model_count(band_code, tap_voltage(2'b01), 512);
  endfunction

  // PFD STATE
  real     up_start = -1.0, dn_start = -1.0, reset_at = -1.0;
  bit      up_high = 0, dn_high = 0;
  real     widest = 0.0;             // longest pulse since the last PHOK update
  real     pair_error = 0.0;         // FB less REF of the last pair, ns
  longint  pairs = 0;
  longint  slips = 0;
  longint  slip_fb_edge = -100;

  longint release_cycle = -1;
  longint release_fb_edges = 0;

  // DIVIDER STATE
  real     osc_phase = 0.0;          // oscillator periods
  real     next_rise = 8.0;
  real     next_fall = 2.0;
  bit      rise_pending = 0;
  int      latched_p = 8;
  longint  fb_edges = 0;
  realtime last_fb_rise = -100.0;
  realtime last_p_change = -100.0;
  longint  p_violations = 0;
  bit      p_watch = 0;              // from the first LOCKED after a release              // from the first aligned cycle after release

  // MODEL LOOP
  initial begin : model
    longint step_index;
    real    t, f, advance, crossing, up_overlap, dn_overlap, up_end, dn_end, current;
    real    preset_current, icp, width;

    vctrl = 0.0;
    vc1 = 0.0;
    step_index = 0;
    forever begin
      t = step_index * STEP;

      // REF edges on the step grid
      if (step_index % STEPS == 0) begin
        ref_clk = 1'b1;
        ref_cycle++;
        if (en) begin
          if (up_high && !dn_high) begin
            slips++;
            slip_fb_edge = fb_edges;
          end
          if (!up_high) begin
            up_high = 1;
            up_start = t;
            if (dn_high) reset_at = t + reset_pulse;
          end
        end
      end else if (step_index % STEPS == STEPS / 2) begin
        ref_clk = 1'b0;
        // PHOK for the cycle, with a pulse still open counted at its present width
        if (up_high && t - up_start > widest) widest = t - up_start;
        if (dn_high && t - dn_start > widest) widest = t - dn_start;
        phok <= (widest < phok_threshold);
        widest = 0.0;
      end
      if (!en) begin
        up_high = 0;
        dn_high = 0;
      end

      // oscillator and divider
      if (rise_pending) begin
        next_rise = next_rise + latched_p;
        rise_pending = 0;
      end
      f = regen ? frequency(band, vctrl) * drift : 0.0;
      advance = f * STEP * 1e-9;
      if (advance > 0.0 && osc_phase + advance >= next_fall && next_fall < next_rise) begin
        crossing = (next_fall - osc_phase) / advance * STEP;
        fb <= #(crossing) 1'b0;
        next_fall = next_rise + FB_HIGH;
      end
      if (advance > 0.0 && osc_phase + advance >= next_rise) begin
        crossing = (next_rise - osc_phase) / advance * STEP;
        rise_pending = 1;
        if (swallow > 0) begin
          swallow--;
        end else begin
          fb <= #(crossing) 1'b1;
          if (en) begin
            if (dn_high && !up_high) begin
              slips++;
              slip_fb_edge = fb_edges;
            end
            if (!dn_high) begin
              dn_high = 1;
              dn_start = t + crossing;
              if (up_high) reset_at = dn_start + reset_pulse;
            end
          end
        end
      end
      osc_phase = osc_phase + advance;

      // pump charge over the step
      up_overlap = 0.0;
      dn_overlap = 0.0;
      up_end = (up_high && dn_high) ? reset_at : t + STEP;
      dn_end = up_end;
      if (up_high && up_end > t) up_overlap = ((up_end < t + STEP) ? up_end : t + STEP) - ((up_start > t) ? up_start : t);
      if (dn_high && dn_end > t) dn_overlap = ((dn_end < t + STEP) ? dn_end : t + STEP) - ((dn_start > t) ? dn_start : t);
      if (up_overlap < 0.0) up_overlap = 0.0;
      if (dn_overlap < 0.0) dn_overlap = 0.0;
      if (up_high && dn_high && reset_at <= t + STEP) begin
        width = reset_at - up_start;
        if (width > widest) widest = width;
        width = reset_at - dn_start;
        if (width > widest) widest = width;
        pair_error = dn_start - up_start;
        pairs++;
        up_high = 0;
        dn_high = 0;
      end

      // filter
      icp = regen ? code * PUMP_UNIT * vdd / 1.8 : 0.0;
      preset_current = pre ? (tap_voltage(tap) - vctrl) / PRESET_R : 0.0;
      current = icp * (up_overlap - dn_overlap) / STEP + preset_current - leakage;
      vctrl = vctrl + STEP * 1e-9 * (current - (vctrl - vc1) / FILTER_R) / FILTER_C2;
      vc1 = vc1 + STEP * 1e-9 * (vctrl - vc1) / (FILTER_R * FILTER_C1);

      // window monitor
      if (whi != (vctrl > 0.78 * vdd)) whi <= (vctrl > 0.78 * vdd);
      if (wlo != (vctrl < 0.50 * vdd)) wlo <= (vctrl < 0.50 * vdd);

      step_index++;
      #(STEP);
    end
  end

  // ROUTED DELAYS TO THE DIVIDER
  // With p_delayed set, the divider sees each slot through ref_to_p after its REF edge and the
  // select through fb_to_p after its FB edge, as the routed logic delivers them; otherwise p as
  // the zero-delay RTL gives it. A code latched at an FB edge that is not the logic's own code at
  // that edge is a period of the wrong length: ring periods lost or gained.
  bit         p_delayed = 0;
  real        ref_to_p = 0.0;       // ns
  real        fb_to_p = 0.0;        // ns
  logic [3:0] slot_late [3];
  logic [1:0] sel_late = '0;
  logic [3:0] p_divider;
  longint     wrong_codes = 0;

  initial for (int index = 0; index < 3; index++) slot_late[index] = '0;
  always @(dut.ratio.slot[0]) slot_late[0] <= #(ref_to_p) dut.ratio.slot[0];
  always @(dut.ratio.slot[1]) slot_late[1] <= #(ref_to_p) dut.ratio.slot[1];
  always @(dut.ratio.slot[2]) slot_late[2] <= #(ref_to_p) dut.ratio.slot[2];
  always @(dut.ratio.sel) sel_late <= #(fb_to_p) dut.ratio.sel;
  always_comb p_divider = p_delayed ? slot_late[sel_late] : p;

  // P STABILITY AROUND RISING FB
  // A realignment of the ratio select (a skipped toggle) excuses the three FB edges before it and
  // after it, which the synchronizer of the phase samples cannot see in time.
  localparam int VIOLATION_SLOTS = 256;
  longint  violation_edges[0:VIOLATION_SLOTS-1];
  longint  fix_fb_edge = -100;

  task automatic note_violation(input string text);
    if (fb_edges - slip_fb_edge <= 3 || fb_edges - fix_fb_edge <= 3) return;
    if (p_violations < VIOLATION_SLOTS) violation_edges[p_violations] = fb_edges;
    p_violations++;
    $display("INFO %s %s", case_name, text);
  endtask

  function automatic longint standing_violations();
    longint count = 0;
    for (int index = 0; index < VIOLATION_SLOTS && index < p_violations; index++)
      if (violation_edges[index] >= 0) count++;
    return count + ((p_violations > VIOLATION_SLOTS) ? p_violations - VIOLATION_SLOTS : 0);
  endfunction

  always @(posedge fb) begin
    latched_p = (p_divider < 4) ? 4 : p_divider;
    fb_edges++;
    if (p_watch && p_divider !== p) begin
      wrong_codes++;
      $display("INFO %s FB edge %0d latched %0d, the logic's code %0d, phase %.3f ns", case_name, fb_edges,
               p_divider, p, pair_error);
    end
    if (p_watch && $realtime - last_p_change < P_BEFORE && pair_error > -WANDER && pair_error < WANDER)
      note_violation($sformatf("p moved %.3f ns before FB edge %0d, phase %.3f ns", $realtime - last_p_change,
                               fb_edges, pair_error));
    last_fb_rise = $realtime;
  end

  // A change at the FB edge itself is the select's own move on that edge, and a change at a
  // REF edge is a slot written there while FB led it; each reaches the divider through a tree and
  // a flip-flop, after its latches have closed. Both are still held to the setup side.
  realtime last_ref_rise = -100.0;

  always @(posedge ref_clk) last_ref_rise = $realtime;

  always @(p_divider) begin
    if (p_watch && $realtime > last_fb_rise && $realtime > last_ref_rise
        && $realtime - last_fb_rise < P_AFTER && pair_error > -WANDER && pair_error < WANDER)
      note_violation($sformatf("p moved %.3f ns after FB edge %0d, phase %.3f ns", $realtime - last_fb_rise,
                               fb_edges, pair_error));
    last_p_change = $realtime;
  end

  longint fixes = 0;

  always @(posedge dut.ratio.fix) begin
    fixes++;
    fix_fb_edge = fb_edges;
    for (int index = 0; index < VIOLATION_SLOTS && index < p_violations; index++)
      if (violation_edges[index] >= fb_edges - 3) violation_edges[index] = -1;
  end

  // SEQUENCE MONITORS
  longint last_preset_change = 0;
  longint count_starts = 0;
  longint early_counts = 0;
  longint release_faults = 0;
  longint releases = 0;
  longint unaligned_locks = 0;
  longint code_change_cycle = -1;
  longint ratio_change_cycle = -1;
  longint step_faults = 0;
  longint steps_applied = 0;
  longint y_after_clear = 0;
  longint integer_cycles = 0;
  real    worst_tap_error = 0.0;
  logic        pre_before = 1'b1;
  logic  [1:0] tap_before = '0;
  logic        en_before = 1'b0;
  logic        counting_before = 1'b0;
  logic  [6:0] code_before = '0;
  logic [23:0] ratio_before = '0;
  logic        aligned_seen = 1'b0;
  logic        locked_before = 1'b0;
  logic [19:0] fraction_before = '0;

  always @(posedge ref_clk) begin
    #0.1;

    // counts open only on a settled preset
    if (dut.sequencer.counting && !counting_before) begin
      count_starts++;
      if (ref_cycle - last_preset_change < 512) early_counts++;
      if (magnitude(vctrl - tap_voltage(tap)) > worst_tap_error) worst_tap_error = magnitude(vctrl - tap_voltage(tap));
    end

    // release on one edge: preset open, EN up, select aligning, code held for 512 cycles
    if (en && !en_before) begin
      releases++;
      release_cycle = ref_cycle;
      release_fb_edges = fb_edges;
      if (pre || pre_before !== 1'b1 || tap != 2'b00) release_faults++;
      if (ref_cycle - last_preset_change < 512) release_faults++;
      if (code_change_cycle > ref_cycle - 512) release_faults++;
      if (dut.ratio.en !== 1'b1) release_faults++;
      aligned_seen = 1'b0;
      p_watch = 1'b0;
    end
    if (!en) p_watch = 1'b0;
    if (en && locked && !aligned_seen) begin
      aligned_seen = 1'b1;
      p_watch = 1'b1;
    end
    if (locked_before && !locked)
      $display("INFO %s LOCKED lost at cycle %0d: count fault %b, window fault %b, aligned %b, en %b", case_name,
               ref_cycle, dut.lock_detector.count_fault, dut.window_fault, dut.aligned, en);
    locked_before = locked;

    if (locked && !dut.aligned) unaligned_locks++;
    if (pre != pre_before || (pre && tap != tap_before)) last_preset_change = ref_cycle;

    // pump code and ratio together
    if (code != code_before) code_change_cycle = ref_cycle;
    if (dut.active_ratio != ratio_before) ratio_change_cycle = ref_cycle;
    if (en && en_before && dut.active_ratio != ratio_before) begin
      steps_applied++;
      if (code != expected_code(dut.active_ratio, dut.kv_count)) step_faults++;
    end
    if (en && en_before && code != code_before && dut.active_ratio == ratio_before) step_faults++;

    // integer mode holds y at zero
    if (dut.ratio_fraction == 20'd0 && fraction_before == 20'd0 && dut.sequencer.ratio_live) begin
      integer_cycles++;
      if (dut.y != 0) y_after_clear++;
    end
    fraction_before = dut.ratio_fraction;

    pre_before = pre;
    tap_before = tap;
    en_before = en;
    counting_before = dut.sequencer.counting;
    code_before = code;
    ratio_before = dut.active_ratio;
  end

  // CLOCK GATE MONITOR
  // Sampled after every REF edge from the first reset on. CKEN follows CLK_FREE and LOCKED one
  // edge late, except that it falls on the edge where EN falls. With CLK_FREE clear it must be low
  // in every loop-open state and after any edge where LOCKED was low, and high once LOCKED has
  // held over an edge with the loop closed.
  bit     gate_armed = 0;
  logic   free_before = 1'b0;
  logic   locked_gate_before = 1'b0;
  longint gate_faults = 0;
  longint gate_faults_before = 0;
  longint gate_open_cycles = 0;
  longint gate_locked_cycles = 0;
  longint gate_free_cycles = 0;
  logic [15:0] gate_open_states = '0;

  always @(posedge ref_clk) begin
    #0.1;
    if (rst_n === 1'b0) gate_armed = 1;
    if (gate_armed) begin
      if (rst_n !== 1'b1 || $isunknown(cken) || $isunknown(en) || $isunknown(locked)) begin
        if (cken !== 1'b0) gate_faults++;
      end else if (free_before) begin
        gate_free_cycles++;
        if (!cken) gate_faults++;
      end else if (!en) begin
        gate_open_cycles++;
        if (!$isunknown(dut.state)) gate_open_states[dut.state] = 1'b1;
        if (cken) gate_faults++;
      end else if (!locked_gate_before) begin
        if (cken) gate_faults++;
      end else if (locked) begin
        gate_locked_cycles++;
        if (!cken) gate_faults++;
      end
      if (gate_faults_before == 0 && gate_faults != 0)
        $display("INFO %s first CKEN fault at cycle %0d: cken %b, en %b, locked %b, state %0d", case_name,
                 ref_cycle, cken, en, locked, dut.state);
    end
    gate_faults_before = gate_faults;
    free_before = (dut.clk_free === 1'b1);
    locked_gate_before = (locked === 1'b1);
  end

  task automatic gate_checks();
    $display("INFO %s CKEN checked in %0d loop-open cycles (states %b), %0d locked and %0d CLK_FREE cycles",
             case_name, gate_open_cycles, gate_open_states, gate_locked_cycles, gate_free_cycles);
    check(gate_faults == 0, $sformatf("CKEN wrong in %0d REF cycles", gate_faults));
  endtask

  function automatic int expected_code(input logic [23:0] ratio, input logic [11:0] difference);
    real value;
    if (difference == 0) return -1;
    value = 8192.0 / 9.0 * (ratio / MODULUS_REAL) / difference;
    return $rtoi($floor(value + 0.5));
  endfunction

  // REGISTER PORT
  task automatic write_register(input logic [3:0] where, input logic [31:0] value);
    @(negedge ref_clk);
    address = where;
    write_data = value;
    write_enable = 1'b1;
    @(negedge ref_clk);
    write_enable = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] where, output logic [31:0] value);
    @(negedge ref_clk);
    address = where;
    @(negedge ref_clk);
    value = read_data;
  endtask

  function automatic logic [23:0] ratio_code(input int n, input int fraction);
    return {n[3:0], fraction[19:0]};
  endfunction

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  // Returns the REF cycles waited, or -1 on a time-out.
  task automatic wait_open(input int limit, output int waited);
    waited = -1;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge ref_clk);
      #0.2;
      if (!en) begin
        waited = cycle;
        return;
      end
    end
  endtask

  task automatic wait_release(input int limit, output int waited);
    waited = -1;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge ref_clk);
      #0.2;
      if (en) begin
        waited = cycle;
        return;
      end
      if (cal_fail) return;
    end
  endtask

  task automatic wait_locked(input int limit, output int waited);
    waited = -1;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge ref_clk);
      #0.2;
      if (locked) begin
        waited = cycle;
        return;
      end
    end
  endtask

  // Cycles out of CYCLES in which LOCKED was low.
  task automatic hold_locked(input int cycles, output int dropped);
    dropped = 0;
    repeat (cycles) begin
      @(posedge ref_clk);
      #0.2;
      if (!locked) dropped++;
    end
  endtask

  task automatic start(input string which, input logic [23:0] ratio);
    set_corner(which);
    check(corner_name != "none", "corner known");
    // power-up, filter discharged
    vctrl = 0.0;
    vc1 = 0.0;
    rst_n = 1'b0;
    wait_cycles(4);
    @(negedge ref_clk) rst_n = 1'b1;
    wait_cycles(2);   // the logic leaves reset on the second REF edge
    write_register(4'h1, {8'd0, ratio});
    write_register(4'h0, 32'd1);
  endtask

  task automatic cold_start(input string which, input logic [23:0] ratio, output int lock_cycles);
    int waited;
    start(which, ratio);
    wait_release(8000, waited);
    check(waited >= 0, $sformatf("released after %0d REF cycles", waited));
    lock_cycles = -1;
    if (waited < 0) return;
    wait_locked(3000, lock_cycles);
    check(lock_cycles >= 0, $sformatf("LOCKED %0d REF cycles after release", lock_cycles));
  endtask

  task automatic common_checks();
    check(early_counts == 0, $sformatf("%0d of %0d counts opened less than 512 cycles after a preset change",
                                       early_counts, count_starts));
    check(release_faults == 0, $sformatf("%0d release order faults in %0d releases", release_faults, releases));
    check(unaligned_locks == 0, $sformatf("LOCKED while the select was not aligned in %0d cycles", unaligned_locks));
    check(standing_violations() == 0, $sformatf("%0d FB edges with p moving %.1f ns before or %.1f ns after",
                                                standing_violations(), P_BEFORE, P_AFTER));
    check(step_faults == 0, $sformatf("%0d ratio changes without their pump code on the same edge", step_faults));
    check(wrong_codes == 0, $sformatf("%0d FB edges latched a code other than the logic's", wrong_codes));
    gate_checks();
  endtask

  task automatic calibration_checks(input logic [23:0] ratio);
    int  expected_band, ideal;
    real value;
    value = ratio / MODULUS_REAL;
    expected_band = model_band(value);
    check(band == expected_band, $sformatf("band %0d, the rule gives %0d on the model", band, expected_band));
    ideal = $rtoi($floor(8192.0 / 9.0 * value / model_kv_difference(band) + 0.5));
    check(code >= ideal - 1 && code <= ideal + 1,
          $sformatf("pump code %0d, %0d from the model's settled taps (Kv count %0d, model %.1f)",
                    code, ideal, dut.kv_count, model_kv_difference(band)));
    check(worst_tap_error < 0.002, $sformatf("VCTRL within %.2f mV of its tap at every count", worst_tap_error * 1e3));
  endtask

  // Phase errors of the pairs over CYCLES, mean and largest magnitude in ns.
  task automatic phase_statistics(input int cycles, output real mean, output real largest);
    mean = 0.0;
    largest = 0.0;
    repeat (cycles) begin
      @(posedge ref_clk);
      #0.2;
      mean += pair_error;
      if (magnitude(pair_error) > largest) largest = magnitude(pair_error);
    end
    mean = mean / cycles;
  endtask

  task automatic count_fb_edges(input int cycles, output longint edges);
    longint first;
    first = fb_edges;
    wait_cycles(cycles);
    edges = fb_edges - first;
  endtask

  // Mean oscillator frequency over CYCLES REF cycles, in Hz.
  task automatic mean_frequency(input int cycles, output real hz);
    real first;
    first = osc_phase;
    wait_cycles(cycles);
    hz = (osc_phase - first) / (cycles * REF_PERIOD * 1e-9);
  endtask

  task automatic report_state();
    $display("INFO %s band %0d code %0d kv_count %0d band_count %0d vctrl %.4f state %0d",
             case_name, band, code, dut.kv_count, dut.band_count, vctrl, dut.state);
  endtask

  // CASES
  task automatic case_reset();
    int unknown = 0;
    logic [31:0] value;
    set_corner("tt");
    rst_n = 1'b0;
    wait_cycles(3);
    unknown += count_unknown();
    @(negedge ref_clk) rst_n = 1'b1;
    wait_cycles(2);
    unknown += count_unknown();
    for (int where = 0; where < 16; where++) begin
      read_register(where[3:0], value);
      unknown += count_unknown();
    end
    write_register(4'h0, 32'd1);
    wait_cycles(700);
    unknown += count_unknown();
    $display("UNKNOWN %0d", unknown);
    check(unknown == 0, $sformatf("%0d unknown output bits after reset", unknown));
    gate_checks();
  endtask

  function automatic int count_unknown();
    logic [53:0] outputs;
    int count = 0;
    outputs = {read_data, p, regen, en, pre, tap, band, code, locked, cal_fail, cken};
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index])) count++;
    return count;
  endfunction

  task automatic case_integer_900();
    int lock_cycles;
    longint edges;
    cold_start("tt", ratio_code(9, 0), lock_cycles);
    report_state();
    calibration_checks(ratio_code(9, 0));
    wait_cycles(600);
    check(locked, "LOCKED held 600 cycles on");
    count_fb_edges(256, edges);
    check(edges == 256, $sformatf("%0d FB edges in 256 REF cycles", edges));
    common_checks();
  endtask

  task automatic case_fractional_slip(input real loss_per_cycle, input int loss_cycles);
    int lock_cycles, dropped, relock;
    longint slips_before;
    cold_start("tt", ratio_code(8, 629146), lock_cycles);
    report_state();
    wait_cycles(300);
    slips_before = slips;
    // The oscillator loses phase over a few REF cycles, so FB falls a REF period behind.
    repeat (loss_cycles) begin
      @(negedge ref_clk);
      osc_phase = osc_phase - loss_per_cycle * 1e-9 * frequency(band, vctrl);
    end
    wait_cycles(200);
    check(slips - slips_before >= 1, $sformatf("%0d cycle slips seen by the PFD model", slips - slips_before));
    wait_locked(3000, relock);
    check(relock >= 0, $sformatf("LOCKED again %0d REF cycles after the slip window", relock));
    hold_locked(1000, dropped);
    check(dropped == 0, $sformatf("LOCKED low in %0d of 1000 cycles after relock", dropped));
    common_checks();
  endtask

  task automatic case_static_error();
    int lock_cycles, waited, ever_locked;
    longint edges;
    real mean, largest;
    phok_threshold = 1.9;
    start("tt", ratio_code(9, 0));
    wait_release(8000, waited);
    check(waited >= 0, "released");
    // A leak that the loop cancels with a 2 ns static lead of REF.
    leakage = code * PUMP_UNIT * vdd / 1.8 * 2.0 / REF_PERIOD;
    ever_locked = 0;
    repeat (2500) begin
      @(posedge ref_clk);
      #0.2;
      if (locked) ever_locked++;
    end
    phase_statistics(200, mean, largest);
    check(mean > 1.9 && mean < 2.1, $sformatf("static error %.3f ns (FB after REF)", mean));
    count_fb_edges(256, edges);
    check(edges == 256, $sformatf("frequency exact, %0d FB edges in 256 REF cycles", edges));
    check(ever_locked == 0, $sformatf("LOCKED in %0d cycles at a %.2f ns PHOK threshold", ever_locked, phok_threshold));
    common_checks();
  endtask

  task automatic case_fractional_700(input string which);
    int lock_cycles, dropped;
    phok_threshold = 1.0;
    cold_start(which, ratio_code(7, 13107), lock_cycles);
    report_state();
    hold_locked(2000, dropped);
    check(dropped == 0, $sformatf("LOCKED low in %0d of 2000 cycles at a %.2f ns PHOK threshold", dropped,
                                  phok_threshold));
    common_checks();
  endtask

  task automatic step_and_lock(input logic [23:0] ratio, input string text);
    int relock, dropped;
    logic [31:0] status;
    write_register(4'h2, {8'd0, ratio});
    wait_cycles(20);
    check(dut.active_ratio == ratio, $sformatf("%s: ratio in the loop", text));
    check(code == expected_code(ratio, dut.kv_count), $sformatf("%s: pump code %0d for the new ratio", text, code));
    read_register(4'h8, status);
    check(status[10:8] == 3'b000, $sformatf("%s: no error flag", text));
    wait_locked(3000, relock);
    check(relock >= 0, $sformatf("%s: LOCKED %0d cycles after the step", text, relock));
    hold_locked(300, dropped);
    check(dropped == 0, $sformatf("%s: LOCKED held", text));
  endtask

  task automatic case_steps();
    int lock_cycles;
    cold_start("tt", ratio_code(9, 0), lock_cycles);
    report_state();
    step_and_lock(ratio_code(8, 629146), "900 to 860 MHz");
    step_and_lock(ratio_code(8, 838861), "860 to 880 MHz");
    check(steps_applied == 2, $sformatf("%0d ratio changes in the loop", steps_applied));
    common_checks();
  endtask

  task automatic case_steps_700();
    int lock_cycles;
    cold_start("tt", ratio_code(7, 419430), lock_cycles);
    report_state();
    step_and_lock(ratio_code(7, 0), "740 to 700 MHz, integer");
    check(steps_applied == 1, $sformatf("%0d ratio changes in the loop", steps_applied));
    common_checks();
  endtask

  // A 40 MHz step down to 701.25 MHz in fractional lock, the largest that the sequencer accepts,
  // where FB leads its REF edge furthest, with the divider reading p through the routed delays:
  // slot_delay from REF and select_delay from FB. p must hold still over the divider's latch
  // window at every FB edge, each FB edge must latch the logic's own code, and the select must
  // step through the slots without a realignment or a cycle slip.
  task automatic case_step_lead(input string which, input real slot_delay, input real select_delay);
    int          lock_cycles, relock, dropped;
    real         lead, lag;
    longint      slips_before, fixes_before;
    logic [23:0] target;
    p_delayed = 1;
    ref_to_p = slot_delay;
    fb_to_p = select_delay;
    $display("INFO %s p through %.2f ns from REF and %.2f ns from FB, ring model %s", case_name, slot_delay,
             select_delay, which);
    cold_start(which, ratio_code(7, 432538), lock_cycles);   // 741.25 MHz
    report_state();
    wait_cycles(300);
    check(locked && p_watch, "LOCKED and p watched before the step");
    slips_before = slips;
    fixes_before = fixes;
    target = ratio_code(7, 13107);                              // 701.25 MHz
    write_register(4'h2, {8'd0, target});
    lead = 0.0;
    lag = 0.0;
    repeat (400) begin
      @(posedge ref_clk);
      #0.2;
      if (-pair_error > lead) lead = -pair_error;
      if (pair_error > lag) lag = pair_error;
    end
    check(dut.active_ratio == target, "701.25 MHz in the loop");
    // further than two slots allowed at the slow corner in the routed logic (5.65 ns)
    check(lead > 5.65, $sformatf("FB led its REF edge by up to %.3f ns after the step (lagged %.3f ns)", lead,
                                lag));
    $display("INFO %s lead margin %.3f ns: a slot holds still %.2f ns less the path and the window, FB led %.3f ns",
             case_name, 2.0 * REF_PERIOD - slot_delay - P_BEFORE - lead, 2.0 * REF_PERIOD, lead);
    check(slips == slips_before, $sformatf("%0d cycle slips in the step", slips - slips_before));
    check(fixes == fixes_before, $sformatf("%0d select realignments in the step", fixes - fixes_before));
    wait_locked(3000, relock);
    check(relock >= 0, $sformatf("LOCKED %0d cycles after the step", relock));
    hold_locked(300, dropped);
    check(dropped == 0, "LOCKED held");
    check(steps_applied == 1, $sformatf("%0d ratio changes in the loop", steps_applied));
    common_checks();
  endtask

  // Predicted VCTRL offset from Vmid over VDD for a target, from the registers' counts.
  function automatic real predicted_offset(input logic [23:0] ratio);
    return 2.0 * (32.0 * ratio / MODULUS_REAL - dut.band_count) / (9.0 * dut.kv_count);
  endfunction

  task automatic case_guard();
    int lock_cycles;
    logic [31:0] status;
    logic [23:0] targets[5];
    logic [23:0] before_ratio;
    logic  [6:0] before_code;
    logic  [3:0] before_band;
    logic        refused = 1'b0;
    targets[0] = ratio_code(8, 629146);
    targets[1] = ratio_code(8, 209715);
    targets[2] = ratio_code(7, 838861);
    targets[3] = ratio_code(7, 419430);
    targets[4] = ratio_code(7, 0);
    cold_start("tt", ratio_code(9, 0), lock_cycles);
    report_state();
    for (int index = 0; index < 5; index++) begin
      $display("INFO %s target %.3f predicted offset %.4f VDD", case_name, targets[index] / MODULUS_REAL,
               predicted_offset(targets[index]));
      if (magnitude(predicted_offset(targets[index])) <= 47.0 / 1024.0) begin
        step_and_lock(targets[index], $sformatf("in-band step to %.2f", targets[index] / MODULUS_REAL));
      end else begin
        before_ratio = dut.active_ratio;
        before_code = code;
        before_band = band;
        write_register(4'h2, {8'd0, targets[index]});
        wait_cycles(100);
        read_register(4'h8, status);
        check(status[10] && !status[9], $sformatf("step to %.2f into the guard refused (flags %03b)",
                                                   targets[index] / MODULUS_REAL, status[10:8]));
        check(dut.active_ratio == before_ratio && code == before_code && band == before_band && en && !pre,
              "loop untouched");
        check(locked, "LOCKED held");
        check(index >= 1, $sformatf("first refused target is %.2f, after %0d accepted steps",
                                    targets[index] / MODULUS_REAL, index));
        refused = 1'b1;
        break;
      end
    end
    check(refused, "a step into the guard was written and refused");
    common_checks();
  endtask

  task automatic case_kv_settling();
    int lock_cycles;
    cold_start("ss_hot", ratio_code(9, 0), lock_cycles);
    report_state();
    calibration_checks(ratio_code(9, 0));
    check(count_starts >= 6, $sformatf("%0d counts", count_starts));
    common_checks();
  endtask

  task automatic case_code_floor();
    int lock_cycles;
    logic [31:0] calibration;
    cold_start("ss_cold", ratio_code(9, 0), lock_cycles);
    report_state();
    read_register(4'h9, calibration);
    check(!cal_fail && calibration[10:4] >= 16, $sformatf("pump code %0d at Kv count %0d", calibration[10:4],
                                                          calibration[23:12]));
    calibration_checks(ratio_code(9, 0));
    common_checks();
  endtask

  task automatic case_fractional_to_integer();
    int lock_cycles;
    longint cleared_before;
    cold_start("tt", ratio_code(8, 629146), lock_cycles);
    report_state();
    check(dut.y != 0 || dut.mash.residue1 != 0, "MASH running in fractional lock");
    y_after_clear = 0;
    integer_cycles = 0;
    step_and_lock(ratio_code(9, 0), "860 to 900 MHz, integer");
    check(integer_cycles > 300 && y_after_clear == 0,
          $sformatf("y nonzero in %0d of %0d integer cycles", y_after_clear, integer_cycles));
    check(dut.mash.residue1 == 0 && dut.mash.residue2 == 0 && dut.mash.residue3 == 0, "accumulators clear");
    common_checks();
  endtask

  task automatic case_window_restart();
    int lock_cycles, waited, dropped;
    logic [3:0] before_band;
    logic [31:0] status;
    longint releases_before;
    cold_start("tt", ratio_code(8, 0), lock_cycles);
    report_state();
    before_band = band;
    releases_before = releases;
    read_register(4'h8, status);
    check(status[18] == 1'b0, "RESTARTED clear before the drop");
    // A drop of the ring frequency that VCTRL cannot follow inside the window.
    drift = 0.65;
    wait_open(2000, waited);
    check(waited >= 0, $sformatf("loop opened %0d cycles after the drop", waited));
    check(whi || dut.whi_sync, "WHI set when the loop opened");
    wait_release(8000, waited);
    check(waited >= 0 && releases == releases_before + 1, "released again after a new band search");
    report_state();
    check(band < before_band, $sformatf("faster band %0d after band %0d", band, before_band));
    // The drop slips the ratio select before the window fault, so LOCKED falls with EN high and
    // LOCK_LOST is set as well. Only RESTARTED tells that the loop was opened and searched again.
    read_register(4'h8, status);
    check(status[18] == 1'b1, "RESTARTED set by the window restart");
    check(status[11] == 1'b1, "LOCK_LOST set by the slip ahead of the window fault");
    wait_locked(3000, lock_cycles);
    check(lock_cycles >= 0, "LOCKED again");
    hold_locked(300, dropped);
    check(dropped == 0, "LOCKED held");
    write_register(4'h0, 32'h3);
    read_register(4'h8, status);
    check(status[18] == 1'b0, "RESTARTED cleared by CLEAR with RUN kept");
    check(en && !pre, "loop still released after the clear");
    common_checks();
  endtask

  task automatic case_out_of_band();
    int waited;
    logic [31:0] status;
    start("slow", ratio_code(10, 0));
    wait_release(8000, waited);
    check(waited < 0 && cal_fail, "CAL_FAIL without release");
    read_register(4'h8, status);
    check(status[5] && status[7:6] == 2'd1, $sformatf("status CAL_FAIL with cause %0d (target range)", status[7:6]));
    wait_cycles(600);
    check(pre && !en && tap == 2'b00 && releases == 0, "preset held at Vmid, PFD never enabled");
    report_state();
    gate_checks();
  endtask

  task automatic case_calibration_causes();
    int waited;
    logic [31:0] status, calibration;
    start("flat", ratio_code(9, 0));
    wait_release(8000, waited);
    read_register(4'h8, status);
    read_register(4'h9, calibration);
    check(waited < 0 && status[5] && status[7:6] == 2'd2,
          $sformatf("CAL_FAIL cause %0d at Kv count %0d under the floor of 64", status[7:6], calibration[23:12]));
    // A lower floor lets the count through, and the code it gives is over 127.
    write_register(4'h3, (32'd16 << 8) | 32'd47);
    write_register(4'h1, {8'd0, ratio_code(9, 0)});
    wait_release(8000, waited);
    read_register(4'h8, status);
    check(waited < 0 && status[5] && status[7:6] == 2'd3,
          $sformatf("CAL_FAIL cause %0d with the floor at 16 (code %.1f from the count)", status[7:6],
                    8192.0 / 9.0 * 9.0 / dut.kv_count));
    check(pre && !en && releases == 0, "preset held, PFD never enabled");
    gate_checks();
  endtask

  task automatic refused_write(input logic [3:0] where, input logic [23:0] ratio, input logic [2:0] flags,
                               input string text);
    logic [31:0] status;
    logic [23:0] before_ratio;
    logic  [6:0] before_code;
    logic  [3:0] before_band;
    int dropped;
    before_ratio = dut.active_ratio;
    before_code = code;
    before_band = band;
    write_register(where, {8'd0, ratio});
    hold_locked(200, dropped);
    read_register(4'h8, status);
    check(status[10:8] == flags, $sformatf("%s: flags %03b, expected %03b", text, status[10:8], flags));
    check(dut.active_ratio == before_ratio && code == before_code && band == before_band && en && !pre,
          $sformatf("%s: loop untouched", text));
    check(dropped == 0, $sformatf("%s: LOCKED held", text));
    write_register(4'h0, 32'd3);
    read_register(4'h8, status);
    check(status[10:8] == 3'b000, $sformatf("%s: flags cleared", text));
  endtask

  task automatic case_bad_writes();
    int lock_cycles;
    cold_start("tt", ratio_code(9, 0), lock_cycles);
    report_state();
    refused_write(4'h1, ratio_code(6, 0), 3'b001, "ratio N = 6");
    refused_write(4'h2, ratio_code(11, 0), 3'b001, "step to N = 11");
    refused_write(4'h2, ratio_code(10, 1), 3'b001, "step to N = 10 with a fraction");
    refused_write(4'h2, ratio_code(9, 524288), 3'b010, "step of 50 MHz");
    refused_write(4'h2, ratio_code(7, 0), 3'b110, "step across bands to 700 MHz");
    common_checks();
  endtask

  task automatic case_step_pending();
    int lock_cycles, waited, dropped;
    longint first_write, releases_before;
    real measured;
    logic [31:0] status, ratio_read, step_read, active_read;
    logic [23:0] applied;
    applied = ratio_code(8, 838861);
    cold_start("tt", ratio_code(9, 0), lock_cycles);
    report_state();

    // 880 MHz, then 860 MHz five REF edges later while the first step is being divided
    write_register(4'h2, {8'd0, applied});
    first_write = ref_cycle;
    repeat (3) @(negedge ref_clk);
    write_register(4'h2, {8'd0, ratio_code(8, 629146)});
    check(ref_cycle - first_write == 5, $sformatf("STEP writes %0d REF cycles apart", ref_cycle - first_write));
    wait_cycles(20);
    read_register(4'h8, status);
    check(status[10:8] == 3'b010, $sformatf("second step refused: flags %03b, expected 010", status[10:8]));
    read_register(4'h1, ratio_read);
    read_register(4'h2, step_read);
    read_register(4'hB, active_read);
    check(active_read == {8'd0, applied}, $sformatf("ACTIVE %h, 880 MHz in the loop", active_read));
    check(ratio_read == active_read, $sformatf("RATIO %h equal to ACTIVE %h", ratio_read, active_read));
    check(step_read == {8'd0, applied}, $sformatf("STEP %h still holds the step taken", step_read));
    wait_locked(3000, lock_cycles);
    check(lock_cycles >= 0, $sformatf("LOCKED %0d cycles after the step", lock_cycles));
    hold_locked(300, dropped);
    check(dropped == 0, "LOCKED held after the step");
    mean_frequency(1024, measured);
    check(magnitude(measured - 880e6) < 0.5e6, $sformatf("settled at %.3f MHz", measured * 1e-6));
    check(steps_applied == 1, $sformatf("%0d ratio changes in the loop", steps_applied));

    // A leak larger than the pump pulls VCTRL under 0.50 VDD, so WLO opens the loop.
    write_register(4'h0, 32'd3);
    releases_before = releases;
    leakage = 3.0 * code * PUMP_UNIT * vdd / 1.8;
    wait_open(2000, waited);
    leakage = 0.0;
    check(waited >= 0, $sformatf("loop opened %0d cycles after the leak", waited));
    check(wlo || dut.wlo_sync, "WLO set when the loop opened");
    wait_release(8000, waited);
    check(waited >= 0 && releases == releases_before + 1, "released again after a new band search");
    report_state();
    calibration_checks(applied);
    check(dut.active_ratio == applied, $sformatf("ratio %.4f in the loop after the restart",
                                                 dut.active_ratio / MODULUS_REAL));
    wait_locked(3000, lock_cycles);
    check(lock_cycles >= 0, $sformatf("LOCKED again %0d cycles after release", lock_cycles));
    hold_locked(300, dropped);
    check(dropped == 0, "LOCKED held after the restart");
    mean_frequency(1024, measured);
    check(magnitude(measured - 880e6) < 0.5e6, $sformatf("relocked at %.3f MHz", measured * 1e-6));

    // nothing left pending
    step_and_lock(ratio_code(8, 629146), "880 to 860 MHz after the restart");
    read_register(4'h1, ratio_read);
    check(ratio_read == {8'd0, ratio_code(8, 629146)}, $sformatf("RATIO %h follows the step", ratio_read));
    common_checks();
  endtask

  task automatic case_count_loss();
    int lock_cycles, dropped;
    logic [31:0] status;
    cold_start("tt", ratio_code(9, 0), lock_cycles);
    report_state();
    wait_cycles(300);
    write_register(4'h0, 32'd3);
    read_register(4'h8, status);
    check(!status[17] && locked, "no count error in lock");
    // The divider drops six FB edges in a row, as a miscount near its top frequency would.
    swallow = 6;
    dropped = 0;
    for (int cycle = 0; cycle < 600; cycle++) begin
      @(posedge ref_clk);
      #0.2;
      if (!locked) dropped++;
    end
    read_register(4'h8, status);
    check(status[17] && status[11], $sformatf("count error %b and lock lost %b", status[17], status[11]));
    check(dropped > 0, $sformatf("LOCKED low in %0d cycles", dropped));
    wait_locked(3000, lock_cycles);
    check(lock_cycles >= 0, "LOCKED again");
    common_checks();
  endtask

  // The cold ring at 1.0 GHz: band 0 runs 17% slow at Vmid, so the pull-in from the preset loses
  // FB edges against REF, and LOCKED can rise before 256 cycles have passed since the release.
  task automatic case_integer_1000_ss_cold();
    int lock_cycles, dropped;
    longint edges, lost;
    real measured;
    logic [31:0] status;
    cold_start("ss_cold", ratio_code(10, 0), lock_cycles);
    report_state();
    check(band == 0, $sformatf("band %0d at 1.0 GHz on the cold ring", band));
    lost = (ref_cycle - release_cycle) - (fb_edges - release_fb_edges);
    check(lost >= 2 && lock_cycles < 256, $sformatf("%0d FB edges lost in the pull-in, LOCKED %0d cycles after release",
                                                    lost, lock_cycles));
    hold_locked(2000, dropped);
    check(dropped == 0, $sformatf("LOCKED low in %0d of 2000 cycles after it first rose", dropped));
    mean_frequency(1024, measured);
    check(magnitude(measured - 1000e6) < 0.5e6, $sformatf("locked at %.3f MHz", measured * 1e-6));
    read_register(4'h8, status);
    check(!status[11] && !status[17], $sformatf("lock lost %b and count error %b", status[11], status[17]));
    // from falling REF edge to falling REF edge, clear of the FB edges in lock
    edges = fb_edges;
    repeat (256) @(negedge ref_clk);
    edges = fb_edges - edges;
    check(edges == 256, $sformatf("%0d FB edges in 256 REF cycles", edges));
    common_checks();
  endtask

  task automatic case_ratio_restart();
    int lock_cycles, waited, dropped;
    longint releases_before;
    cold_start("tt", ratio_code(9, 0), lock_cycles);
    report_state();
    releases_before = releases;
    write_register(4'h1, {8'd0, ratio_code(8, 0)});
    wait_cycles(2);
    check(!en && pre && tap == 2'b00, "new target opens the loop and presets Vmid");
    wait_release(8000, waited);
    check(waited >= 0 && releases == releases_before + 1, "released again after a new band search");
    report_state();
    calibration_checks(ratio_code(8, 0));
    wait_locked(3000, lock_cycles);
    check(lock_cycles >= 0, $sformatf("LOCKED at 800 MHz %0d cycles after release", lock_cycles));
    hold_locked(300, dropped);
    check(dropped == 0, "LOCKED held");
    common_checks();
  endtask

  task automatic case_overrides();
    int lock_cycles;
    logic [31:0] value;
    set_corner("tt");
    rst_n = 1'b0;
    wait_cycles(4);
    @(negedge ref_clk) rst_n = 1'b1;
    wait_cycles(2);   // the logic leaves reset on the second REF edge
    // band 6 and code 40 in place of the search and the divider
    write_register(4'h4, (32'd40 << 6) | 32'h20 | (32'd6 << 1) | 32'h1);
    read_register(4'h4, value);
    check(value == ((32'd40 << 6) | 32'h20 | (32'd6 << 1) | 32'h1), $sformatf("OVERRIDE reads %h", value));
    write_register(4'h1, {8'd0, ratio_code(9, 0)});
    write_register(4'h0, 32'd1);
    wait_release(8000, lock_cycles);
    check(lock_cycles >= 0 && band == 6 && code == 40, $sformatf("released on band %0d, code %0d", band, code));
    check(count_starts == 3, $sformatf("%0d counts: the band once and the two Kv taps", count_starts));
    wait_locked(3000, lock_cycles);
    check(lock_cycles >= 0, "LOCKED");
    common_checks();
  endtask

  // CLK_FREE through a start, a release, a restart and a stop.
  task automatic case_clock_free();
    int waited, lock_cycles, high_cycles, low_cycles;
    logic [31:0] value;
    start("tt", ratio_code(9, 0));
    write_register(4'h0, 32'h5);
    read_register(4'h0, value);
    check(value == 32'h5, $sformatf("CONTROL reads %h with RUN and CLK_FREE", value));

    // CKEN high through the start with CLK_FREE set
    low_cycles = 0;
    waited = -1;
    for (int cycle = 0; cycle < 8000; cycle++) begin
      @(posedge ref_clk);
      #0.2;
      if (!cken) low_cycles++;
      if (en) begin
        waited = cycle;
        break;
      end
    end
    check(waited >= 0 && low_cycles == 0,
          $sformatf("CKEN low in %0d of the %0d loop-open cycles before release with CLK_FREE", low_cycles,
                    waited));

    // cleared before LOCKED, then LOCKED again
    write_register(4'h0, 32'h1);
    wait_cycles(1);
    #0.2;
    check(!cken && !locked, $sformatf("CKEN %b after CLK_FREE cleared, LOCKED %b", cken, locked));
    wait_locked(3000, lock_cycles);
    check(lock_cycles >= 0 && !cken, $sformatf("LOCKED %0d cycles after release, CKEN %b on its edge", lock_cycles,
                                                cken));
    wait_cycles(1);
    #0.2;
    check(cken, "CKEN high one edge after LOCKED");

    // a restart with CLK_FREE set partway through keeps CKEN high until cleared
    write_register(4'h1, {8'd0, ratio_code(8, 0)});
    wait_cycles(1);
    #0.2;
    check(!en && !cken, $sformatf("RATIO write: EN %b and CKEN %b on the edge that opens the loop", en, cken));
    wait_cycles(100);
    write_register(4'h0, 32'h5);
    wait_cycles(1);
    #0.2;
    check(!en && cken, $sformatf("CKEN %b with CLK_FREE in state %0d", cken, dut.state));
    high_cycles = 0;
    for (int cycle = 0; cycle < 2000; cycle++) begin
      @(posedge ref_clk);
      #0.2;
      if (cken) high_cycles++;
    end
    check(high_cycles == 2000 && !en, $sformatf("CKEN high in %0d of 2000 loop-open cycles", high_cycles));
    write_register(4'h0, 32'h1);
    wait_cycles(1);
    #0.2;
    check(!en && !cken, $sformatf("CKEN %b after CLK_FREE cleared with the loop open", cken));
    wait_release(8000, waited);
    wait_locked(3000, lock_cycles);
    wait_cycles(1);
    #0.2;
    check(lock_cycles >= 0 && cken, $sformatf("LOCKED at 800 MHz, CKEN %b", cken));

    // stop, then CLK_FREE alone
    write_register(4'h0, 32'h0);
    wait_cycles(1);
    #0.2;
    check(dut.state == 4'd0 && !en && !cken, $sformatf("RUN = 0: state %0d, CKEN %b", dut.state, cken));
    write_register(4'h0, 32'h4);
    wait_cycles(1);
    #0.2;
    check(dut.state == 4'd0 && cken, $sformatf("CLK_FREE alone: state %0d, CKEN %b", dut.state, cken));
    common_checks();
  endtask

  // ACTIVITY DUMP
  // With +vcd=FILE, viglo_top's switching over a window in lock, for the flow's power analysis.
  // The window opens on a REF edge once LOCKED has been high for 200 REF cycles and lasts
  // +vcd_cycles REF cycles (600 unless set, as integer_900 ends about 850 after LOCKED); the case
  // runs on as without it.
  initial begin : activity_dump
    string vcd_file;
    int    dump_cycles;
    int    locked_cycles;
    realtime opened;
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      if (!$value$plusargs("vcd_cycles=%d", dump_cycles)) dump_cycles = 600;
      locked_cycles = 0;
      while (locked_cycles < 200) begin
        @(posedge ref_clk);
        locked_cycles = (locked === 1'b1) ? locked_cycles + 1 : 0;
      end
      opened = $realtime;
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
      repeat (dump_cycles) @(posedge ref_clk);
      $dumpoff;
      $display("INFO %s activity dump of %0d REF cycles from %0.1f ns to %0.1f ns", case_name, dump_cycles,
               opened, $realtime);
    end
  end

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "none";
    $display("CASE %s", case_name);
      if (case_name == "reset") case_reset();
      else if (case_name == "integer_900") case_integer_900();
      else if (case_name == "fractional_slip") case_fractional_slip(1.5, 16);
      else if (case_name == "fractional_fast_slip") case_fractional_slip(2.0, 10);
      else if (case_name == "static_error") case_static_error();
      else if (case_name == "fractional_700_tt") case_fractional_700("tt");
      else if (case_name == "fractional_700_ss_cold") case_fractional_700("ss_cold");
      else if (case_name == "fractional_700_ss_hot") case_fractional_700("ss_hot");
      else if (case_name == "fractional_700_ff") case_fractional_700("ff");
      else if (case_name == "steps") case_steps();
      else if (case_name == "steps_700") case_steps_700();
      else if (case_name == "guard") case_guard();
      else if (case_name == "kv_settling") case_kv_settling();
      else if (case_name == "code_floor") case_code_floor();
      else if (case_name == "fractional_to_integer") case_fractional_to_integer();
      else if (case_name == "window_restart") case_window_restart();
      else if (case_name == "out_of_band") case_out_of_band();
      else if (case_name == "calibration_causes") case_calibration_causes();
      else if (case_name == "bad_writes") case_bad_writes();
      else if (case_name == "step_pending") case_step_pending();
      else if (case_name == "count_loss") case_count_loss();
      else if (case_name == "integer_1000_ss_cold") case_integer_1000_ss_cold();
      else if (case_name == "ratio_restart") case_ratio_restart();
      else if (case_name == "overrides") case_overrides();
      else if (case_name == "clock_free") case_clock_free();
      // On the ring model that leads furthest after the step (9.0 ns, against 5.7 to 7.0 ns on
      // the others): the slot path at its bound in the constraints, 6.36 ns (the routed layout
      // in use gave 3.25 ns at the slow corner), and the select path at its bound, 3.2 ns, the
      // shortest FB period less the window at 0.88 GHz; then the fast corner's shortest routed
      // delays, 0.94 ns from REF (layout in use) and 0.58 ns from FB (an earlier layout of the
      // same logic; 0.62 ns in the layout in use), the shorter of the two layouts each.
      else if (case_name == "step_lead_slow") case_step_lead("ff", 6.36, 3.2);
      else if (case_name == "step_lead_fast") case_step_lead("ff", 0.94, 0.58);
      else check(1'b0, "unknown case");
    $display("END %s checks %0d failures %0d", case_name, checks, failures);
    $finish(0);
  end

endmodule
