// HOOT model testbench

module hoot_model_tb;
  import hoot_pkg::*;

  timeunit 1ns;
  timeprecision 1fs;

  localparam real SECOND       = 1e9;
  localparam real PERIOD       = 500e-9;
  localparam real CLOCK_START  = 1e-6;
  localparam real RESET_END    = 200e-9;
  localparam real LOAD_SETTLE  = 1e-9;
  localparam real SCLK_PERIOD  = 100e-9;
  localparam int  HOLD         = 256;
  localparam int  COUNT_BITS   = 14;
  localparam int  FIRST_BIT    = 3;
  localparam int  WAIT_SAMPLES = 16;

  // Sine input
  localparam real SINE_OFFSET    = 125e-9;
  localparam real SINE_FREQUENCY = 10e3;

  // Sine amplitude, rms period jitter of tin and rms in-band wander of its
  // rising edge (s), given in ns by plusargs
  real amplitude  = 120e-9;
  real tin_jitter = 0.0;
  real tin_wander = 0.0;

  // Wander band
  localparam real WANDER_CORNER = 20e3;
  localparam real BAND_LOW      = 100.0;
  localparam real BAND_HIGH     = 20e3;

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

  int  out;
  int  pulses = 0;
  int  sine_first = -1;
  int  samples = 20000;
  bit  samples_done = 1'b0;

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

  // A decimal number with optional sign, fraction and exponent
  function automatic bit is_number(string text);
    int  i = 0;
    int  digits = 0;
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

  // Read the parameter file, one name and value a line
  task automatic read_parameters(string path);
    int    file;
    int    number = 0;
    string line;
    string fields[$];
    bit    seen[string];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "hoot_model_tb: cannot open parameter file %s", path);
    while ($fgets(line, file) > 0) begin
      number++;
      split(line, fields);
      if (fields.size() == 0) continue;
      if (fields.size() != 2 || !is_number(fields[1]))
        $fatal(1, "hoot_model_tb: %s:%0d: expected a name and a number", path, number);
      if (seen.exists(fields[0]))
        $fatal(1, "hoot_model_tb: %s:%0d: %s given twice", path, number, fields[0]);
      seen[fields[0]] = 1'b1;
      if (!dut.set_parameter(fields[0], fields[1].atoreal()))
        $fatal(1, "hoot_model_tb: %s:%0d: no parameter %s", path, number, fields[0]);
    end
    $fclose(file);
  endtask

  // Read a table of numbers, a fixed count a line
  task automatic read_table(string path, int columns, output real rows[$][3]);
    int    file;
    int    number = 0;
    string line;
    string fields[$];
    real   row[3];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "hoot_model_tb: cannot open %s", path);
    rows.delete();
    while ($fgets(line, file) > 0) begin
      number++;
      split(line, fields);
      if (fields.size() == 0) continue;
      if (fields.size() != columns)
        $fatal(1, "hoot_model_tb: %s:%0d: expected %0d numbers", path, number, columns);
      row = '{0.0, 0.0, 0.0};
      for (int column = 0; column < columns; column++) begin
        if (!is_number(fields[column]))
          $fatal(1, "hoot_model_tb: %s:%0d: %s is not a number", path, number, fields[column]);
        row[column] = fields[column].atoreal();
      end
      rows.push_back(row);
    end
    $fclose(file);
    if (rows.size() == 0) $fatal(1, "hoot_model_tb: %s holds no lines", path);
  endtask

  // Clock from 1 us, rising every period
  task automatic run_clock();
    fork
      begin
        #(CLOCK_START * SECOND);
        forever begin
          ck = 1'b1;
          #(PERIOD / 2 * SECOND);
          ck = 1'b0;
          #(PERIOD / 2 * SECOND);
        end
      end
    join_none
  endtask

  // High time of pulse k, the sine from pulse sine_first on
  function automatic real high_time(int pulse);
    if (sine_first < 0 || pulse < sine_first) return SINE_OFFSET;
    return SINE_OFFSET + amplitude * $sin(2.0 * hoot_noise_pkg::PI * SINE_FREQUENCY * (pulse - sine_first) * PERIOD);
  endfunction

  // Rising-edge errors of tin against ck, each kind from its own stream
  hoot_noise_pkg::gauss_stream jitter_edges;
  hoot_noise_pkg::gauss_stream wander_edges;
  real wander_decay = 0.0;
  real wander_drive = 0.0;
  real wander       = 0.0;

  // Seed the edge errors. White edge jitter of rms tin_jitter/sqrt(2) gives
  // periods of rms tin_jitter. Wander is white noise through a pole at 20 kHz,
  // scaled so that its rms from 100 Hz to 20 kHz is tin_wander, and starts in
  // its stationary state.
  function automatic void seed_edges(longint unsigned stream_seed);
    real in_band;
    real total;
    jitter_edges = new(stream_seed, 9);
    wander_edges = new(stream_seed, 10);
    in_band = ($atan(BAND_HIGH / WANDER_CORNER) - $atan(BAND_LOW / WANDER_CORNER)) / (hoot_noise_pkg::PI / 2.0);
    total = tin_wander / $sqrt(in_band);
    wander_decay = $exp(-2.0 * hoot_noise_pkg::PI * WANDER_CORNER * PERIOD);
    wander_drive = total * $sqrt(1.0 - wander_decay ** 2);
    wander = total * wander_edges.normal();
  endfunction

  // Error of the next rising edge (s), late positive
  function automatic real edge_error();
    real error = 0.0;
    if (tin_jitter != 0.0) error += tin_jitter / $sqrt(2.0) * jitter_edges.normal();
    if (tin_wander != 0.0) begin
      wander = wander_decay * wander + wander_drive * wander_edges.normal();
      error += wander;
    end
    return error;
  endfunction

  function automatic bit in_sine(int pulse);
    return sine_first >= 0 && pulse >= sine_first;
  endfunction

  function automatic real start_error(int pulse);
    return in_sine(pulse) ? edge_error() : 0.0;
  endfunction

  task automatic give_pulse(int pulse, real width);
    if (tin) $fatal(1, "hoot_model_tb: pulse %0d starts before the one before it ends", pulse);
    tin = 1'b1;
    #(width * SECOND);
    tin = 1'b0;
  endtask

  // Pulse tin with every rise of ck. A pulse due early is launched one period
  // ahead, from the rise of ck before its own.
  task automatic run_pulses();
    fork
      begin
        real next_start = 0.0;
        bit  next_early = 1'b0;
        forever begin
          real start;
          real width;
          bit  early;
          int  pulse;
          @(posedge ck);
          pulse = pulses;
          pulses++;
          start = next_start;
          early = next_early;
          if (!early) width = high_time(pulse);

          // Draw the next pulse's start now, in case it is due before its ck
          next_start = start_error(pulse + 1);
          next_early = next_start < 0.0;
          if (next_early) begin
            automatic int  ahead = pulse + 1;
            automatic real ahead_width = high_time(ahead);
            automatic real lead = PERIOD + next_start;
            fork
              begin
                #(lead * SECOND);
                give_pulse(ahead, ahead_width);
              end
            join_none
          end

          if (!early) begin
            if (start > 0.0) #(start * SECOND);
            give_pulse(pulse, width);
          end
        end
      end
    join_none
  endtask

  // Shift out the four tester counts, MSB first, each bit read at a fall of sclk
  task automatic shift_counts(output int counts[4]);
    int bit_index = 0;
    counts = '{0, 0, 0, 0};
    for (int edge_number = 1; edge_number < FIRST_BIT + 4 * COUNT_BITS; edge_number++) begin
      sclk = 1'b1;
      #(SCLK_PERIOD / 2 * SECOND);
      sclk = 1'b0;
      if (edge_number >= FIRST_BIT) begin
        counts[bit_index / COUNT_BITS] = 2 * counts[bit_index / COUNT_BITS] + int'(sdo);
        bit_index++;
      end
      #(SCLK_PERIOD / 2 * SECOND);
    end
  endtask

  // Sine mode: calibrate in tester mode, then convert the sine
  task automatic run_sine();
    int  counts[4];
    real ratio;

    run_clock();
    #(RESET_END * SECOND);
    rst_n = 1'b1;
    run_pulses();

    // Run the tester with the long hold
    @(posedge ck);
    test = 1'b1;
    hold_long = 1'b1;
    repeat (2 * HOLD + 8) @(negedge ck_b);
    #(PERIOD / 2 * SECOND);
    shift_counts(counts);
    $fdisplay(out, "n_s1 %0d", counts[0]);
    $fdisplay(out, "n_f1 %0d", counts[1]);
    $fdisplay(out, "n_s2 %0d", counts[2]);
    $fdisplay(out, "n_f2 %0d", counts[3]);
    if (counts[1] == 0) $fatal(1, "hoot_model_tb: the tester gave no fast count of ring 1");

    // Write the coefficient and leave tester mode
    ratio = real'(counts[3] - counts[2]) / real'(counts[1]);
    coef = 12'($rtoi($floor(ratio * 4096.0 + 0.5)));
    if (ratio * 4096.0 > 4095.5 || ratio < 0.0) $fatal(1, "hoot_model_tb: K = %g is outside Q0.12", ratio);
    $fdisplay(out, "coef %0d", coef);
    $fdisplay(out, "coef_reset %0d", COEF_RESET);
    @(posedge ck);
    test = 1'b0;
    sine_first = pulses + WAIT_SAMPLES;

    // Convert, measuring the mean ring frequencies
    wait (pulses > sine_first);
    dut.measuring = 1'b1;
    wait (samples_done);
    dut.measuring = 1'b0;
    $fdisplay(out, "k_true %.9g", dut.true_coefficient());
    $fdisplay(out, "k_effective %.9g", dut.effective_coefficient());
  endtask

  // Record each sample of the sine, one period after its pulse ends
  always @(negedge ck_b)
    if (sine_first >= 0 && !samples_done) begin
      automatic int sample_number = pulses - 2 - sine_first;
      #(LOAD_SETTLE * SECOND);
      if (sample_number >= 0) begin
        $fdisplay(out, "sample %0d %0d %0d %0d %0d %0d %0d", sample_number, code, valid, ovr, d1, d2, db1);
        if (sample_number == samples - 1) samples_done = 1'b1;
      end
    end

  // Ramp mode: tin from a table, both rings set to the given phases at every rise of tin_b
  real ramp_phases[$][3];
  int  tin_b_rises = 0;
  bit  ramp_running = 1'b0;

  task automatic run_ramp(string tin_path, string phases_path);
    real levels[$][3];
    real stop;
    read_table(tin_path, 2, levels);
    read_table(phases_path, 3, ramp_phases);
    stop = levels[$][0] + PERIOD + 50e-9;

    ramp_running = 1'b1;
    run_clock();
    fork
      begin
        #(RESET_END * SECOND);
        rst_n = 1'b1;
      end
    join_none

    // Switch tin at the middle of each segment that changes level
    for (int i = 1; i < levels.size(); i++) begin
      bit was_high = levels[i - 1][1] > 0.5;
      bit is_high = levels[i][1] > 0.5;
      real middle = (levels[i - 1][0] + levels[i][0]) / 2.0;
      if (levels[i][0] < levels[i - 1][0]) $fatal(1, "hoot_model_tb: %s: time runs back at line %0d", tin_path, i + 1);
      if (was_high == is_high) continue;
      if (middle * SECOND > $realtime) #(middle * SECOND - $realtime);
      tin = is_high;
    end
    if (stop * SECOND > $realtime) #(stop * SECOND - $realtime);
  endtask

  always @(posedge tin_b)
    if (ramp_running) begin
      tin_b_rises++;
      $fdisplay(out, "phase %0d %.12e %.6f %.6f", tin_b_rises, $realtime / SECOND, dut.ring_phase(1), dut.ring_phase(2));
      if (tin_b_rises <= ramp_phases.size())
        dut.set_phases(ramp_phases[tin_b_rises - 1][1], ramp_phases[tin_b_rises - 1][2]);
    end

  always @(negedge ck_b)
    if (ramp_running) begin
      automatic real fall = $realtime / SECOND;
      #(LOAD_SETTLE * SECOND);
      $fdisplay(out, "sample %.12e %0d %0d %0d %0d", fall, d1, d2, db1, ovr);
    end

  // Noise mode: the values of one source, one per interval
  // The source tin_edge gives the rising-edge error of tin, one a period.
  task automatic run_noise(string source, int count);
    if (source == "tin_edge") begin
      $fdisplay(out, "# %s, one value every %g s", source, PERIOD);
      for (int i = 0; i < count; i++) $fdisplay(out, "%.9e", edge_error());
      return;
    end
    $fdisplay(out, "# %s, one value every %g s", source, dut.noise_interval);
    for (int i = 0; i < count; i++) begin
      dut.step_noise();
      $fdisplay(out, "%.9e", dut.noise_value(source));
    end
  endtask

  // A plusarg given as a number, or its default
  function automatic real real_plusarg(string name, real default_value, real unit);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if (!is_number(text)) $fatal(1, "hoot_model_tb: +%s=%s is not a number", name, text);
    return text.atoreal() / unit;
  endfunction

  initial begin
    string mode;
    string params_path;
    string out_path;
    string tin_path;
    string phases_path;
    string source;
    int    count;

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "hoot_model_tb: give +mode=sine, ramp or noise");
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "hoot_model_tb: give +params=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "hoot_model_tb: give +out=FILE");
    void'($value$plusargs("samples=%d", samples));
    if (samples < 1) $fatal(1, "hoot_model_tb: +samples must be positive");
    amplitude = real_plusarg("amplitude", amplitude, SECOND);
    tin_jitter = real_plusarg("tin_jitter", tin_jitter, SECOND);
    tin_wander = real_plusarg("tin_wander", tin_wander, SECOND);
    if (amplitude < 0.0 || amplitude >= SINE_OFFSET) $fatal(1, "hoot_model_tb: +amplitude must be at least 0 and below 125 ns");
    if (tin_jitter < 0.0 || tin_wander < 0.0) $fatal(1, "hoot_model_tb: +tin_jitter and +tin_wander must not be negative");

    read_parameters(params_path);
    dut.configure();

    // Seed the edge errors of tin from the model's seed
    seed_edges(longint'($rtoi(dut.seed)));
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "hoot_model_tb: cannot write %s", out_path);

    case (mode)
      "sine", "ramp": begin
        $fdisplay(out, "mode %s", mode);
        dut.write_parameters(out);
        if (mode == "sine") begin
          $fdisplay(out, "parameter amplitude %.6g", amplitude);
          $fdisplay(out, "parameter tin_jitter %.6g", tin_jitter);
          $fdisplay(out, "parameter tin_wander %.6g", tin_wander);
          run_sine();
        end else begin
          if (!$value$plusargs("tin=%s", tin_path)) $fatal(1, "hoot_model_tb: ramp mode needs +tin=FILE");
          if (!$value$plusargs("phases=%s", phases_path)) $fatal(1, "hoot_model_tb: ramp mode needs +phases=FILE");
          run_ramp(tin_path, phases_path);
        end
        $fdisplay(out, "late_launches %0d", dut.late_launches);
        $fdisplay(out, "end %.12e", $realtime / SECOND);
      end
      "noise": begin
        if (!$value$plusargs("source=%s", source)) $fatal(1, "hoot_model_tb: noise mode needs +source=NAME");
        if (!$value$plusargs("count=%d", count) || count < 1) $fatal(1, "hoot_model_tb: noise mode needs +count=N");
        run_noise(source, count);
      end
      default: $fatal(1, "hoot_model_tb: unknown mode %s", mode);
    endcase

    $fclose(out);
    $finish;
  end

endmodule
