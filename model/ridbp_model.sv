module ridbp_model;

  localparam real PI = 3.14159265358979323846;

  // loop parameters, in SI units and differential volts
  real fs;
  int  substeps;
  real forward_rate, return_rate, loss1, loss2, input_rate, qenh_rate, qenh_limit;
  real in_c3, in_c5, res_c3, res_c5, res_p3, res_p5, curve_limit;
  real dac1, dac2, dac_delay, dac_tau, bit_delay;
  real sum1, sum2, sum_tau, direct, offset, hysteresis;
  real resolve_1mv, regeneration_tau, latch_window, noise_density;

  // input tone
  real tone, amplitude, phase;

  // resonator nodes and comparator input, which lags its sum by sum_tau
  real v1 = 0.0;
  real v2 = 0.0;
  real y  = 0.0;

  // comparator and retimed bits
  int decided = -1;
  int last    = -1;
  int dac_bit = -1;

  // DAC output u(t) = dac_to + (dac_from - dac_to) exp(-(t - dac_since) / dac_tau)
  real dac_from  = -1.0;
  real dac_to    = -1.0;
  real dac_since = 0.0;

  // sub-step grid and the DAC switching instant within each period
  real period, step;
  int  switch_lag, switch_step;
  real switch_part;

  // input noise
  longint unsigned random_state;
  real noise_sigma;
  real spare_gaussian;
  bit  has_spare = 0;

  function automatic void prepare(longint unsigned seed);
    real delay;

    period = 1.0 / fs;
    step = period / substeps;

    // the switch may fall in the next period, since both delays reach up to T
    delay = bit_delay + dac_delay;
    switch_lag = delay >= period ? 1 : 0;
    delay = delay - switch_lag * period;
    switch_step = int'($floor(delay / step));
    if (switch_step > substeps - 1) switch_step = substeps - 1;
    switch_part = delay - switch_step * step;
    if (switch_part < 1e-9 * step) switch_part = 0.0;

    noise_sigma = noise_density * $sqrt(substeps * fs / 2.0);

    // splitmix64 spreads the seed, so that seed 0 gives a valid xorshift state
    random_state = seed + 64'h9e3779b97f4a7c15;
    random_state = (random_state ^ (random_state >> 30)) * 64'hbf58476d1ce4e5b9;
    random_state = (random_state ^ (random_state >> 27)) * 64'h94d049bb133111eb;
    random_state = random_state ^ (random_state >> 31);
    if (random_state == 0) random_state = 64'h2545f4914f6cdd1d;
  endfunction

  // seeded Gaussian noise
  function automatic real uniform();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 7);
    random_state = random_state ^ (random_state << 17);
    return (real'(random_state >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (has_spare) begin
      has_spare = 0;
      return spare_gaussian;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare_gaussian = radius * $sin(angle);
    has_spare = 1;
    return radius * $cos(angle);
  endfunction

  // large-signal curve, continued straight beyond the limit
  function automatic real curve(real v, real c3, real c5);
    real magnitude, square, knee, slope, level;
    magnitude = v < 0.0 ? -v : v;
    if (magnitude <= curve_limit) begin
      square = magnitude * magnitude;
      level = magnitude * (1.0 + c3 * square + c5 * square * square);
    end else begin
      square = curve_limit * curve_limit;
      knee = curve_limit * (1.0 + c3 * square + c5 * square * square);
      slope = 1.0 + 3.0 * c3 * square + 5.0 * c5 * square * square;
      level = knee + (slope > 0.0 ? slope : 0.0) * (magnitude - curve_limit);
    end
    return v < 0.0 ? -level : level;
  endfunction

  // amplitude-dependent phase of gm_res, as a share of its input's slope over the resonance rate
  function automatic real quadrature(real v);
    real square;
    square = v * v;
    if (square > curve_limit * curve_limit) square = curve_limit * curve_limit;
    return (res_p3 * square + res_p5 * square * square) / (PI * fs / 2.0);
  endfunction

  function automatic real dac_level(real t);
    if (dac_tau == 0.0) return dac_to;
    return dac_to + (dac_from - dac_to) * $exp((dac_since - t) / dac_tau);
  endfunction

  // the phase is taken within one turn, which keeps the sine exact and fast late in a long record
  function automatic real input_voltage(real t, real noise);
    real turns;
    turns = tone * t;
    return amplitude * $sin(2.0 * PI * (turns - $floor(turns)) + phase) + noise;
  endfunction

  // state equations; loss2 holds the Q-enhancement pair's small-signal conductance, and the last
  // term of dx2 is its compression at large swing
  function automatic void derivatives(input real x1, input real x2, input real x3, input real drive,
                                      input real u, output real dx1, output real dx2, output real dx3);
    real free1, free2, turn1, turn2;

    // the phase terms of gf and gr take the slope of their inputs, so the two slopes are solved together
    free1 = input_rate * curve(drive, in_c3, in_c5) - return_rate * curve(x2, res_c3, res_c5)
          - loss1 * x1 + dac1 * u;
    free2 = forward_rate * curve(x1, res_c3, res_c5) - loss2 * x2 + dac2 * u
          + qenh_rate * (qenh_limit * $tanh(x2 / qenh_limit) - x2);
    turn1 = forward_rate * quadrature(x1);
    turn2 = return_rate * quadrature(x2);
    dx1 = (free1 - turn2 * free2) / (1.0 + turn1 * turn2);
    dx2 = free2 + turn1 * dx1;
    dx3 = sum_tau > 0.0 ? (sum1 * x1 + sum2 * x2 + direct * u - x3) / sum_tau : 0.0;
  endfunction

  // classic fourth-order Runge-Kutta, with the input and DAC at each stage's own time
  function automatic void advance(real t, real h, real noise);
    real drive_start, drive_middle, drive_end, dac_start, dac_middle, dac_end;
    real a1, a2, a3, b1, b2, b3, c1, c2, c3, d1, d2, d3;

    drive_start = input_voltage(t, noise);
    drive_middle = input_voltage(t + h / 2.0, noise);
    drive_end = input_voltage(t + h, noise);
    dac_start = dac_level(t);
    dac_middle = dac_level(t + h / 2.0);
    dac_end = dac_level(t + h);

    derivatives(v1, v2, y, drive_start, dac_start, a1, a2, a3);
    derivatives(v1 + h / 2.0 * a1, v2 + h / 2.0 * a2, y + h / 2.0 * a3, drive_middle, dac_middle, b1, b2, b3);
    derivatives(v1 + h / 2.0 * b1, v2 + h / 2.0 * b2, y + h / 2.0 * b3, drive_middle, dac_middle, c1, c2, c3);
    derivatives(v1 + h * c1, v2 + h * c2, y + h * c3, drive_end, dac_end, d1, d2, d3);
    v1 = v1 + h / 6.0 * (a1 + 2.0 * b1 + 2.0 * c1 + d1);
    v2 = v2 + h / 6.0 * (a2 + 2.0 * b2 + 2.0 * c2 + d2);
    y = y + h / 6.0 * (a3 + 2.0 * b3 + 2.0 * c3 + d3);
  endfunction

  function automatic void switch_dac(real t, int level);
    dac_from = dac_level(t);
    dac_to = level;
    dac_since = t;
  endfunction

  // comparator at the rising edge of cycle k
  function automatic void decide(longint k);
    real threshold, margin, resolve;

    if (sum_tau == 0.0) y = sum1 * v1 + sum2 * v2 + direct * dac_level(k * period);
    threshold = offset - hysteresis * last;
    margin = y > threshold ? y - threshold : threshold - y;

    if (regeneration_tau == 0.0) resolve = resolve_1mv;
    else if (margin == 0.0) resolve = latch_window + 1.0;
    else resolve = resolve_1mv + regeneration_tau * $ln(1e-3 / margin);

    // a late resolve leaves the SR latch holding its old value
    if (resolve > latch_window) decided = last;
    else decided = y > threshold ? 1 : -1;

    dac_bit = switch_lag == 1 ? last : decided;
    last = decided;
  endfunction

  // resonator over the period that follows edge k
  function automatic void integrate(longint k);
    real start, noise;
    for (int j = 0; j < substeps; j++) begin
      start = k * period + j * step;
      noise = noise_density > 0.0 ? noise_sigma * gaussian() : 0.0;
      if (j == switch_step) begin
        // split the sub-step at the switching instant, so the delay is exact
        if (switch_part > 0.0) advance(start, switch_part, noise);
        switch_dac(start + switch_part, dac_bit);
        advance(start + switch_part, step - switch_part, noise);
      end else begin
        advance(start, step, noise);
      end
    end
  endfunction

endmodule
