// HOOT counters, filter and tester

module hoot_logic
  import hoot_pkg::*;
(
  input  logic        rst_n,
  input  logic        test,
  input  logic        hold_long,
  input  logic        sclk,
  input  logic        ck_b,
  input  logic        r1,
  input  logic        r2,
  input  logic        tin2,
  input  logic        tin_b,
  input  logic [11:0] coef,
  output logic [4:0]  d1,
  output logic [4:0]  d2,
  output logic [4:0]  db1,
  output logic [15:0] code,
  output logic        valid,
  output logic        ovr,
  output logic        force1,
  output logic        force2,
  output logic        sdo
);

  // Count ring-1 periods
  logic       tin2_sample;
  logic       tin2_seen;
  logic [4:0] ring1_edges;
  logic [4:0] ring1_high_edges;
  logic [4:0] hold_d1;
  logic [4:0] hold_db1;
  logic       hold_valid1;
  logic       write1;

  wire       ring1_end = tin2_seen && !tin2_sample;
  wire [4:0] d1_next   = &ring1_edges ? ring1_edges : ring1_edges + 5'd1;

  // The fall of tin2 follows tin_b and is asynchronous to r1, so tin2 is
  // sampled once and every flop below sees that one sample. The counts are
  // unchanged, and each write comes one r1 edge after the period's end.
  always_ff @(posedge r1 or negedge rst_n)
    if (!rst_n) begin
      tin2_sample      <= 1'b0;
      tin2_seen        <= 1'b0;
      ring1_edges      <= '0;
      ring1_high_edges <= '0;
      hold_d1          <= '0;
      hold_db1         <= '0;
      hold_valid1      <= 1'b0;
      write1           <= 1'b0;
    end else begin
      tin2_sample <= tin2;
      if (ring1_end) begin
        hold_d1          <= d1_next;
        hold_db1         <= ring1_high_edges;
        hold_valid1      <= !(&d1_next);
        write1           <= !write1;
        ring1_edges      <= '0;
        ring1_high_edges <= '0;
        tin2_seen        <= 1'b0;
      end else begin
        ring1_edges <= d1_next;
        if (tin2_sample) begin
          if (!(&ring1_high_edges)) ring1_high_edges <= ring1_high_edges + 5'd1;
          tin2_seen <= 1'b1;
        end
      end
    end

  // Mark each period for ring 2
  logic toggle;

  always_ff @(posedge tin_b or negedge rst_n)
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= !toggle;

  // Count ring-2 periods
  logic       toggle_sync1;
  logic       toggle_sync2;
  logic [4:0] ring2_edges;
  logic [4:0] hold_d2;
  logic       hold_valid2;
  logic       write2;

  wire       ring2_end = toggle_sync1 != toggle_sync2;
  wire [4:0] d2_next   = &ring2_edges ? ring2_edges : ring2_edges + 5'd1;

  // The period ends on toggle_sync1, one edge earlier than a plain
  // synchroniser, to keep the write within two r2 periods of tin_b. It still
  // has a whole r2 period to settle.
  always_ff @(posedge r2 or negedge rst_n)
    if (!rst_n) begin
      toggle_sync1 <= 1'b0;
      toggle_sync2 <= 1'b0;
      ring2_edges  <= '0;
      hold_d2      <= '0;
      hold_valid2  <= 1'b0;
      write2       <= 1'b0;
    end else begin
      toggle_sync1 <= toggle;
      toggle_sync2 <= toggle_sync1;
      if (ring2_end) begin
        hold_d2     <= d2_next;
        hold_valid2 <= !(&d2_next);
        write2      <= !write2;
        ring2_edges <= '0;
      end else begin
        ring2_edges <= d2_next;
      end
    end

  // Filter the new sample against the one loaded before it
  // y = K D1 - (S[n] - S[n-1]) with S = D2 + K DB1, all in Q.12. Its value
  // lies between -253921 and 380866, so 20 bits carry it without a wrap.
  wire [19:0] k_d1       = 20'(coef) * 20'(hold_d1);
  wire [19:0] sum_now    = {3'b0, hold_d2, 12'b0} + 20'(coef) * 20'(hold_db1);
  wire [19:0] sum_before = {3'b0, d2, 12'b0} + 20'(coef) * 20'(db1);
  wire [19:0] filtered   = k_d1 - sum_now + sum_before;
  wire        below      = filtered[19];
  wire        above      = !filtered[19] && |filtered[18:16];

  // Load the samples
  logic       write1_loaded;
  logic       write2_loaded;
  logic       written_before;
  logic [1:0] blocked_before;
  logic       test_meta;
  logic       test_sync;
  logic       tester_flag;

  wire written    = write1 != write1_loaded && write2 != write2_loaded;
  wire over_range = !written || !written_before || !hold_valid1 || !hold_valid2 || below || above;
  wire blocked    = over_range || tester_flag;

  // Flag tester mode. The drivers take the forced states as soon as test
  // rises, a load before the synchroniser sees it, so test itself raises the
  // flag. It stays up from the first synchroniser stage for a load after test
  // falls, when the drivers have taken tin_b and tin2 back. The flow's reader
  // takes no register with two asynchronous loads, so the flag is an OR.
  logic tester_hold;

  always_ff @(negedge ck_b or negedge rst_n)
    if (!rst_n) tester_hold <= 1'b0;
    else        tester_hold <= test_meta;

  assign tester_flag = test || tester_hold;

  // The holding registers and write bits are read without synchronisers.
  // Every write lands within two ring periods (170 ns at 12 MHz) of the rise
  // of tin_b, and this edge comes 250 ns after the rise of ck_b, so they are
  // static here while tin_b stays within 40 ns of ck_b. The sample after a
  // missed write is flagged too, because the next write spans the gap.
  // A code is valid two samples after the last over-range or tester sample,
  // because its difference reaches back to the sample before it and the
  // forced ring states leave counts that no conversion made.
  always_ff @(negedge ck_b or negedge rst_n)
    if (!rst_n) begin
      d1             <= '0;
      d2             <= '0;
      db1            <= '0;
      code           <= '0;
      valid          <= 1'b0;
      ovr            <= 1'b0;
      write1_loaded  <= 1'b0;
      write2_loaded  <= 1'b0;
      written_before <= 1'b0;
      blocked_before <= 2'b11;
    end else begin
      d1             <= hold_d1;
      d2             <= hold_d2;
      db1            <= hold_db1;
      code           <= below ? 16'h0000 : above ? 16'hffff : filtered[15:0];
      valid          <= !blocked && !(|blocked_before);
      ovr            <= over_range;
      write1_loaded  <= write1;
      write2_loaded  <= write2;
      written_before <= written;
      blocked_before <= {blocked_before[0], blocked};
    end

  // Step through the tester sequence. Counted in ck_b falling edges from the
  // rise of test, force rises at edge 3, the slow window runs from edge 4 to
  // 4 + N, and the fast one from 5 + N to 5 + 2N, where done begins
  // (N = 16, or 256 with hold_long). Entering done flips done_marker, so that
  // the sclk domain sees every new sequence even if sclk stopped in between.
  typedef enum logic [2:0] {
    IDLE,
    SLOW_SETTLE,
    SLOW_HOLD,
    FAST_SETTLE,
    FAST_HOLD,
    DONE
  } state_t;

  state_t     state;
  state_t     state_next;
  logic [7:0] hold_count;
  logic       force_slow;
  logic [2:0] phase;
  logic       done_marker;

  wire [7:0] hold_last = hold_long ? 8'd255 : 8'd15;
  wire       hold_over = hold_count == hold_last;
  wire       holding   = state == SLOW_HOLD || state == FAST_HOLD;

  always_comb begin
    state_next = state;
    case (state)
      IDLE:        state_next = SLOW_SETTLE;
      SLOW_SETTLE: state_next = SLOW_HOLD;
      SLOW_HOLD:   if (hold_over) state_next = FAST_SETTLE;
      FAST_SETTLE: state_next = FAST_HOLD;
      FAST_HOLD:   if (hold_over) state_next = DONE;
      default:     state_next = DONE;
    endcase
    if (!test_sync) state_next = IDLE;
  end

  // Decode the phase code. Leaving test can skip codes, which is harmless
  // because the idle code clears the counts before the next window.
  function automatic logic [2:0] phase_of(state_t value);
    case (value)
      SLOW_HOLD:   return PHASE_SLOW;
      FAST_SETTLE: return PHASE_FAST_SETTLE;
      FAST_HOLD:   return PHASE_FAST;
      DONE:        return PHASE_DONE;
      default:     return PHASE_IDLE;
    endcase
  endfunction

  always_ff @(negedge ck_b or negedge rst_n)
    if (!rst_n) begin
      test_meta   <= 1'b0;
      test_sync   <= 1'b0;
      state       <= IDLE;
      hold_count  <= '0;
      force_slow  <= 1'b0;
      phase       <= PHASE_IDLE;
      done_marker <= 1'b0;
    end else begin
      test_meta  <= test;
      test_sync  <= test_meta;
      state      <= state_next;
      hold_count <= holding && state_next == state ? hold_count + 8'd1 : 8'd0;
      force_slow <= state_next == SLOW_SETTLE || state_next == SLOW_HOLD;
      phase      <= phase_of(state_next);
      if (state_next == DONE && state != DONE) done_marker <= !done_marker;
    end

  assign force1 = test && force_slow;
  assign force2 = test && force_slow;

  // Count ring edges over the windows
  logic [13:0] n_s1;
  logic [13:0] n_f1;
  logic [13:0] n_s2;
  logic [13:0] n_f2;

  hoot_tester_count ring1_tester (
    .ring      (r1),
    .reset_n   (rst_n),
    .phase     (phase),
    .slow_count(n_s1),
    .fast_count(n_f1)
  );

  hoot_tester_count ring2_tester (
    .ring      (r2),
    .reset_n   (rst_n),
    .phase     (phase),
    .slow_count(n_s2),
    .fast_count(n_f2)
  );

  // Shift the counts out
  logic        marker_sync;
  logic        marker_loaded;
  logic [55:0] shift;

  hoot_sync done_sync_flops (
    .clock   (sclk),
    .reset_n (rst_n),
    .data_in (done_marker),
    .data_out(marker_sync)
  );

  // The register loads at the first sclk rising edge at which the synchronised
  // done marker has changed, so a bench that starts sclk after the hold has
  // ended reads the MSB of N_S1 after the third sclk rising edge. The counts
  // cross into this domain unsynchronised and can still change for two ring
  // periods after the hold, so sclk must not start within 200 ns of its end.
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      marker_loaded <= 1'b0;
      shift         <= '0;
    end else if (marker_sync != marker_loaded) begin
      marker_loaded <= marker_sync;
      shift         <= {n_s1, n_f1, n_s2, n_f2};
    end else begin
      shift         <= {shift[54:0], 1'b0};
    end

  assign sdo = shift[55];

endmodule
