`timescale 1ns / 1ps

// 7-bit Gray phase counter for the selector. It steps once a cycle while exactly one of up and dn
// is high, and a written target is reached one step a cycle by the shorter way round (up on a tie
// of 64), with up and dn ignored meanwhile. The state itself is the Gray code, so g changes one
// bit at a time straight from flip-flops.
module phase_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       up,
  input  logic       dn,
  input  logic       target_we,
  input  logic [6:0] target,
  output logic [6:0] g,
  output logic [6:0] code,
  output logic       walking
);
  logic [6:0] goal;
  logic [6:0] distance;
  logic       step_up;
  logic       step_dn;
  logic [6:0] next_code;

  for (genvar i = 0; i < 7; i++) begin : binary
    assign code[i] = ^g[6:i];
  end

  assign distance = goal - code;

  always_comb begin
    if (walking) begin
      step_up = (distance != 7'd0) && (distance <= 7'd64);
      step_dn = (distance > 7'd64);
    end else begin
      step_up = up && !dn;
      step_dn = dn && !up;
    end
    next_code = step_up ? code + 7'd1 : (step_dn ? code - 7'd1 : code);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      g <= 7'd0;
      goal <= 7'd0;
      walking <= 1'b0;
    end else begin
      g <= next_code ^ (next_code >> 1);
      if (target_we) begin
        goal <= target;
        walking <= 1'b1;
      end else if (walking && distance == 7'd0)
        walking <= 1'b0;
    end
endmodule
