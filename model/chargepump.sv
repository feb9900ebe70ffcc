// Charge pump: up and down currents of code x unit, apart by the mismatch, and scaled by the PFD's
// gain so that the net charge a cycle grows with the phase error as on transistors
`timescale 1ns / 1fs

module chargepump (
  input  logic       up,
  input  logic       dn,
  input  logic       enable,
  input  logic [5:0] icp,
  output real        current,
  output int         errors
);
  import analog_params::*;

  real unit_a;
  real gain;
  real mismatch;
  real up_a;
  real dn_a;

  initial begin
    errors = 0;
    current = 0.0;
    unit_a = param("pump_unit_a");
    gain = param("pfd_gain");
    if (gain <= 0.0)
      $fatal(1, "model: pfd_gain must be positive");
    mismatch = param("pump_mismatch");
    #0.001 check_code();
  end

  // Current into vctrl; the code is read at each switch event
  always @(up or dn or icp or enable) begin
    up_a = $isunknown(icp) ? 0.0 : icp * unit_a * gain * (1.0 + mismatch / 2.0);
    dn_a = $isunknown(icp) ? 0.0 : icp * unit_a * gain * (1.0 - mismatch / 2.0);
    current = (up === 1'b1 ? up_a : 0.0) - (dn === 1'b1 ? dn_a : 0.0);
  end

  // Unknown code at any time, a code outside 16..63 while the pump is on
  always @(icp or enable) #0.001 check_code();

  task automatic check_code();
    if ($isunknown(icp)) begin
      errors++;
      $display("model error: chargepump: pump code is %b at %.3f us", icp, $realtime / 1e3);
    end else if (enable === 1'b1 && (icp < 16 || icp > 63)) begin
      errors++;
      $display("model error: chargepump: pump code %0d outside 16..63 with the pump on at %.3f us",
               icp, $realtime / 1e3);
    end
  endtask
endmodule
