// Lock and loss-of-lock detector, with the FB edge counter that the sequencer also reads.
`timescale 1ns / 1ps

module viglo_lock #(
    parameter int TRUST_DELAY = 7   // REF cycles from the accumulated phase to its PHOK sample
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              fb,
    input  logic              enable,        // PFD released
    input  logic              aligned,       // ratio select, REF domain
    input  logic              phok,          // asynchronous, from the PFD
    input  logic              whi,           // asynchronous, from vmon
    input  logic              wlo,
    input  logic signed [9:0] phase,         // MASH phase, 1/256 of an oscillator period
    output logic       [11:0] fb_count,      // REF domain, wraps
    output logic              locked,
    output logic              window_fault,  // WHI or WLO for four cycles
    output logic              count_fault,   // one-cycle pulse
    output logic              whi_sync,
    output logic              wlo_sync
);

  localparam int LOCK_CYCLES = 64;
  localparam int WINDOW_CYCLES = 4;
  localparam int COUNT_CYCLES = 256;
  localparam logic signed [9:0] TRUST = 10'sd102;   // 0.4 of an oscillator period, 1/256 units

  // FB DOMAIN COUNTER
  logic [1:0]  fb_reset_sync;
  logic        rst_fb_n;
  logic [11:0] fb_binary, fb_binary_next;
  logic [11:0] fb_gray;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) fb_reset_sync <= '0;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};
  end
  assign rst_fb_n = fb_reset_sync[1];

  // Three 4-bit counters, each carried by the all-ones state of those below it, so no carry
  // crosses more than four bits in one FB period. The count rises by one each edge, so each
  // carry is registered an edge ahead, from the state before all ones. The Gray copy follows one
  // FB edge behind.
  logic carry_low, carry_middle;   // fb_binary[3:0] and fb_binary[7:0] all ones

  assign fb_binary_next[3:0]  = fb_binary[3:0] + 4'd1;
  assign fb_binary_next[7:4]  = fb_binary[7:4] + 4'(carry_low);
  assign fb_binary_next[11:8] = fb_binary[11:8] + 4'(carry_middle);

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      fb_binary    <= '0;
      fb_gray      <= '0;
      carry_low    <= 1'b0;
      carry_middle <= 1'b0;
    end else begin
      fb_binary    <= fb_binary_next;
      fb_gray      <= fb_binary ^ (fb_binary >> 1);
      carry_low    <= fb_binary[3:0] == 4'hE;
      carry_middle <= fb_binary[7:0] == 8'hFE;
    end
  end

  // CROSSING CLOCK
  // Once the count windows run, the count is read only on the last edge of each 256-cycle window,
  // so the crossing and the window's start take their clock on the last four edges of a window:
  // the Gray sample, its second flip-flop and the decoded register then hold what they would hold
  // with a free clock. Before that the sequencer and the window's start read the count on any
  // edge, and the clock runs on every edge.
  logic [7:0] count_timer;
  logic       locked_state;
  logic       lock_seen;       // LOCKED set since EN rose
  logic       counting_lock;   // count windows run
  logic       crossing_on, crossing_clk;

  assign counting_lock = enable && lock_seen;
  assign crossing_on = !counting_lock || (count_timer >= 8'(COUNT_CYCLES - 4));

  viglo_icg crossing_gate (.clk(ref_clk), .enable(crossing_on), .gated_clk(crossing_clk));

  // GRAY CROSSING TO REF
  logic [11:0] gray_meta, gray_sync;

  always_ff @(posedge crossing_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end
  end

  // The binary count is registered once more, which delays every count by one edge alike.
  logic [11:0] fb_count_next;

  for (genvar bit_index = 0; bit_index < 12; bit_index++) begin : gray_to_binary
    assign fb_count_next[bit_index] = ^gray_sync[11:bit_index];
  end

  always_ff @(posedge crossing_clk or negedge rst_n) begin
    if (!rst_n) fb_count <= '0;
    else        fb_count <= fb_count_next;
  end

  // STATUS INPUTS
  logic [1:0] phok_meta_sync, whi_meta_sync, wlo_meta_sync;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phok_meta_sync <= '0;
      whi_meta_sync  <= '0;
      wlo_meta_sync  <= '0;
    end else begin
      phok_meta_sync <= {phok_meta_sync[0], phok};
      whi_meta_sync  <= {whi_meta_sync[0], whi};
      wlo_meta_sync  <= {wlo_meta_sync[0], wlo};
    end
  end
  assign whi_sync = whi_meta_sync[1];
  assign wlo_sync = wlo_meta_sync[1];

  // ACCUMULATED MASH PHASE
  // The modulator's sum of y less F (its phase output, in 1/256 of an oscillator period) is the
  // divider's phase step that the loop cannot follow. A cycle is trusted while it is under 0.4 of
  // an oscillator period, 102/256 with the 2/256 of the phase's truncation.
  logic                   trusted_now;
  logic [TRUST_DELAY-1:0] trusted_delay;

  assign trusted_now = (phase <= TRUST) && (phase >= -TRUST);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) trusted_delay <= '0;
    else        trusted_delay <= {trusted_delay[TRUST_DELAY-2:0], trusted_now};
  end

  // COUNT CHECK
  // The first window opens on the edge after the first LOCKED of a release, so the FB edges lost
  // while the loop pulls in from the preset are never counted. The windows then run until EN falls,
  // and a loss in lock is counted even when ALIGNED or the count check has dropped LOCKED first.
  logic [11:0] count_start;
  logic [11:0] count_edges;

  assign count_edges = fb_count - count_start;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) lock_seen <= 1'b0;
    else        lock_seen <= enable && (lock_seen || locked_state);
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      count_timer <= '0;
      count_fault <= 1'b0;
    end else begin
      count_fault <= 1'b0;
      if (!counting_lock) begin
        count_timer <= '0;
      end else begin
        count_timer <= count_timer + 8'd1;
        if (count_timer == 8'(COUNT_CYCLES - 1))
          count_fault <= (count_edges > 12'(COUNT_CYCLES + 1)) || (count_edges < 12'(COUNT_CYCLES - 1));
      end
    end
  end

  always_ff @(posedge crossing_clk or negedge rst_n) begin
    if (!rst_n)                                                     count_start <= '0;
    else if (!counting_lock || count_timer == 8'(COUNT_CYCLES - 1)) count_start <= fb_count;
  end

  // WINDOW CHECK
  logic [2:0] window_cycles;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) window_cycles <= '0;
    else if (!(whi_sync || wlo_sync)) window_cycles <= '0;
    else if (window_cycles != 3'(WINDOW_CYCLES)) window_cycles <= window_cycles + 3'd1;
  end
  assign window_fault = (window_cycles == 3'(WINDOW_CYCLES));

  // LOCK COUNT
  // A trusted cycle with PHOK low starts the count again, and an untrusted one is skipped.
  // The FB edge paired with REF edge k ends the period that the slot written at edge k-3 timed,
  // so it carries the sum through the y of edge k-4, which the phase gives after edge k-5. Its
  // PHOK, valid at edge k+1, reaches the count at edge k+3, hence the seven-cycle trust delay.
  logic [6:0] good_cycles;
  logic       trusted;

  assign trusted = trusted_delay[TRUST_DELAY-1];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      good_cycles  <= '0;
      locked_state <= 1'b0;
    end else if (!enable || !aligned || count_fault || window_fault) begin
      good_cycles  <= '0;
      locked_state <= 1'b0;
    end else if (trusted) begin
      if (!phok_meta_sync[1]) begin
        good_cycles <= '0;
      end else if (good_cycles != 7'(LOCK_CYCLES)) begin
        good_cycles <= good_cycles + 7'd1;
        if (good_cycles == 7'(LOCK_CYCLES - 1)) locked_state <= 1'b1;
      end
    end
  end

  assign locked = locked_state && aligned;

endmodule
