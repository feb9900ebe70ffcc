// Phase selector: clk_out follows the replica-path edge by code x T/128
`timescale 1ns / 1fs

module selector #(
  parameter bit EMIT = 1'b0
) (
  input  logic [6:0] g,
  input  logic       rst_n,
  input  int         tick,
  input  real        tick_period,
  output logic       clk_out,
  output bit         every_cycle,
  output int         errors
);
  int code;

  initial begin
    errors = 0;
    clk_out = 1'b0;
    every_cycle = EMIT;
    #0.001 check_code();
  end

  // The select registers reset to code 0 and take a new code once a cycle
  always @(tick)
    if (EMIT) begin
      code = (rst_n !== 1'b1 || $isunknown(g)) ? 0 : gray_to_binary(g);
      clk_out <= #(code * tick_period / 128.0 * 1e9) 1'b1;
      clk_out <= #((code / 128.0 + 0.5) * tick_period * 1e9) 1'b0;
    end

  function automatic int gray_to_binary(input logic [6:0] gray);
    logic [6:0] binary;
    binary[6] = gray[6];
    for (int i = 5; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  always @(g) #0.001 check_code();

  task automatic check_code();
    if ($isunknown(g)) begin
      errors++;
      $display("model error: selector: phase code is %b at %.3f us", g, $realtime / 1e3);
    end
  endtask
endmodule
