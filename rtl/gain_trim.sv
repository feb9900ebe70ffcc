`timescale 1ns / 1ps

// Pump code from the kept band's slope. The band is counted over 256 cycles at the mid tap and at
// the outer tap on the target's side; the target (256) must lie between the two counts, or the
// band cannot reach it. The code is round(TRIM_K / dcount), found by a restoring divider as
// (2 TRIM_K + dcount) / (2 dcount), and a code outside 16..63 is a trim error.
module gain_trim #(
  parameter int TRIM_K = 1418
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        begin_trim,
  input  logic        count_done,
  input  logic [11:0] count,
  output logic        request,
  output logic [1:0]  tap,
  output logic        finished,
  output logic        band_error,
  output logic        trim_error,
  output logic [5:0]  code,
  output logic [11:0] c_mid,
  output logic [11:0] c_outer
);
  localparam logic [1:0] TAP_LO = 2'd0;
  localparam logic [1:0] TAP_MID = 2'd1;
  localparam logic [1:0] TAP_HI = 2'd2;
  localparam logic [11:0] TARGET = 12'd256;
  localparam int WIDTH = 16;
  localparam logic [WIDTH-1:0] TWICE_K = WIDTH'(2 * TRIM_K);

  typedef enum logic [1:0] {IDLE, MID, OUTER, DIVIDE} state_t;

  state_t           state;
  logic [11:0]      dcount;
  logic             reaches;
  logic [WIDTH-1:0] divisor;
  logic [WIDTH-1:0] quotient;
  logic [WIDTH-1:0] remainder;
  logic [WIDTH:0]   shifted;
  logic [4:0]       steps;

  assign dcount = (count > c_mid) ? count - c_mid : c_mid - count;
  assign reaches = (c_mid <= TARGET && TARGET <= count) || (count <= TARGET && TARGET <= c_mid);
  assign shifted = {remainder[WIDTH-1:0], quotient[WIDTH-1]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      request <= 1'b0;
      tap <= TAP_MID;
      finished <= 1'b0;
      band_error <= 1'b0;
      trim_error <= 1'b0;
      code <= 6'd32;
      c_mid <= 12'd0;
      c_outer <= 12'd0;
      divisor <= '0;
      quotient <= '0;
      remainder <= '0;
      steps <= 5'd0;
    end else if (clear) begin
      state <= IDLE;
      request <= 1'b0;
      finished <= 1'b0;
      band_error <= 1'b0;
      trim_error <= 1'b0;
    end else begin
      request <= 1'b0;
      finished <= 1'b0;
      case (state)
        IDLE:
          if (begin_trim) begin
            state <= MID;
            tap <= TAP_MID;
            request <= 1'b1;
          end

        MID:
          if (count_done) begin
            state <= OUTER;
            c_mid <= count;
            tap <= (count > TARGET) ? TAP_LO : TAP_HI;
            request <= 1'b1;
          end

        // Reach check, then the division
        OUTER:
          if (count_done) begin
            c_outer <= count;
            tap <= TAP_MID;
            if (!reaches) begin
              state <= IDLE;
              band_error <= 1'b1;
              finished <= 1'b1;
            end else if (dcount == 12'd0) begin
              state <= IDLE;
              trim_error <= 1'b1;
              finished <= 1'b1;
            end else begin
              state <= DIVIDE;
              divisor <= WIDTH'({dcount, 1'b0});
              quotient <= TWICE_K + WIDTH'(dcount);
              remainder <= '0;
              steps <= 5'd0;
            end
          end

        DIVIDE:
          if (steps == 5'(WIDTH)) begin
            state <= IDLE;
            finished <= 1'b1;
            if (quotient < WIDTH'(16) || quotient > WIDTH'(63))
              trim_error <= 1'b1;
            else
              code <= quotient[5:0];
          end else begin
            steps <= steps + 5'd1;
            if (shifted >= {1'b0, divisor}) begin
              remainder <= WIDTH'(shifted - {1'b0, divisor});
              quotient <= {quotient[WIDTH-2:0], 1'b1};
            end else begin
              remainder <= WIDTH'(shifted);
              quotient <= {quotient[WIDTH-2:0], 1'b0};
            end
          end

        default:
          state <= IDLE;
      endcase
    end
endmodule
