`timescale 1ns / 1ps

// Band choice at the mid tap. A 3-bit binary search, MSB first, keeps a bit when its band counts
// above 64 (too fast, so a slower band is wanted). The band on the other side of the target is
// then counted, and the band whose count is nearer 64 is preferred; it is kept only if its outer
// tap on the target's side passes 64 by at least one count, otherwise the other band is kept.
// When both bands count on one side of 64 the nearer one is kept without that test, and the
// trim's reach test over 256 cycles decides, as it does for band 7 when every trial is too fast.
module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        begin_search,
  input  logic        count_done,
  input  logic [11:0] count,
  output logic        request,
  output logic [2:0]  band,
  output logic [1:0]  tap,
  output logic        found,
  output logic [2:0]  kept
);
  localparam logic [1:0] TAP_LO = 2'd0;
  localparam logic [1:0] TAP_MID = 2'd1;
  localparam logic [1:0] TAP_HI = 2'd2;
  localparam logic [11:0] TARGET = 12'd64;

  typedef enum logic [1:0] {IDLE, TRIAL, NEIGHBOUR, OUTER} state_t;

  state_t      state;
  logic [2:0]  code;
  logic [1:0]  bit_index;
  logic [2:0]  last_band;
  logic [11:0] last_count;
  logic [2:0]  other_band;
  logic        fast;
  logic [2:0]  decided;
  logic [11:0] last_distance;
  logic [11:0] distance;
  logic        passes;
  logic        one_side;

  assign fast = (count > TARGET);
  assign decided = fast ? band : code;
  assign last_distance = (last_count > TARGET) ? last_count - TARGET : TARGET - last_count;
  assign distance = fast ? count - TARGET : TARGET - count;
  assign passes = (tap == TAP_LO) ? (count <= TARGET - 12'd1) : (count >= TARGET + 12'd1);
  assign one_side = (fast && last_count > TARGET) || (count < TARGET && last_count < TARGET);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      request <= 1'b0;
      band <= 3'd4;
      tap <= TAP_MID;
      found <= 1'b0;
      kept <= 3'd0;
      code <= 3'd0;
      bit_index <= 2'd2;
      last_band <= 3'd0;
      last_count <= 12'd0;
      other_band <= 3'd0;
    end else if (clear) begin
      state <= IDLE;
      request <= 1'b0;
      found <= 1'b0;
    end else begin
      request <= 1'b0;
      found <= 1'b0;
      case (state)
        IDLE:
          if (begin_search) begin
            state <= TRIAL;
            code <= 3'd0;
            bit_index <= 2'd2;
            band <= 3'd4;
            tap <= TAP_MID;
            request <= 1'b1;
          end

        // Binary search, then the band on the other side of the target
        TRIAL:
          if (count_done) begin
            if (bit_index != 2'd0) begin
              code <= decided;
              bit_index <= bit_index - 2'd1;
              band <= decided | (3'd1 << (bit_index - 2'd1));
              request <= 1'b1;
            end else begin
              last_band <= band;
              last_count <= count;
              if (fast && band == 3'd7) begin
                state <= IDLE;
                kept <= band;
                found <= 1'b1;
              end else begin
                state <= NEIGHBOUR;
                band <= fast ? band + 3'd1 : band - 3'd1;
                request <= 1'b1;
              end
            end
          end

        // Nearer band kept, or counted at its outer tap on the target's side
        NEIGHBOUR:
          if (count_done && one_side) begin
            state <= IDLE;
            kept <= (distance < last_distance) ? band : last_band;
            found <= 1'b1;
          end else if (count_done) begin
            state <= OUTER;
            request <= 1'b1;
            if (distance < last_distance) begin
              other_band <= last_band;
              tap <= fast ? TAP_LO : TAP_HI;
            end else begin
              other_band <= band;
              band <= last_band;
              tap <= (last_count > TARGET) ? TAP_LO : TAP_HI;
            end
          end

        OUTER:
          if (count_done) begin
            state <= IDLE;
            kept <= passes ? band : other_band;
            found <= 1'b1;
            tap <= TAP_MID;
          end

        default:
          state <= IDLE;
      endcase
    end
endmodule
