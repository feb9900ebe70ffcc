`timescale 1ns / 1ps

// Control logic of the PLL: calibration, lock detection, registers and the phase counter, all on
// refclk except the feedback counter. rst_n is asserted asynchronously and released on refclk
// through two flip-flops.
module pll_ctrl #(
  parameter int TRIM_K = 1418
) (
  input  logic       refclk,
  input  logic       fb,
  input  logic       rst_n,
  input  logic       phase_up,
  input  logic       phase_dn,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       error,
  output logic       pump_en,
  output logic       preset_en,
  output logic       tap_lo,
  output logic       tap_mid,
  output logic       tap_hi,
  output logic       sel0,
  output logic       sel1,
  output logic [2:0] band,
  output logic [5:0] icp,
  output logic [6:0] g
);
  logic [1:0]  reset_pipe;
  logic        reset_n;

  logic [1:0]  ratio;
  logic        band_override;
  logic        pump_override;
  logic [2:0]  band_value;
  logic [5:0]  pump_value;
  logic        restart;
  logic        target_we;
  logic [6:0]  target;
  logic        clear_loss;

  logic        search_begin;
  logic        search_request;
  logic [2:0]  search_band;
  logic [1:0]  search_tap;
  logic        search_found;
  logic [2:0]  search_kept;

  logic        trim_begin;
  logic        trim_request;
  logic [1:0]  trim_tap;
  logic        trim_finished;
  logic        band_error;
  logic        trim_error;
  logic [5:0]  trim_code;
  logic [11:0] c_mid;
  logic [11:0] c_outer;

  logic        count_start;
  logic        count_long;
  logic        count_done;
  logic        count_timeout;
  logic [11:0] count;

  logic        monitor;
  logic        lock_result;
  logic        loss;
  logic        busy;
  logic        cal_done;
  logic        timeout_error;
  logic [3:0]  step;
  logic [6:0]  phase_code;
  logic        walking;

  // Reset: asserted at once, released on refclk
  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n)
      reset_pipe <= 2'b00;
    else
      reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  registers regs (
    .clk(refclk), .rst_n(reset_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .lock, .loss, .cal_done, .band_error, .trim_error, .timeout_error, .busy,
    .band_in_use(band), .pump_in_use(icp), .phase_code, .walking,
    .c_mid(c_mid[9:0]), .c_outer(c_outer[9:0]), .step,
    .ratio, .band_override, .pump_override, .band_value, .pump_value,
    .restart, .target_we, .target, .clear_loss
  );

  sequencer control (
    .clk(refclk), .rst_n(reset_n), .restart,
    .band_override, .pump_override, .band_value, .pump_value,
    .search_begin, .search_request, .search_band, .search_tap, .search_found, .search_kept,
    .trim_begin, .trim_request, .trim_tap, .trim_finished,
    .trim_failed(band_error || trim_error), .trim_code,
    .count_start, .count_long, .count_done, .count_timeout,
    .monitor, .lock_result,
    .pump_en, .preset_en, .tap_lo, .tap_mid, .tap_hi, .band, .icp,
    .busy, .cal_done, .timeout_error, .step
  );

  band_search search (
    .clk(refclk), .rst_n(reset_n), .clear(restart), .begin_search(search_begin),
    .count_done, .count,
    .request(search_request), .band(search_band), .tap(search_tap),
    .found(search_found), .kept(search_kept)
  );

  gain_trim #(.TRIM_K(TRIM_K)) trim (
    .clk(refclk), .rst_n(reset_n), .clear(restart), .begin_trim(trim_begin),
    .count_done, .count,
    .request(trim_request), .tap(trim_tap), .finished(trim_finished),
    .band_error, .trim_error, .code(trim_code), .c_mid, .c_outer
  );

  freq_count counter (
    .refclk, .rst_n(reset_n), .arst_n(rst_n), .fb,
    .abort(restart), .start(count_start), .long_window(count_long),
    .done(count_done), .timeout(count_timeout), .count
  );

  lock_detect detector (
    .clk(refclk), .rst_n(reset_n), .clear(restart), .clear_loss,
    .enable(monitor), .result(lock_result), .count, .lock, .loss
  );

  phase_counter phase (
    .clk(refclk), .rst_n(reset_n),
    .up(phase_up), .dn(phase_dn), .target_we, .target,
    .g, .code(phase_code), .walking
  );

  // Divider ratio and the error pin
  always_ff @(posedge refclk or negedge reset_n)
    if (!reset_n) begin
      sel0 <= 1'b1;
      sel1 <= 1'b0;
      error <= 1'b0;
    end else begin
      sel0 <= ratio[0];
      sel1 <= ratio[1];
      error <= band_error || trim_error || timeout_error || loss;
    end
endmodule
