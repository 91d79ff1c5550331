// HOOT model noise sources

package hoot_noise_pkg;

  localparam real PI = 3.14159265358979323846;

  // Flicker poles, one a decade from 1 Hz to 1 MHz
  localparam int FLICKER_POLES = 7;

  // Seeded Gaussian stream: xorshift64* words, Box-Muller pairs
  class gauss_stream;
    local longint unsigned state;
    local bit              have_spare;
    local real             spare;

    // Spread the seed and the stream number over the state (splitmix64), so that
    // neighbouring seeds and streams start far apart.
    function new(longint unsigned seed, int unsigned stream);
      longint unsigned value;
      value = seed * 64'h9E37_79B9_7F4A_7C15 + 64'(stream) * 64'hD1B5_4A32_D192_ED03;
      value = value + 64'h9E37_79B9_7F4A_7C15;
      value = (value ^ (value >> 30)) * 64'hBF58_476D_1CE4_E5B9;
      value = (value ^ (value >> 27)) * 64'h94D0_49BB_1331_11EB;
      value = value ^ (value >> 31);
      state = value == 0 ? 64'd1 : value;
      have_spare = 1'b0;
      spare = 0.0;
    endfunction

    function longint unsigned word();
      state = state ^ (state >> 12);
      state = state ^ (state << 25);
      state = state ^ (state >> 27);
      return state * 64'h2545_F491_4F6C_DD1D;
    endfunction

    // Uniform in (0, 1), from the top 53 bits
    function real uniform();
      return (real'(word() >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function real normal();
      real radius;
      real angle;
      if (have_spare) begin
        have_spare = 1'b0;
        return spare;
      end
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 2.0 * PI * uniform();
      spare = radius * $sin(angle);
      have_spare = 1'b1;
      return radius * $cos(angle);
    endfunction
  endclass

  // White noise of one-sided density 1/Hz, held for each interval.
  // A value held for T with variance s^2 has the low-frequency density 2 s^2 T.
  class white_noise;
    local gauss_stream stream;
    local real         deviation;
    real               value;

    function new(gauss_stream source, real interval);
      stream = source;
      deviation = $sqrt(1.0 / (2.0 * interval));
      value = deviation * stream.normal();
    endfunction

    function void step();
      value = deviation * stream.normal();
    endfunction
  endclass

  // Flicker noise of one-sided density 1/f (1/Hz at 1 Hz), held for each interval.
  // Equal-variance first-order sections a decade apart sum to a density of
  // variance / (ln(10) f) between the outer poles, within 0.3 dB.
  class flicker_noise;
    local gauss_stream stream;
    local real         decay[FLICKER_POLES];
    local real         drive[FLICKER_POLES];
    local real         section[FLICKER_POLES];
    real               value;

    function new(gauss_stream source, real interval);
      real deviation;
      stream = source;
      deviation = $sqrt($ln(10.0));
      value = 0.0;

      // Start each section in its stationary state
      for (int pole = 0; pole < FLICKER_POLES; pole++) begin
        decay[pole] = $exp(-2.0 * PI * (10.0 ** pole) * interval);
        drive[pole] = deviation * $sqrt(1.0 - decay[pole] ** 2);
        section[pole] = deviation * stream.normal();
        value += section[pole];
      end
    endfunction

    function void step();
      value = 0.0;
      for (int pole = 0; pole < FLICKER_POLES; pole++) begin
        section[pole] = decay[pole] * section[pole] + drive[pole] * stream.normal();
        value += section[pole];
      end
    endfunction
  endclass

endpackage
