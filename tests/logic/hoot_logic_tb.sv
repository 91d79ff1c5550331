// HOOT logic testbench

`timescale 1ps / 1ps

module hoot_logic_tb;

  localparam real CK_PERIOD   = 500_000.0;
  localparam real SCLK_PERIOD = 40_000.0;

  logic       rst_n     = 1'b1;
  logic       test      = 1'b0;
  logic       hold_long = 1'b0;
  logic       sclk      = 1'b0;
  logic       ck_b      = 1'b0;
  logic       r1        = 1'b0;
  logic       r2        = 1'b0;
  logic        tin_b     = 1'b0;
  logic [11:0] coef      = hoot_pkg::COEF_RESET;
  logic        tin2;
  logic [4:0]  d1;
  logic [4:0]  d2;
  logic [4:0]  db1;
  logic [15:0] code;
  logic        valid;
  logic        ovr;
  logic        force1;
  logic        force2;
  logic        sdo;

  hoot_logic dut (.*);

  // Count the results
  int passed = 0;
  int failed = 0;

  function automatic void check(bit ok, string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("  FAIL %s", what);
    end
  endfunction

  // Draw fixed-seed random numbers
  int unsigned random_state = 32'h2545_f491;

  function automatic real uniform(real low, real high);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return low + (high - low) * real'(random_state) / 4294967296.0;
  endfunction

  // Run the sample clock, rising at every multiple of CK_PERIOD
  initial forever begin
    ck_b = 1'b1;
    #(CK_PERIOD / 2);
    ck_b = 1'b0;
    #(CK_PERIOD / 2);
  end

  // Run the rings, slow while their state input is high
  real ring1_slow = 1.0e6 / 18.3;
  real ring1_fast = 1.0e6 / 29.1;
  real ring2_slow = 1.0e6 / 17.8;
  real ring2_fast = 1.0e6 / 28.6;

  wire ring1_state = test ? force1 : tin_b;
  wire ring2_state = test ? force2 : tin2;

  initial begin
    #7_321;
    forever #((ring1_state ? ring1_slow : ring1_fast) / 2) r1 = !r1;
  end

  initial begin
    #11_873;
    forever #((ring2_state ? ring2_slow : ring2_fast) / 2) r2 = !r2;
  end

  // Set the rings and the coefficient K = (F_F2 - F_S2) / F_F1 that matches them
  task automatic set_rings(real slow1_mhz, real fast1_mhz, real slow2_mhz, real fast2_mhz);
    ring1_slow = 1.0e6 / slow1_mhz;
    ring1_fast = 1.0e6 / fast1_mhz;
    ring2_slow = 1.0e6 / slow2_mhz;
    ring2_fast = 1.0e6 / fast2_mhz;
    coef       = 12'($rtoi(4096.0 * (fast2_mhz - slow2_mhz) / fast1_mhz + 0.5));
  endtask

  // Stand in for the propagator: tin2 rises after the second r1 edge that
  // follows the fall of tin_b and falls when tin_b rises
  logic qnp_first;
  logic qnp_second;

  always @(posedge r1 or posedge tin_b)
    if (tin_b) begin
      qnp_first  <= 1'b0;
      qnp_second <= 1'b0;
    end else begin
      qnp_first  <= 1'b1;
      qnp_second <= qnp_first;
    end

  assign #80 tin2 = qnp_second && !tin_b;

  // Drive tin_b one period at a time. A high time of 0 leaves a period
  // without a pulse, and a negative one leaves tin_b alone. Between cases the
  // pulses are random, with a skew of 2 ns at most.
  typedef struct {
    real skew_ns;
    real high_ns;
  } pulse_t;

  pulse_t pulses[$];
  int     period = 2;

  initial begin
    pulse_t pulse;
    real    rise;
    #1;
    forever begin
      if (pulses.size() > 0) begin
        pulse = pulses.pop_front();
      end else begin
        pulse.skew_ns = uniform(-2.0, 2.0);
        pulse.high_ns = uniform(5.0, 250.0);
      end
      rise = period * CK_PERIOD + pulse.skew_ns * 1000.0;
      if (pulse.high_ns >= 0.0) begin
        if (rise < $realtime) begin
          check(0, $sformatf("tin_b pulse of period %0d is in the past", period));
        end else begin
          #(rise - $realtime);
          if (pulse.high_ns > 0.0) begin
            tin_b = 1'b1;
            #(pulse.high_ns * 1000.0);
            tin_b = 1'b0;
          end
        end
      end
      period++;
    end
  end

  task automatic add_pulse(real skew_ns, real high_ns);
    pulse_t pulse;
    pulse.skew_ns = skew_ns;
    pulse.high_ns = high_ns;
    pulses.push_back(pulse);
  endtask

  // Take the ring-1 periods from edge times. A period ends at the first r1
  // edge after tin2 falls, once tin2 has been high at an edge.
  int unsigned ring1_total;
  int unsigned ring1_at_rise;
  int unsigned ring1_at_end;
  int unsigned ring1_high;
  bit          ring1_end_due;
  int unsigned ring1_ends;
  int unsigned ring1_d1;
  int unsigned ring1_db1;

  always @(posedge tin2) ring1_at_rise = ring1_total;

  always @(negedge tin2) begin
    ring1_high += ring1_total - ring1_at_rise;
    if (ring1_high > 0) ring1_end_due = 1'b1;
  end

  // Count the ring edges, and check that the logic writes each ring-1 period
  // on the r1 edge after its end and each ring-2 period on its last edge
  bit          ring1_write_due;
  logic        ring1_write_seen;
  logic        ring2_write_seen;
  int unsigned misplaced_writes;

  always @(posedge r1) if (rst_n) begin
    bit write_now;
    ring1_total++;
    write_now       = ring1_write_due;
    ring1_write_due = 1'b0;
    if (ring1_end_due) begin
      ring1_d1        = ring1_total - ring1_at_end;
      ring1_db1       = ring1_high;
      ring1_at_end    = ring1_total;
      ring1_high      = 0;
      ring1_end_due   = 1'b0;
      ring1_write_due = 1'b1;
      ring1_ends++;
    end
    #1;
    if ((dut.write1 != ring1_write_seen) != write_now) misplaced_writes++;
    ring1_write_seen = dut.write1;
  end

  // Take the ring-2 periods from edge times. A period ends at the second r2
  // edge after tin_b rises.
  int unsigned ring2_total;
  int unsigned ring2_at_end;
  int unsigned ring2_to_end;
  int unsigned ring2_ends;
  int unsigned ring2_d2;

  always @(posedge tin_b) if (rst_n) ring2_to_end = 2;

  always @(posedge r2) if (rst_n) begin
    bit write_now;
    ring2_total++;
    write_now = 1'b0;
    if (ring2_to_end > 0) begin
      ring2_to_end--;
      if (ring2_to_end == 0) begin
        ring2_d2     = ring2_total - ring2_at_end;
        ring2_at_end = ring2_total;
        write_now    = 1'b1;
        ring2_ends++;
      end
    end
    #1;
    if ((dut.write2 != ring2_write_seen) != write_now) misplaced_writes++;
    ring2_write_seen = dut.write2;
  end

  // Clear the reference with the logic
  int unsigned ring1_ends_loaded;
  int unsigned ring2_ends_loaded;
  bit          written_before;
  int          d2_before;
  int          db1_before;
  bit [1:0]    test_before;
  bit          test_seen;
  bit [1:0]    blocked_before;

  // Note each rise of test between loads
  always @(posedge test) test_seen = 1'b1;

  always @(negedge rst_n) begin
    ring1_total       = 0;
    ring1_at_rise     = 0;
    ring1_at_end      = 0;
    ring1_high        = 0;
    ring1_end_due     = 1'b0;
    ring1_ends        = 0;
    ring1_d1          = 0;
    ring1_db1         = 0;
    ring2_total       = 0;
    ring2_at_end      = 0;
    ring2_to_end      = 0;
    ring2_ends        = 0;
    ring2_d2          = 0;
    ring1_write_due   = 1'b0;
    ring1_write_seen  = 1'b0;
    ring2_write_seen  = 1'b0;
    ring1_ends_loaded = 0;
    ring2_ends_loaded = 0;
    written_before    = 1'b0;
    d2_before         = 0;
    db1_before        = 0;
    test_before       = 2'b00;
    test_seen         = test;
    blocked_before    = 2'b11;
  end

  // Check every sample 5 ns after its load. The code is checked against the
  // filter's equation on the counts that the logic loaded, which are checked
  // against the edge counts in turn.
  int case_samples;
  int case_flagged;
  int case_saturated;
  int case_invalid;
  int last_flagged;
  int last_saturated;
  int last_invalid;
  int saturated_high;
  int saturated_low;
  int rising_sums;
  int falling_sums;
  int case_codes[$];
  int last_codes[$];

  function automatic int unsigned clip(int unsigned count);
    return count > 31 ? 31 : count;
  endfunction

  always @(negedge ck_b) if (rst_n) begin
    bit          written;
    bit          previous;
    bit          saturated;
    bit          want_ovr;
    bit          want_valid;
    bit          blocked;
    bit          tester;
    int unsigned want_d1;
    int unsigned want_db1;
    int unsigned want_d2;
    int unsigned ring1_ends_before;
    int unsigned ring2_ends_before;
    int          k;
    int          sum_now;
    int          sum_before;
    int          want_y;
    int          want_code;
    written   = ring1_ends != ring1_ends_loaded && ring2_ends != ring2_ends_loaded;
    saturated = ring1_d1 >= 31 || ring2_d2 >= 31;
    previous  = written_before;
    want_ovr  = !written || !previous || saturated;
    want_d1   = clip(ring1_d1);
    want_db1  = clip(ring1_db1);
    want_d2   = clip(ring2_d2);
    tester    = test_seen || test_before[1];
    test_seen = test;
    test_before = {test_before[0], test};
    k         = int'(coef);
    ring1_ends_before = ring1_ends_loaded;
    ring2_ends_before = ring2_ends_loaded;
    ring1_ends_loaded = ring1_ends;
    ring2_ends_loaded = ring2_ends;
    written_before    = written;
    #5_000;
    if (rst_n) begin
      sum_now    = 4096 * int'(d2) + k * int'(db1);
      sum_before = 4096 * d2_before + k * db1_before;
      want_y     = k * int'(d1) - (sum_now - sum_before);
      want_code  = want_y < 0 ? 0 : want_y > 65535 ? 65535 : want_y;
      blocked    = want_ovr || want_code != want_y || tester;
      want_valid = !blocked && blocked_before == 2'b00;
      blocked_before = {blocked_before[0], blocked};
      d2_before  = int'(d2);
      db1_before = int'(db1);
      case_samples++;
      if (want_ovr) begin
        case_flagged++;
        $display("  over range at %0.1f ns, ring writes %0d %0d, written before %0d, D1 %0d, D2 %0d",
                 $realtime / 1000.0, ring1_ends - ring1_ends_before, ring2_ends - ring2_ends_before,
                 previous, ring1_d1, ring2_d2);
      end
      if (want_y > 65535) saturated_high++;
      if (want_y < 0) saturated_low++;
      if (want_code != want_y) case_saturated++;
      if (!want_valid) case_invalid++;
      if (want_valid && sum_now > sum_before) rising_sums++;
      if (want_valid && sum_now < sum_before) falling_sums++;
      case_codes.push_back(want_valid ? int'(code) : -1);
      check(ovr == (want_ovr || want_code != want_y)
            && (want_ovr || (d1 == 5'(want_d1) && db1 == 5'(want_db1) && d2 == 5'(want_d2))),
            $sformatf("sample at %0.1f ns: D1 %0d DB1 %0d D2 %0d ovr %0d, want %0d %0d %0d %0d",
                      $realtime / 1000.0, d1, db1, d2, ovr, want_d1, want_db1, want_d2,
                      want_ovr || want_code != want_y));
      check(code == 16'(want_code) && valid == want_valid,
            $sformatf("sample at %0.1f ns: code %0d valid %0d, want %0d %0d (y %0d, K %0d)",
                      $realtime / 1000.0, code, valid, want_code, want_valid, want_y, k));
    end
  end

  // Track the margin between the ring writes and the loads
  real last_load  = 0.0;
  real last_write = 0.0;
  real setup_margin = 1.0e9;
  real hold_margin  = 1.0e9;

  always @(dut.write1 or dut.write2) if (rst_n && $realtime > 0) begin
    last_write = $realtime;
    if (last_load > 0.0 && last_write - last_load < hold_margin) hold_margin = last_write - last_load;
  end

  always @(negedge ck_b) if (rst_n) begin
    if (last_write > last_load && $realtime - last_write < setup_margin)
      setup_margin = $realtime - last_write;
    last_load = $realtime;
  end

  // Run one case of tin_b pulses and report it
  task automatic finish_case(string name, int want_flagged);
    wait (pulses.size() == 0);
    repeat (3) @(negedge ck_b);
    #10_000;
    $display("hoot_logic_tb: %s: %0d samples, %0d over range, %0d saturated, %0d not valid",
             name, case_samples, case_flagged, case_saturated, case_invalid);
    if (want_flagged >= 0)
      check(case_flagged == want_flagged,
            $sformatf("%s: %0d samples over range, want %0d", name, case_flagged,
                      want_flagged));
    last_flagged   = case_flagged;
    last_saturated = case_saturated;
    last_invalid   = case_invalid;
    last_codes     = case_codes;
    case_codes.delete();
    case_samples   = 0;
    case_flagged   = 0;
    case_saturated = 0;
    case_invalid   = 0;
  endtask

  // Check that reset clears every output
  task automatic check_reset(string name);
    rst_n = 1'b0;
    #600_000;
    check(d1 == 0 && d2 == 0 && db1 == 0 && code == 0 && valid == 0 && ovr == 0 && force1 == 0
          && force2 == 0 && sdo == 0,
          $sformatf("%s: outputs %b %b %b %h %b %b %b %b %b in reset", name, d1, d2, db1, code,
                    valid, ovr, force1, force2, sdo));
    rst_n = 1'b1;
    $display("hoot_logic_tb: %s: outputs cleared", name);
    case_samples   = 0;
    case_flagged   = 0;
    case_saturated = 0;
    case_invalid   = 0;
    case_codes.delete();
  endtask

  // Average the valid codes of the last case after its first samples, in units of y
  function automatic real mean_code(int skip, output int count);
    real total = 0.0;
    count = 0;
    foreach (last_codes[i])
      if (i >= skip && last_codes[i] >= 0) begin
        total += real'(last_codes[i]) / 4096.0;
        count++;
      end
    return count > 0 ? total / count : 0.0;
  endfunction

  // Count each ring's edges over the tester windows
  bit          window_slow;
  bit          window_fast;
  int unsigned count_s1;
  int unsigned count_f1;
  int unsigned count_s2;
  int unsigned count_f2;

  always @(posedge r1) begin
    if (window_slow) count_s1++;
    if (window_fast) count_f1++;
  end

  always @(posedge r2) begin
    if (window_slow) count_s2++;
    if (window_fast) count_f2++;
  end

  // Run the shift clock while asked to
  bit sclk_on;

  initial begin
    #3_700;
    forever begin
      #(SCLK_PERIOD / 2);
      sclk = sclk_on ? !sclk : 1'b0;
    end
  end

  // Check that a count lies within one of the ring frequency times the window
  function automatic bit near(int unsigned count, real window, real ring_period);
    real ideal = window / ring_period;
    return real'(count) > ideal - 1.0 && real'(count) < ideal + 1.0;
  endfunction

  // Run one tester sequence, with the timeline seen from the first ck_b
  // falling edge after test rises: force from edge 3, the slow window from
  // edge 4 to 4 + N, the fast one from 5 + N to 5 + 2N, where done begins.
  // The shift clock starts sclk_delay after done.
  int leave_loads;

  task automatic run_tester(string name, bit long_hold, real sclk_delay, bit abort_first,
                            real test_delay);
    int          hold = long_hold ? 256 : 16;
    bit          force_ok = 1'b1;
    logic [55:0] shifted;
    logic [55:0] want;
    real         window = hold * CK_PERIOD;

    hold_long = long_hold;

    if (abort_first) begin
      @(posedge ck_b);
      test = 1'b1;
      repeat (9) @(negedge ck_b);
      #100_000;
      check(force1 && force2, $sformatf("%s: force before the abort", name));
      test = 1'b0;
      #1_000;
      check(!force1 && !force2, $sformatf("%s: force stays high after test falls", name));
      repeat (4) @(negedge ck_b);
      $display("hoot_logic_tb: %s: aborted a sequence", name);
    end

    @(posedge ck_b);
    #(test_delay);
    test = 1'b1;
    count_s1 = 0;
    count_f1 = 0;
    count_s2 = 0;
    count_f2 = 0;
    for (int edge_index = 1; edge_index <= 5 + 2 * hold; edge_index++) begin
      @(negedge ck_b);
      if (edge_index == 4) window_slow = 1'b1;
      if (edge_index == 4 + hold) window_slow = 1'b0;
      if (edge_index == 5 + hold) window_fast = 1'b1;
      if (edge_index == 5 + 2 * hold) window_fast = 1'b0;
      if (edge_index < 5 + 2 * hold) begin
        #5_000;
        if (force1 != (edge_index >= 3 && edge_index < 4 + hold) || force2 != force1) begin
          if (force_ok)
            $display("  force %b %b after falling edge %0d", force1, force2, edge_index);
          force_ok = 1'b0;
        end
      end
    end
    check(force_ok, $sformatf("%s: force timeline", name));
    $display("hoot_logic_tb: %s: windows counted %0d %0d %0d %0d (ideal %0.1f %0.1f %0.1f %0.1f)",
             name, count_s1, count_f1, count_s2, count_f2, window / ring1_slow,
             window / ring1_fast, window / ring2_slow, window / ring2_fast);
    check(near(count_s1, window, ring1_slow) && near(count_f1, window, ring1_fast)
          && near(count_s2, window, ring2_slow) && near(count_f2, window, ring2_fast),
          $sformatf("%s: bench window counts off the ring frequencies", name));

    // Read 56 bits, the first after the third sclk rising edge
    #(sclk_delay);
    sclk_on = 1'b1;
    repeat (2) @(posedge sclk);
    for (int bit_index = 55; bit_index >= 0; bit_index--) begin
      @(posedge sclk);
      #2_000;
      shifted[bit_index] = sdo;
    end
    want = {14'(count_s1), 14'(count_f1), 14'(count_s2), 14'(count_f2)};
    $display("hoot_logic_tb: %s: shifted out %0d %0d %0d %0d", name, shifted[55:42],
             shifted[41:28], shifted[27:14], shifted[13:0]);
    check(shifted == want, $sformatf("%s: shifted %h, want %h", name, shifted, want));

    test    = 1'b0;
    sclk_on = 1'b0;
    #1_000;
    check(!force1 && !force2, $sformatf("%s: force stays high after test falls", name));

    // Count the loads until valid returns. The first two still see the
    // synchronised test, and the next two are the samples after it.
    leave_loads = 0;
    do begin
      @(negedge ck_b);
      #5_000;
      leave_loads++;
    end while (!valid && leave_loads < 20);
    $display("hoot_logic_tb: %s: valid again at load %0d after test falls", name, leave_loads);
    check(leave_loads == 5, $sformatf("%s: valid again at load %0d after test falls, want 5",
                                      name, leave_loads));
  endtask

  // Run the cases
  initial begin
    real skew;
    real mean_short;
    real mean_long;
    real want_short;
    real want_long;
    int  count_short;
    int  count_long;
    $display("hoot_logic_tb: start");
    #1;
    check_reset("power-up reset");

    // Sweep the high time at typical ring frequencies
    for (int i = 0; i < 16; i++) add_pulse(0.0, 5.0 + i * 245.0 / 15.0);
    finish_case("typical rings, high time 5 to 250 ns", 2);

    for (int i = 0; i < 10; i++) add_pulse(-40.0, 5.0 + i * 245.0 / 9.0);
    finish_case("tin_b 40 ns ahead of ck_b", 0);

    for (int i = 0; i < 10; i++) add_pulse(40.0, 250.0 - i * 245.0 / 9.0);
    finish_case("tin_b 40 ns behind ck_b", 0);

    set_rings(12.0, 15.6, 12.0, 15.6);
    for (int i = 0; i < 12; i++) add_pulse(i < 6 ? -40.0 : 40.0, 5.0 + (i % 6) * 49.0);
    finish_case("slowest rings, skew 40 ns either way", 0);

    set_rings(30.0, 40.0, 30.0, 40.0);
    for (int i = 0; i < 12; i++) add_pulse(i < 6 ? -40.0 : 40.0, 250.0 - (i % 6) * 49.0);
    finish_case("fastest rings, skew 40 ns either way", 0);

    // Hold the skew for a case and jitter each edge, as a real source would
    set_rings(18.3, 29.1, 17.8, 28.6);
    for (int block = 0; block < 4; block++) begin
      skew = uniform(-38.0, 38.0);
      for (int i = 0; i < 10; i++) add_pulse(skew + uniform(-2.0, 2.0), uniform(5.0, 250.0));
    end
    finish_case("random high time and skew", 0);

    // Check the mean code of the shortest and longest high time against
    // y = K F_F1 T_CK - K (F_F1 - F_S1) T_IN, the residue averaging out
    for (int i = 0; i < 24; i++) add_pulse(0.0, 5.0);
    finish_case("5 ns input", 0);
    mean_short = mean_code(5, count_short);
    for (int i = 0; i < 24; i++) add_pulse(0.0, 250.0);
    finish_case("250 ns input", 0);
    mean_long  = mean_code(5, count_long);
    want_short = real'(coef) / 4096.0 * (29.1 * 0.5 - (29.1 - 18.3) * 0.005);
    want_long  = real'(coef) / 4096.0 * (29.1 * 0.5 - (29.1 - 18.3) * 0.25);
    $display("hoot_logic_tb: mean y %0.3f over %0d samples at 5 ns (ideal %0.3f), %0.3f over %0d at 250 ns (ideal %0.3f)",
             mean_short, count_short, want_short, mean_long, count_long, want_long);
    check(count_short >= 15 && count_long >= 15, "too few valid codes at 5 ns or 250 ns");
    check(mean_short > want_short - 0.2 && mean_short < want_short + 0.2,
          "mean code at 5 ns off the ideal");
    check(mean_long > want_long - 0.2 && mean_long < want_long + 0.2,
          "mean code at 250 ns off the ideal");
    check(mean_short - mean_long > 0.8 * (want_short - want_long)
          && mean_short - mean_long < 1.2 * (want_short - want_long),
          "mean code step from 5 ns to 250 ns off the ideal");

    // Drive y above the code's range with K near 1 and fast rings
    set_rings(30.0, 40.0, 30.0, 40.0);
    coef = 12'd4095;
    for (int i = 0; i < 8; i++) add_pulse(0.0, 5.0);
    finish_case("K near 1 and large D1", 0);
    check(last_saturated >= 6 && last_invalid >= last_saturated,
          $sformatf("K near 1 and large D1: %0d saturated and %0d not valid, want 6 or more saturated",
                    last_saturated, last_invalid));

    // Drive y below zero with K = 0, so that y = -(D2[n] - D2[n-1])
    set_rings(18.3, 29.1, 17.8, 28.6);
    coef = 12'd0;
    for (int i = 0; i < 16; i++) add_pulse(0.0, uniform(5.0, 250.0));
    finish_case("K of 0", 0);
    check(last_saturated >= 3, $sformatf("K of 0: %0d samples below 0, want 3 or more", last_saturated));
    set_rings(18.3, 29.1, 17.8, 28.6);

    set_rings(18.3, 29.1, 70.0, 80.0);
    for (int i = 0; i < 6; i++) add_pulse(0.0, 120.0);
    finish_case("ring 2 at 70 to 80 MHz, out of range", -1);
    check(last_flagged >= 6, "saturated D2 not flagged");
    set_rings(18.3, 29.1, 17.8, 28.6);

    add_pulse(0.0, 120.0);
    add_pulse(0.0, 0.0);
    add_pulse(0.0, 0.0);
    add_pulse(0.0, 0.0);
    for (int i = 0; i < 4; i++) add_pulse(0.0, 120.0);
    finish_case("tin_b stuck low for 3 periods", 4);

    add_pulse(0.0, 1700.0);
    add_pulse(0.0, -1.0);
    add_pulse(0.0, -1.0);
    add_pulse(0.0, -1.0);
    for (int i = 0; i < 4; i++) add_pulse(0.0, 120.0);
    finish_case("tin_b stuck high for 3 periods", 4);

    add_pulse(0.0, 80.0);
    add_pulse(0.0, 0.0);
    add_pulse(0.0, 80.0);
    add_pulse(0.0, 80.0);
    finish_case("tin_b missing for 1 period", 2);

    check_reset("reset while running");
    for (int i = 0; i < 4; i++) add_pulse(20.0, 60.0);
    finish_case("restart after reset", -1);

    run_tester("tester, 16-period hold", 1'b0, 1_000_000.0, 1'b1, 100_000.0);
    finish_case("samples during the 16-period hold", -1);

    run_tester("tester, 256-period hold, sclk 200 ns after the hold", 1'b1, 200_000.0, 1'b0,
               100_000.0);
    finish_case("samples during the 256-period hold", -1);

    run_tester("tester, 16-period hold, test rising after a load", 1'b0, 250_000.0, 1'b0,
               400_000.0);
    finish_case("samples during the second 16-period hold", -1);

    $display("hoot_logic_tb: smallest margin from a write to its load %0.1f ns, from a load to the next write %0.1f ns",
             setup_margin / 1000.0, hold_margin / 1000.0);
    $display("hoot_logic_tb: %0d codes saturated high, %0d low; S rose in %0d valid samples and fell in %0d",
             saturated_high, saturated_low, rising_sums, falling_sums);
    check(saturated_high >= 6 && saturated_low >= 3, "too few saturated codes");
    check(rising_sums >= 20 && falling_sums >= 20, "too few valid samples of either sign of S[n] - S[n-1]");
    check(misplaced_writes == 0,
          $sformatf("%0d ring writes away from the edge that the period rule gives",
                    misplaced_writes));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "hoot_logic_tb: %0d checks failed", failed);
    $finish(0);
  end

endmodule
