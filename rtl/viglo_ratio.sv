// Two-slot divider ratio register with an FB-domain read select that realigns after a cycle slip.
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
  // The slots are written in the REF domain and read through the FB-domain select. A slot is
  // written every second REF edge and read only at FB edges near the other edges, so p is static
  // around a rising FB edge while FB stays within 9 ns of its REF edge, less the path from the
  // slot to the divider (flow/viglo_top.sdc bounds it). The select moves on the rising FB edge to
  // the slot that the next rising edge reads, so p has most of an FB period to settle before the
  // divider's ratio latches open, one ring period ahead of that edge. The select is kept aligned
  // by sampling two REF-domain phase bits at every rising FB edge: last flips on the rising REF
  // edge and last_half on the falling one, so the pair is a Gray code of the FB edge's position
  // in a two-period REF frame and at most one bit can be caught changing. The pair goes through
  // two flip-flops before use. en and aligned cross through two flip-flops each.

  // REF DOMAIN WRITES
  logic [3:0] slot0, slot1;
  logic       last;        // slot written at the latest rising REF edge
  logic       last_half;   // last, one half period later
  logic [3:0] ratio_next;   // four-bit wrap gives n + y exactly for 4 to 14

  assign ratio_next = n + $unsigned(y);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      slot0 <= '0;
      slot1 <= '0;
      last  <= 1'b1;
    end else begin
      if (last) slot0 <= ratio_next;
      else      slot1 <= ratio_next;
      last <= ~last;
    end
  end

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) last_half <= 1'b1;
    else        last_half <= last;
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
  // One toggle an FB edge, and none on an edge where the tracker corrects it (fix_next).
  logic sel;
  logic fix_next;        // skip this edge's toggle, from the phase tracker
  logic fix;             // fix_next of the last edge, which the benches watch

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) sel <= 1'b0;
    else           sel <= sel ^ ~fix_next;
  end

  assign p = sel ? slot1 : slot0;

  // PHASE SAMPLES
  logic [1:0] phase_meta, phase_sync;   // {last, last_half}
  logic       sel_meta, sel_sync;       // select used at the sampled edge
  logic [2:0] primed;

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      phase_meta <= '0;
      phase_sync <= '0;
      sel_meta   <= 1'b0;
      sel_sync   <= 1'b0;
      primed     <= '0;
    end else begin
      phase_meta <= {last, last_half};
      phase_sync <= phase_meta;
      sel_meta   <= sel;
      sel_sync   <= sel_meta;
      primed     <= {primed[1:0], 1'b1};
    end
  end

  // PHASE TRACKER
  // offset counts the FB edge's lag behind its own REF edge in quarter frames (5 ns), from -2
  // to +1. Each FB edge should advance the frame by two quarters, so any other advance is a
  // phase move. Leaving the range is a cycle slip, after which the FB edge belongs to the next
  // or previous REF edge. With the pump off the tracker takes the nearest REF edge instead, and
  // it does so again after 15 readings in a row on the far side, because a locked loop never
  // holds FB that far from its REF edge and a tracker one period off would otherwise stay so.
  // That happens after a release with FB in the first half after a REF edge, where the PFD pairs
  // FB with the next REF edge, and p can move near the FB edge until the tracker follows.
  logic [1:0]        quarter, quarter_next;
  logic [1:0]        advance;
  logic signed [2:0] offset, offset_moved, offset_next;
  logic              slip;
  logic              far_edge;     // FB edge nearer the neighbour REF edge
  logic              expected;
  logic              mismatch;
  logic [5:0]        far_count;
  logic [1:0]        holdoff;
  logic              tracking;
  logic              aligned_fb;
  logic              nearest_early;   // FB edge before its nearest REF edge
  logic              half_sample;
  logic              sync_ready;

  // RATIO HISTORY
  // The phase samples are two FB edges old, so the period between them was timed by the P
  // latched three edges back. n is quasi-static here, as it changes only between steps.
  logic [3:0] ratio_delay [3];

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      for (int index = 0; index < 3; index++) ratio_delay[index] <= '0;
    end else begin
      ratio_delay[0] <= p;
      ratio_delay[1] <= ratio_delay[0];
      ratio_delay[2] <= ratio_delay[1];
    end
  end
  // The P that timed the period (ratio_delay[2]) against N, registered with ratio_delay[2] so that
  // N's crossing ends in a flip-flop; N is the one of the edge before, which it equals but on a
  // step's first edge.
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

  assign nearest_early = quarter[0];
  assign half_sample   = phase_sync[0];
  assign sync_ready    = primed[1];
  // The quarter of the synchronized sample and its advance on the last one, each registered from
  // the sample before it enters phase_sync, so that they reach the tracker with phase_sync.
  assign quarter_next = {phase_meta[1], ~(phase_meta[1] ^ phase_meta[0])};

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      quarter <= 2'b01;   // of phase_sync = 00
      advance <= 2'b11;   // 01 - 00 - 2
    end else begin
      quarter <= quarter_next;
      advance <= quarter_next - quarter - 2'd2;
    end
  end
  assign tracking = en_fb && primed[2] && (far_count != 6'd15);

  always_comb begin
    case (advance)
      2'd0:    offset_moved = offset;
      2'd1:    offset_moved = offset + 3'sd1;
      2'd3:    offset_moved = offset - 3'sd1;
      // Two quarters in one FB period is ambiguous. The ratio that timed the period says which
      // way FB went, and with P = N the reading without a slip is taken.
      default:
        if (timed_above)      offset_moved = offset + 3'sd2;
        else if (timed_below) offset_moved = offset - 3'sd2;
        else                  offset_moved = (offset >= 0) ? offset - 3'sd2 : offset + 3'sd2;
    endcase

    slip = 1'b0;
    if (!tracking) begin
      offset_next = nearest_early ? -3'sd1 : 3'sd0;
    end else if (offset_moved >= 3'sd2) begin
      offset_next = offset_moved - 3'sd2;
      slip = 1'b1;
    end else if (offset_moved <= -3'sd3) begin
      offset_next = offset_moved + 3'sd2;
      slip = 1'b1;
    end else begin
      offset_next = offset_moved;
    end

    far_edge = (offset_next == 3'sd1) || (offset_next == -3'sd2);
    expected = half_sample ^ far_edge;
    mismatch = sync_ready && (expected != sel_sync);
    fix_next = (holdoff == 2'd0) && mismatch;
  end

  // REALIGNMENT
  // A fix moves the select on its own edge, for the next edge's read, so the two samples already
  // in the synchronizer still show the old select and are not compared.
  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      offset       <= '0;
      far_count    <= '0;
      fix          <= 1'b0;
      holdoff      <= '0;
      aligned_fb   <= 1'b0;
    end else begin
      offset       <= offset_next;
      far_count    <= (far_edge && tracking) ? far_count + 6'd1 : 6'd0;
      fix          <= fix_next;
      if (holdoff != 2'd0)   holdoff <= holdoff - 2'd1;
      else if (mismatch)     holdoff <= 2'd2;
      aligned_fb <= tracking && (holdoff == 2'd0) && !mismatch && !slip;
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
