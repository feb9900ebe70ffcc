// Real-number model of the PLL's analog part, pin for pin with the pll subcircuit, plus refclk for
// the logic and the two filter voltages
`timescale 1ns / 1fs

module pll_model #(
  parameter bit CLK_OUT = 1'b0
) (
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic       pump_en,
  input  logic       preset_en,
  input  logic       tap_lo,
  input  logic       tap_mid,
  input  logic       tap_hi,
  input  logic       sel0,
  input  logic       sel1,
  input  logic [2:0] band,
  input  logic [5:0] icp,
  input  logic [6:0] g,
  output logic       clk_out,
  output logic       fb,
  output logic       refclk,
  output real        vctrl,
  output real        vc1,
  output int         errors
);
  logic up;
  logic dn;
  real  pump_current;
  logic preset_drive;
  real  preset_target;
  real  preset_tau;
  real  seg_t0;
  real  seg_a;
  real  seg_b;
  real  seg_c;
  real  seg_tau;
  int   seg_id;
  int   tick;
  real  tick_period;
  int   stride;
  bit   every_cycle;
  int   refbuf_errors;
  int   pfd_errors;
  int   pump_errors;
  int   preset_errors;
  int   ring_errors;
  int   divider_errors;
  int   selector_errors;

  refbuf front (.ref_in, .refclk, .errors(refbuf_errors));

  pfd detector (.refclk, .fb, .enable(pump_en), .up, .dn, .errors(pfd_errors));

  chargepump pump (.up, .dn, .enable(pump_en), .icp, .current(pump_current), .errors(pump_errors));

  preset ladder (
    .enable(preset_en), .tap_lo, .tap_mid, .tap_hi,
    .drive(preset_drive), .target(preset_target), .tau(preset_tau), .errors(preset_errors)
  );

  loopfilter filter (
    .current(pump_current), .preset_drive, .preset_target, .preset_tau, .vctrl, .vc1,
    .seg_t0, .seg_a, .seg_b, .seg_c, .seg_tau, .seg_id
  );

  ring oscillator (
    .band, .stride, .seg_t0, .seg_a, .seg_b, .seg_c, .seg_tau, .seg_id,
    .tick, .tick_period, .errors(ring_errors)
  );

  divider feedback (.sel0, .sel1, .every_cycle, .tick, .fb, .stride, .errors(divider_errors));

  selector #(.EMIT(CLK_OUT)) output_select (
    .g, .rst_n, .tick, .tick_period, .clk_out, .every_cycle, .errors(selector_errors)
  );

  assign errors = refbuf_errors + pfd_errors + pump_errors + preset_errors + ring_errors
                + divider_errors + selector_errors;
endmodule
