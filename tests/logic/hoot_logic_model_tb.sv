// HOOT logic bench around the model

module hoot_logic_model_tb;
  import hoot_pkg::*;

  timeunit 1ns;
  timeprecision 1fs;

  localparam real SECOND      = 1e9;
  localparam real PERIOD      = 500.0;
  localparam real CLOCK_START = 1000.0;
  localparam real RESET_END   = 200.0;
  localparam real LOAD_SETTLE = 5.0;
  localparam real SKEW        = 2.0;
  localparam real Q12         = 4096.0;
  localparam int  COUNT_BITS  = 14;

  // A code may differ from K (F_F1 T_CK - G1 T_IN) by the twice-shaped residue
  // of ring 2 (within 2 units of y) and a little leakage of q1 where K is off.
  localparam real RESIDUE_SPAN   = 2.5;
  localparam real MEAN_TOLERANCE = 0.2;

  // Valid comes back on the fourth load after the input returns or test
  // falls. Two loads are flagged (ovr, or the tester flag, which clears a load
  // after test falls) and valid stays low for the two samples after them.
  localparam int RETURN_LOADS = 4;

  logic        tin       = 1'b0;
  logic        ck        = 1'b0;
  logic        rst_n     = 1'b0;
  logic        test      = 1'b0;
  logic        hold_long = 1'b0;
  logic        sclk      = 1'b0;
  logic [11:0] coef      = COEF_RESET;
  logic [4:0]  d1;
  logic [4:0]  d2;
  logic [4:0]  db1;
  logic [15:0] code;
  logic        valid;
  logic        ovr;
  logic        sdo;
  logic        r1;
  logic        r2;
  logic        tin2;
  logic        tin_b;
  logic        ck_b;

  hoot_model dut (.*);

  string corner = "tt";
  bit    trace = 1'b0;

  // Count the checks
  int checks = 0;
  int failures = 0;

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("  FAIL %s", what);
    end
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Draw fixed-seed random numbers
  hoot_noise_pkg::gauss_stream random_stream;

  function automatic real uniform(real low, real high);
    return low + (high - low) * random_stream.uniform();
  endfunction

  // A decimal number with optional sign, fraction and exponent
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  // Split a line into its fields, dropping a comment
  function automatic void split(string line, output string fields[$]);
    string field = "";
    fields.delete();
    for (int i = 0; i < line.len() && line[i] != "#"; i++)
      if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
        if (field.len() > 0) fields.push_back(field);
        field = "";
      end else begin
        field = {field, string'(line[i])};
      end
    if (field.len() > 0) fields.push_back(field);
  endfunction

  // Read model parameters, one name and value a line
  task automatic read_parameters(string path);
    int    file;
    int    number = 0;
    string line;
    string fields[$];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "hoot_logic_model_tb: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      number++;
      split(line, fields);
      if (fields.size() == 0) continue;
      if (fields.size() != 2 || !is_number(fields[1]))
        $fatal(1, "hoot_logic_model_tb: %s:%0d: expected a name and a number", path, number);
      if (!dut.set_parameter(fields[0], fields[1].atoreal()))
        $fatal(1, "hoot_logic_model_tb: %s:%0d: no parameter %s", path, number, fields[0]);
    end
    $fclose(file);
  endtask

  // Period k starts with the rise of ck at CLOCK_START + k PERIOD, and its
  // sample is loaded on the fall of ck_b in the middle of it
  function automatic int period_now();
    return $rtoi($floor(($realtime - CLOCK_START) / PERIOD));
  endfunction

  // Run the sample clock, leaving out the pulses asked for
  bit skip_ck[int];

  initial begin
    #(CLOCK_START);
    for (int k = 0; ; k++) begin
      if (!skip_ck.exists(k)) ck = 1'b1;
      #(PERIOD / 2);
      ck = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Pulse tin once a period. A high time of 0 leaves a period without a pulse,
  // a negative one leaves tin alone, and one past the period holds tin high.
  // Between planned pulses the high time is random.
  typedef struct {
    real skew;
    real width;
  } pulse_t;

  pulse_t plan[$];
  real    width_of[int];
  real    rise_of[int];
  bit     disturbed[int];

  initial begin
    pulse_t pulse;
    real    rise;
    #(CLOCK_START - 50.0);
    for (int k = 0; ; k++) begin
      if (plan.size() > 0) begin
        pulse = plan.pop_front();
      end else begin
        pulse.skew  = uniform(-SKEW, SKEW);
        pulse.width = uniform(5.0, 250.0);
      end
      rise = CLOCK_START + k * PERIOD + pulse.skew;
      if (pulse.width >= 5.0 && pulse.width <= 250.0) width_of[k] = pulse.width;
      else disturbed[k] = 1'b1;
      if (pulse.width >= 0.0) begin
        if (rise < $realtime) $fatal(1, "hoot_logic_model_tb: pulse of period %0d is in the past", k);
        #(rise - $realtime);
        if (pulse.width > 0.0) begin
          rise_of[k] = $realtime;
          tin = 1'b1;
          #(pulse.width);
          tin = 1'b0;
        end
      end
      if (CLOCK_START + (k + 1) * PERIOD - 50.0 > $realtime)
        #(CLOCK_START + (k + 1) * PERIOD - 50.0 - $realtime);
    end
  end

  task automatic add_pulse(real skew, real width);
    pulse_t pulse;
    pulse.skew  = skew;
    pulse.width = width;
    plan.push_back(pulse);
  endtask

  // Wait until the planned pulses have run and a few samples have followed
  task automatic drain(int loads);
    wait (plan.size() == 0);
    repeat (loads) @(negedge ck_b);
    #(2 * LOAD_SETTLE);
  endtask

  // Ideal code of a high time (ns) in an interval between rises of tin (ns)
  function automatic real ideal_y(real high_ns, real interval_ns = PERIOD);
    real fast1 = dut.f_fast[1];
    real gain1 = dut.f_fast[1] - dut.f_slow[1];
    return real'(coef) / Q12 * (fast1 * interval_ns - gain1 * high_ns) / SECOND;
  endfunction

  // Sample record, by period
  bit   loaded[int];
  bit   ovr_at[int];
  bit   valid_at[int];
  bit   tester_at[int];
  bit   exempt[int];
  real  y_at[int];
  int   reset_period = 0;
  bit   test_seen = 1'b0;
  bit   exempting = 1'b0;

  // Statistics of the run
  int clean_samples = 0;
  int saturated_high = 0;
  int saturated_low = 0;
  int worst_period = -1;
  real worst_residue = 0.0;

  always @(posedge test) test_seen = 1'b1;

  // A sample is clean when nothing in its own period or the four before it
  // touched the rings' boundaries, the tester ran in none of the last four
  // loads and the bench set no exemption. Only what the bench did counts
  // here, never the logic's own flags, so a spurious ovr fails. A step of
  // the skew changes the interval between rises of tin, which enters D2 and
  // its difference as well as D1, so the periods around one are left out too.
  function automatic bit is_clean(int n);
    if (n < reset_period + 4) return 1'b0;
    for (int k = n - 4; k <= n; k++) begin
      if (disturbed.exists(k) || exempt.exists(k) || !width_of.exists(k) || !rise_of.exists(k)) return 1'b0;
      if (k > n - 4 && magnitude(rise_of[k] - rise_of[k - 1] - PERIOD) > 2.0 * SKEW + 0.01) return 1'b0;
    end
    for (int k = n - 3; k <= n; k++)
      if (!loaded.exists(k) || tester_at[k]) return 1'b0;
    return 1'b1;
  endfunction

  // Check every sample a little after its load, against the filter's equation
  // on the counts that the logic itself loaded
  int d2_before = 0;
  int db1_before = 0;

  always @(negedge ck_b) if (rst_n) begin
    int  n;
    bit  tester;
    int  k;
    int  y;
    int  want_code;
    bit  blocked;
    real residue;
    real ideal;
    n = period_now();
    tester = test_seen;
    test_seen = test;
    #(LOAD_SETTLE);
    if (rst_n) begin
      k = int'(coef);
      y = k * int'(d1) - (4096 * int'(d2) + k * int'(db1)) + (4096 * d2_before + k * db1_before);
      want_code = y < 0 ? 0 : y > 65535 ? 65535 : y;
      check(code == 16'(want_code),
            $sformatf("%s period %0d: code %0d, want %0d from D1 %0d D2 %0d DB1 %0d, D2 %0d DB1 %0d before, K %0d",
                      corner, n, code, want_code, d1, d2, db1, d2_before, db1_before, k));
      if (y != want_code) begin
        check(ovr, $sformatf("%s period %0d: y %0d out of range without ovr", corner, n, y));
        if (y > 65535) saturated_high++;
        else saturated_low++;
      end
      d2_before  = int'(d2);
      db1_before = int'(db1);
      loaded[n]    = 1'b1;
      ovr_at[n]    = ovr;
      valid_at[n]  = valid;
      tester_at[n] = tester;
      if (exempting) exempt[n] = 1'b1;
      y_at[n]      = real'(y) / Q12;
      if (trace)
        $display("  sample %0d: d1 %0d d2 %0d db1 %0d y %.3f valid %0d ovr %0d tester %0d test %0d", n, d1, d2, db1,
                 y_at[n], valid, ovr, tester, test);

      // Valid low while ovr is set, in tester mode, and for two samples after either
      blocked = 1'b0;
      for (int j = n - 2; j <= n; j++)
        if (loaded.exists(j) && (ovr_at[j] || tester_at[j])) blocked = 1'b1;
      if (blocked)
        check(!valid, $sformatf("%s period %0d: valid within two samples of ovr or tester mode", corner, n));

      // A clean sample is valid, in range and near its ideal code
      if (is_clean(n)) begin
        clean_samples++;
        ideal = ideal_y(width_of[n - 1], rise_of[n] - rise_of[n - 1]);
        residue = y_at[n] - ideal;
        if (magnitude(residue) > magnitude(worst_residue)) begin
          worst_residue = residue;
          worst_period = n;
        end
        check(valid && !ovr, $sformatf("%s period %0d: clean sample with valid %0d ovr %0d", corner, n, valid, ovr));
        check(magnitude(residue) <= RESIDUE_SPAN,
              $sformatf("%s period %0d: y %.3f for %.1f ns, ideal %.3f", corner, n, y_at[n], width_of[n - 1],
                        ideal));
      end
    end
  end

  always @(negedge rst_n) begin
    d2_before = 0;
    db1_before = 0;
  end

  // Mean y of the valid samples of a run of periods, in units of y
  function automatic real mean_y(int first, int last, output int count);
    real total = 0.0;
    count = 0;
    for (int n = first; n <= last; n++)
      if (loaded.exists(n) && valid_at[n]) begin
        total += y_at[n];
        count++;
      end
    return count > 0 ? total / count : 0.0;
  endfunction

  // Hold one high time for a run of periods and check the mean code
  task automatic check_mean(real width, int periods);
    int  first;
    int  count;
    real mean;
    real want;
    first = period_now() + plan.size() + 4;
    for (int i = 0; i < periods; i++) add_pulse(uniform(-SKEW, SKEW), width);
    drain(2);
    mean = mean_y(first, first + periods - 4, count);
    want = ideal_y(width);
    $display("hoot_logic_model_tb: %s: %.0f ns held, mean y %.3f over %0d samples, ideal %.3f",
             corner, width, mean, count, want);
    check(count >= periods - 6, $sformatf("%s: %0d valid samples of %.0f ns", corner, count, width));
    check(magnitude(mean - want) <= MEAN_TOLERANCE,
          $sformatf("%s: mean y %.3f at %.0f ns, ideal %.3f", corner, mean, width, want));
  endtask

  // Check a fault's samples. Every load from the first that misses a boundary
  // to the one after the input returns has ovr, ovr clears at the second with
  // a right code, and valid is back two samples later.
  task automatic check_fault(string name, int missing, int back);
    int  flagged = 0;
    int  valid_again = -1;
    real ideal;
    drain(8);
    for (int n = missing; n <= back + 8; n++)
      if (loaded.exists(n)) begin
        if (n <= back + 1)
          check(ovr_at[n], $sformatf("%s %s: no ovr in period %0d", corner, name, n));
        if (n == back + 2) begin
          ideal = ideal_y(width_of[n - 1], rise_of[n] - rise_of[n - 1]);
          check(!ovr_at[n], $sformatf("%s %s: ovr still set two periods after the input returned", corner, name));
          check(magnitude(y_at[n] - ideal) <= RESIDUE_SPAN,
                $sformatf("%s %s: y %.3f two periods after the input returned, ideal %.3f", corner, name, y_at[n], ideal));
        end
        if (ovr_at[n]) flagged++;
        if (valid_again < 0 && valid_at[n]) valid_again = n;
      end
    $display("hoot_logic_model_tb: %s: %s: ovr on %0d samples, valid again %0d periods after the input returned",
             corner, name, flagged, valid_again - back);
    check(flagged > 0, $sformatf("%s %s: no sample with ovr", corner, name));
    check(valid_again == back + RETURN_LOADS,
          $sformatf("%s %s: valid again %0d periods after the input returned, want %0d", corner, name,
                    valid_again - back, RETURN_LOADS));
  endtask

  // Shift out the four tester counts, the first bit after the third sclk rise
  task automatic shift_counts(real sclk_period, output int counts[4]);
    logic [4 * COUNT_BITS - 1:0] shifted;
    for (int edge_number = 1; edge_number <= 2 + 4 * COUNT_BITS; edge_number++) begin
      sclk = 1'b1;
      #(sclk_period / 2);
      if (edge_number >= 3) shifted = {shifted[4 * COUNT_BITS - 2:0], sdo};
      sclk = 1'b0;
      #(sclk_period / 2);
    end
    for (int i = 0; i < 4; i++) counts[i] = int'(shifted[(3 - i) * COUNT_BITS +: COUNT_BITS]);
  endtask

  // Enter tester mode mid-period, run the hold, shift the counts out and
  // check them, then leave tester mode mid-period. Returns K from the counts.
  task automatic run_tester(bit long_hold, real sclk_period, real enter_at, real leave_at, output real ratio);
    int    hold = long_hold ? 256 : 16;
    real   window = hold * PERIOD / SECOND;
    int    counts[4];
    real   ideal[4];
    real   bound;
    real   true_k;
    string name = $sformatf("%0d-period hold", hold);

    hold_long = long_hold;
    @(posedge ck);
    #(enter_at);
    test = 1'b1;
    @(negedge ck_b);
    repeat (4 + 2 * hold) @(negedge ck_b);
    #(300.0);
    shift_counts(sclk_period, counts);
    ideal = '{dut.f_slow[1] * window, dut.f_fast[1] * window, dut.f_slow[2] * window, dut.f_fast[2] * window};
    $display("hoot_logic_model_tb: %s: %s: counts %0d %0d %0d %0d, frequency times window %.2f %.2f %.2f %.2f",
             corner, name, counts[0], counts[1], counts[2], counts[3], ideal[0], ideal[1], ideal[2], ideal[3]);
    for (int i = 0; i < 4; i++)
      check(magnitude(real'(counts[i]) - ideal[i]) <= 1.0,
            $sformatf("%s %s: count %0d is %0d, frequency times window %.2f", corner, name, i, counts[i], ideal[i]));

    // The coefficient that the tester derives, good to the counts' own rounding
    true_k = dut.true_coefficient();
    ratio = counts[1] > 0 ? real'(counts[3] - counts[2]) / real'(counts[1]) : 0.0;
    bound = (2.0 + true_k) / (ideal[1] - 1.0);
    $display("hoot_logic_model_tb: %s: %s: K %.5f from the counts, %.5f from the frequencies",
             corner, name, ratio, true_k);
    check(magnitude(ratio - true_k) <= bound,
          $sformatf("%s %s: K %.5f from the counts, %.5f from the frequencies", corner, name, ratio, true_k));

    @(posedge ck);
    #(leave_at);
    test = 1'b0;
    sclk = 1'b0;
  endtask

  // Check that valid comes back after tester mode ends in period left
  task automatic check_leave(string name, int left);
    int valid_again = -1;
    drain(8);
    for (int n = left; n <= left + 8; n++)
      if (valid_again < 0 && loaded.exists(n) && valid_at[n]) valid_again = n;
    $display("hoot_logic_model_tb: %s: %s: valid again %0d loads after test fell", corner, name,
             valid_again - left);
    check(valid_again >= left + 3, $sformatf("%s %s: valid %0d loads after test fell", corner, name, valid_again - left));
    check(valid_again >= 0 && valid_again - left <= RETURN_LOADS,
          $sformatf("%s %s: valid again %0d loads after test fell", corner, name, valid_again - left));
  endtask

  initial begin
    string params_path;
    real   k_short;
    real   k_long;
    int    first;
    int    back;
    int    left;

    void'($value$plusargs("corner=%s", corner));
    trace = $test$plusargs("trace");

    // Read the corner's parameters, then turn the model's noise off so that
    // every count is exact
    if ($value$plusargs("params=%s", params_path)) read_parameters(params_path);
    if (!dut.set_parameter("jitter", 0.0)) $fatal(1, "hoot_logic_model_tb: the model has no jitter parameter");
    dut.configure();
    random_stream = new(64'd1, 32'd21);
    $display("hoot_logic_model_tb: %s: ring 1 %.3f / %.3f MHz, ring 2 %.3f / %.3f MHz, K %.5f, model jitter off",
             corner, dut.f_slow[1] / 1e6, dut.f_fast[1] / 1e6, dut.f_slow[2] / 1e6, dut.f_fast[2] / 1e6,
             dut.true_coefficient());

    // Release reset ahead of the clock
    #(RESET_END);
    rst_n = 1'b1;

    // Sweep the high time, then random high times
    for (int i = 0; i < 16; i++) add_pulse(uniform(-SKEW, SKEW), 5.0 + i * 245.0 / 15.0);
    for (int i = 0; i < 16; i++) add_pulse(uniform(-SKEW, SKEW), 250.0 - i * 245.0 / 15.0);
    drain(24);
    $display("hoot_logic_model_tb: %s: swept 5 to 250 ns and random high times", corner);

    // Skew tin against ck by up to 38 ns either way
    for (int i = 0; i < 8; i++) add_pulse(-38.0, uniform(5.0, 250.0));
    for (int i = 0; i < 8; i++) add_pulse(38.0, uniform(5.0, 250.0));
    drain(6);
    $display("hoot_logic_model_tb: %s: tin 38 ns ahead of and behind ck", corner);

    // Mean code at the ends of the range
    check_mean(5.0, 24);
    check_mean(250.0, 24);

    // Saturate above with K near 1 and the shortest input, below with K = 0
    @(posedge ck);
    exempting = 1'b1;
    coef = 12'd4095;
    for (int i = 0; i < 32; i++) add_pulse(uniform(-SKEW, SKEW), 5.0);
    drain(2);
    coef = 12'd0;
    for (int i = 0; i < 32; i++) add_pulse(uniform(-SKEW, SKEW), uniform(5.0, 250.0));
    drain(2);
    @(posedge ck);
    coef = COEF_RESET;
    repeat (4) @(negedge ck_b);
    #(LOAD_SETTLE);
    exempting = 1'b0;
    $display("hoot_logic_model_tb: %s: %0d codes saturated high and %0d low", corner, saturated_high, saturated_low);
    check(saturated_high > 0 && saturated_low > 0,
          $sformatf("%s: %0d codes saturated high and %0d low, want some of each", corner, saturated_high, saturated_low));

    // Stuck input: tin held high over three periods, then held low
    drain(4);
    first = period_now() + plan.size() + 1;
    add_pulse(0.0, 120.0);
    add_pulse(0.0, 3 * PERIOD + 200.0);
    for (int i = 0; i < 3; i++) add_pulse(0.0, -1.0);
    for (int i = 0; i < 8; i++) add_pulse(uniform(-SKEW, SKEW), uniform(5.0, 250.0));
    back = first + 5;
    check_fault("tin held high", first + 2, back);

    first = period_now() + plan.size() + 1;
    add_pulse(0.0, 120.0);
    for (int i = 0; i < 3; i++) add_pulse(0.0, 0.0);
    for (int i = 0; i < 8; i++) add_pulse(uniform(-SKEW, SKEW), uniform(5.0, 250.0));
    back = first + 4;
    check_fault("tin held low", first + 1, back);

    // A missing ck pulse
    first = period_now() + 3;
    skip_ck[first] = 1'b1;
    disturbed[first] = 1'b1;
    repeat (4) @(posedge ck);
    check_fault("missing ck pulse", first + 1, first + 1);

    // Calibrate with the long hold, entering and leaving mid-period
    run_tester(1'b1, 40.0, 137.0, 311.0, k_long);
    left = period_now() + 1;
    coef = 12'($rtoi($floor(k_long * Q12 + 0.5)));
    check(100.0 * magnitude(real'(coef) / Q12 - dut.true_coefficient()) / dut.true_coefficient() < 1.0,
          $sformatf("%s: calibrated K %0d is off by more than 1%%", corner, coef));
    check_leave("256-period hold", left);
    check_mean(5.0, 24);
    check_mean(250.0, 24);

    // The short hold, entering after the load and leaving before it
    run_tester(1'b0, 100.0, 260.0, 90.0, k_short);
    left = period_now();
    check_leave("16-period hold", left);

    // Leave during the slow hold, and run a whole sequence after it
    @(posedge ck);
    #(420.0);
    test = 1'b1;
    repeat (7) @(posedge ck);
    #(200.0);
    test = 1'b0;
    left = period_now();
    check_leave("sequence left during its hold", left);
    run_tester(1'b0, 40.0, 30.0, 480.0, k_short);
    left = period_now() + 1;
    check_leave("16-period hold after the left sequence", left);

    // Random high times with the calibrated coefficient
    for (int i = 0; i < 2000; i++) add_pulse(uniform(-SKEW, SKEW), uniform(5.0, 250.0));
    drain(4);

    $display("hoot_logic_model_tb: %s: %0d clean samples, largest residue %.3f in period %0d",
             corner, clean_samples, worst_residue, worst_period);
    check(clean_samples >= 2000, $sformatf("%s: only %0d clean samples", corner, clean_samples));
    $display("checks %0d", checks);
    $display("failures %0d", failures);
    $finish;
  end

endmodule
