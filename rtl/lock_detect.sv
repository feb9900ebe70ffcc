`timescale 1ns / 1ps

// Lock flag from the 64-cycle windows counted with the loop closed. Two windows in a row with
// exactly 64 feedback edges set lock. Once locked, a window off by more than one edge drops lock
// and sets the sticky loss-of-lock flag, which only a restart or a write of one clears; lock can
// then be found again by two exact windows. Lock also falls whenever monitoring stops.
module lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        clear_loss,
  input  logic        enable,
  input  logic        result,
  input  logic [11:0] count,
  output logic        lock,
  output logic        loss
);
  logic exact;
  logic near;
  logic exact_before;

  assign exact = (count == 12'd64);
  assign near = (count >= 12'd63) && (count <= 12'd65);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock <= 1'b0;
      loss <= 1'b0;
      exact_before <= 1'b0;
    end else if (clear) begin
      lock <= 1'b0;
      loss <= 1'b0;
      exact_before <= 1'b0;
    end else begin
      if (clear_loss)
        loss <= 1'b0;
      if (!enable) begin
        lock <= 1'b0;
        exact_before <= 1'b0;
      end else if (result) begin
        if (lock) begin
          if (!near) begin
            lock <= 1'b0;
            loss <= 1'b1;
            exact_before <= 1'b0;
          end
        end else begin
          exact_before <= exact;
          if (exact && exact_before)
            lock <= 1'b1;
        end
      end
    end
endmodule
