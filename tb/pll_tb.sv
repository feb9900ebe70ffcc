// Self-checking testbench: the logic with its loops closed around the analog model, one case a run
`timescale 1ns / 1fs

module pll_tb;
  import analog_params::*;

  localparam real RELEASE_S = 1e-6;
  localparam real LOCK_LIMIT_S = 30e-6;
  localparam real CASE_LIMIT_S = 120e-6;

  string case_name;
  int    checks;
  int    failures;

  // Pins
  logic       ref_in;
  logic       refclk;
  logic       fb_model;
  logic       fb;
  logic       clk_out;
  logic       rst_n;
  logic       phase_up;
  logic       phase_dn;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic       lock;
  logic       error;
  logic       pump_en;
  logic       preset_en;
  logic       tap_lo;
  logic       tap_mid;
  logic       tap_hi;
  logic       sel0;
  logic       sel1;
  logic [2:0] band;
  logic [5:0] icp;
  logic [6:0] g;
  real        vctrl;
  real        vc1;
  int         model_errors;

  // Faults and stand-ins applied by the cases
  bit  fb_dead;
  bit  model_from_bench;
  real ref_period_s;

  pll_ctrl dut (
    .refclk, .fb, .rst_n, .phase_up, .phase_dn,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .lock, .error,
    .pump_en, .preset_en, .tap_lo, .tap_mid, .tap_hi, .sel0, .sel1, .band, .icp, .g
  );

  pll_model model (
    .ref_in, .rst_n,
    .pump_en(model_from_bench ? 1'b0 : pump_en),
    .preset_en(model_from_bench ? 1'b1 : preset_en),
    .tap_lo(model_from_bench ? 1'b0 : tap_lo),
    .tap_mid(model_from_bench ? 1'b1 : tap_mid),
    .tap_hi(model_from_bench ? 1'b0 : tap_hi),
    .sel0(model_from_bench ? 1'b1 : sel0),
    .sel1(model_from_bench ? 1'b0 : sel1),
    .band(model_from_bench ? 3'd4 : band),
    .icp(model_from_bench ? 6'd32 : icp),
    .g(model_from_bench ? 7'd0 : g),
    .clk_out, .fb(fb_model), .refclk, .vctrl, .vc1, .errors(model_errors)
  );

  assign fb = fb_dead ? 1'b0 : fb_model;

  // Design values from the parameter file, for the expected band and code
  real ref_hz;
  real tune_v[3];
  real curve[8][3];

  initial begin
    ref_hz = param("ref_hz");
    ref_period_s = 1.0 / ref_hz;
    for (int i = 0; i < 3; i++)
      tune_v[i] = param($sformatf("ring_v%0d", i));
    for (int b = 0; b < 8; b++)
      for (int i = 0; i < 3; i++)
        curve[b][i] = param($sformatf("ring_f_b%0d_v%0d", b, i));
  end

  // Reference pin
  initial begin
    ref_in = 1'b0;
    #10;
    forever begin
      ref_in = 1'b1;
      #(ref_period_s / 2.0 * NS);
      ref_in = 1'b0;
      #(ref_period_s / 2.0 * NS);
    end
  end

  initial begin
    #(CASE_LIMIT_S * NS);
    $display("case %s did not finish by %.0f us", case_name, CASE_LIMIT_S * 1e6);
    $finish;
  end

  initial begin
    checks = 0;
    failures = 0;
    fb_dead = 0;
    model_from_bench = 0;
    rst_n = 1'b0;
    phase_up = 1'b0;
    phase_dn = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 8'd0;
    reg_we = 1'b0;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "no +case");
    $display("case = %s", case_name);

    if (case_name == "coldstart_8") coldstart(8);
    else if (case_name == "coldstart_10") coldstart(10);
    else if (case_name == "coldstart_12") coldstart(12);
    else if (case_name == "unreachable") unreachable();
    else if (case_name == "trim_range") trim_range();
    else if (case_name == "fb_dead") feedback_dead();
    else if (case_name == "loss_of_lock") loss_of_lock();
    else if (case_name == "ratio_write") ratio_write();
    else if (case_name == "reset_mid_search") reset_mid_search();
    else if (case_name == "neighbour_rule") neighbour_rule();
    else if (case_name == "fast_end" || case_name == "fast_end_601" || case_name == "fast_end_short"
             || case_name == "slow_end") range_end();
    else if (case_name == "phase_walk") phase_walk();
    else if (case_name == "illegal_writes") illegal_writes();
    else if (case_name == "readback") readback();
    else if (case_name == "reset_unknowns") reset_unknowns();
    else $fatal(1, "unknown case %s", case_name);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("model_errors = %0d", model_errors);
    $display("case_done = 1");
    $finish;
  end

  // Checks and register access

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (at %.3f us)", case_name, what, $realtime / 1e3);
    end
  endtask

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

  function automatic logic [7:0] ratio_code(input int n);
    return n == 8 ? 8'd0 : (n == 10 ? 8'd1 : 8'd2);
  endfunction

  task automatic start(input int ratio);
    #(RELEASE_S * NS);
    rst_n = 1'b1;
    repeat (3) @(posedge refclk);
    if (ratio != 10)
      register_write(4'd0, ratio_code(ratio));
  endtask

  // Waits for lock or an error; returns the time waited (s), or a negative value
  task automatic wait_lock(input real limit_s, output real waited_s);
    real began;
    began = $realtime / NS;
    fork : watch
      wait (lock === 1'b1 || error === 1'b1);
      #(limit_s * NS);
    join_any
    disable watch;
    waited_s = (lock === 1'b1) ? $realtime / NS - began : -1.0;
  endtask

  // Expected band and code

  function automatic real curve_at(input int b, input real v);
    real x0;
    real x1;
    real x2;
    x0 = tune_v[0];
    x1 = tune_v[1];
    x2 = tune_v[2];
    return curve[b][0] * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2))
         + curve[b][1] * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
         + curve[b][2] * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  // The band in use must reach the target inside the window, and the code must follow the trim
  // rule from the design values within the two counts' quantisation
  task automatic check_locked(input int ratio);
    real target;
    real c_mid;
    real c_outer;
    real ideal;
    logic [7:0] status;
    target = ratio * ref_hz;
    check(lock === 1'b1 && error === 1'b0, "locked without error");
    check(pump_en === 1'b1 && preset_en === 1'b0, "loop closed, preset off");
    check({6'd0, sel1, sel0} === ratio_code(ratio), "divider select follows the ratio");
    check(curve[band][0] <= target && target <= curve[band][2],
          $sformatf("band %0d reaches %.1f MHz (%.1f..%.1f)", band, target / 1e6,
                    curve[band][0] / 1e6, curve[band][2] / 1e6));
    c_mid = 256.0 * curve[band][1] / target;
    c_outer = 256.0 * (c_mid > 256.0 ? curve[band][0] : curve[band][2]) / target;
    ideal = 1418.0 / (c_outer > c_mid ? c_outer - c_mid : c_mid - c_outer);
    check(icp >= 6'd16 && icp <= 6'd63 && icp >= ideal * 0.9 - 1.0 && icp <= ideal * 1.1 + 1.0,
          $sformatf("pump code %0d near %.1f", icp, ideal));
    check(vctrl >= tune_v[0] - 0.1 && vctrl <= tune_v[2] + 0.1,
          $sformatf("vctrl %.3f V in the window", vctrl));
    register_read(4'd4, status);
    check(status == 8'h05, $sformatf("status %02h is lock and calibration done", status));
  endtask

  // Cases

  task automatic coldstart(input int ratio);
    real waited;
    start(ratio);
    wait_lock(LOCK_LIMIT_S, waited);
    check(waited >= 0.0 && $realtime / NS - RELEASE_S <= LOCK_LIMIT_S,
          $sformatf("lock within %.0f us of reset", LOCK_LIMIT_S * 1e6));
    $display("lock_time_us = %.3f", $realtime / 1e3 - RELEASE_S * 1e6);
    check_locked(ratio);
    check(model_errors == 0, "no model assertion");
  endtask

  // Calibration that cannot succeed: the error is raised and the loop stays open
  task automatic unreachable();
    real waited;
    logic [7:0] status;
    logic [2:0] band_then;
    int flagged;
    start(10);
    wait_lock(2.0 * LOCK_LIMIT_S, waited);
    check(waited < 0.0 && error === 1'b1, "error raised, no lock");
    band_then = band;
    repeat (200) @(posedge refclk);
    register_read(4'd4, status);
    check(status[3] === 1'b1 && status[4] === 1'b0 && status[5] === 1'b0,
          $sformatf("status %02h has band error alone", status));
    check(status[7] === 1'b0 && status[2] === 1'b0, "calibration stopped, not done");
    check(pump_en === 1'b0 && preset_en === 1'b1 && tap_mid === 1'b1,
          "loop open, preset at the mid tap");
    check(lock === 1'b0 && error === 1'b1 && band === band_then, "stays stopped");
    flagged = (status[3] === 1'b1 && error === 1'b1 && pump_en === 1'b0) ? 1 : 0;
    $display("cal_fail_flagged = %0d", flagged);
    check(model_errors == 0, "no model assertion");
  endtask

  // Bands so flat that the trim asks for a code above 63
  task automatic trim_range();
    real waited;
    logic [7:0] status;
    start(10);
    wait_lock(2.0 * LOCK_LIMIT_S, waited);
    check(waited < 0.0 && error === 1'b1, "error raised, no lock");
    register_read(4'd4, status);
    check(status[4] === 1'b1 && status[3] === 1'b0 && status[5] === 1'b0,
          $sformatf("status %02h has trim error alone", status));
    check(pump_en === 1'b0 && preset_en === 1'b1, "loop open");
    check(model_errors == 0, "no model assertion");
  endtask

  // Feedback that never starts: a time-out within the first count, and again after a restart
  task automatic feedback_dead();
    real waited;
    logic [7:0] status;
    fb_dead = 1;
    start(10);
    wait_lock(5e-6, waited);
    check(error === 1'b1, "error within 5 us of reset");
    register_read(4'd4, status);
    check(status[5] === 1'b1 && status[7] === 1'b0, $sformatf("status %02h has the time-out", status));
    check(pump_en === 1'b0 && lock === 1'b0, "loop open");

    register_write(4'd0, 8'h05);
    @(negedge refclk);
    check(error === 1'b0, "restart clears the error");
    wait_lock(5e-6, waited);
    check(error === 1'b1, "time-out again after the restart");
    check(model_errors == 0, "no model assertion");
  endtask

  // A reference the band cannot follow even with vctrl at the rail drops lock; loss stays set
  // after lock comes back
  task automatic loss_of_lock();
    real waited;
    logic [7:0] status;
    start(10);
    wait_lock(LOCK_LIMIT_S, waited);
    check(waited >= 0.0, "first lock");
    ref_period_s = 1.0 / (1.5 * ref_hz);
    fork : jump
      wait (lock === 1'b0);
      #(10e-6 * NS);
    join_any
    disable jump;
    check(lock === 1'b0, "lock lost after the jump");
    repeat (2) @(negedge refclk);
    check(error === 1'b1, "error pin on loss of lock");
    #(2e-6 * NS);
    ref_period_s = 1.0 / ref_hz;
    fork : relock
      wait (lock === 1'b1);
      #(LOCK_LIMIT_S * NS);
    join_any
    disable relock;
    register_read(4'd4, status);
    check(lock === 1'b1 && status[1] === 1'b1 && error === 1'b1,
          $sformatf("relocked with loss of lock still set (status %02h)", status));
    register_write(4'd4, 8'h02);
    register_read(4'd4, status);
    @(negedge refclk);
    check(status[1] === 1'b0 && error === 1'b0, "loss of lock cleared by writing one");

    // vctrl leaves its window while the target is out of the band
    check(model.oscillator.errors > 0 && model_errors == model.oscillator.errors,
          "only the ring's vctrl window assertion fired");
  endtask

  // A ratio write while locked drops lock in the next cycle and calibrates again
  task automatic ratio_write();
    real waited;
    start(10);
    wait_lock(LOCK_LIMIT_S, waited);
    check(waited >= 0.0, "lock at 10");
    register_write(4'd0, ratio_code(12));
    check(lock === 1'b0 && pump_en === 1'b0 && preset_en === 1'b1, "lock dropped at once");
    @(negedge refclk);
    check({sel1, sel0} === 2'b10, "divider select at 12");
    wait_lock(LOCK_LIMIT_S, waited);
    check(waited >= 0.0, "lock at 12 within 30 us of the write");
    check_locked(12);
    check(model_errors == 0, "no model assertion");
  endtask

  // Reset during the band search: every output back to its reset value, then a normal start
  task automatic reset_mid_search();
    real waited;
    start(10);
    #(3e-6 * NS);
    check(dut.control.phase == 1, "in the band search");
    #3.7;
    rst_n = 1'b0;
    #1;
    check(pump_en === 1'b0 && preset_en === 1'b1 && tap_mid === 1'b1 && band === 3'd4
          && icp === 6'd32 && lock === 1'b0 && error === 1'b0 && {sel1, sel0} === 2'b01
          && g === 7'd0 && reg_rdata === 8'd0, "reset values at once");
    #(0.1e-6 * NS);
    start(10);
    wait_lock(LOCK_LIMIT_S, waited);
    check(waited >= 0.0, "lock after the second reset");
    check_locked(10);
    check(model_errors == 0, "no model assertion");
  endtask

  // The nearer band's outer tap misses the target, so the other band is kept
  task automatic neighbour_rule();
    int expected;
    real waited;
    if (!$value$plusargs("expect_band=%d", expected))
      $fatal(1, "neighbour_rule needs +expect_band");
    start(10);
    wait_lock(LOCK_LIMIT_S, waited);
    check(waited >= 0.0, "lock");
    check(band == expected, $sformatf("band %0d kept (expected %0d)", band, expected));
    check_locked(10);
    check(model_errors == 0, "no model assertion");
  endtask

  // Every band on one side of the target at an end of the range: the nearer band goes to the trim,
  // which locks where the band reaches the target and raises the band error where it does not
  task automatic range_end();
    int ratio;
    int expected;
    int expect_lock;
    real waited;
    logic [7:0] status;
    if (!$value$plusargs("ratio=%d", ratio) || !$value$plusargs("expect_band=%d", expected)
        || !$value$plusargs("expect_lock=%d", expect_lock))
      $fatal(1, "%s needs +ratio, +expect_band and +expect_lock", case_name);
    start(ratio);
    if (expect_lock != 0) begin
      wait_lock(LOCK_LIMIT_S, waited);
      check(waited >= 0.0 && $realtime / NS - RELEASE_S <= LOCK_LIMIT_S,
            $sformatf("lock within %.0f us of reset", LOCK_LIMIT_S * 1e6));
      check(band == expected, $sformatf("band %0d kept (expected %0d)", band, expected));
      check_locked(ratio);
    end else begin
      wait_lock(2.0 * LOCK_LIMIT_S, waited);
      check(waited < 0.0 && error === 1'b1, "error raised, no lock");
      register_read(4'd4, status);
      check(status[3] === 1'b1 && status[4] === 1'b0 && status[5] === 1'b0 && status[2] === 1'b0,
            $sformatf("status %02h has band error alone", status));
      check(band == expected, $sformatf("band %0d tried by the trim (expected %0d)", band, expected));
      check(pump_en === 1'b0 && preset_en === 1'b1 && tap_mid === 1'b1,
            "loop open, preset at the mid tap");
    end
    check(model_errors == 0, "no model assertion");
  endtask

  // Phase counter, checked every cycle: one Gray bit at a time, one step a cycle

  function automatic int gray_to_binary(input logic [6:0] gray);
    logic [6:0] binary;
    binary[6] = gray[6];
    for (int i = 5; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  function automatic int ones(input logic [6:0] bits);
    int n;
    n = 0;
    for (int i = 0; i < 7; i++)
      n += bits[i];
    return n;
  endfunction

  // Runs the given cycles, each must move the code by exactly step (mod 128)
  task automatic phase_steps(input int cycles, input int step, inout logic [6:0] last, inout int wraps);
    logic [6:0] now_g;
    int code;
    for (int k = 0; k < cycles; k++) begin
      @(negedge refclk);
      now_g = g;
      code = gray_to_binary(now_g);
      check(!$isunknown(now_g) && ones(now_g ^ last) == (step == 0 ? 0 : 1),
            $sformatf("Gray step %b to %b", last, now_g));
      check(code == ((gray_to_binary(last) + step + 128) % 128),
            $sformatf("code %0d after %0d, step %0d", code, gray_to_binary(last), step));
      if ((step > 0 && code == 0) || (step < 0 && code == 127))
        wraps++;
      last = now_g;
    end
  endtask

  // Walk to a written target, checked every cycle until the walk flag falls
  task automatic phase_walk_to(input int goal, input int direction, input int distance,
                               inout logic [6:0] last, inout int wraps);
    logic [7:0] readback;
    @(negedge refclk);
    reg_addr = 4'd3;
    reg_wdata = goal[7:0];
    reg_we = 1'b1;
    @(negedge refclk);
    reg_we = 1'b0;
    check(g === last, "no step in the write cycle");
    phase_steps(distance, direction, last, wraps);
    phase_steps(4, 0, last, wraps);
    register_read(4'd3, readback);
    check(readback == goal[7:0], $sformatf("phase register %02h at target %0d, walk done", readback, goal));
  endtask

  task automatic phase_walk();
    logic [6:0] last;
    int wraps;
    wraps = 0;
    start(10);
    repeat (2) @(negedge refclk);
    last = g;
    check(last === 7'd0, "phase code 0 after reset");

    // Up through 127 to 0, down back through 0, both pins high
    phase_up = 1'b1;
    phase_steps(140, 1, last, wraps);
    phase_up = 1'b0;
    phase_steps(3, 0, last, wraps);
    phase_dn = 1'b1;
    phase_steps(130, -1, last, wraps);
    phase_up = 1'b1;
    phase_steps(5, 0, last, wraps);
    phase_up = 1'b0;
    phase_dn = 1'b0;
    check(wraps == 2, $sformatf("crossed 127/0 both ways (%0d)", wraps));
    check(gray_to_binary(last) == 10, $sformatf("code %0d after the walks", gray_to_binary(last)));

    // Written targets: down 48 through 0, up 30, up 10 through 0, and the code itself
    phase_walk_to(90, -1, 48, last, wraps);
    phase_walk_to(120, 1, 30, last, wraps);
    phase_walk_to(2, 1, 10, last, wraps);
    phase_walk_to(2, 0, 0, last, wraps);
    check(wraps == 4, $sformatf("the walks to 90 and 2 crossed 0 (%0d)", wraps));
    check(model_errors == 0, "no model assertion");
  endtask

  // Out-of-range writes change nothing and set the illegal-write bit
  logic [7:0] old_reg[8];
  logic [7:0] new_reg[8];
  logic [7:0] value[8];
  logic [3:0] bad_addr[5];
  logic [7:0] bad_value[5];

  initial begin
    bad_addr[0] = 4'd0;
    bad_value[0] = 8'h03;
    bad_addr[1] = 4'd2;
    bad_value[1] = 8'd15;
    bad_addr[2] = 4'd2;
    bad_value[2] = 8'd64;
    bad_addr[3] = 4'd1;
    bad_value[3] = 8'd8;
    bad_addr[4] = 4'd3;
    bad_value[4] = 8'd200;
  end

  task automatic illegal_writes();
    real waited;
    logic [7:0] status;
    logic [24:0] pins;
    logic [7:0] data;
    start(10);
    wait_lock(LOCK_LIMIT_S, waited);
    check(waited >= 0.0, "lock");

    for (int w = 0; w < 5; w++) begin
      for (int a = 0; a < 8; a++) begin
        register_read(4'(a), data);
        old_reg[a] = data;
      end
      pins = {pump_en, preset_en, tap_lo, tap_mid, tap_hi, sel1, sel0, band, icp, g};
      register_write(bad_addr[w], bad_value[w]);
      for (int a = 0; a < 8; a++) begin
        register_read(4'(a), data);
        new_reg[a] = data;
      end
      for (int a = 0; a < 8; a++)
        if (a != 4)
          check(new_reg[a] == old_reg[a], $sformatf("write %02h to %0d leaves register %0d (%02h, was %02h)",
                                                 bad_value[w], bad_addr[w], a, new_reg[a], old_reg[a]));
      check(new_reg[4] == (old_reg[4] | 8'h40), $sformatf("status %02h: illegal bit set, nothing else", new_reg[4]));
      check(pins === {pump_en, preset_en, tap_lo, tap_mid, tap_hi, sel1, sel0, band, icp, g},
            "pins unchanged");
      register_write(4'd4, 8'h40);
      register_read(4'd4, status);
      check(status == old_reg[4], "illegal bit cleared by writing one");
    end

    // A legal pump override takes effect without a restart
    register_write(4'd2, 8'd40);
    register_write(4'd0, 8'h11);
    repeat (2) @(negedge refclk);
    check(icp === 6'd40 && lock === 1'b1, "pump override 40 in use, still locked");
    register_read(4'd4, status);
    check(status[6] === 1'b0, "legal writes leave the illegal bit clear");
    check(model_errors == 0, "no model assertion");
  endtask

  // Every register read back after lock, then both overrides through a recalibration
  task automatic readback();
    real waited;
    logic [7:0] data;
    int c_mid;
    int c_outer;
    real ideal_mid;
    start(8);
    wait_lock(LOCK_LIMIT_S, waited);
    check(waited >= 0.0, "lock at 8");
    for (int a = 0; a < 8; a++) begin
      register_read(4'(a), data);
      value[a] = data;
    end
    c_mid = {value[7][5:4], value[5]};
    c_outer = {value[7][7:6], value[6]};
    ideal_mid = 256.0 * curve[band][1] / (8 * ref_hz);
    check(value[0] == 8'h00, $sformatf("control %02h", value[0]));
    check(value[1] == {5'd0, band}, $sformatf("band %02h", value[1]));
    check(value[2] == {2'd0, icp}, $sformatf("pump %02h", value[2]));
    check(value[3] == 8'h00, $sformatf("phase %02h", value[3]));
    check(value[4] == 8'h05, $sformatf("status %02h", value[4]));
    check(c_mid >= ideal_mid - 2.0 && c_mid <= ideal_mid + 2.0,
          $sformatf("mid count %0d near %.1f", c_mid, ideal_mid));
    check(c_outer >= 256 && c_mid <= 256, $sformatf("outer count %0d above 256", c_outer));
    check(value[7][3:0] == 4'd4, $sformatf("sequencer step %0d", value[7][3:0]));

    register_write(4'd1, {5'd0, band});
    register_write(4'd2, 8'd33);
    register_write(4'd0, 8'h1c);
    check(lock === 1'b0, "recalibration drops lock");
    wait_lock(LOCK_LIMIT_S, waited);
    check(waited >= 0.0 && waited < 5e-6, "overrides lock without search or trim");
    for (int a = 0; a < 3; a++) begin
      register_read(4'(a), data);
      value[a] = data;
    end
    check(value[0] == 8'h18, $sformatf("control %02h has both overrides", value[0]));
    check(value[1] == {5'd0, band} && value[2] == 8'd33 && icp === 6'd33,
          $sformatf("band %02h and pump %02h from the overrides", value[1], value[2]));
    check(model_errors == 0, "no model assertion");
  endtask

  // Every flip-flop starts unknown; after reset no output bit may stay X or Z
  function automatic int unknown_bits(input logic [32:0] bits);
    int n;
    n = 0;
    for (int i = 0; i < 33; i++)
      n += $isunknown(bits[i]) ? 1 : 0;
    return n;
  endfunction

  task automatic reset_unknowns();
    logic [32:0] seen;
    logic [32:0] outputs;
    int unknown;
    model_from_bench = 1;
    rst_n = 1'b1;
    repeat (5) @(negedge refclk);
    // Reserved readback bits are constants, so the readback is left out here
    outputs = {8'd0, lock, error, pump_en, preset_en, tap_lo, tap_mid, tap_hi,
               sel0, sel1, band, icp, g};
    check(unknown_bits(outputs) == 25, $sformatf("outputs unknown before reset (%0d of 25)",
                                                 unknown_bits(outputs)));

    seen = '0;
    #3.3;
    rst_n = 1'b0;
    for (int k = 0; k < 6; k++) begin
      if (k == 3)
        rst_n = 1'b1;
      if (k == 0)
        #1;
      else
        repeat (k == 5 ? 50 : 1) @(negedge refclk);
      outputs = {reg_rdata, lock, error, pump_en, preset_en, tap_lo, tap_mid, tap_hi,
                 sel0, sel1, band, icp, g};
      for (int i = 0; i < 33; i++)
        if ($isunknown(outputs[i]))
          seen[i] = 1'b1;
    end
    unknown = 0;
    for (int i = 0; i < 33; i++)
      unknown += seen[i];
    $display("reset_unknowns = %0d", unknown);
    check(unknown == 0, "no unknown output after reset");
  endtask
endmodule
