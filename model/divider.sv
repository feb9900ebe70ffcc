// Feedback divider: fb toggles every N/2 replica-path cycles, a fixed delay after the edge
`timescale 1ns / 1fs

module divider (
  input  logic sel0,
  input  logic sel1,
  input  bit   every_cycle,
  input  int   tick,
  output logic fb,
  output int   stride,
  output int   errors
);
  import analog_params::*;

  real delay_s;
  int  half;
  int  next_toggle;
  bit  level;

  initial begin
    errors = 0;
    fb = 1'b0;
    level = 0;
    half = 5;
    next_toggle = 0;
    delay_s = param("div_delay_s");
    set_ratio();
    #0.001 check_ratio();
  end

  // Ring edges wanted by this divider
  always @(half or every_cycle)
    stride = every_cycle ? 1 : half;

  always @(tick)
    if (tick >= next_toggle) begin
      level = !level;
      fb <= #(delay_s * NS) level;
      next_toggle = tick + half;
    end

  // An illegal ratio keeps the last legal one
  always @(sel0 or sel1) set_ratio();

  task automatic set_ratio();
    case ({sel1, sel0})
      2'b00: half = 4;
      2'b01: half = 5;
      2'b10: half = 6;
      default: ;
    endcase
  endtask

  always @(sel0 or sel1) #0.001 check_ratio();

  task automatic check_ratio();
    if ($isunknown(sel0) || $isunknown(sel1) || {sel1, sel0} == 2'b11) begin
      errors++;
      $display("model error: divider: ratio select (sel1 sel0) %b%b is illegal at %.3f us",
               sel1, sel0, $realtime / 1e3);
    end
  endtask
endmodule
