// Passive second-order filter: C2 on vctrl, R in series with C1 to ground, solved exactly
// between events for a constant pump current or a preset drive. The pump has no headroom at
// the rails, so its current stops where vctrl would cross 0 or vdd.
`timescale 1ns / 1fs

module loopfilter (
  input  real  current,
  input  logic preset_drive,
  input  real  preset_target,
  input  real  preset_tau,
  output real  vctrl,
  output real  vc1,
  // vctrl(t) = seg_a + seg_b (t - seg_t0) + seg_c exp(-(t - seg_t0) / seg_tau), t in seconds
  output real  seg_t0,
  output real  seg_a,
  output real  seg_b,
  output real  seg_c,
  output real  seg_tau,
  output int   seg_id
);
  import analog_params::*;

  localparam real SAMPLE_S = 20e-9;

  real r;
  real c1;
  real c2;
  real k1;
  real k2;
  real tau_rc;

  // Segment start and the drive over the segment
  real vc_start;
  real v1_start;
  real amps;
  bit  preset_on;
  real target;
  real vd_final;
  real supply;
  bit  ready;
  int  rail_plan;
  int  rail_wake;

  initial begin
    ready = 0;
    r = param("filter_r_ohm");
    c1 = param("filter_c1_f");
    c2 = param("filter_c2_f");
    k1 = c1 / (c1 + c2);
    k2 = c2 / (c1 + c2);
    tau_rc = r * c1 * c2 / (c1 + c2);
    supply = param("vdd");
    seg_id = 0;
    rail_plan = 0;
    amps = 0.0;
    preset_on = 0;
    target = param("preset_v1");
    start_segment(0.0, target, target);
    ready = 1;

    forever begin
      #(SAMPLE_S * NS);
      vctrl = vctrl_at(now());
      vc1 = vc1_at(now());
    end
  end

  always @(current or preset_drive or preset_target or preset_tau)
    if (ready)
      start_segment(now(), vctrl_at(now()), vc1_at(now()));

  // Starting state for a run that begins off the preset (for example a step response)
  task automatic set_state(input real vctrl_v, input real vc1_v);
    start_segment(now(), vctrl_v, vc1_v);
  endtask

  function automatic real now();
    return $realtime / NS;
  endfunction

  task automatic start_segment(input real t, input real vc, input real v1);
    real vm;
    vc_start = vc;
    v1_start = v1;

    amps = current;
    if ((vc >= supply && amps > 0.0) || (vc <= 0.0 && amps < 0.0))
      amps = 0.0;
    preset_on = preset_drive;
    target = preset_target;
    seg_t0 = t;

    // Preset: both nodes settle to the tap
    if (preset_on) begin
      seg_a = target;
      seg_b = 0.0;
      seg_c = vc - target;
      seg_tau = preset_tau;
    end

    // Pump: the mean voltage ramps, the voltage across R settles to I R C1/(C1 + C2)
    else begin
      vm = k1 * v1 + k2 * vc;
      vd_final = amps * r * k1;
      seg_a = vm + k1 * vd_final;
      seg_b = amps / (c1 + c2);
      seg_c = k1 * (vc - v1 - vd_final);
      seg_tau = tau_rc;
    end

    vctrl = vc;
    vc1 = v1;
    seg_id++;
    plan_rail_check(t);
  endtask

  // Rail crossing: checked no sooner than vctrl could get there at its steepest, again and
  // again until it is there or the segment ends
  task automatic plan_rail_check(input real t);
    real dt;
    real room;
    real steepest;
    rail_plan++;
    if (!preset_on && amps != 0.0) begin
      dt = t - seg_t0;
      room = amps > 0.0 ? supply - vctrl_at(t) : vctrl_at(t);
      steepest = (seg_b < 0.0 ? -seg_b : seg_b)
               + (seg_c < 0.0 ? -seg_c : seg_c) / seg_tau * $exp(-dt / seg_tau);
      rail_wake <= #((room > 1e-4 ? room / steepest : 0.0) * NS) rail_plan;
    end
  endtask

  always @(rail_wake)
    if (rail_wake == rail_plan) begin
      if (amps > 0.0 ? vctrl_at(now()) >= supply - 1e-4 : vctrl_at(now()) <= 1e-4)
        start_segment(now(), amps > 0.0 ? supply : 0.0, vc1_at(now()));
      else
        plan_rail_check(now());
    end

  function automatic real vctrl_at(input real t);
    real dt;
    dt = t - seg_t0;
    return seg_a + seg_b * dt + seg_c * $exp(-dt / seg_tau);
  endfunction

  function automatic real vc1_at(input real t);
    real dt;
    real vd;
    dt = t - seg_t0;
    if (preset_on)
      return target + (v1_start - target) * $exp(-dt / seg_tau);
    vd = vd_final + (vc_start - v1_start - vd_final) * $exp(-dt / seg_tau);
    return k1 * v1_start + k2 * vc_start + amps / (c1 + c2) * dt - k2 * vd;
  endfunction
endmodule
