// Three-slot divider ratio register with an FB-domain read select that realigns after a cycle slip.
`timescale 1ns / 1ps

module viglo_ratio (
    input  logic              ref_clk,
    input  logic              fb,
    input  logic              rst_n,
    input  logic              en,       // REF domain
    input  logic        [3:0] n,        // 7 to 10
    input  logic signed [3:0] y,        // from viglo_mash, -3 to +4
    output logic        [3:0] p,        // to the divider, latched at the rising FB edge
    output logic              aligned   // REF domain
);

  // CLOCK CROSSING
  // The slots are written in turn in the REF domain, one each REF edge, and read through the
  // FB-domain select. The FB edge that belongs to REF edge k reads the slot written at edge k-2,
  // which holds still from edge k-2 (plus the path from the slot to the divider) to edge k+1. FB
  // belongs to the REF edge within 10 ns of it, as the tri-state detector pairs them, so FB may
  // lead its edge by 20 ns less that path and the divider's latch window (flow/viglo_top.sdc
  // bounds the path), and lag it by up to 10 ns. The select moves on the rising FB edge to the
  // slot that the next rising edge reads, so p has an FB period less the window to settle.
  //
  // The select follows REF through a phase code sampled at every rising FB edge: a Johnson count
  // of REF edges (six states, one bit changes an edge) and a copy of its parity taken on the
  // falling REF edge. Exactly one of the four bits changes at each half period, so a sample that
  // catches a change reads a neighbouring half period. The sample goes through two flip-flops
  // before use. en and aligned cross through two flip-flops each.

  // REF DOMAIN WRITES
  logic [3:0] slot [3];
  logic [2:0] johnson;      // count of REF edges modulo 6
  logic       half;         // parity of johnson, one half period later
  logic [1:0] last;         // slot written at the latest rising REF edge, johnson modulo 3
  logic [1:0] next_slot;
  logic [3:0] ratio_next;   // four-bit wrap gives n + y exactly for 4 to 14

  assign ratio_next = n + $unsigned(y);

  // Position of a Johnson state (000 001 011 111 110 100) modulo 3, for a count that starts at
  // 000 on reset; the states 010 and 101 never occur.
  function automatic logic [1:0] third(input logic [2:0] state);
    case (state)
      3'b000, 3'b111: return 2'd0;
      3'b001, 3'b110: return 2'd1;
      default:        return 2'd2;
    endcase
  endfunction

  function automatic logic [1:0] after(input logic [1:0] index);
    return (index == 2'd2) ? 2'd0 : index + 2'd1;
  endfunction

  function automatic logic [1:0] preceding(input logic [1:0] index);
    return (index == 2'd0) ? 2'd2 : index - 2'd1;
  endfunction

  assign last      = third(johnson);
  assign next_slot = after(last);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int index = 0; index < 3; index++) slot[index] <= '0;
      johnson <= '0;
    end else begin
      slot[next_slot] <= ratio_next;
      johnson <= {johnson[1:0], ~johnson[2]};
    end
  end

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) half <= 1'b0;
    else        half <= ^johnson;
  end

  // FB DOMAIN RESET AND ENABLE
  logic [1:0] reset_sync;
  logic       rst_fb_n;
  logic [1:0] en_sync;
  logic       en_fb;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign rst_fb_n = reset_sync[1];

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) en_sync <= '0;
    else           en_sync <= {en_sync[0], en};
  end
  assign en_fb = en_sync[1];

  // READ SELECT
  logic [1:0] sel;
  logic [1:0] sel_tracked;   // slot for the next edge, from the phase tracker
  logic       fix_next;      // the select jumps to sel_tracked instead of stepping
  logic       fix;           // fix_next of the last edge, which the benches watch

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) sel <= 2'd0;
    else           sel <= fix_next ? sel_tracked : after(sel);
  end

  assign p = slot[sel];

  // PHASE SAMPLES
  logic [3:0] phase_meta, phase_sync;   // {johnson, half}
  logic [2:0] primed;

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      phase_meta <= '0;
      phase_sync <= '0;
      primed     <= '0;
    end else begin
      phase_meta <= {johnson, half};
      phase_sync <= phase_meta;
      primed     <= {primed[1:0], 1'b1};
    end
  end

  // PHASE TRACKER
  // A sample names the half period of a three-period REF frame (0 to 5) in which the FB edge
  // fell: twice the REF edge's position modulo 3, plus one in the second half, where the parity
  // copy has caught up. offset counts the FB edge's lag behind its own REF edge in half periods
  // (5 ns), from -2 to +1. Each FB edge should advance the frame by two halves, so any other
  // advance is a phase move. Leaving the range is a cycle slip, after which the FB edge belongs
  // to the next or previous REF edge. With the pump off the tracker takes the nearest REF edge
  // instead, and it does so again after 15 readings in a row on the far side, because a locked
  // loop never holds FB that far from its REF edge and a tracker one period off the detector's
  // pairing would otherwise stay so (after a release with FB in the first half after a REF edge,
  // the detector pairs FB with the next one).
  logic [2:0]        quarter, quarter_next;   // half period in the frame, 0 to 5
  logic [2:0]        advance;                 // frame advance less two halves, modulo 6
  logic              slip;
  logic              far_edge;     // FB edge nearer the neighbour REF edge
  logic [3:0]        far_count;
  logic [1:0]        holdoff;
  logic              tracking;
  logic              aligned_fb;
  logic [1:0]        own, own_next;   // the sampled FB edge's own REF edge, modulo 3

  // RATIO HISTORY
  // The phase samples are two FB edges old, so the period between them was timed by the P
  // latched three edges back. n is quasi-static here, as it changes only between steps.
  logic [3:0] ratio_delay [2];

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      for (int index = 0; index < 2; index++) ratio_delay[index] <= '0;
    end else begin
      ratio_delay[0] <= p;
      ratio_delay[1] <= ratio_delay[0];
    end
  end
  // The P that timed the period against N, registered so that N's crossing ends in a flip-flop;
  // N is the one of the edge before, which it equals but on a step's first edge.
  logic timed_above, timed_below;

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      timed_above <= 1'b0;
      timed_below <= 1'b0;
    end else begin
      timed_above <= ratio_delay[1] > n;
      timed_below <= ratio_delay[1] < n;
    end
  end


  // The half period of the sample and its advance on the last one, each registered from the
  // sample before it enters phase_sync, so that they reach the tracker with phase_sync.
  function automatic logic [2:0] frame_half(input logic [3:0] sample);
    return {third(sample[3:1]), 1'b0} + 3'(sample[0] == ^sample[3:1]);
  endfunction

  assign quarter_next = frame_half(phase_meta);

  // A value of 0 to 17 modulo 6.
  function automatic logic [2:0] modulo_six(input logic [4:0] value);
    if (value >= 5'd12)     return 3'(value - 5'd12);
    else if (value >= 5'd6) return 3'(value - 5'd6);
    else                    return 3'(value);
  endfunction

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      quarter <= 3'd0;   // of phase_sync = 0000
      advance <= 3'd4;   // 0 - 0 - 2, modulo 6
    end else begin
      quarter <= quarter_next;
      advance <= modulo_six({2'b00, quarter_next} + 5'd10 - {2'b00, quarter});   // 10 = 4 modulo 6
    end
  end
  assign tracking = en_fb && primed[2] && (far_count != 4'd15);

  // THE TRACKER'S RULE
  // The move of a reading is the advance, and for an advance of three halves, which is
  // ambiguous, the ratio that timed the period: above N the FB edge moved late, below N early, and
  // at N the reading nearer the middle of the range is taken. Each pair of offset and move gives
  // its next offset, whether it slipped, and how far the FB edge's own REF edge steps (modulo 3:
  // one an FB edge, one more or one less for each slip). The rule is laid out as one AND-OR plane
  // of one-hot offsets and moves, so that it fits the shortest FB period.
  logic [3:0] offset_hot;        // bit i: offset i - 2
  logic [3:0] offset_next_hot;
  logic [7:0] move_hot;          // advance 0, 1, 2, 4, 5, then 3 above N, below N and at N
  logic [2:0] step_hot;          // own REF edge steps by 0, 1 or 2, modulo 3

  // {next offset + 2, slip, step} for offset and move index
  function automatic logic [4:0] outcome(input int offset_value, input int move_index);
    int target, next_value, step;
    bit slipped_here;
    case (move_index)
      0:       target = offset_value;
      1:       target = offset_value + 1;
      2:       target = offset_value + 2;
      3:       target = offset_value - 2;
      4:       target = offset_value - 1;
      5:       target = offset_value + 3;
      6:       target = offset_value - 3;
      default: target = (offset_value >= 0) ? offset_value - 3 : offset_value + 3;
    endcase
    if (target >= 4)       begin next_value = target - 4; slipped_here = 1'b1; step = 0; end
    else if (target >= 2)  begin next_value = target - 2; slipped_here = 1'b1; step = 2; end
    else if (target <= -5) begin next_value = target + 4; slipped_here = 1'b1; step = 2; end
    else if (target <= -3) begin next_value = target + 2; slipped_here = 1'b1; step = 0; end
    else                   begin next_value = target;     slipped_here = 1'b0; step = 1; end
    return {2'(next_value + 2), slipped_here, 2'(step)};
  endfunction

  always_comb begin
    move_hot = '0;
    case (advance)
      3'd0:    move_hot[0] = 1'b1;
      3'd1:    move_hot[1] = 1'b1;
      3'd2:    move_hot[2] = 1'b1;
      3'd4:    move_hot[3] = 1'b1;
      3'd5:    move_hot[4] = 1'b1;
      default: move_hot[timed_above ? 5 : timed_below ? 6 : 7] = 1'b1;
    endcase
  end

  always_comb begin
    logic [4:0] result;
    offset_next_hot = '0;
    slip = 1'b0;
    step_hot = '0;
    for (int offset_index = 0; offset_index < 4; offset_index++) begin
      for (int move_index = 0; move_index < 8; move_index++) begin
        result = outcome(offset_index - 2, move_index);
        if (offset_hot[offset_index] && move_hot[move_index]) begin
          offset_next_hot[result[4:3]] = 1'b1;
          slip = slip | result[2];
          step_hot[result[1:0]] = 1'b1;
        end
      end
    end
    if (!tracking) begin
      offset_next_hot = quarter[0] ? 4'b0010 : 4'b0100;   // nearest REF edge: -1 or 0
      slip = 1'b0;
      case (quarter)
        3'd0:       own_next = 2'd0;
        3'd1, 3'd2: own_next = 2'd1;
        3'd3, 3'd4: own_next = 2'd2;
        default:    own_next = 2'd0;
      endcase
    end else begin
      own_next = step_hot[0] ? own : step_hot[1] ? after(own) : preceding(own);
    end
    far_edge = offset_next_hot[3] || offset_next_hot[0];   // +1 or -2
  end

  // SELECT FROM THE TRACKER
  // The sampled edge's own REF edge is registered before use, so that the select's path from the
  // samples spans two FB periods. The next edge comes four FB edges after the sampled one, so it
  // belongs to the REF edge four after the sampled edge's, and reads the slot written two before
  // that one: the sampled edge's own plus two, or less one, modulo 3.
  logic slipped;   // slip of the registered offset

  assign sel_tracked = preceding(own);
  assign fix_next    = primed[2] && (sel_tracked != after(sel));

  // REALIGNMENT
  // A fix moves the select on its own edge, for the next edge's read, and aligned stays low for
  // two more edges after it, and on the edge after a slip.
  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      offset_hot   <= 4'b0100;   // 0
      own          <= '0;
      slipped      <= 1'b0;
      far_count    <= '0;
      fix          <= 1'b0;
      holdoff      <= '0;
      aligned_fb   <= 1'b0;
    end else begin
      offset_hot   <= offset_next_hot;
      own          <= own_next;
      slipped      <= slip;
      far_count    <= (far_edge && tracking) ? far_count + 4'd1 : 4'd0;
      fix          <= fix_next;
      if (holdoff != 2'd0)   holdoff <= holdoff - 2'd1;
      else if (fix_next)     holdoff <= 2'd2;
      aligned_fb <= tracking && (holdoff == 2'd0) && !fix_next && !slipped;
    end
  end

  // LOCK QUALIFIER TO REF
  logic [1:0] aligned_sync;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) aligned_sync <= '0;
    else        aligned_sync <= {aligned_sync[0], aligned_fb};
  end
  assign aligned = aligned_sync[1];

endmodule
