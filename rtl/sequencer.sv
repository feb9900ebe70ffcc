`timescale 1ns / 1ps

// Calibration sequence: preset to the mid tap, band search, gain trim, then the loop is closed from
// the mid tap and watched for lock. Every frequency count of the search and the trim is run here: the band and
// tap asked for are applied, left to settle, and counted, and the result goes back to the block
// that asked. A band or trim error or a count time-out stops the sequence with the pump off and
// the preset holding the mid tap; a restart begins it again from the preset.
module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        band_override,
  input  logic        pump_override,
  input  logic [2:0]  band_value,
  input  logic [5:0]  pump_value,

  output logic        search_begin,
  input  logic        search_request,
  input  logic [2:0]  search_band,
  input  logic [1:0]  search_tap,
  input  logic        search_found,
  input  logic [2:0]  search_kept,

  output logic        trim_begin,
  input  logic        trim_request,
  input  logic [1:0]  trim_tap,
  input  logic        trim_finished,
  input  logic        trim_failed,
  input  logic [5:0]  trim_code,

  output logic        count_start,
  output logic        count_long,
  input  logic        count_done,
  input  logic        count_timeout,

  output logic        monitor,
  output logic        lock_result,

  output logic        pump_en,
  output logic        preset_en,
  output logic        tap_lo,
  output logic        tap_mid,
  output logic        tap_hi,
  output logic [2:0]  band,
  output logic [5:0]  icp,
  output logic        busy,
  output logic        cal_done,
  output logic        timeout_error,
  output logic [3:0]  step
);
  localparam logic [1:0] TAP_LO = 2'd0;
  localparam logic [1:0] TAP_MID = 2'd1;
  localparam logic [1:0] TAP_HI = 2'd2;

  // Preset from reset, and settling before a count after a tap or band change (cycles)
  localparam logic [4:0] PRESET_CYCLES = 5'd30;
  localparam logic [4:0] TAP_SETTLE = 5'd16;
  localparam logic [4:0] BAND_SETTLE = 5'd4;

  typedef enum logic [3:0] {
    PRESET = 4'd0,
    SEARCH = 4'd1,
    TRIM = 4'd2,
    CLOSE = 4'd3,
    LOCK = 4'd4,
    STOP = 4'd5
  } phase_t;

  typedef enum logic [1:0] {C_IDLE, C_SETTLE, C_RUN} count_state_t;

  phase_t       phase;
  count_state_t count_state;
  logic [4:0]   timer;
  logic [2:0]   cal_band;
  logic [1:0]   tap;
  logic [5:0]   cal_code;

  logic         want;
  logic [2:0]   want_band;
  logic [1:0]   want_tap;
  logic [2:0]   kept_band;

  assign step = phase;
  assign kept_band = band_override ? band_value : cal_band;

  // Count asked for in this cycle
  always_comb begin
    want = 1'b0;
    want_band = kept_band;
    want_tap = TAP_MID;
    case (phase)
      SEARCH: begin
        want = search_request;
        want_band = search_band;
        want_tap = search_tap;
      end
      TRIM: begin
        want = trim_request;
        want_tap = trim_tap;
      end
      LOCK:
        want = (count_state == C_IDLE);
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= PRESET;
      count_state <= C_IDLE;
      timer <= PRESET_CYCLES;
      cal_band <= 3'd4;
      tap <= TAP_MID;
      cal_code <= 6'd32;
      search_begin <= 1'b0;
      trim_begin <= 1'b0;
      count_start <= 1'b0;
      count_long <= 1'b0;
      monitor <= 1'b0;
      busy <= 1'b1;
      cal_done <= 1'b0;
      timeout_error <= 1'b0;
    end else if (restart) begin
      phase <= PRESET;
      count_state <= C_IDLE;
      timer <= PRESET_CYCLES;
      cal_band <= 3'd4;
      tap <= TAP_MID;
      search_begin <= 1'b0;
      trim_begin <= 1'b0;
      count_start <= 1'b0;
      monitor <= 1'b0;
      busy <= 1'b1;
      cal_done <= 1'b0;
      timeout_error <= 1'b0;
    end else begin
      search_begin <= 1'b0;
      trim_begin <= 1'b0;
      count_start <= 1'b0;

      // Count runner: apply band and tap, settle, count
      case (count_state)
        C_IDLE:
          if (want) begin
            count_state <= C_SETTLE;
            cal_band <= want_band;
            tap <= want_tap;
            count_long <= (phase == TRIM);
            if (want_tap != tap)
              timer <= TAP_SETTLE;
            else if (want_band != cal_band)
              timer <= BAND_SETTLE;
            else
              timer <= 5'd1;
          end
        C_SETTLE:
          if (timer == 5'd1) begin
            count_state <= C_RUN;
            count_start <= 1'b1;
          end else
            timer <= timer - 5'd1;
        C_RUN:
          if (count_done)
            count_state <= C_IDLE;
          else if (count_timeout) begin
            count_state <= C_IDLE;
            phase <= STOP;
            tap <= TAP_MID;
            timeout_error <= 1'b1;
            monitor <= 1'b0;
            busy <= 1'b0;
          end
        default:
          count_state <= C_IDLE;
      endcase

      // Steps of the sequence
      case (phase)
        PRESET:
          if (timer == 5'd1) begin
            if (!band_override) begin
              phase <= SEARCH;
              search_begin <= 1'b1;
            end else if (!pump_override) begin
              phase <= TRIM;
              trim_begin <= 1'b1;
            end else begin
              phase <= CLOSE;
              timer <= TAP_SETTLE;
            end
          end else
            timer <= timer - 5'd1;
        SEARCH:
          if (search_found) begin
            cal_band <= search_kept;
            if (!pump_override) begin
              phase <= TRIM;
              trim_begin <= 1'b1;
            end else begin
              phase <= CLOSE;
              tap <= TAP_MID;
              timer <= TAP_SETTLE;
            end
          end
        TRIM:
          if (trim_finished) begin
            tap <= TAP_MID;
            if (trim_failed) begin
              phase <= STOP;
              busy <= 1'b0;
            end else begin
              phase <= CLOSE;
              timer <= TAP_SETTLE;
              cal_code <= trim_code;
            end
          end

        // Back to the mid tap before the pump takes over
        CLOSE:
          if (timer == 5'd1) begin
            phase <= LOCK;
            monitor <= 1'b1;
            busy <= 1'b0;
            cal_done <= 1'b1;
          end else
            timer <= timer - 5'd1;
        default: ;
      endcase
    end

  assign lock_result = monitor && count_done;

  // Analog controls straight from flip-flops
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pump_en <= 1'b0;
      preset_en <= 1'b1;
      tap_lo <= 1'b0;
      tap_mid <= 1'b1;
      tap_hi <= 1'b0;
      band <= 3'd4;
      icp <= 6'd32;
    end else begin
      pump_en <= (phase == LOCK) && !restart;
      preset_en <= (phase != LOCK) || restart;
      tap_lo <= (tap == TAP_LO);
      tap_mid <= (tap == TAP_MID);
      tap_hi <= (tap == TAP_HI);
      band <= kept_band;
      icp <= pump_override ? pump_value : cal_code;
    end
endmodule
