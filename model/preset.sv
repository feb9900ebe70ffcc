// Preset ladder: one of three tap voltages onto vctrl and the C1 node while enabled
`timescale 1ns / 1fs

module preset (
  input  logic enable,
  input  logic tap_lo,
  input  logic tap_mid,
  input  logic tap_hi,
  output logic drive,
  output real  target,
  output real  tau,
  output int   errors
);
  import analog_params::*;

  real tap_v[3];

  initial begin
    errors = 0;
    drive = 1'b0;
    tap_v[0] = param("preset_v0");
    tap_v[1] = param("preset_v1");
    tap_v[2] = param("preset_v2");
    tau = param("preset_tau_s");
    target = tap_v[1];
    #0.001 check_taps();
  end

  // With no single tap the ladder holds its last target
  always @(enable or tap_lo or tap_mid or tap_hi) begin
    case ({tap_hi, tap_mid, tap_lo})
      3'b001: target = tap_v[0];
      3'b010: target = tap_v[1];
      3'b100: target = tap_v[2];
      default: ;
    endcase
    drive = (enable === 1'b1);
  end

  // Unknown enable, and no single tap while enabled
  always @(enable or tap_lo or tap_mid or tap_hi) #0.001 check_taps();

  task automatic check_taps();
    if ($isunknown(enable)) begin
      errors++;
      $display("model error: preset: preset_en is %b at %.3f us", enable, $realtime / 1e3);
    end else if (enable && !one_hot({tap_hi, tap_mid, tap_lo})) begin
      errors++;
      $display("model error: preset: taps (hi mid lo) %b are not one-hot at %.3f us",
               {tap_hi, tap_mid, tap_lo}, $realtime / 1e3);
    end
  endtask

  function automatic bit one_hot(input logic [2:0] taps);
    return taps === 3'b001 || taps === 3'b010 || taps === 3'b100;
  endfunction
endmodule
