`timescale 1ns / 1ps

// Counts feedback rising edges over a window of 64 or 256 reference cycles. The reference side
// holds a gate high for the window; the feedback side counts while its synchronised copy is high
// and sends that copy back as the acknowledge. Once the acknowledge has risen and fallen again the
// count is stable and is taken over. A window whose acknowledge has not completed within its
// length plus 8 reference cycles ends in a time-out.
module freq_count (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        arst_n,
  input  logic        fb,
  input  logic        abort,
  input  logic        start,
  input  logic        long_window,
  output logic        done,
  output logic        timeout,
  output logic [11:0] count
);
  typedef enum logic [1:0] {IDLE, OPEN, CLOSE} state_t;

  state_t      state;
  logic        gate;
  logic        long_r;
  logic [8:0]  timer;
  logic        seen;
  logic        ack_s1;
  logic        ack_s2;
  logic        ack_s3;

  logic [1:0]  fb_reset_pipe;
  logic        fb_reset_n;
  logic        gate_s1;
  logic        gate_s2;
  logic        gate_s3;
  logic [11:0] fb_count;

  // Feedback domain: own reset synchroniser, gate synchroniser and counter
  always_ff @(posedge fb or negedge arst_n)
    if (!arst_n)
      fb_reset_pipe <= 2'b00;
    else
      fb_reset_pipe <= {fb_reset_pipe[0], 1'b1};

  assign fb_reset_n = fb_reset_pipe[1];

  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      gate_s1 <= 1'b0;
      gate_s2 <= 1'b0;
      gate_s3 <= 1'b0;
      fb_count <= 12'd0;
    end else begin
      gate_s1 <= gate;
      gate_s2 <= gate_s1;
      gate_s3 <= gate_s2;
      if (gate_s2 && !gate_s3)
        fb_count <= 12'd1;
      else if (gate_s2 && fb_count != 12'hfff)
        fb_count <= fb_count + 12'd1;
    end

  // Reference domain: window, acknowledge and time-out
  logic [8:0] window_last;
  logic [8:0] timeout_last;
  logic       ack_rise;

  assign window_last = long_r ? 9'd255 : 9'd63;
  assign timeout_last = long_r ? 9'd263 : 9'd71;
  assign ack_rise = ack_s2 && !ack_s3;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      ack_s1 <= 1'b0;
      ack_s2 <= 1'b0;
      ack_s3 <= 1'b0;
    end else begin
      ack_s1 <= gate_s2;
      ack_s2 <= ack_s1;
      ack_s3 <= ack_s2;
    end

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      gate <= 1'b0;
      long_r <= 1'b0;
      timer <= 9'd0;
      seen <= 1'b0;
      done <= 1'b0;
      timeout <= 1'b0;
      count <= 12'd0;
    end else begin
      done <= 1'b0;
      timeout <= 1'b0;
      if (abort) begin
        state <= IDLE;
        gate <= 1'b0;
      end else
        case (state)
          IDLE:
            if (start) begin
              state <= OPEN;
              gate <= 1'b1;
              long_r <= long_window;
              timer <= 9'd0;
              seen <= 1'b0;
            end
          OPEN: begin
            timer <= timer + 9'd1;
            if (ack_rise)
              seen <= 1'b1;
            if (timer == window_last) begin
              state <= CLOSE;
              gate <= 1'b0;
            end
          end
          CLOSE: begin
            timer <= timer + 9'd1;
            if (ack_rise)
              seen <= 1'b1;
            if (seen && !ack_s2) begin
              state <= IDLE;
              done <= 1'b1;
              count <= fb_count;
            end else if (timer == timeout_last) begin
              state <= IDLE;
              timeout <= 1'b1;
            end
          end
          default:
            state <= IDLE;
        endcase
    end
endmodule
