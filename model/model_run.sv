// Model runs for the model bench: a cold start with the logic, or a phase step with the loop closed
`timescale 1ns / 1fs

module model_run;
  import analog_params::*;

  localparam real RESET_RELEASE_S = 1e-6;
  localparam real COLDSTART_LIMIT_S = 60e-6;
  localparam real FIRST_REF_S = 10e-9;

  string mode;
  int    ratio;
  real   ref_period_s;

  // Pins between the logic and the model
  logic       ref_in;
  logic       refclk;
  logic       fb;
  logic       clk_out;
  logic       rst_n;
  real        vctrl;
  real        vc1;
  int         model_errors;

  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic       lock;
  logic       error;

  logic       ctrl_pump_en;
  logic       ctrl_preset_en;
  logic       ctrl_tap_lo;
  logic       ctrl_tap_mid;
  logic       ctrl_tap_hi;
  logic       ctrl_sel0;
  logic       ctrl_sel1;
  logic [2:0] ctrl_band;
  logic [5:0] ctrl_icp;
  logic [6:0] ctrl_g;

  // Step mode drives the model's pins itself
  bit         open_logic;
  logic [2:0] step_band;
  logic [5:0] step_code;
  logic [1:0] step_sel;

  pll_ctrl logic_block (
    .refclk, .fb, .rst_n, .phase_up(1'b0), .phase_dn(1'b0),
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .lock, .error,
    .pump_en(ctrl_pump_en), .preset_en(ctrl_preset_en),
    .tap_lo(ctrl_tap_lo), .tap_mid(ctrl_tap_mid), .tap_hi(ctrl_tap_hi),
    .sel0(ctrl_sel0), .sel1(ctrl_sel1), .band(ctrl_band), .icp(ctrl_icp), .g(ctrl_g)
  );

  pll_model model (
    .ref_in, .rst_n,
    .pump_en(open_logic ? 1'b1 : ctrl_pump_en),
    .preset_en(open_logic ? 1'b0 : ctrl_preset_en),
    .tap_lo(open_logic ? 1'b0 : ctrl_tap_lo),
    .tap_mid(open_logic ? 1'b1 : ctrl_tap_mid),
    .tap_hi(open_logic ? 1'b0 : ctrl_tap_hi),
    .sel0(open_logic ? step_sel[0] : ctrl_sel0),
    .sel1(open_logic ? step_sel[1] : ctrl_sel1),
    .band(open_logic ? step_band : ctrl_band),
    .icp(open_logic ? step_code : ctrl_icp),
    .g(open_logic ? 7'd0 : ctrl_g),
    .clk_out, .fb, .refclk, .vctrl, .vc1, .errors(model_errors)
  );

  initial begin
    ref_in = 1'b0;
    rst_n = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 8'd0;
    reg_we = 1'b0;
    open_logic = 0;
    step_band = 3'd0;
    step_code = 6'd32;
    step_sel = 2'b01;

    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "model_run: no +mode (coldstart or step)");
    if (!$value$plusargs("ratio=%d", ratio))
      $fatal(1, "model_run: no +ratio");
    if (ratio != 8 && ratio != 10 && ratio != 12)
      $fatal(1, "model_run: ratio %0d is not 8, 10 or 12", ratio);
    ref_period_s = 1.0 / param("ref_hz");

    if (mode == "coldstart")
      coldstart();
    else if (mode == "step")
      step();
    else
      $fatal(1, "model_run: unknown mode %s", mode);

    if (model_errors != 0)
      $fatal(1, "model_run: %0d model assertion(s) failed", model_errors);
    $finish;
  end

  function automatic logic [1:0] ratio_code(input int n);
    return n == 8 ? 2'b00 : (n == 10 ? 2'b01 : 2'b10);
  endfunction

  // Reference pin: first rise at FIRST_REF_S, from cycle step_cycle on every edge step_s later
  int  step_cycle;
  real step_s;
  int  cycle;

  initial begin
    if (!$value$plusargs("step_s=%f", step_s))
      step_s = 0.0;
    if (!$value$plusargs("step_cycle=%d", step_cycle))
      step_cycle = 1 << 30;
    #(FIRST_REF_S * NS);
    cycle = 0;
    forever begin
      ref_in = 1'b1;
      #(ref_period_s / 2.0 * NS);
      ref_in = 1'b0;
      #(ref_period_s / 2.0 * NS);
      cycle++;
      if (cycle == step_cycle)
        #(step_s * NS);
    end
  end

  task automatic register_write(input logic [3:0] addr, input logic [7:0] data);
    @(negedge refclk);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge refclk);
    reg_we = 1'b0;
  endtask

  task automatic register_read(input logic [3:0] addr, output logic [7:0] data);
    @(negedge refclk);
    reg_addr = addr;
    @(negedge refclk);
    data = reg_rdata;
  endtask

  // Cold start: reset released at 1 us, ratio written, then until lock, an error or 60 us
  task automatic coldstart();
    real locked_at;
    logic [7:0] status;
    logic [7:0] band_reg;
    logic [7:0] pump_reg;
    logic [7:0] mid_low;
    logic [7:0] outer_low;
    logic [7:0] high;
    real vctrl_lock;

    #(RESET_RELEASE_S * NS);
    rst_n = 1'b1;

    // The ratio register is written once the reset synchroniser has let go
    repeat (3) @(posedge refclk);
    if (ratio_code(ratio) != 2'b01)
      register_write(4'd0, {6'd0, ratio_code(ratio)});

    fork : watch
      wait (lock === 1'b1);
      wait (error === 1'b1);
      #((COLDSTART_LIMIT_S - $realtime / NS) * NS);
    join_any
    disable watch;

    locked_at = $realtime / NS;
    vctrl_lock = model.filter.vctrl_at(locked_at);
    register_read(4'd4, status);
    register_read(4'd1, band_reg);
    register_read(4'd2, pump_reg);
    register_read(4'd5, mid_low);
    register_read(4'd6, outer_low);
    register_read(4'd7, high);

    $display("lock = %0d", lock === 1'b1);
    if (lock === 1'b1)
      $display("lock_time_us = %.4f", (locked_at - RESET_RELEASE_S) * 1e6);
    else
      $display("lock_time_us = nan");
    $display("band = %0d", band_reg[2:0]);
    $display("code = %0d", pump_reg[5:0]);
    $display("band_error = %0d", status[3]);
    $display("trim_error = %0d", status[4]);
    $display("timeout_error = %0d", status[5]);
    $display("c_mid = %0d", {high[5:4], mid_low});
    $display("c_outer = %0d", {high[7:6], outer_low});
    if (lock === 1'b1)
      $display("vctrl_lock_v = %.6f", vctrl_lock);
    else
      $display("vctrl_lock_v = nan");
    $display("model_errors = %0d", model_errors);
  endtask

  real ref_rise[$];
  real fb_rise[$];
  real vctrl_at_ref[$];

  // Step: pump on from a given filter state, the first fb edge error0_s after the first refclk
  // edge, the reference moved by step_s from cycle step_cycle on
  task automatic step();
    int  band_arg;
    int  code_arg;
    int  cycles;
    real vctrl_arg;
    real vc1_arg;
    real error0_s;

    if (!$value$plusargs("band=%d", band_arg) || !$value$plusargs("code=%d", code_arg)
        || !$value$plusargs("vctrl=%f", vctrl_arg) || !$value$plusargs("vc1=%f", vc1_arg)
        || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "model_run: step needs +band +code +vctrl +vc1 +cycles");
    if (!$value$plusargs("error0_s=%f", error0_s))
      error0_s = param("pfd_offset_s");
    if (band_arg < 0 || band_arg > 7 || code_arg < 0 || code_arg > 63 || cycles < 1)
      $fatal(1, "model_run: band, code or cycles out of range");

    open_logic = 1;
    rst_n = 1'b1;
    step_band = band_arg[2:0];
    step_code = code_arg[5:0];
    step_sel = ratio_code(ratio);

    // Ring held until the replica edge that makes the first fb edge
    model.oscillator.start_at(FIRST_REF_S + param("refbuf_delay_s") + error0_s
                              - param("div_delay_s") - param("path_delay_s"));
    #0.000001;
    model.filter.set_state(vctrl_arg, vc1_arg);

    fork
      forever @(posedge refclk) begin
        ref_rise.push_back($realtime / NS);
        vctrl_at_ref.push_back(model.filter.vctrl_at($realtime / NS));
      end
      forever @(posedge fb)
        fb_rise.push_back($realtime / NS);
    join_none

    while (ref_rise.size() < cycles + 1 || fb_rise.size() < cycles)
      @(posedge refclk);
    for (int k = 0; k < cycles; k++)
      $display("error_%0d = %.6e", k, fb_rise[k] - ref_rise[k]);
    for (int k = 0; k < cycles; k++)
      $display("vctrl_%0d = %.6f", k, vctrl_at_ref[k]);
    $display("model_errors = %0d", model_errors);
  endtask
endmodule
