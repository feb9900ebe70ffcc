// Ring oscillator with its replica bias and band bank, modelled by its phase. The replica bias
// passes vctrl through one pole, and the band's tuning curve is the quadratic through its three
// measured points, so the phase has a closed form between events. A replica-path edge is emitted
// only every stride cycles, where the divider needs one, and tick is the ring cycle of that edge.
`timescale 1ns / 1fs

module ring (
  input  logic [2:0] band,
  input  int         stride,
  input  real        seg_t0,
  input  real        seg_a,
  input  real        seg_b,
  input  real        seg_c,
  input  real        seg_tau,
  input  int         seg_id,
  output int         tick,
  output real        tick_period,
  output int         errors
);
  import analog_params::*;

  localparam real WAKE_S = 20e-9;
  localparam real PHASE_TOL = 1e-7;
  localparam real F_MIN = 1e6;

  real tune_v[3];
  real poly[8][3];
  real pole_w;
  real path_delay_s;
  real window_lo;
  real window_hi;
  real supply;
  real ref_period_s;
  real outside_since;

  // Bias over the present segment, dt from its start:
  // bias = lin_a + lin_b dt + exp_p exp(-alpha dt) + exp_d exp(-pole_w dt)
  real s_t0;
  real lin_a;
  real lin_b;
  real exp_p;
  real exp_d;
  real alpha;
  real vc_a;
  real vc_b;
  real vc_c;

  int  band_now;
  real t_last;
  real g_last;
  real phase;
  real next_edge;
  real f_last;
  real slope_last;
  int  plan;
  int  wake;
  bit  running;
  bit  start_set;
  real start_s;
  bit  outside;
  bit  beyond;

  initial begin
    real f[3];
    real x0;
    real x1;
    real x2;
    errors = 0;
    tick = -1;
    tick_period = 0.0;
    running = 0;
    outside = 0;
    beyond = 0;
    band_now = 0;
    plan = 0;

    tune_v[0] = param("ring_v0");
    tune_v[1] = param("ring_v1");
    tune_v[2] = param("ring_v2");
    window_lo = tune_v[0] - 0.1;
    window_hi = tune_v[2] + 0.1;
    supply = param("vdd");
    ref_period_s = 1.0 / param("ref_hz");
    pole_w = 2.0 * 3.141592653589793 * param("ring_pole_hz");
    path_delay_s = param("path_delay_s");
    if (pole_w <= 0.0)
      $fatal(1, "model: ring_pole_hz must be positive");

    // Tuning curves as f = poly0 + poly1 v + poly2 v^2
    x0 = tune_v[0];
    x1 = tune_v[1];
    x2 = tune_v[2];
    for (int b = 0; b < 8; b++) begin
      for (int i = 0; i < 3; i++)
        f[i] = param($sformatf("ring_f_b%0d_v%0d", b, i));
      poly[b][2] = ((f[2] - f[1]) / (x2 - x1) - (f[1] - f[0]) / (x1 - x0)) / (x2 - x0);
      poly[b][1] = (f[1] - f[0]) / (x1 - x0) - poly[b][2] * (x0 + x1);
      poly[b][0] = f[0] - poly[b][1] * x0 - poly[b][2] * x0 * x0;
    end
    #0.001 check_band();

    // The ring runs from time zero unless a bench has asked for a later start
    if (!start_set)
      start_s = 0.0;
    if (start_s < now())
      start_s = now();
    #((start_s - now()) * NS);
    band_now = $isunknown(band) ? 0 : band;
    take_segment(now(), seg_a + seg_b * (now() - seg_t0)
                        + seg_c * $exp(-(now() - seg_t0) / seg_tau));
    t_last = now();
    g_last = antiderivative(0.0);
    phase = 0.0;
    next_edge = 0.0;
    running = 1;

    forever begin
      advance(now());
      if (phase >= next_edge - PHASE_TOL) begin
        emit(now() - (phase - next_edge) / f_last);
        next_edge += (stride > 0 ? stride : 1);
      end else begin
        schedule_wake();
        do @(wake); while (wake != plan);
      end
    end
  end

  // Held off until start_s, phase zero there (called at time zero)
  task automatic start_at(input real t);
    start_set = 1;
    start_s = t;
  endtask

  // A new segment or band changes the slope, so the wake-up is planned again
  always @(seg_id)
    if (running) begin
      advance(now());
      take_segment(now(), bias_at(now()));
      g_last = antiderivative(0.0);
      slope_last = frequency_slope(now());
      schedule_wake();
    end

  always @(band) begin
    if (running)
      advance(now());
    if (!$isunknown(band))
      band_now = band;
    if (running) begin
      g_last = antiderivative(now() - s_t0);
      f_last = frequency(bias_at(now()));
      slope_last = frequency_slope(now());
      schedule_wake();
    end
  end

  function automatic real now();
    return $realtime / NS;
  endfunction

  // Filter segment from time t on, the bias starting from its present value
  task automatic take_segment(input real t, input real bias);
    real dt;
    dt = t - seg_t0;
    s_t0 = t;
    vc_a = seg_a + seg_b * dt;
    vc_b = seg_b;
    vc_c = seg_c * $exp(-dt / seg_tau);
    alpha = 1.0 / seg_tau;
    if (pole_w / alpha > 0.999 && pole_w / alpha < 1.001)
      alpha = pole_w / 1.002;
    lin_a = vc_a - vc_b / pole_w;
    lin_b = vc_b;
    exp_p = vc_c * pole_w / (pole_w - alpha);
    exp_d = bias - (lin_a + exp_p);
  endtask

  function automatic real vctrl_at(input real t);
    return vc_a + vc_b * (t - s_t0) + vc_c * $exp(-(t - s_t0) * alpha);
  endfunction

  function automatic real bias_at(input real t);
    real dt;
    dt = t - s_t0;
    return lin_a + lin_b * dt + exp_p * $exp(-alpha * dt) + exp_d * $exp(-pole_w * dt);
  endfunction

  function automatic real frequency(input real v);
    real f;
    f = poly[band_now][0] + v * (poly[band_now][1] + v * poly[band_now][2]);
    return f > F_MIN ? f : F_MIN;
  endfunction

  // Integral of the frequency over the segment, up to a constant
  function automatic real antiderivative(input real dt);
    real ea;
    real eb;
    real lin;
    real int_lin;
    real int_lin2;
    real int_x;
    real int_2lx;
    real int_x2;
    ea = $exp(-alpha * dt);
    eb = $exp(-pole_w * dt);
    lin = lin_a + lin_b * dt;
    int_lin = lin_a * dt + lin_b * dt * dt / 2.0;
    int_lin2 = lin_a * lin_a * dt + lin_a * lin_b * dt * dt + lin_b * lin_b * dt * dt * dt / 3.0;
    int_x = -exp_p * ea / alpha - exp_d * eb / pole_w;
    int_2lx = -2.0 * exp_p * ea * (lin / alpha + lin_b / (alpha * alpha))
              - 2.0 * exp_d * eb * (lin / pole_w + lin_b / (pole_w * pole_w));
    int_x2 = -exp_p * exp_p * ea * ea / (2.0 * alpha)
             - 2.0 * exp_p * exp_d * ea * eb / (alpha + pole_w)
             - exp_d * exp_d * eb * eb / (2.0 * pole_w);
    return poly[band_now][0] * dt + poly[band_now][1] * (int_lin + int_x)
           + poly[band_now][2] * (int_lin2 + int_2lx + int_x2);
  endfunction

  // Phase to time t; a ring driven below its curve keeps the floor frequency
  task automatic advance(input real t);
    real g;
    if (t > t_last) begin
      g = antiderivative(t - s_t0);
      phase += (g > g_last + F_MIN * (t - t_last)) ? g - g_last : F_MIN * (t - t_last);
      g_last = g;
      t_last = t;
      check_window(t);
    end
    f_last = frequency(bias_at(t));
    slope_last = frequency_slope(t);
  endtask

  // Rate of change of the frequency at time t
  function automatic real frequency_slope(input real t);
    real dt;
    real bias;
    real bias_slope;
    dt = t - s_t0;
    bias = lin_a + lin_b * dt + exp_p * $exp(-alpha * dt) + exp_d * $exp(-pole_w * dt);
    bias_slope = lin_b - alpha * exp_p * $exp(-alpha * dt) - pole_w * exp_d * $exp(-pole_w * dt);
    return (poly[band_now][1] + 2.0 * poly[band_now][2] * bias) * bias_slope;
  endfunction

  // Wake-up at the crossing predicted to second order, planned again at every new segment
  task automatic schedule_wake();
    real w;
    real left;
    real root;
    left = next_edge - phase;
    root = f_last * f_last + 2.0 * slope_last * left;
    w = root > 0.0 ? 2.0 * left / (f_last + $sqrt(root)) : left / f_last;
    w = w > WAKE_S ? WAKE_S : (w < 1e-15 ? 1e-15 : w);
    plan++;
    wake <= #(w * NS) plan;
  endtask

  // Replica-path edge: path delay after the ring's crossing
  task automatic emit(input real t_cross);
    real at;
    at = t_cross + path_delay_s - now();
    tick_period <= #((at > 0.0 ? at : 0.0) * NS) 1.0 / f_last;
    tick <= #((at > 0.0 ? at : 0.0) * NS) $rtoi(next_edge + 0.5);
  endtask

  // A pump pulse moves vctrl by up to I R for a few nanoseconds, so vctrl counts as out of its
  // window only once it has stayed out for two reference periods; beyond the rails at once.
  task automatic check_window(input real t);
    real v;
    v = vctrl_at(t);
    if (v < -1e-3 || v > supply + 1e-3) begin
      if (!beyond) begin
        errors++;
        $display("model error: ring: vctrl %.3f V beyond the supply at %.3f us", v, $realtime / 1e3);
      end
      beyond = 1;
    end else
      beyond = 0;
    if (v >= window_lo && v <= window_hi)
      outside = 0;
    else if (!outside) begin
      outside = 1;
      outside_since = t;
    end else if (t - outside_since > 2.0 * ref_period_s && outside_since >= 0.0) begin
      errors++;
      $display("model error: ring: vctrl %.3f V outside %.3f..%.3f V since %.3f us",
               v, window_lo, window_hi, outside_since * 1e6);
      outside_since = -1.0;
    end
  endtask

  // Unknown band code, checked just after each change
  always @(band) #0.001 check_band();

  task automatic check_band();
    if ($isunknown(band)) begin
      errors++;
      $display("model error: ring: band code is %b at %.3f us", band, $realtime / 1e3);
    end
  endtask
endmodule
