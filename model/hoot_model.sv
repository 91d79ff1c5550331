// HOOT real-number model

module hoot_model
  import hoot_noise_pkg::*;
(
  input  logic        tin,
  input  logic        ck,
  input  logic        rst_n,
  input  logic        test,
  input  logic        hold_long,
  input  logic        sclk,
  input  logic [11:0] coef,
  output logic [4:0]  d1,
  output logic [4:0]  d2,
  output logic [4:0]  db1,
  output logic [15:0] code,
  output logic        valid,
  output logic        ovr,
  output logic        sdo,
  output logic        r1,
  output logic        r2,
  output logic        tin2,
  output logic        tin_b,
  output logic        ck_b
);

  timeunit 1ns;
  timeprecision 1fs;

  localparam real SECOND = 1e9;
  localparam real BAND = 20e3 - 100.0;
  localparam int  SLOW = 1;
  localparam int  FAST = 0;

  // Ring frequencies (Hz) and driver delays (s). The defaults are the tt
  // figures of the model bench.
  real f_slow[1:2]      = '{19.1882e6, 19.1519e6};
  real f_fast[1:2]      = '{31.1968e6, 31.2517e6};
  real drive_delay[1:2] = '{0.293e-9, 0.306e-9};

  // Buffer and propagator delays (s)
  real buf_delay_tin  = 0.1e-9;
  real buf_delay_ck   = 0.1e-9;
  real qnp_rise_delay = 0.384e-9;
  real qnp_fall_delay = 0.522e-9;
  real aperture       = 0.0;

  // Noise: cycle jitter (fraction), bias density (1/Hz), supply and reference
  real jitter                 = 1.0;
  real seed                   = 1.0;
  real noise_interval         = 500e-9;
  real rj_slow                = 3.30e-4;
  real rj_fast                = 3.58e-4;
  real bias_white_slow        = 2.26e-14;
  real bias_flicker_slow      = 1.83e-10;
  real bias_white_fast        = 2.22e-14;
  real bias_flicker_fast      = 1.26e-10;
  real supply_noise_uv        = 0.0;
  real ref_noise_ppm          = 0.0;
  real supply_ppm_per_mv_slow = -990.0;
  real supply_ppm_per_mv_fast = -960.0;
  real ref_ppm_per_ppm        = 1.0;

  // Pull of ring 1 by ring 2's phase
  real pulling_ppm = 0.0;

  // Set a parameter by name
  function automatic bit set_parameter(string name, real value);
    case (name)
      "f_slow1":                f_slow[1] = value;
      "f_fast1":                f_fast[1] = value;
      "f_slow2":                f_slow[2] = value;
      "f_fast2":                f_fast[2] = value;
      "drive_delay1":           drive_delay[1] = value;
      "drive_delay2":           drive_delay[2] = value;
      "buf_delay_tin":          buf_delay_tin = value;
      "buf_delay_ck":           buf_delay_ck = value;
      "qnp_rise_delay":         qnp_rise_delay = value;
      "qnp_fall_delay":         qnp_fall_delay = value;
      "aperture":               aperture = value;
      "jitter":                 jitter = value;
      "seed":                   seed = value;
      "noise_interval":         noise_interval = value;
      "rj_slow":                rj_slow = value;
      "rj_fast":                rj_fast = value;
      "bias_white_slow":        bias_white_slow = value;
      "bias_flicker_slow":      bias_flicker_slow = value;
      "bias_white_fast":        bias_white_fast = value;
      "bias_flicker_fast":      bias_flicker_fast = value;
      "supply_noise_uv":        supply_noise_uv = value;
      "ref_noise_ppm":          ref_noise_ppm = value;
      "supply_ppm_per_mv_slow": supply_ppm_per_mv_slow = value;
      "supply_ppm_per_mv_fast": supply_ppm_per_mv_fast = value;
      "ref_ppm_per_ppm":        ref_ppm_per_ppm = value;
      "pulling_ppm":            pulling_ppm = value;
      default:                  return 1'b0;
    endcase
    return 1'b1;
  endfunction

  // List the parameters in use
  function automatic void write_parameters(int file);
    $fdisplay(file, "parameter f_slow1 %.9g", f_slow[1]);
    $fdisplay(file, "parameter f_fast1 %.9g", f_fast[1]);
    $fdisplay(file, "parameter f_slow2 %.9g", f_slow[2]);
    $fdisplay(file, "parameter f_fast2 %.9g", f_fast[2]);
    $fdisplay(file, "parameter drive_delay1 %.6g", drive_delay[1]);
    $fdisplay(file, "parameter drive_delay2 %.6g", drive_delay[2]);
    $fdisplay(file, "parameter buf_delay_tin %.6g", buf_delay_tin);
    $fdisplay(file, "parameter buf_delay_ck %.6g", buf_delay_ck);
    $fdisplay(file, "parameter qnp_rise_delay %.6g", qnp_rise_delay);
    $fdisplay(file, "parameter qnp_fall_delay %.6g", qnp_fall_delay);
    $fdisplay(file, "parameter aperture %.6g", aperture);
    $fdisplay(file, "parameter jitter %.6g", jitter);
    $fdisplay(file, "parameter seed %.6g", seed);
    $fdisplay(file, "parameter noise_interval %.6g", noise_interval);
    $fdisplay(file, "parameter rj_slow %.6g", rj_slow);
    $fdisplay(file, "parameter rj_fast %.6g", rj_fast);
    $fdisplay(file, "parameter bias_white_slow %.6g", bias_white_slow);
    $fdisplay(file, "parameter bias_flicker_slow %.6g", bias_flicker_slow);
    $fdisplay(file, "parameter bias_white_fast %.6g", bias_white_fast);
    $fdisplay(file, "parameter bias_flicker_fast %.6g", bias_flicker_fast);
    $fdisplay(file, "parameter supply_noise_uv %.6g", supply_noise_uv);
    $fdisplay(file, "parameter ref_noise_ppm %.6g", ref_noise_ppm);
    $fdisplay(file, "parameter supply_ppm_per_mv_slow %.6g", supply_ppm_per_mv_slow);
    $fdisplay(file, "parameter supply_ppm_per_mv_fast %.6g", supply_ppm_per_mv_fast);
    $fdisplay(file, "parameter ref_ppm_per_ppm %.6g", ref_ppm_per_ppm);
    $fdisplay(file, "parameter pulling_ppm %.6g", pulling_ppm);
  endfunction

  // Noise sources, built once the parameters are set
  gauss_stream  jitter_stream[1:2];
  white_noise   bias_white[1:2];
  flicker_noise bias_flicker[1:2];
  white_noise   supply_white;
  white_noise   reference_white;
  bit           configured = 1'b0;

  function automatic gauss_stream seeded_stream(int unsigned number);
    gauss_stream made = new(longint'($rtoi(seed)), number);
    return made;
  endfunction

  // Check the parameters and seed every source
  function automatic void configure();
    gauss_stream source;
    for (int ring = 1; ring <= 2; ring++) begin
      if (!(f_slow[ring] > 0.0 && f_fast[ring] > 0.0))
        $fatal(1, "hoot_model: ring %0d frequencies must be positive", ring);
      if (drive_delay[ring] < 0.0)
        $fatal(1, "hoot_model: drive_delay%0d is negative", ring);
    end
    if (buf_delay_tin < 0.0 || buf_delay_ck < 0.0 || qnp_rise_delay < 0.0 || qnp_fall_delay < 0.0 || aperture < 0.0)
      $fatal(1, "hoot_model: a delay or the aperture is negative");
    if (!(noise_interval > 0.0))
      $fatal(1, "hoot_model: noise_interval must be positive");
    if (rj_slow < 0.0 || rj_fast < 0.0 || bias_white_slow < 0.0 || bias_white_fast < 0.0
        || bias_flicker_slow < 0.0 || bias_flicker_fast < 0.0 || supply_noise_uv < 0.0 || ref_noise_ppm < 0.0)
      $fatal(1, "hoot_model: a noise figure is negative");
    if (jitter != 0.0 && jitter != 1.0)
      $fatal(1, "hoot_model: jitter must be 0 or 1");
    if (seed < 0.0 || seed != $floor(seed))
      $fatal(1, "hoot_model: seed must be a whole number");

    // Each stream is held in a variable first, because a constructor given a
    // function call as its argument receives a null handle in Verilator 5.046.
    for (int ring = 1; ring <= 2; ring++) begin
      jitter_stream[ring] = seeded_stream(ring);
      source = seeded_stream(2 * ring + 1);
      bias_white[ring] = new(source, noise_interval);
      source = seeded_stream(2 * ring + 2);
      bias_flicker[ring] = new(source, noise_interval);
    end
    source = seeded_stream(7);
    supply_white = new(source, noise_interval);
    source = seeded_stream(8);
    reference_white = new(source, noise_interval);
    configured = 1'b1;
  endfunction

  function automatic void step_noise();
    for (int ring = 1; ring <= 2; ring++) begin
      bias_white[ring].step();
      bias_flicker[ring].step();
    end
    supply_white.step();
    reference_white.step();
  endfunction

  // Relative frequency noise of each kind
  function automatic real bias_noise(int ring, int state);
    real white   = state == SLOW ? bias_white_slow : bias_white_fast;
    real flicker = state == SLOW ? bias_flicker_slow : bias_flicker_fast;
    return $sqrt(white) * bias_white[ring].value + $sqrt(flicker) * bias_flicker[ring].value;
  endfunction

  function automatic real supply_noise(int state);
    real sensitivity = 1e-6 * (state == SLOW ? supply_ppm_per_mv_slow : supply_ppm_per_mv_fast);
    return sensitivity * 1e-3 * supply_noise_uv / $sqrt(BAND) * supply_white.value;
  endfunction

  function automatic real reference_noise();
    return ref_ppm_per_ppm * 1e-6 * ref_noise_ppm / $sqrt(BAND) * reference_white.value;
  endfunction

  // Value of one source, for the noise mode of the testbench
  function automatic real noise_value(string source);
    case (source)
      "bias_slow1":  return bias_noise(1, SLOW);
      "bias_fast1":  return bias_noise(1, FAST);
      "bias_slow2":  return bias_noise(2, SLOW);
      "bias_fast2":  return bias_noise(2, FAST);
      "supply_slow": return supply_noise(SLOW);
      "supply_fast": return supply_noise(FAST);
      "reference":   return reference_noise();
      default:       $fatal(1, "hoot_model: no noise source %s", source);
    endcase
    return 0.0;
  endfunction

  // Ring state. A ring's phase counts cycles since it started: r rises at
  // each whole cycle and falls at each half. half_cycles counts the edges
  // given so far, and ticket marks the one edge still scheduled.
  logic force1;
  logic force2;
  bit   running = 1'b0;
  int   state[1:2]        = '{FAST, FAST};
  real  cycles[1:2]       = '{0.0, 0.0};
  real  rate[1:2]         = '{0.0, 0.0};
  real  updated[1:2]      = '{0.0, 0.0};
  int   half_cycles[1:2]  = '{0, 0};
  int   ticket[1:2]       = '{0, 0};
  real  period_error[1:2] = '{0.0, 0.0};

  // Time spent and cycles run in each state, while measuring
  bit  measuring = 1'b0;
  real state_time[1:2][0:1];
  real state_cycles[1:2][0:1];

  function automatic real now();
    return $realtime / SECOND;
  endfunction

  // Phase of a ring now, in cycles since its last rise
  function automatic real ring_phase(int ring);
    real total = cycles[ring] + (running ? rate[ring] * (now() - updated[ring]) : 0.0);
    return total - $floor(total);
  endfunction

  // Relative frequency error of a ring now
  function automatic real deviation(int ring);
    real error = 0.0;
    if (jitter != 0.0 && configured)
      error = period_error[ring] * (state[ring] == SLOW ? rj_slow : rj_fast)
            + bias_noise(ring, state[ring]) + supply_noise(state[ring]) + reference_noise();
    if (ring == 1)
      error += 1e-6 * pulling_ppm * $sin(2.0 * PI * (ring_phase(2) - ring_phase(1)));
    return error;
  endfunction

  // Run a ring's phase up to now
  task automatic advance(int ring);
    real elapsed = now() - updated[ring];
    if (running) begin
      cycles[ring] += rate[ring] * elapsed;
      if (measuring) begin
        state_time[ring][state[ring]] += elapsed;
        state_cycles[ring][state[ring]] += rate[ring] * elapsed;
      end
    end
    updated[ring] = now();
  endtask

  task automatic set_tap(int ring, logic level);
    if (ring == 1) r1 = level;
    else r2 = level;
  endtask

  // Give a ring's next edge
  task automatic emit(int ring);
    bit rising;
    half_cycles[ring]++;
    rising = half_cycles[ring] % 2 == 0;
    set_tap(ring, rising);
    if (rising && jitter != 0.0)
      period_error[ring] = jitter_stream[ring].normal();
  endtask

  // Schedule a ring's next edge at its present frequency. Every change of
  // state, noise or phase schedules anew, and the edge it replaces is dropped.
  task automatic retime(int ring);
    real target;
    real wait_time;
    int  issued;
    advance(ring);
    rate[ring] = (state[ring] == SLOW ? f_slow[ring] : f_fast[ring]) * (1.0 + deviation(ring));
    if (!(rate[ring] > 0.0))
      $fatal(1, "hoot_model: ring %0d stopped by a frequency error of %g", ring, deviation(ring));
    ticket[ring]++;
    if (!running) return;
    issued = ticket[ring];
    target = 0.5 * (half_cycles[ring] + 1);
    wait_time = (target - cycles[ring]) / rate[ring];
    if (wait_time < 0.0) wait_time = 0.0;
    fork
      begin
        #(wait_time * SECOND);
        if (issued == ticket[ring] && running) begin
          advance(ring);
          cycles[ring] = target;
          emit(ring);
          retime(ring);
        end
      end
    join_none
  endtask

  // Move both rings to given phases. A ring moved back over an edge it has
  // given does not give it again, so no edge is counted twice.
  task automatic set_phases(real phase1, real phase2);
    real phases[1:2] = '{phase1, phase2};
    real shift;
    for (int ring = 1; ring <= 2; ring++) begin
      advance(ring);
      shift = phases[ring] - (cycles[ring] - $floor(cycles[ring]));
      shift = shift - $floor(shift + 0.5);
      cycles[ring] += shift;
      while (running && cycles[ring] >= 0.5 * (half_cycles[ring] + 1))
        emit(ring);
      retime(ring);
    end
  endtask

  // Mean frequency of a ring in one state while measuring
  function automatic real mean_frequency(int ring, int in_state);
    return state_time[ring][in_state] > 0.0 ? state_cycles[ring][in_state] / state_time[ring][in_state] : 0.0;
  endfunction

  // Inter-stage coefficient K of the parameters, and of the mean frequencies while measuring
  function automatic real true_coefficient();
    return (f_fast[2] - f_slow[2]) / f_fast[1];
  endfunction

  function automatic real effective_coefficient();
    return (mean_frequency(2, FAST) - mean_frequency(2, SLOW)) / mean_frequency(1, FAST);
  endfunction

  // Start and stop with en. Held, a ring waits half a cycle from its next rise.
  always @(rst_n)
    if (rst_n) begin
      if (!configured) $fatal(1, "hoot_model: en rose before configure()");
      running = 1'b1;
      for (int ring = 1; ring <= 2; ring++) begin
        cycles[ring] = 0.5;
        half_cycles[ring] = 1;
        set_tap(ring, 1'b0);
        updated[ring] = now();
        retime(ring);
      end
    end else begin
      for (int ring = 1; ring <= 2; ring++) begin
        advance(ring);
        ticket[ring]++;
        set_tap(ring, 1'b0);
      end
      running = 1'b0;
    end

  // Step the noise every interval
  initial begin
    wait (configured);
    if (jitter != 0.0)
      forever begin
        #(noise_interval * SECOND);
        step_noise();
        retime(1);
        retime(2);
      end
  end

  // Receivers
  initial begin
    r1 = 1'b0;
    r2 = 1'b0;
    tin_b = 1'b0;
    ck_b = 1'b0;
  end

  task automatic buffer_tin(logic level);
    fork
      #(buf_delay_tin * SECOND) tin_b = level;
    join_none
  endtask

  task automatic buffer_ck(logic level);
    fork
      #(buf_delay_ck * SECOND) ck_b = level;
    join_none
  endtask

  always @(tin) buffer_tin(tin);
  always @(ck) buffer_ck(ck);

  // Drivers: a ring runs slow while its selected input is high
  wire select1 = test ? force1 : tin_b;
  wire select2 = test ? force2 : tin2;

  task automatic follow(int ring, logic level);
    fork
      begin
        #(drive_delay[ring] * SECOND);
        advance(ring);
        state[ring] = level ? SLOW : FAST;
        retime(ring);
      end
    join_none
  endtask

  always @(select1) follow(1, select1);
  always @(select2) follow(2, select2);

  // Propagator: tin2 rises on the second r1 rise after tin_b falls, or on the
  // third when the first comes within the aperture, and falls when tin_b rises.
  real tin_b_fall    = 0.0;
  int  r1_rises      = 0;
  bit  launch_armed  = 1'b0;
  bit  launch_late   = 1'b0;
  int  late_launches = 0;

  initial tin2 = 1'b0;

  task automatic launch();
    fork
      begin
        #(qnp_rise_delay * SECOND);
        if (running && !tin_b) tin2 = 1'b1;
      end
    join_none
  endtask

  task automatic clear();
    fork
      #(qnp_fall_delay * SECOND) tin2 = 1'b0;
    join_none
  endtask

  always @(negedge tin_b)
    if (running) begin
      tin_b_fall = now();
      r1_rises = 0;
      launch_armed = 1'b1;
      launch_late = 1'b0;
    end

  always @(posedge tin_b) begin
    launch_armed = 1'b0;
    clear();
  end

  always @(negedge rst_n) begin
    launch_armed = 1'b0;
    tin2 = 1'b0;
  end

  always @(posedge r1)
    if (launch_armed) begin
      r1_rises++;
      if (r1_rises == 1 && aperture > 0.0 && now() - tin_b_fall <= aperture) begin
        launch_late = 1'b1;
        late_launches++;
      end
      if (r1_rises == (launch_late ? 3 : 2)) begin
        launch_armed = 1'b0;
        launch();
      end
    end

  // Counters, filter and tester
  hoot_logic logic_block (
    .rst_n    (rst_n),
    .test     (test),
    .hold_long(hold_long),
    .sclk     (sclk),
    .ck_b     (ck_b),
    .r1       (r1),
    .r2       (r2),
    .tin2     (tin2),
    .tin_b    (tin_b),
    .coef     (coef),
    .d1       (d1),
    .d2       (d2),
    .db1      (db1),
    .code     (code),
    .valid    (valid),
    .ovr      (ovr),
    .force1   (force1),
    .force2   (force2),
    .sdo      (sdo)
  );

endmodule
