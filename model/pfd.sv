// Phase-frequency detector: up from refclk, dn from fb, both cleared a reset pulse after the later
`timescale 1ns / 1fs

module pfd (
  input  logic refclk,
  input  logic fb,
  input  logic enable,
  output logic up,
  output logic dn,
  output int   errors
);
  import analog_params::*;

  real reset_s;
  real offset_s;
  real mismatch;
  real balance_s;
  real up_delay_s;
  real dn_delay_s;

  // With mismatch alone the pump's charge balances where dn leads up by balance_s. The up and dn
  // starts are skewed so that the balance falls at the measured offset instead (fb minus refclk).
  initial begin
    errors = 0;
    up = 1'b0;
    dn = 1'b0;
    reset_s = param("pfd_reset_s");
    offset_s = param("pfd_offset_s");
    mismatch = param("pump_mismatch");
    balance_s = -reset_s * mismatch / (1.0 - (mismatch < 0 ? -mismatch : mismatch) / 2.0);
    up_delay_s = offset_s - balance_s > 0 ? offset_s - balance_s : 0.0;
    dn_delay_s = balance_s - offset_s > 0 ? balance_s - offset_s : 0.0;
  end

  always @(posedge refclk)
    if (enable === 1'b1)
      up <= #(up_delay_s * NS) 1'b1;

  always @(posedge fb)
    if (enable === 1'b1)
      dn <= #(dn_delay_s * NS) 1'b1;

  always @(posedge up or posedge dn)
    if (up && dn) begin
      up <= #(reset_s * NS) 1'b0;
      dn <= #(reset_s * NS) 1'b0;
    end

  always @(enable)
    if (enable !== 1'b1) begin
      up <= 1'b0;
      dn <= 1'b0;
    end

  // Unknown pump_en, checked just after each change
  initial #0.001 check_enable();

  always @(enable) #0.001 check_enable();

  task automatic check_enable();
    if ($isunknown(enable)) begin
      errors++;
      $display("model error: pfd: pump_en is %b at %.3f us", enable, $realtime / 1e3);
    end
  endtask
endmodule
